v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 100 70 100 {}
L 4 -70 -40 -70 100 {}
L 4 70 -40 70 100 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=lo dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=rf dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=vb dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=g dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=vctl dir=in}
T {vctl} -65 34 0 0 0.15 0.15 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=tie dir=in}
T {tie} -65 54 0 0 0.15 0.15 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=en_b dir=in}
T {en_b} -65 74 0 0 0.15 0.15 {}
T {lo} -65 -26 0 0 0.15 0.15 {}
T {rf} -65 -6 0 0 0.15 0.15 {}
T {vb} -65 14 0 0 0.15 0.15 {}
T {g} 65 -26 0 1 0.15 0.15 {}
T {vdd} 65 -6 0 1 0.15 0.15 {}
T {vss} 65 14 0 1 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -52 0 0 0.2 0.2 {}
