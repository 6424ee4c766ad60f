v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 0 -120 0 -140 {}
T {vdd} -10 -118 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
T {vss} -10 108 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {gia1} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {gia2} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {gib1} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {gib2} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {gqa1} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {gqa2} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {gqb1} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {gqb2} -75 64 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {bb_ip} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {bb_in} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {bb_qp} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {bb_qn} 75 24 0 1 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=gia1 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gia2 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gib1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gib2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=gqa1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=gqa2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=gqb1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=gqb2 dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=bb_ip dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=bb_in dir=out}
B 5 97.5 7.5 102.5 12.5 {name=bb_qp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=bb_qn dir=out}
T {@symname} 0 -160 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -135 0 0 0.2 0.2 {}
