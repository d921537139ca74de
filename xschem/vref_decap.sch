v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DECOUPLING} -20 -330 0 0 0.5 0.5 {}
T {Four NMOS gate capacitors, 21 pF in all. With vref (1.2 V) on the gates every channel is
inverted, so each one stays close to its oxide capacitance at every corner. Through the
bench's 20 ohm the error left 5 ns after a step, (Q/C) exp(-t/RC), falls as C falls
below t/R, and 30 pF left 0.026 LSB at slow_cold, so the decap is kept small.} -20 -270 0 0 0.3 0.3 {}
T {a quarter of 21 pF} 120 100 0 0 0.2 0.2 {}
T {a quarter of 21 pF} 340 100 0 0 0.2 0.2 {}
T {a quarter of 21 pF} 560 100 0 0 0.2 0.2 {}
T {a quarter of 21 pF} 780 100 0 0 0.2 0.2 {}
T {Fingers of 5 um by 4 um keep the series resistance low.} -20 150 0 0 0.25 0.25 {}
N 0 -120 840 -120 {lab=vref}
N 0 80 870 80 {lab=vss}
N 180 -120 180 -20 {lab=vref}
N 150 20 150 80 {lab=vss}
N 180 20 180 80 {lab=vss}
N 210 20 210 80 {lab=vss}
N 400 -120 400 -20 {lab=vref}
N 370 20 370 80 {lab=vss}
N 400 20 400 80 {lab=vss}
N 430 20 430 80 {lab=vss}
N 620 -120 620 -20 {lab=vref}
N 590 20 590 80 {lab=vss}
N 620 20 620 80 {lab=vss}
N 650 20 650 80 {lab=vss}
N 840 -120 840 -20 {lab=vref}
N 810 20 810 80 {lab=vss}
N 840 20 840 80 {lab=vss}
N 870 20 870 80 {lab=vss}
C {devices/iopin.sym} 0 -120 0 1 {name=p_vref lab=vref}
C {devices/iopin.sym} 0 80 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 1 0 {name=Mcap1
L=4
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 1 0 {name=Mcap2
L=4
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 1 0 {name=Mcap3
L=4
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 1 0 {name=Mcap4
L=4
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
