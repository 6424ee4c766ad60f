v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
lo_buffer.sch  gated LO buffer for two C_LO
==================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -380 -260 0 0 {name=p4 lab=lo}
C {devices/opin.sym} -380 -220 0 0 {name=p5 lab=out}
T {Gate} -160 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MP_LO L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l1 lab=lo}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l3 lab=lo_n}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 20 -300 0 0 {name=MP_EN L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 40 -270 0 1 {name=l7 lab=lo_n}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 -160 0 0 {name=MN_LO L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -160 0 0 {name=l9 lab=lo}
C {devices/lab_pin.sym} -100 -190 0 1 {name=l10 lab=lo_n}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} -100 -160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -60 0 0 {name=MN_EN L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} -100 -90 0 1 {name=l14 lab=stack}
C {devices/lab_pin.sym} -100 -30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l16 lab=vss}
T {lo on the device next to the output.
Fanout near 2 into the first inverter,
about 15 fF on each LO pin} 60 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 100 0 0 {name=MP_ENB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 100 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} -100 70 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -100 130 0 1 {name=l19 lab=en_b}
C {devices/lab_pin.sym} -100 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 240 0 0 {name=MN_ENB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 240 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} -100 210 0 1 {name=l22 lab=en_b}
C {devices/lab_pin.sym} -100 270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -100 240 0 1 {name=l24 lab=vss}
T {en_b turns the two headers off} 60 160 0 0 0.15 0.15 {}
T {Taper} 300 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -440 0 0 {name=MH1 L=0.18 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l27 lab=rail_lo_p}
C {devices/lab_pin.sym} 360 -440 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 0 {name=MP1 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l29 lab=lo_n}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l30 lab=rail_lo_p}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l31 lab=lo_p}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=MN1 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l33 lab=lo_n}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l34 lab=lo_p}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l36 lab=vss}
T {Fanout near 2.2, p/n 5 for the slow
PMOS at ss_cold} 380 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2 L=0.15 W=26 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l37 lab=lo_p}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l39 lab=drive}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MN2 L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l41 lab=lo_p}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l42 lab=drive}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l44 lab=vss}
T {Fanout near 1.7 into the last stage.
High with en low, so its small NMOS
is the device that is off} 640 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=MH3 L=0.18 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -440 0 0 {name=l45 lab=en_b}
C {devices/lab_pin.sym} 880 -470 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 880 -410 0 1 {name=l47 lab=rail_out}
C {devices/lab_pin.sym} 880 -440 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -300 0 0 {name=MP3 L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l49 lab=drive}
C {devices/lab_pin.sym} 880 -330 0 1 {name=l50 lab=rail_out}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=MN3 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l53 lab=drive}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l54 lab=out}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=C_RAIL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l57 lab=rail_out}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l58 lab=vss}
T {About 150 fF (two C_LO paths, their bottom
plates and wire). p/n near 3.3, because at
ss_cold, 1.4 V the narrowed drive pulse leaves
MN3 short of gate and the low level binds} 900 -100 0 0 0.15 0.15 {}
T {Headers, L=0.18 and four times the PMOS below. With en low
each off PMOS sits under an off header, so neither sees full
vdd with its gate at its source. L=0.15 PMOS leak about
0.1 uA/um at ff_hot} 1000 -560 0 0 0.15 0.15 {}
T {1.8 pF holds rail_out
within 80 mV at tt} 1140 -330 0 0 0.15 0.15 {}
T {en low: lo_n high, out held low, every stage static} -160 320 0 0 0.15 0.15 {}
