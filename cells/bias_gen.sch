v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_gen.sch  beta-multiplier bias and LO-high replica
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=vb_mix}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -100 -360 0 0 {name=M1 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l1 lab=vn}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l4 lab=vdd}
T {20 uA unit, L=0.25 keeps Vsg near 1.1 V at ss_cold} -40 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=M2 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l8 lab=vdd}
T {PMOS diode, also the cm_loop tail reference} 300 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -360 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} 560 -360 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 600 -360 0 1 {name=l12 lab=vss}
T {unit NMOS diode} 640 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -360 0 0 {name=M4 L=0.25 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -390 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l15 lab=rb}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l16 lab=vss}
T {K = 4} 980 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -360 0 0 {name=R1 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l17 lab=rb}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l19 lab=vss}
T {R_B sets gm of M3 near 1/R_B} 1320 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l20 lab=kick}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 0.2 uA} 1660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M6 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l24 lab=kick}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l27 lab=vss}
T {copy of M3, holds kick low once running} -40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l29 lab=kick}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l31 lab=vss}
T {start-up pull on the PMOS gates} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l32 lab=kick}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l35 lab=vss}
T {disarms start-up with en low} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -100 0 0 {name=M9 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l36 lab=en_b}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l39 lab=vdd}
T {en inverter} 980 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l40 lab=en_b}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l43 lab=vss}
T {en inverter} 1320 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M11 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l47 lab=vdd}
T {vbp to vdd in power-down} 1660 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l48 lab=vn}
C {devices/lab_pin.sym} -120 160 0 0 {name=l49 lab=en_b}
C {devices/lab_pin.sym} -80 190 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -80 160 0 1 {name=l51 lab=vss}
T {vn to vss in power-down} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=M13 L=0.25 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 1 {name=l52 lab=drain}
C {devices/lab_pin.sym} 220 160 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 260 130 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 260 160 0 1 {name=l55 lab=vdd}
T {12 units, 240 uA into the replica} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=M14 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 190 0 1 {name=l56 lab=gate}
C {devices/lab_pin.sym} 560 160 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 600 130 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 600 160 0 1 {name=l59 lab=vdd}
T {20 uA through R_D} 640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 160 0 0 {name=R2 W=0.35 L=53.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l60 lab=gate}
C {devices/lab_pin.sym} 920 190 0 1 {name=l61 lab=drain}
C {devices/lab_pin.sym} 900 160 0 0 {name=l62 lab=vss}
T {R_D, drops the replica drain to about 0.55 V} 980 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=M15 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l63 lab=drain}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l64 lab=gate}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l66 lab=vss}
T {replica: one mixer finger at LO high} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 160 0 0 {name=R3 W=0.35 L=24.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l67 lab=gate}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l68 lab=vb_mix}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l69 lab=vss}
T {R_S, 25 kohm, carries vdd/10 over R_V} 1660 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 1 {name=l70 lab=vb_mix}
C {devices/lab_pin.sym} -120 420 0 0 {name=l71 lab=sink}
C {devices/lab_pin.sym} -80 450 0 1 {name=l72 lab=shift}
C {devices/lab_pin.sym} -80 420 0 1 {name=l73 lab=vss}
T {level-shift sink} -40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 420 0 0 {name=R4 W=0.35 L=19.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 390 0 1 {name=l74 lab=shift}
C {devices/lab_pin.sym} 240 450 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l76 lab=vss}
T {R_V, 20 kohm, R_S/R_V = 1.25 gives vdd/8} 300 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 420 0 0 {name=M17 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 1 {name=l77 lab=top}
C {devices/lab_pin.sym} 560 420 0 0 {name=l78 lab=en_b}
C {devices/lab_pin.sym} 600 390 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 600 420 0 1 {name=l80 lab=vdd}
T {divider switch} 640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 420 0 0 {name=R5 W=0.35 L=369.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 390 0 1 {name=l81 lab=top}
C {devices/lab_pin.sym} 920 450 0 1 {name=l82 lab=tenth}
C {devices/lab_pin.sym} 900 420 0 0 {name=l83 lab=vss}
T {360 kohm} 980 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 420 0 0 {name=R6 W=0.35 L=40.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l84 lab=tenth}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l86 lab=vss}
T {40 kohm, tap at vdd/10} 1320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 420 0 0 {name=M18 L=0.25 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l87 lab=tail}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l88 lab=vbp}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l90 lab=vdd}
T {10 uA tail} 1660 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 680 0 0 {name=M19 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 710 0 1 {name=l91 lab=mirror}
C {devices/lab_pin.sym} -120 680 0 0 {name=l92 lab=tenth}
C {devices/lab_pin.sym} -80 650 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} -80 680 0 1 {name=l94 lab=vdd}
T {input at vdd/10} -40 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 680 0 0 {name=M20 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 710 0 1 {name=l95 lab=sink}
C {devices/lab_pin.sym} 220 680 0 0 {name=l96 lab=shift}
C {devices/lab_pin.sym} 260 650 0 1 {name=l97 lab=tail}
C {devices/lab_pin.sym} 260 680 0 1 {name=l98 lab=vdd}
T {input from R_V} 300 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 680 0 0 {name=M21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 650 0 1 {name=l99 lab=mirror}
C {devices/lab_pin.sym} 560 680 0 0 {name=l100 lab=mirror}
C {devices/lab_pin.sym} 600 710 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 600 680 0 1 {name=l102 lab=vss}
T {load} 640 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 680 0 0 {name=M22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 650 0 1 {name=l103 lab=sink}
C {devices/lab_pin.sym} 900 680 0 0 {name=l104 lab=mirror}
C {devices/lab_pin.sym} 940 710 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 940 680 0 1 {name=l106 lab=vss}
T {load} 980 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 680 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l107 lab=sink}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l108 lab=vss}
T {sets the shift loop crossover} 1320 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 680 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l109 lab=sink}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l110 lab=en_b}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l112 lab=vss}
T {power-down} 1660 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 940 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 910 0 1 {name=l113 lab=vb_mix}
C {devices/lab_pin.sym} -100 970 0 1 {name=l114 lab=vss}
T {vb_mix decoupling, 2 pF} -40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 940 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 910 0 1 {name=l115 lab=vb_mix}
C {devices/lab_pin.sym} 220 940 0 0 {name=l116 lab=en_b}
C {devices/lab_pin.sym} 260 970 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 260 940 0 1 {name=l118 lab=vss}
T {vb_mix to vss in power-down} 300 980 0 0 0.15 0.15 {}
