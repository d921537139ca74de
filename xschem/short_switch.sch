v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP-PLATE SHORT SWITCH} -300 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/typeout/short_switch.py; edit the script, not this file} -300 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=short}
C {devices/iopin.sym} 40 100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mp_inv L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives 20 um of PMOS gate in about 0.3 ns} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mn_inv L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives 20 um of PMOS gate in about 0.3 ns} 440 245 0 0 0.25 0.25 {}
T {Each device is split in two halves with drain and source swapped, so both plates see the same junctions.} -300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=Mp_ab L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 200 2 0 {name=l10 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt for 0.72 V drive at 1.62 V, 20 um total for 1.26 kOhm at ss -40 C} 740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=Mp_ba L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l14 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror half of Mp_ab} 1040 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=Mn_ab L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 420 2 0 {name=l18 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 220 450 0 0 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 420 0 0 {name=l20 sig_type=std_logic lab=vss}
T {lvt, helps near the rails, small for plate junctions} 140 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 420 0 0 {name=Mn_ba L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 480 420 2 0 {name=l22 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 520 450 0 0 {name=l23 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {mirror half of Mn_ab} 440 465 0 0 0.25 0.25 {}
