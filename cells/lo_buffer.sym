v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 70 -30 90 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vdd dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vss dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=en dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=lo dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=out dir=out}
T {vdd} -65 -36 0 0 0.15 0.15 {}
T {vss} -65 -16 0 0 0.15 0.15 {}
T {en} -65 4 0 0 0.15 0.15 {}
T {lo} -65 24 0 0 0.15 0.15 {}
T {out} 65 -36 0 1 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -62 0 0 0.2 0.2 {}
