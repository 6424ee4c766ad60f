v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
T {vdd} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
T {vss} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
T {en} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=beta_in dir=in}
T {beta_in} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=shift_in dir=in}
T {shift_in} -55 34 0 0 0.2 0.2 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=vb_mix dir=out}
T {vb_mix} 55 -126 0 1 0.2 0.2 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vbp dir=out}
T {vbp} 55 -86 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vctl dir=out}
T {vctl} 55 -46 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=tie dir=out}
T {tie} 55 -6 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=en_b dir=out}
T {en_b} 55 34 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=beta_out dir=out}
T {beta_out} 55 74 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=shift_out dir=out}
T {shift_out} 55 114 0 1 0.2 0.2 {}
T {@symname} 0 -170 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -152 0 0 0.2 0.2 {}
