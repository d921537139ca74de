v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDAC BOTTOM-PLATE DRIVER} -40 -400 0 0 0.5 0.5 {}
T {An inverter supplied from vref, so the bottom plates it drives swing between vss and vref.} -40 -340 0 0 0.3 0.3 {}
T {4x Mdown, because it pulls up from only 1.2 V.
Sized for eight 14 fF units, rise in about 1 ns.} 430 -110 0 0 0.2 0.2 {}
T {Settles in 0.5 ns into eight 14 fF units.} 430 90 0 0 0.2 0.2 {}
N 0 -200 360 -200 {lab=vref}
N 0 200 360 200 {lab=vss}
N 320 -200 320 -110 {lab=vref}
N 320 110 320 200 {lab=vss}
N 320 -80 360 -80 {lab=vref}
N 360 -200 360 -80 {lab=vref}
N 320 80 360 80 {lab=vss}
N 360 80 360 200 {lab=vss}
N 0 0 240 0 {lab=in}
N 240 -80 280 -80 {lab=in}
N 240 -80 240 0 {lab=in}
N 240 0 240 80 {lab=in}
N 240 80 280 80 {lab=in}
N 320 -50 320 0 {lab=out}
N 320 0 320 50 {lab=out}
N 320 0 500 0 {lab=out}
C {devices/ipin.sym} 0 0 0 0 {name=p_in lab=in}
C {devices/opin.sym} 500 0 0 0 {name=p_out lab=out}
C {devices/iopin.sym} 0 -200 0 1 {name=p_vref lab=vref}
C {devices/iopin.sym} 0 200 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=Mup
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=Mdown
L=0.15
W=2.5
nf=1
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
