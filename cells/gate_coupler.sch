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
T {vdd and vss carry no device: every
n-well sits on its own source} -380 -120 0 0 0.15 0.15 {}
T {Coupling} -100 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -300 0 0 {name=C_RF model=cap_mim_m3_1 W=12.9 L=12.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l1 lab=g}
C {devices/lab_pin.sym} -60 -270 0 1 {name=l2 lab=rf}
T {340 fF at tt, four times the 85 fF C_gg
of the 16 um2 device at LO high, so
a = 0.60 with C_tot near 572 fF.
Bottom plate on rf} -30 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C_LO model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l3 lab=g}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l4 lab=lo}
T {143 fF at tt, b = 0.25: a full-rail LO
turns the LO-low device off at ss_hot,
1.4 V. Bottom plate on lo, so its
substrate parasitic loads the buffer} 270 -330 0 0 0.15 0.15 {}
T {Bias path} -100 -160 0 0 0.25 0.25 {}
T {Eight anti-parallel pfet pairs in series from vb to g. Each pair is two diode-connected
devices in mirror image, each n-well tied to its own source, so every device sees only
differences of its own terminals and the I-V is odd about vb at any level and corner.
The gate mean stays at vb under the +-b*vdd/2 LO swing, where a one-sided element would
rectify it. Eight in series keep each pair near 30 mV, where Vt mismatch shifts the mean least.} -100 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 20 0 0 {name=MA1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 20 0 0 {name=l5 lab=vb}
C {devices/lab_pin.sym} -40 50 0 1 {name=l6 lab=vb}
C {devices/lab_pin.sym} -40 -10 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} -40 20 0 1 {name=l8 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} -60 160 0 0 {name=MB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 160 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} -40 190 0 1 {name=l10 lab=n1}
C {devices/lab_pin.sym} -40 130 0 1 {name=l11 lab=vb}
C {devices/lab_pin.sym} -40 160 0 1 {name=l12 lab=vb}
C {sky130_fd_pr/pfet_01v8.sym} 90 20 0 0 {name=MA2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 20 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 110 50 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 110 -10 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 110 20 0 1 {name=l16 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 90 160 0 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 160 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 110 190 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} 110 130 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 110 160 0 1 {name=l20 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 240 20 0 0 {name=MA3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 260 50 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l23 lab=n3}
C {devices/lab_pin.sym} 260 20 0 1 {name=l24 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=MB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 160 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 260 190 0 1 {name=l26 lab=n3}
C {devices/lab_pin.sym} 260 130 0 1 {name=l27 lab=n2}
C {devices/lab_pin.sym} 260 160 0 1 {name=l28 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 390 20 0 0 {name=MA4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 20 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 410 50 0 1 {name=l30 lab=n3}
C {devices/lab_pin.sym} 410 -10 0 1 {name=l31 lab=n4}
C {devices/lab_pin.sym} 410 20 0 1 {name=l32 lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 390 160 0 0 {name=MB4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 160 0 0 {name=l33 lab=n4}
C {devices/lab_pin.sym} 410 190 0 1 {name=l34 lab=n4}
C {devices/lab_pin.sym} 410 130 0 1 {name=l35 lab=n3}
C {devices/lab_pin.sym} 410 160 0 1 {name=l36 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 540 20 0 0 {name=MA5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l37 lab=n4}
C {devices/lab_pin.sym} 560 50 0 1 {name=l38 lab=n4}
C {devices/lab_pin.sym} 560 -10 0 1 {name=l39 lab=n5}
C {devices/lab_pin.sym} 560 20 0 1 {name=l40 lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 540 160 0 0 {name=MB5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 160 0 0 {name=l41 lab=n5}
C {devices/lab_pin.sym} 560 190 0 1 {name=l42 lab=n5}
C {devices/lab_pin.sym} 560 130 0 1 {name=l43 lab=n4}
C {devices/lab_pin.sym} 560 160 0 1 {name=l44 lab=n4}
C {sky130_fd_pr/pfet_01v8.sym} 690 20 0 0 {name=MA6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 20 0 0 {name=l45 lab=n5}
C {devices/lab_pin.sym} 710 50 0 1 {name=l46 lab=n5}
C {devices/lab_pin.sym} 710 -10 0 1 {name=l47 lab=n6}
C {devices/lab_pin.sym} 710 20 0 1 {name=l48 lab=n6}
C {sky130_fd_pr/pfet_01v8.sym} 690 160 0 0 {name=MB6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 160 0 0 {name=l49 lab=n6}
C {devices/lab_pin.sym} 710 190 0 1 {name=l50 lab=n6}
C {devices/lab_pin.sym} 710 130 0 1 {name=l51 lab=n5}
C {devices/lab_pin.sym} 710 160 0 1 {name=l52 lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 840 20 0 0 {name=MA7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l53 lab=n6}
C {devices/lab_pin.sym} 860 50 0 1 {name=l54 lab=n6}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l55 lab=n7}
C {devices/lab_pin.sym} 860 20 0 1 {name=l56 lab=n7}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MB7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 160 0 0 {name=l57 lab=n7}
C {devices/lab_pin.sym} 860 190 0 1 {name=l58 lab=n7}
C {devices/lab_pin.sym} 860 130 0 1 {name=l59 lab=n6}
C {devices/lab_pin.sym} 860 160 0 1 {name=l60 lab=n6}
C {sky130_fd_pr/pfet_01v8.sym} 990 20 0 0 {name=MA8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 20 0 0 {name=l61 lab=n7}
C {devices/lab_pin.sym} 1010 50 0 1 {name=l62 lab=n7}
C {devices/lab_pin.sym} 1010 -10 0 1 {name=l63 lab=g}
C {devices/lab_pin.sym} 1010 20 0 1 {name=l64 lab=g}
C {sky130_fd_pr/pfet_01v8.sym} 990 160 0 0 {name=MB8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 160 0 0 {name=l65 lab=g}
C {devices/lab_pin.sym} 1010 190 0 1 {name=l66 lab=g}
C {devices/lab_pin.sym} 1010 130 0 1 {name=l67 lab=n7}
C {devices/lab_pin.sym} 1010 160 0 1 {name=l68 lab=n7}
T {L = 0.15 so the channel, not the forward
drain junction, carries the current.
W = 4 against Vt mismatch. Above 30 Mohm
averaged over the LO swing at ff, 105 C} -60 240 0 0 0.15 0.15 {}
