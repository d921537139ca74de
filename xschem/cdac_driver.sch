v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDAC BOTTOM-PLATE DRIVER} -300 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/typeout/cdac_driver.py; edit the script, not this file} -300 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 80 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 40 100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mup L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vref}
T {pull-up from vref, 4x Mdown for its 1.2 V drive, rise settles in about 1 ns} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mdown L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pull-down, settles in 0.5 ns into eight units} 440 245 0 0 0.25 0.25 {}
