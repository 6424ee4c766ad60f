v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_gen.sch  beta-multiplier bias, LO-high replica and gate-path bias
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=beta_in}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=shift_in}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=vb_mix}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=vctl}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=tie}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=en_b}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=beta_out}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=shift_out}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M1 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l3 lab=beta_out}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l4 lab=vdd}
T {20 uA unit, L=0.25 keeps Vsg near 1.1 V at ss_cold} -40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=M2 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l8 lab=vdd}
T {PMOS diode, also the cm_loop reference} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l9 lab=beta_out}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l10 lab=beta_out}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l12 lab=vss}
T {unit NMOS diode, drives the loop break} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=M4 L=0.25 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l14 lab=beta_in}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l15 lab=rb}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l16 lab=vss}
T {K = 4} 980 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -100 0 0 {name=R1 W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l17 lab=rb}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l19 lab=vss}
T {R_B sets gm of M3 near 1/R_B} 1320 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l22 lab=kick}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l23 lab=vdd}
T {weak pull-up, about 0.2 uA} 1660 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=M6 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 130 0 1 {name=l24 lab=kick}
C {devices/lab_pin.sym} -120 160 0 0 {name=l25 lab=beta_out}
C {devices/lab_pin.sym} -80 190 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -80 160 0 1 {name=l27 lab=vss}
T {copy of M3, holds kick low once running} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 1 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 220 160 0 0 {name=l29 lab=kick}
C {devices/lab_pin.sym} 260 190 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 260 160 0 1 {name=l31 lab=vss}
T {start-up pull on the PMOS gates} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 1 {name=l32 lab=kick}
C {devices/lab_pin.sym} 560 160 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 600 190 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 600 160 0 1 {name=l35 lab=vss}
T {disarms start-up with en low} 640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 160 0 0 {name=M9 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 130 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 900 160 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 940 190 0 1 {name=l38 lab=en_b}
C {devices/lab_pin.sym} 940 160 0 1 {name=l39 lab=vdd}
T {en inverter, drives eight gate pull-downs} 980 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l40 lab=en_b}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l43 lab=vss}
T {en inverter} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=M11 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l47 lab=vdd}
T {vbp to vdd in power-down} 1660 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 1 {name=l48 lab=beta_out}
C {devices/lab_pin.sym} -120 420 0 0 {name=l49 lab=en_b}
C {devices/lab_pin.sym} -80 450 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -80 420 0 1 {name=l51 lab=vss}
T {vn to vss in power-down} -40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=M13 L=0.25 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 390 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 260 450 0 1 {name=l54 lab=rep}
C {devices/lab_pin.sym} 260 420 0 1 {name=l55 lab=vdd}
T {12 units, about 0.18 mA at tt: one mixer unit at 0.73 mA a device, which holds the supply within budget} 300 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 420 0 0 {name=M15 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 390 0 1 {name=l56 lab=rep}
C {devices/lab_pin.sym} 560 420 0 0 {name=l57 lab=rep}
C {devices/lab_pin.sym} 600 450 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 600 420 0 1 {name=l59 lab=vss}
T {replica: one W=8 unit of the mixer device, LO high} 640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 420 0 0 {name=R3 W=0.35 L=24.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 390 0 1 {name=l60 lab=rep}
C {devices/lab_pin.sym} 920 450 0 1 {name=l61 lab=vb_mix}
C {devices/lab_pin.sym} 900 420 0 0 {name=l62 lab=vss}
T {R_S, 25 kohm, equal to R_V} 980 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 420 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l63 lab=vb_mix}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l64 lab=sink}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l65 lab=shift_out}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l66 lab=vss}
T {level-shift sink} 1320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 420 0 0 {name=R4 W=0.35 L=24.71 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 390 0 1 {name=l67 lab=shift_out}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l69 lab=vss}
T {R_V, 25 kohm, so the shift equals the tap voltage} 1660 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 680 0 0 {name=M17 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 650 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -120 680 0 0 {name=l71 lab=en_b}
C {devices/lab_pin.sym} -80 710 0 1 {name=l72 lab=top}
C {devices/lab_pin.sym} -80 680 0 1 {name=l73 lab=vdd}
T {divider switch} -40 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 680 0 0 {name=R5 W=0.35 L=374.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 650 0 1 {name=l74 lab=top}
C {devices/lab_pin.sym} 240 710 0 1 {name=l75 lab=tap}
C {devices/lab_pin.sym} 220 680 0 0 {name=l76 lab=vss}
T {upper divider resistor} 300 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 680 0 0 {name=R6 W=0.35 L=43.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 650 0 1 {name=l77 lab=tap}
C {devices/lab_pin.sym} 580 710 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 560 680 0 0 {name=l79 lab=vss}
T {lower divider resistor, R6/(R5+R6) = 0.1045 sets the LO-high level, the gate_high_v over vdd of the conversion bench at tt} 640 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 680 0 0 {name=M18 L=0.25 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 650 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 900 680 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 940 710 0 1 {name=l82 lab=tail}
C {devices/lab_pin.sym} 940 680 0 1 {name=l83 lab=vdd}
T {10 uA tail} 980 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 680 0 0 {name=M19 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l84 lab=tail}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l85 lab=tap}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l86 lab=mirror}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l87 lab=vdd}
T {input at the tap} 1320 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=M20 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l88 lab=tail}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l89 lab=shift_in}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l90 lab=sink}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l91 lab=vdd}
T {input from R_V through the loop break} 1660 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 940 0 0 {name=M21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 910 0 1 {name=l92 lab=mirror}
C {devices/lab_pin.sym} -120 940 0 0 {name=l93 lab=mirror}
C {devices/lab_pin.sym} -80 970 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} -80 940 0 1 {name=l95 lab=vss}
T {load} -40 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 940 0 0 {name=M22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 910 0 1 {name=l96 lab=sink}
C {devices/lab_pin.sym} 220 940 0 0 {name=l97 lab=mirror}
C {devices/lab_pin.sym} 260 970 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 260 940 0 1 {name=l99 lab=vss}
T {load} 300 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 940 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 910 0 1 {name=l100 lab=sink}
C {devices/lab_pin.sym} 580 970 0 1 {name=l101 lab=vss}
T {dominant pole of the shift loop} 640 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 940 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 910 0 1 {name=l102 lab=sink}
C {devices/lab_pin.sym} 900 940 0 0 {name=l103 lab=en_b}
C {devices/lab_pin.sym} 940 970 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 940 940 0 1 {name=l105 lab=vss}
T {power-down} 980 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 940 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l106 lab=vb_mix}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l107 lab=vss}
T {0.1 pF, so vb_mix recovers in a few ns from a start with the gates at their LO-running levels} 1320 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 940 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l108 lab=vb_mix}
C {devices/lab_pin.sym} 1580 940 0 0 {name=l109 lab=en_b}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1620 940 0 1 {name=l111 lab=vss}
T {vb_mix to vss in power-down} 1660 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1200 0 0 {name=M25 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1170 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} -80 1230 0 1 {name=l114 lab=vctl}
C {devices/lab_pin.sym} -80 1200 0 1 {name=l115 lab=vdd}
T {a few nA into the R_G replica} -40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=M26 L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l116 lab=vctl}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l117 lab=vctl}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l118 lab=vb_mix}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l119 lab=vss}
T {R_G replica: 143 x the R_G device at the same source level} 300 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l120 lab=vctl}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l121 lab=vss}
T {50 fF, small so that vctl rises in about 3 us, the dividers' LO currents cancel on it} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l122 lab=vctl}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l123 lab=en_b}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l125 lab=vss}
T {vctl to vss in power-down} 980 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1460 0 0 {name=M39 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1430 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l136 lab=vbp}
C {devices/lab_pin.sym} -80 1490 0 1 {name=l135 lab=delay}
C {devices/lab_pin.sym} -80 1460 0 1 {name=l175 lab=vdd}
T {timer current, about 50 nA at tt from the beta
multiplier, so the pulse starts once the bias runs} -40 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1460 0 0 {name=C4 model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1430 0 1 {name=l137 lab=delay}
C {devices/lab_pin.sym} 240 1490 0 1 {name=l138 lab=vss}
T {62 fF, tie held about 1.5 us after the timer starts} 300 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1460 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1430 0 1 {name=l139 lab=delay}
C {devices/lab_pin.sym} 560 1460 0 0 {name=l140 lab=en_b}
C {devices/lab_pin.sym} 600 1490 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 600 1460 0 1 {name=l142 lab=vss}
T {re-arms the timer with en low} 640 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1460 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1430 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 900 1460 0 0 {name=l144 lab=en_b}
C {devices/lab_pin.sym} 940 1490 0 1 {name=l145 lab=nor}
C {devices/lab_pin.sym} 940 1460 0 1 {name=l146 lab=vdd}
T {NOR of en_b and delay} 980 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1460 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l147 lab=nor}
C {devices/lab_pin.sym} 1240 1460 0 0 {name=l148 lab=delay}
C {devices/lab_pin.sym} 1280 1490 0 1 {name=l149 lab=tie_b}
C {devices/lab_pin.sym} 1280 1460 0 1 {name=l150 lab=vdd}
T {NOR} 1320 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1460 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l151 lab=tie_b}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l152 lab=en_b}
C {devices/lab_pin.sym} 1620 1490 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1620 1460 0 1 {name=l154 lab=vss}
T {NOR} 1660 1500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1720 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1690 0 1 {name=l155 lab=tie_b}
C {devices/lab_pin.sym} -120 1720 0 0 {name=l156 lab=delay}
C {devices/lab_pin.sym} -80 1750 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} -80 1720 0 1 {name=l158 lab=vss}
T {NOR} -40 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1720 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1690 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l160 lab=tie_b}
C {devices/lab_pin.sym} 260 1750 0 1 {name=l161 lab=tie_x}
C {devices/lab_pin.sym} 260 1720 0 1 {name=l162 lab=vdd}
T {sharpens the slow NOR output} 300 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1720 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1690 0 1 {name=l163 lab=tie_x}
C {devices/lab_pin.sym} 560 1720 0 0 {name=l164 lab=tie_b}
C {devices/lab_pin.sym} 600 1750 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 600 1720 0 1 {name=l166 lab=vss}
T {inverter} 640 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1720 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1690 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 900 1720 0 0 {name=l168 lab=tie_x}
C {devices/lab_pin.sym} 940 1750 0 1 {name=l169 lab=tie}
C {devices/lab_pin.sym} 940 1720 0 1 {name=l170 lab=vdd}
T {drives eight tie switches} 980 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1720 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1690 0 1 {name=l171 lab=tie}
C {devices/lab_pin.sym} 1240 1720 0 0 {name=l172 lab=tie_x}
C {devices/lab_pin.sym} 1280 1750 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1280 1720 0 1 {name=l174 lab=vss}
T {inverter} 1320 1760 0 0 0.15 0.15 {}
T {Ramp reset} -100 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 2000 0 0 {name=C5 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 1970 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} -100 2030 0 1 {name=l177 lab=rising}
T {1.9 pF from vdd: a 100 us ramp to 1.8 V
still drives 35 nA into the diode} -40 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2000 0 0 {name=M40 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l178 lab=rising}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l179 lab=rising}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 260 2000 0 1 {name=l181 lab=vss}
T {diode, takes the ramp current} 300 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 2000 0 0 {name=M41 L=1 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l182 lab=delay}
C {devices/lab_pin.sym} 560 2000 0 0 {name=l183 lab=rising}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 600 2000 0 1 {name=l185 lab=vss}
T {4 times the diode current out of the timer: above
M39's current through a 100 us ramp at tt, ss_hot and,
just, ss_cold. Not more, because the diode decays
slowly after a fast ramp (tie released about 16 us
after a 1 us ramp at ss_hot)} 640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2000 0 0 {name=M42 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1970 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l187 lab=vbp}
C {devices/lab_pin.sym} 940 2030 0 1 {name=l188 lab=drain_ref}
C {devices/lab_pin.sym} 940 2000 0 1 {name=l189 lab=vdd}
T {about 17 nA at tt, half of what the slowest ramp drives through C5} 980 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2000 0 0 {name=M43 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l190 lab=drain_ref}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l191 lab=drain_ref}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l193 lab=vss}
T {sink reference} 1320 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M44 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l194 lab=rising}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l195 lab=drain_ref}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l197 lab=vss}
T {drains rising once vdd stops, so the timer
starts a few us after the ramp rather than
after the diode's slow logarithmic decay} 1660 2040 0 0 0.15 0.15 {}
