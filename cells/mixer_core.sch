v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -940 2200 -940 {}
L 4 -400 -860 2200 -860 {}
T {mixer_core.sch  I and Q single-layer mixer quads with loads} -390 -920 0 0 0.4 0.4 {}
C {devices/iopin.sym} -340 -780 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -340 -740 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -340 -700 0 0 {name=p3 lab=gia1}
C {devices/ipin.sym} -340 -660 0 0 {name=p4 lab=gia2}
C {devices/ipin.sym} -340 -620 0 0 {name=p5 lab=gib1}
C {devices/ipin.sym} -340 -580 0 0 {name=p6 lab=gib2}
C {devices/ipin.sym} -340 -540 0 0 {name=p7 lab=gqa1}
C {devices/ipin.sym} -340 -500 0 0 {name=p8 lab=gqa2}
C {devices/ipin.sym} -340 -460 0 0 {name=p9 lab=gqb1}
C {devices/ipin.sym} -340 -420 0 0 {name=p10 lab=gqb2}
C {devices/opin.sym} -340 -380 0 0 {name=p11 lab=bb_ip}
C {devices/opin.sym} -340 -340 0 0 {name=p12 lab=bb_in}
C {devices/opin.sym} -340 -300 0 0 {name=p13 lab=bb_qp}
C {devices/opin.sym} -340 -260 0 0 {name=p14 lab=bb_qn}
C {sky130_fd_pr/res_high_po.sym} 40 -700 0 0 {name=RLIP_1
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 -670 0 1 {name=l200 lab=rlip_1}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 90 -700 0 0 {name=RLIP_2
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 90 -730 0 1 {name=l201 lab=rlip_1}
C {devices/lab_pin.sym} 90 -670 0 1 {name=l202 lab=rlip_2}
C {devices/lab_pin.sym} 70 -700 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 -700 0 0 {name=RLIP_3
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -730 0 1 {name=l204 lab=rlip_2}
C {devices/lab_pin.sym} 140 -670 0 1 {name=l205 lab=rlip_3}
C {devices/lab_pin.sym} 120 -700 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 190 -700 0 0 {name=RLIP_4
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 190 -730 0 1 {name=l207 lab=rlip_3}
C {devices/lab_pin.sym} 190 -670 0 1 {name=l2 lab=bb_ip}
C {devices/lab_pin.sym} 170 -700 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 -700 0 0 {name=RLIN_1
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -730 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 260 -670 0 1 {name=l209 lab=rlin_1}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 310 -700 0 0 {name=RLIN_2
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 310 -730 0 1 {name=l210 lab=rlin_1}
C {devices/lab_pin.sym} 310 -670 0 1 {name=l211 lab=rlin_2}
C {devices/lab_pin.sym} 290 -700 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -700 0 0 {name=RLIN_3
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -730 0 1 {name=l213 lab=rlin_2}
C {devices/lab_pin.sym} 360 -670 0 1 {name=l214 lab=rlin_3}
C {devices/lab_pin.sym} 340 -700 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 410 -700 0 0 {name=RLIN_4
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 410 -730 0 1 {name=l216 lab=rlin_3}
C {devices/lab_pin.sym} 410 -670 0 1 {name=l5 lab=bb_in}
C {devices/lab_pin.sym} 390 -700 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -700 0 0 {name=RLQP_1
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -730 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l218 lab=rlqp_1}
C {devices/lab_pin.sym} 460 -700 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 530 -700 0 0 {name=RLQP_2
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 -730 0 1 {name=l219 lab=rlqp_1}
C {devices/lab_pin.sym} 530 -670 0 1 {name=l220 lab=rlqp_2}
C {devices/lab_pin.sym} 510 -700 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -700 0 0 {name=RLQP_3
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 -730 0 1 {name=l222 lab=rlqp_2}
C {devices/lab_pin.sym} 580 -670 0 1 {name=l223 lab=rlqp_3}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 630 -700 0 0 {name=RLQP_4
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 630 -730 0 1 {name=l225 lab=rlqp_3}
C {devices/lab_pin.sym} 630 -670 0 1 {name=l8 lab=bb_qp}
C {devices/lab_pin.sym} 610 -700 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -700 0 0 {name=RLQN_1
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -730 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 -670 0 1 {name=l227 lab=rlqn_1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 -700 0 0 {name=RLQN_2
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 -730 0 1 {name=l228 lab=rlqn_1}
C {devices/lab_pin.sym} 750 -670 0 1 {name=l229 lab=rlqn_2}
C {devices/lab_pin.sym} 730 -700 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=RLQN_3
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -730 0 1 {name=l231 lab=rlqn_2}
C {devices/lab_pin.sym} 800 -670 0 1 {name=l232 lab=rlqn_3}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 -700 0 0 {name=RLQN_4
W=5.73
L=29.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -730 0 1 {name=l234 lab=rlqn_3}
C {devices/lab_pin.sym} 850 -670 0 1 {name=l11 lab=bb_qn}
C {devices/lab_pin.sym} 830 -700 0 0 {name=l235 lab=vss}
T {R_L 7.4 kohm in four series segments of L 29.4, drawn interleaved; gain goes as R_eff at no supply cost, and the CM loop supplies the rest of the mixer current; widest res_high_po (W 5.73) so that its mismatch adds under 10 mV of offset} 0 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MIA1_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l13 lab=gia1}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l14 lab=bb_ip}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -480 0 0 {name=MIA1_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l17 lab=gia1}
C {devices/lab_pin.sym} 200 -510 0 1 {name=l18 lab=bb_ip}
C {devices/lab_pin.sym} 200 -450 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -480 0 0 {name=MIA1_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l21 lab=gia1}
C {devices/lab_pin.sym} 380 -510 0 1 {name=l22 lab=bb_ip}
C {devices/lab_pin.sym} 380 -450 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 -480 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -480 0 0 {name=MIA1_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l25 lab=gia1}
C {devices/lab_pin.sym} 560 -510 0 1 {name=l26 lab=bb_ip}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 560 -480 0 1 {name=l28 lab=vss}
T {I A1: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 660 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=MIA2_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l29 lab=gia2}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l30 lab=bb_in}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -330 0 0 {name=MIA2_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l33 lab=gia2}
C {devices/lab_pin.sym} 200 -360 0 1 {name=l34 lab=bb_in}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -330 0 0 {name=MIA2_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l37 lab=gia2}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l38 lab=bb_in}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -330 0 0 {name=MIA2_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l41 lab=gia2}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l42 lab=bb_in}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l44 lab=vss}
T {I A2: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 660 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MIB1_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l45 lab=gib1}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l46 lab=bb_ip}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -180 0 0 {name=MIB1_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l49 lab=gib1}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l50 lab=bb_ip}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 200 -180 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -180 0 0 {name=MIB1_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l53 lab=gib1}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l54 lab=bb_ip}
C {devices/lab_pin.sym} 380 -150 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -180 0 0 {name=MIB1_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l57 lab=gib1}
C {devices/lab_pin.sym} 560 -210 0 1 {name=l58 lab=bb_ip}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l60 lab=vss}
T {I B1: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 660 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MIB2_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l61 lab=gib2}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l62 lab=bb_in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -30 0 0 {name=MIB2_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l65 lab=gib2}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l66 lab=bb_in}
C {devices/lab_pin.sym} 200 0 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -30 0 0 {name=MIB2_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l69 lab=gib2}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l70 lab=bb_in}
C {devices/lab_pin.sym} 380 0 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -30 0 0 {name=MIB2_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l73 lab=gib2}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l74 lab=bb_in}
C {devices/lab_pin.sym} 560 0 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l76 lab=vss}
T {I B2: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 660 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=MQA1_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l77 lab=gqa1}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l78 lab=bb_qp}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -480 0 0 {name=MQA1_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -480 0 0 {name=l81 lab=gqa1}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l82 lab=bb_qp}
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -480 0 0 {name=MQA1_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l85 lab=gqa1}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l86 lab=bb_qp}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -480 0 0 {name=MQA1_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l89 lab=gqa1}
C {devices/lab_pin.sym} 1460 -510 0 1 {name=l90 lab=bb_qp}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1460 -480 0 1 {name=l92 lab=vss}
T {Q A1: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 1560 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -330 0 0 {name=MQA2_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l93 lab=gqa2}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l94 lab=bb_qn}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -330 0 0 {name=MQA2_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=l97 lab=gqa2}
C {devices/lab_pin.sym} 1100 -360 0 1 {name=l98 lab=bb_qn}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -330 0 0 {name=MQA2_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l101 lab=gqa2}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l102 lab=bb_qn}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -330 0 0 {name=MQA2_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l105 lab=gqa2}
C {devices/lab_pin.sym} 1460 -360 0 1 {name=l106 lab=bb_qn}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l108 lab=vss}
T {Q A2: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 1560 -370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MQB1_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l109 lab=gqb1}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l110 lab=bb_qp}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -180 0 0 {name=MQB1_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l113 lab=gqb1}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l114 lab=bb_qp}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -180 0 0 {name=MQB1_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l117 lab=gqb1}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l118 lab=bb_qp}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -180 0 0 {name=MQB1_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l121 lab=gqb1}
C {devices/lab_pin.sym} 1460 -210 0 1 {name=l122 lab=bb_qp}
C {devices/lab_pin.sym} 1460 -150 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1460 -180 0 1 {name=l124 lab=vss}
T {Q B1: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 1560 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -30 0 0 {name=MQB2_1 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l125 lab=gqb2}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l126 lab=bb_qn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -30 0 0 {name=MQB2_2 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l129 lab=gqb2}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l130 lab=bb_qn}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -30 0 0 {name=MQB2_3 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l133 lab=gqb2}
C {devices/lab_pin.sym} 1280 -60 0 1 {name=l134 lab=bb_qn}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -30 0 0 {name=MQB2_4 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l137 lab=gqb2}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l138 lab=bb_qn}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l140 lab=vss}
T {Q B2: 4 units of 2 fingers W 4 L 0.25, W*L 8 um2, the gate that the LO buffers can drive within the supply budget} 1560 -70 0 0 0.15 0.15 {}
