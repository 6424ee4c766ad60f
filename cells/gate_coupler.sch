v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
gate_coupler.sch  coupling and bias of one mixer gate
==========================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -380 0 0 {name=p1 lab=lo}
C {devices/ipin.sym} -380 -340 0 0 {name=p2 lab=rf}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=vb}
C {devices/opin.sym} -380 -260 0 0 {name=p4 lab=g}
C {devices/iopin.sym} -380 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -180 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -380 -140 0 0 {name=p7 lab=vctl}
C {devices/ipin.sym} -380 -100 0 0 {name=p8 lab=tie}
C {devices/ipin.sym} -380 -60 0 0 {name=p9 lab=en_b}
T {vdd feeds only the tie inverter. vss takes the
power-down pull of the gate and the divider plates} -380 -20 0 0 0.15 0.15 {}
T {Coupling} -100 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -300 0 0 {name=C_RF model=cap_mim_m3_1 W=10.05 L=10.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l1 lab=g}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l2 lab=rf}
T {208 fF at tt, four times the 52 fF C_g
of the 8 um2 device averaged over the
gate swing, so a = 0.59 with C_tot near
352 fF. Bottom plate on rf} -30 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C_LO model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l3 lab=g}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l4 lab=lo}
T {88 fF at tt, b = 0.25: a full-rail LO
turns the LO-low device off at ss_hot,
1.4 V. Bottom plate on lo, so its
substrate parasitic loads the buffer} 270 -330 0 0 0.15 0.15 {}
T {Bias path} -100 -160 0 0 0.25 0.25 {}
T {The bootstrap divider r follows the LO as the gate does, so R_G (MR) sees only what is
left of the swing and stays linear. The linear R_X gives r the DC of vb without rectifying.
MR's gate rides on its own LO divider rg and takes its DC from vctl, the replica level in bias_gen,
so R_G holds its value at every corner. C_BD and C_GD are trimmed to the coupling caps
with the gate_bias bench (gate_shift_mv near zero), so retrim them when C_RF or C_LO change.} -100 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 160 0 0 {name=C_B model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 130 0 1 {name=l101 lab=r}
C {devices/lab_pin.sym} -100 190 0 1 {name=l102 lab=lo}
T {LO share of the bootstrap divider} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=C_BD model=cap_mim_m3_1 W=3.17 L=3.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 1 {name=l103 lab=r}
C {devices/lab_pin.sym} 240 190 0 1 {name=l104 lab=vss}
T {r's LO share a little under the gate's, which
centres the gate mean shift over tt, ss_cold and ff_cold} 300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 160 0 0 {name=R_X W=0.35 L=197.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 130 0 1 {name=l105 lab=vb}
C {devices/lab_pin.sym} 580 190 0 1 {name=l106 lab=r}
C {devices/lab_pin.sym} 560 160 0 0 {name=l107 lab=vss}
T {200 kohm, settles r in tens of ns} 640 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 160 0 0 {name=C_G model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l108 lab=rg}
C {devices/lab_pin.sym} 920 190 0 1 {name=l109 lab=lo}
T {LO share of MR's gate, n times r's so that MR's current does not follow the LO} 980 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 160 0 0 {name=C_GD model=cap_mim_m3_1 W=1.75 L=1.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l110 lab=rg}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l111 lab=vss}
T {rg's LO share about 1.2 times r's, trimmed
together with C_BD and C_RG on the gate_bias bench} 1320 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 160 0 0 {name=R_Y W=0.35 L=197.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l112 lab=vctl}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l113 lab=rg}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l114 lab=vss}
T {200 kohm, DC of MR's gate} 1660 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=MR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 1 {name=l115 lab=g}
C {devices/lab_pin.sym} -120 420 0 0 {name=l116 lab=rg}
C {devices/lab_pin.sym} -80 450 0 1 {name=l117 lab=r}
C {devices/lab_pin.sym} -80 420 0 1 {name=l118 lab=vss}
T {R_G, weak inversion, 1/143 of the replica in bias_gen} -40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 420 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 390 0 1 {name=l119 lab=g}
C {devices/lab_pin.sym} 220 420 0 0 {name=l120 lab=tie}
C {devices/lab_pin.sym} 260 450 0 1 {name=l121 lab=tied}
C {devices/lab_pin.sym} 260 420 0 1 {name=l122 lab=vss}
T {start-up tie switch, with MTP a transmission gate
whose overlap and channel charges cancel at release} 300 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 580 420 0 0 {name=R_T W=0.35 L=197.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 390 0 1 {name=l123 lab=tied}
C {devices/lab_pin.sym} 580 450 0 1 {name=l124 lab=r}
C {devices/lab_pin.sym} 560 420 0 0 {name=l125 lab=vss}
T {200 kohm tie, far above the gate reactance} 640 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 420 0 0 {name=MD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 390 0 1 {name=l126 lab=g}
C {devices/lab_pin.sym} 900 420 0 0 {name=l127 lab=en_b}
C {devices/lab_pin.sym} 940 450 0 1 {name=l128 lab=stack}
C {devices/lab_pin.sym} 940 420 0 1 {name=l129 lab=vss}
T {power-down pull to vss} 980 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 420 0 0 {name=MD2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l130 lab=stack}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l131 lab=en_b}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l133 lab=vss}
T {stacked so the off leakage stays in fA} 1320 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=C_RG model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l134 lab=rg}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l135 lab=rf}
T {RF share of MR's gate, n/2 of the gate's, so that MR's
gate sits at the midpoint of g and r for the RF and its
current is odd in the RF across it (sinh in weak
inversion). A tone then moves no gate mean. Pair B
takes rf on vss, so this is its dummy and its rg
keeps pair A's LO share}  1320 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 680 0 0 {name=MTP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 650 0 1 {name=l136 lab=tied}
C {devices/lab_pin.sym} 220 680 0 0 {name=l137 lab=tie_n}
C {devices/lab_pin.sym} 260 710 0 1 {name=l138 lab=g}
C {devices/lab_pin.sym} 260 680 0 1 {name=l139 lab=vdd}
T {conducts where MT cannot, 0.4 Mohm at ss_cold
with the gate near 0.75 V against 2.5 Mohm for a
W=10 nfet alone} 300 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 680 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 650 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 560 680 0 0 {name=l141 lab=tie}
C {devices/lab_pin.sym} 600 710 0 1 {name=l142 lab=tie_n}
C {devices/lab_pin.sym} 600 680 0 1 {name=l143 lab=vdd}
T {local tie inverter, so the block keeps its ports} 640 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 680 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 650 0 1 {name=l144 lab=tie_n}
C {devices/lab_pin.sym} 900 680 0 0 {name=l145 lab=tie}
C {devices/lab_pin.sym} 940 710 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 940 680 0 1 {name=l147 lab=vss}
T {tie inverter} 980 720 0 0 0.15 0.15 {}
