v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
T {inp} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inn dir=in}
T {inn} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=strobe dir=in}
T {strobe} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim_sign dir=in}
T {trim_sign} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trim_mag3 dir=in}
T {trim_mag3} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim_mag2 dir=in}
T {trim_mag2} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim_mag1 dir=in}
T {trim_mag1} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim_mag0 dir=in}
T {trim_mag0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim_half dir=in}
T {trim_half} -95 94 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
T {outp} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 0 -150 0 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
T {vdd} -10 -125 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {vss} -10 111 0 0 0.2 0.2 {}
T {@symname} -100 -165 0 0 0.3 0.3 {}
T {@name} 20 -165 0 0 0.3 0.3 {}
