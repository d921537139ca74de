v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=clk dir=in}
T {clk} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=sample_en dir=in}
T {sample_en} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=cmp_en dir=in}
T {cmp_en} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=short_en dir=in}
T {short_en} -65 24 0 0 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=sample dir=out}
T {sample} 65 -36 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=strobe dir=out}
T {strobe} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=short dir=out}
T {short} 65 4 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} -70 75 0 0 0.3 0.3 {}
T {@name} -70 -95 0 0 0.3 0.3 {}
