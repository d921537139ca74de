v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=inout}
T {vin} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin_other dir=inout}
T {vin_other} -75 -6 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vout dir=inout}
T {vout} 75 -16 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sample dir=in}
T {sample} -75 14 0 0 0.2 0.2 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
T {vdd} 0 -26 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} 0 14 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 55 0 0 0.3 0.3 {}
T {@name} -80 -75 0 0 0.3 0.3 {}
