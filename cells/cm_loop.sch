v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cm_loop.sch  output common-mode loop, bleeders and sinks
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=vref_cm}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=sense_p}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=sense_n}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=out_p}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=out_n}
C {sky130_fd_pr/res_high_po.sym} -100 -100 0 0 {name=R1 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l1 lab=sense_p}
C {devices/lab_pin.sym} -100 -70 0 1 {name=l2 lab=tap}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l3 lab=vss}
T {200 kohm, light load on the output} -40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 -100 0 0 {name=R2 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l4 lab=sense_n}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l5 lab=tap}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l6 lab=vss}
T {200 kohm} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l7 lab=sense_p}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l8 lab=tap}
T {bypass in the divider ratio} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l9 lab=sense_n}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l10 lab=tap}
T {bypass in the divider ratio} 980 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -100 0 0 {name=R3 W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l11 lab=tap}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l12 lab=foot}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l13 lab=vss}
T {50 kohm, tap near 0.18 V} 1320 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l14 lab=tap}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l15 lab=vss}
T {4 x C1, flat divider} 1660 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l16 lab=foot}
C {devices/lab_pin.sym} -120 160 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} -80 190 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -80 160 0 1 {name=l19 lab=vss}
T {opens the divider in power-down} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 160 0 0 {name=R4 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 130 0 1 {name=l20 lab=vref_cm}
C {devices/lab_pin.sym} 240 190 0 1 {name=l21 lab=ref}
C {devices/lab_pin.sym} 220 160 0 0 {name=l22 lab=vss}
T {same divider on vref_cm} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 160 0 0 {name=R5 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 130 0 1 {name=l23 lab=vref_cm}
C {devices/lab_pin.sym} 580 190 0 1 {name=l24 lab=ref}
C {devices/lab_pin.sym} 560 160 0 0 {name=l25 lab=vss}
T {same divider on vref_cm} 640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 160 0 0 {name=R6 W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l26 lab=ref}
C {devices/lab_pin.sym} 920 190 0 1 {name=l27 lab=ref_foot}
C {devices/lab_pin.sym} 900 160 0 0 {name=l28 lab=vss}
T {50 kohm} 980 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 160 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l29 lab=ref}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l30 lab=vss}
T {matches the tap impedance} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l31 lab=ref_foot}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l34 lab=vss}
T {matches M1} 1660 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 420 0 0 {name=M3 L=0.25 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -120 420 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} -80 450 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} -80 420 0 1 {name=l38 lab=vdd}
T {4 bias units, about 65 uA at tt, for fast CM recovery} -40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=M4 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 390 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 220 420 0 0 {name=l40 lab=tap}
C {devices/lab_pin.sym} 260 450 0 1 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 260 420 0 1 {name=l42 lab=vdd}
T {sense input, weak inversion keeps Vsg low at ss_cold.
L = 0.5 for the gain that holds 0.50 V at 1.4 V, hot} 300 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 420 0 0 {name=M5 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 390 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 560 420 0 0 {name=l44 lab=ref}
C {devices/lab_pin.sym} 600 450 0 1 {name=l45 lab=gate}
C {devices/lab_pin.sym} 600 420 0 1 {name=l46 lab=vdd}
T {reference input} 640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 0 {name=M6 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 390 0 1 {name=l47 lab=mirror}
C {devices/lab_pin.sym} 900 420 0 0 {name=l48 lab=mirror}
C {devices/lab_pin.sym} 940 450 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 940 420 0 1 {name=l50 lab=vss}
T {load, L = 2 for output resistance} 980 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 420 0 0 {name=M7 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l51 lab=gate}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l54 lab=vss}
T {load, L = 2 for output resistance} 1320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 420 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 390 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l56 lab=gate}
T {dominant pole, held to vdd like the bleeder sources} 1660 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 680 0 0 {name=M8 L=0.25 W=640 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 650 0 1 {name=l57 lab=source_p}
C {devices/lab_pin.sym} -120 680 0 0 {name=l58 lab=gate}
C {devices/lab_pin.sym} -80 710 0 1 {name=l59 lab=out_p}
C {devices/lab_pin.sym} -80 680 0 1 {name=l60 lab=vdd}
T {bleeder, L = 0.25 so that it reaches 0.4 mA at ss_cold, R7 restores its output resistance} -40 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 680 0 0 {name=M9 L=0.25 W=640 nf=128 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 650 0 1 {name=l61 lab=source_n}
C {devices/lab_pin.sym} 220 680 0 0 {name=l62 lab=gate}
C {devices/lab_pin.sym} 260 710 0 1 {name=l63 lab=out_n}
C {devices/lab_pin.sym} 260 680 0 1 {name=l64 lab=vdd}
T {bleeder} 300 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 680 0 0 {name=R7 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 650 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 580 710 0 1 {name=l66 lab=source_p}
C {devices/lab_pin.sym} 560 680 0 0 {name=l67 lab=vss}
T {186 ohm at tt as four segments (R7, R13 to R15), cuts the bleeder noise current by about a third.
Four heads in parallel cut the head draw's share of the offset to an eighth} 640 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 680 0 0 {name=R8 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 650 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 920 710 0 1 {name=l69 lab=source_n}
C {devices/lab_pin.sym} 900 680 0 0 {name=l70 lab=vss}
T {four segments with R16 to R18} 980 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 680 0 0 {name=M10 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l72 lab=en}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l73 lab=gate}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l74 lab=vdd}
T {bleeders off in power-down} 1320 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l76 lab=en_b}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l77 lab=ref_top}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l78 lab=vdd}
T {opens the sink reference in power-down} 1660 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -100 940 0 0 {name=R9 W=0.35 L=266 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 910 0 1 {name=l79 lab=ref_top}
C {devices/lab_pin.sym} -100 970 0 1 {name=l80 lab=sink_bias}
C {devices/lab_pin.sym} -120 940 0 0 {name=l81 lab=vss}
T {268 kohm, sets a reference current that follows R_L's (vdd - 0.55)/R_L} -40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 940 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 910 0 1 {name=l82 lab=sink_bias}
C {devices/lab_pin.sym} 220 940 0 0 {name=l83 lab=sink_bias}
C {devices/lab_pin.sym} 260 970 0 1 {name=l84 lab=sink_foot}
C {devices/lab_pin.sym} 260 940 0 1 {name=l85 lab=vss}
T {sink reference, 1/40 of a sink} 300 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 940 0 0 {name=R12 W=1.41 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 910 0 1 {name=l86 lab=sink_foot}
C {devices/lab_pin.sym} 580 970 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 560 940 0 0 {name=l88 lab=vss}
T {13 kohm, 40 x R10} 640 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 940 0 0 {name=M13 L=0.5 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 910 0 1 {name=l89 lab=out_p}
C {devices/lab_pin.sym} 900 940 0 0 {name=l90 lab=sink_bias}
C {devices/lab_pin.sym} 940 970 0 1 {name=l91 lab=drop_p}
C {devices/lab_pin.sym} 940 940 0 1 {name=l92 lab=vss}
T {sink, about 0.8 x R_L's current at 0.55 V, so the loop can take current away where the mixer carries less than R_L} 980 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 940 0 0 {name=M14 L=0.5 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l93 lab=out_n}
C {devices/lab_pin.sym} 1240 940 0 0 {name=l94 lab=sink_bias}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l95 lab=drop_n}
C {devices/lab_pin.sym} 1280 940 0 1 {name=l96 lab=vss}
T {sink} 1320 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 940 0 0 {name=R10 W=5.73 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l97 lab=drop_p}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1580 940 0 0 {name=l99 lab=vss}
T {330 ohm degeneration} 1660 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -100 1200 0 0 {name=R11 W=5.73 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 1170 0 1 {name=l100 lab=drop_n}
C {devices/lab_pin.sym} -100 1230 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l102 lab=vss}
T {330 ohm degeneration} -40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l104 lab=en}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l105 lab=en_b}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l106 lab=vdd}
T {en inverter} 300 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l107 lab=en_b}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l108 lab=en}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 600 1200 0 1 {name=l110 lab=vss}
T {en inverter} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l111 lab=sink_bias}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l112 lab=en_b}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l114 lab=vss}
T {sinks off in power-down} 980 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -100 1460 0 0 {name=R13 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 1430 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -100 1490 0 1 {name=l116 lab=source_p}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l117 lab=vss}
T {segment of R7} -40 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 1460 0 0 {name=R14 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1430 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 240 1490 0 1 {name=l119 lab=source_p}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l120 lab=vss}
T {segment of R7} 300 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 1460 0 0 {name=R15 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 1430 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 580 1490 0 1 {name=l122 lab=source_p}
C {devices/lab_pin.sym} 560 1460 0 0 {name=l123 lab=vss}
T {segment of R7} 640 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 1460 0 0 {name=R16 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l125 lab=source_n}
C {devices/lab_pin.sym} 900 1460 0 0 {name=l126 lab=vss}
T {segment of R8} 980 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1460 0 0 {name=R17 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l128 lab=source_n}
C {devices/lab_pin.sym} 1240 1460 0 0 {name=l129 lab=vss}
T {segment of R8} 1320 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1460 0 0 {name=R18 W=5.73 L=12.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1430 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1600 1490 0 1 {name=l131 lab=source_n}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l132 lab=vss}
T {segment of R8} 1660 1500 0 0 0.15 0.15 {}
