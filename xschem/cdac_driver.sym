v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
T {in} -35 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 35 -6 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vref dir=inout}
T {vref} 0 -16 0 0 0.2 0.2 {hcenter=true}
L 4 0 40 0 20 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vss} 0 4 0 0 0.2 0.2 {hcenter=true}
T {@symname} -40 45 0 0 0.3 0.3 {}
T {@name} -40 -65 0 0 0.3 0.3 {}
