v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cm_loop.sch  output common-mode loop with PMOS bleeders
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
C {sky130_fd_pr/res_high_po.sym} -100 -360 0 0 {name=R1 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -390 0 1 {name=l1 lab=sense_p}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l2 lab=tap}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l3 lab=vss}
T {200 kohm, light load on the output} -40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 -360 0 0 {name=R2 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l4 lab=sense_n}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l5 lab=tap}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l6 lab=vss}
T {200 kohm} 300 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -360 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l7 lab=sense_p}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l8 lab=tap}
T {bypass in the divider ratio} 640 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -360 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l9 lab=sense_n}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l10 lab=tap}
T {bypass in the divider ratio} 980 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -360 0 0 {name=R3 W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l11 lab=tap}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l12 lab=foot}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l13 lab=vss}
T {50 kohm, tap near 0.18 V} 1320 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -360 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -390 0 1 {name=l14 lab=tap}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l15 lab=vss}
T {4 x C1, flat divider} 1660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l16 lab=foot}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l19 lab=vss}
T {opens the divider in power-down} -40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 -100 0 0 {name=R4 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l20 lab=vref_cm}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l21 lab=ref}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l22 lab=vss}
T {same divider on vref_cm} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 -100 0 0 {name=R5 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l23 lab=vref_cm}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l24 lab=ref}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l25 lab=vss}
T {same divider on vref_cm} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 -100 0 0 {name=R6 W=0.35 L=50.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l26 lab=ref}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l27 lab=ref_foot}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l28 lab=vss}
T {50 kohm} 980 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -100 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l29 lab=ref}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l30 lab=vss}
T {matches the tap impedance} 1320 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l31 lab=ref_foot}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l34 lab=vss}
T {matches M1} 1660 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 160 0 0 {name=M3 L=0.25 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 190 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} -120 160 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} -80 130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -80 160 0 1 {name=l38 lab=vdd}
T {4.5 bias units, about 80 uA at tt, for fast CM recovery} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=M4 L=0.25 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 1 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=tap}
C {devices/lab_pin.sym} 260 130 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 260 160 0 1 {name=l42 lab=vdd}
T {sense input, weak inversion keeps Vsg low at ss_cold} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=M5 L=0.25 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 1 {name=l43 lab=gate}
C {devices/lab_pin.sym} 560 160 0 0 {name=l44 lab=ref}
C {devices/lab_pin.sym} 600 130 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 600 160 0 1 {name=l46 lab=vdd}
T {reference input} 640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 160 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 130 0 1 {name=l47 lab=mirror}
C {devices/lab_pin.sym} 900 160 0 0 {name=l48 lab=mirror}
C {devices/lab_pin.sym} 940 190 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 940 160 0 1 {name=l50 lab=vss}
T {load} 980 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l51 lab=gate}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l54 lab=vss}
T {load} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 160 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l56 lab=gate}
T {dominant pole, held to vdd like the bleeder sources} 1660 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 420 0 0 {name=M8 L=0.5 W=280 nf=56 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 450 0 1 {name=l57 lab=out_p}
C {devices/lab_pin.sym} -120 420 0 0 {name=l58 lab=gate}
C {devices/lab_pin.sym} -80 390 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -80 420 0 1 {name=l60 lab=vdd}
T {bleeder, L = 0.5 for output resistance, W doubled with L} -40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=M9 L=0.5 W=280 nf=56 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 1 {name=l61 lab=out_n}
C {devices/lab_pin.sym} 220 420 0 0 {name=l62 lab=gate}
C {devices/lab_pin.sym} 260 390 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 260 420 0 1 {name=l64 lab=vdd}
T {bleeder} 300 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 420 0 0 {name=M10 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 1 {name=l65 lab=gate}
C {devices/lab_pin.sym} 560 420 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 600 390 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 600 420 0 1 {name=l68 lab=vdd}
T {bleeders off in power-down} 640 460 0 0 0.15 0.15 {}
T {Highest OTA output at ff_cold (1.98 V, -40 C) was 1.33 V with the tail at 1.37 V,
so each bleeder falls below 0.1 uA there (development deck, 27 uA tail). The
sign-off run holds the output common mode at 0.552 V at ff_cold with the 80 uA tail.} -400 900 0 0 0.2 0.2 {}
