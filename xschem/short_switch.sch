v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP-PLATE SHORT SWITCH} 0 -760 0 0 0.5 0.5 {}
T {A transmission gate joins the two top plates while short is high. Each device is split in two
halves with drain and source swapped, so both plates see the same junctions.} 0 -700 0 0 0.3 0.3 {}
T {Drives 32 um of PMOS gate
in about 0.3 ns.} 410 630 0 0 0.2 0.2 {}
T {lvt for 0.72 V of drive at 1.62 V. Both halves
together are 32 um, for 0.80 kOhm at ss, -40 C.} 1140 -450 0 0 0.2 0.2 {}
T {lvt, helps near the rails. Kept small
for the plate junctions.} 1140 -150 0 0 0.2 0.2 {}
T {mirror half of Mn_ab} 1140 110 0 0 0.2 0.2 {}
T {mirror half of Mp_ab} 1140 390 0 0 0.2 0.2 {}
N 500 -380 770 -380 {lab=a}
N 830 -380 1100 -380 {lab=b}
N 500 -100 770 -100 {lab=a}
N 830 -100 1100 -100 {lab=b}
N 500 100 770 100 {lab=a}
N 830 100 1100 100 {lab=b}
N 500 380 770 380 {lab=a}
N 830 380 1100 380 {lab=b}
N 500 -380 500 0 {lab=a}
N 500 0 500 380 {lab=a}
N 1100 -380 1100 0 {lab=b}
N 1100 0 1100 380 {lab=b}
N 200 0 500 0 {lab=a}
N 1100 0 1400 0 {lab=b}
N 800 -480 800 -420 {lab=short_n}
N 720 -480 800 -480 {lab=short_n}
N 800 420 800 480 {lab=short_n}
N 720 480 800 480 {lab=short_n}
N 800 -60 800 0 {lab=short}
N 800 0 800 60 {lab=short}
N 720 0 800 0 {lab=short}
N 800 -380 800 -350 {lab=vdd}
N 800 -350 840 -350 {lab=vdd}
N 800 -130 800 -100 {lab=vss}
N 800 -130 840 -130 {lab=vss}
N 800 100 800 130 {lab=vss}
N 800 130 840 130 {lab=vss}
N 800 350 800 380 {lab=vdd}
N 800 350 840 350 {lab=vdd}
N 0 600 360 600 {lab=vdd}
N 0 920 360 920 {lab=vss}
N 320 600 320 650 {lab=vdd}
N 320 870 320 920 {lab=vss}
N 320 680 360 680 {lab=vdd}
N 360 600 360 680 {lab=vdd}
N 320 840 360 840 {lab=vss}
N 360 840 360 920 {lab=vss}
N 0 760 240 760 {lab=short}
N 240 680 280 680 {lab=short}
N 240 680 240 760 {lab=short}
N 240 760 240 840 {lab=short}
N 240 840 280 840 {lab=short}
N 320 710 320 760 {lab=short_n}
N 320 760 320 810 {lab=short_n}
N 320 760 460 760 {lab=short_n}
C {devices/iopin.sym} 200 0 0 1 {name=p_a lab=a}
C {devices/iopin.sym} 1400 0 0 0 {name=p_b lab=b}
C {devices/ipin.sym} 0 760 0 0 {name=p_short lab=short}
C {devices/iopin.sym} 0 600 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 920 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 1 0 {name=Mp_ab
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -80 3 0 {name=Mn_ab
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 80 1 0 {name=Mn_ba
L=0.15
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 3 0 {name=Mp_ba
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l1 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 720 480 0 0 {name=l2 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l3 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 840 -350 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -130 2 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 130 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 350 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=Mp_inv
L=0.15
W=3
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 840 0 0 {name=Mn_inv
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 460 760 2 0 {name=l8 sig_type=std_logic lab=short_n}
