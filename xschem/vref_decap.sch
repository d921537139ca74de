v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DECOUPLING} -300 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/typeout/vref_decap.py; edit the script, not this file} -300 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mcap1 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mcap2 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 440 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mcap3 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 200 2 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mcap4 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 420 2 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 220 450 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 140 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=Mcap5 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 420 2 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 520 450 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 420 0 0 {name=l20 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 440 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=Mcap6 L=4 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 420 2 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 820 450 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low} 740 465 0 0 0.25 0.25 {}
