v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GENERATOR} -300 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/typeout/clock_gen.py; edit the script, not this file} -300 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 60 0 0 {name=p2 lab=sample_en}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=cmp_en}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=short_en}
C {devices/opin.sym} 40 120 0 0 {name=p5 lab=sample}
C {devices/opin.sym} 40 140 0 0 {name=p6 lab=strobe}
C {devices/opin.sym} 40 160 0 0 {name=p7 lab=short}
C {devices/iopin.sym} 40 180 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 200 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mp_cen L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=cmp_en_n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, cmp_en changes half a cycle before use} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mn_cen L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=cmp_en_n}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum, cmp_en changes half a cycle before use} 440 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=Mpa_stb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 2 0 {name=l10 sig_type=std_logic lab=cmp_en_n}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 sig_type=std_logic lab=stb_mid}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {series pull-up 4x, clk nearest the output} 740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=Mpb_stb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=stb_mid}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15 sig_type=std_logic lab=strobe_pre}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {series pull-up 4x, clk nearest the output} 1040 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mna_stb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=strobe_pre}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l18 sig_type=std_logic lab=cmp_en_n}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 1340 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=Mnb_stb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=strobe_pre}
C {devices/lab_pin.sym} 1680 200 2 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 1640 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=Mp_stb1 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 420 2 0 {name=l26 sig_type=std_logic lab=strobe_pre}
C {devices/lab_pin.sym} 220 450 0 0 {name=l27 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 220 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {taper x3 towards the output stage} 140 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=Mn_stb1 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l29 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 480 420 2 0 {name=l30 sig_type=std_logic lab=strobe_pre}
C {devices/lab_pin.sym} 520 450 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {taper x3 towards the output stage} 440 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=Mp_stb2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 420 2 0 {name=l34 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 820 450 0 0 {name=l35 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 820 420 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {drives 30 fF of comparator gates in under 100 ps} 740 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=Mn_stb2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l37 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1080 420 2 0 {name=l38 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {drives 30 fF of comparator gates in under 100 ps} 1040 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=Mp_sen L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 420 2 0 {name=l42 sig_type=std_logic lab=sample_en}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l43 sig_type=std_logic lab=sample_en_n}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {minimum, input from a kit buffer} 1340 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 420 0 0 {name=Mn_sen L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l45 sig_type=std_logic lab=sample_en_n}
C {devices/lab_pin.sym} 1680 420 2 0 {name=l46 sig_type=std_logic lab=sample_en}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l48 sig_type=std_logic lab=vss}
T {minimum, input from a kit buffer} 1640 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=Mpa_smp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 640 2 0 {name=l50 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 220 670 0 0 {name=l51 sig_type=std_logic lab=smp_mid}
C {devices/lab_pin.sym} 220 640 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {series pull-up 4x, short gates sample off} 140 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=Mpb_smp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 0 {name=l53 sig_type=std_logic lab=smp_mid}
C {devices/lab_pin.sym} 480 640 2 0 {name=l54 sig_type=std_logic lab=sample_en_n}
C {devices/lab_pin.sym} 520 670 0 0 {name=l55 sig_type=std_logic lab=sample_pre}
C {devices/lab_pin.sym} 520 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {series pull-up 4x, short gates sample off} 440 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=Mna_smp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l57 sig_type=std_logic lab=sample_pre}
C {devices/lab_pin.sym} 780 640 2 0 {name=l58 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 820 670 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 740 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=Mnb_smp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l61 sig_type=std_logic lab=sample_pre}
C {devices/lab_pin.sym} 1080 640 2 0 {name=l62 sig_type=std_logic lab=sample_en_n}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l64 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 1040 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=Mp_smp1 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 640 2 0 {name=l66 sig_type=std_logic lab=sample_pre}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l67 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {taper x3 towards the output stage} 1340 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=Mn_smp1 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l69 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1680 640 2 0 {name=l70 sig_type=std_logic lab=sample_pre}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l72 sig_type=std_logic lab=vss}
T {taper x3 towards the output stage} 1640 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=Mp_smp2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 860 2 0 {name=l74 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 220 890 0 0 {name=l75 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 220 860 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {drives two bootstrap clock inputs in under 100 ps} 140 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 860 0 0 {name=Mn_smp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 0 {name=l77 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 480 860 2 0 {name=l78 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 520 890 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 860 0 0 {name=l80 sig_type=std_logic lab=vss}
T {drives two bootstrap clock inputs in under 100 ps} 440 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 860 0 0 {name=Mp_shen L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 860 2 0 {name=l82 sig_type=std_logic lab=short_en}
C {devices/lab_pin.sym} 820 890 0 0 {name=l83 sig_type=std_logic lab=short_en_n}
C {devices/lab_pin.sym} 820 860 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum, input from a kit buffer} 740 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 860 0 0 {name=Mn_shen L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l85 sig_type=std_logic lab=short_en_n}
C {devices/lab_pin.sym} 1080 860 2 0 {name=l86 sig_type=std_logic lab=short_en}
C {devices/lab_pin.sym} 1120 890 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum, input from a kit buffer} 1040 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 860 0 0 {name=Mpa_sht L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 860 2 0 {name=l90 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l91 sig_type=std_logic lab=sht_mid}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {series pull-up 4x, sample gates short off} 1340 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 860 0 0 {name=Mpb_sht L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l93 sig_type=std_logic lab=sht_mid}
C {devices/lab_pin.sym} 1680 860 2 0 {name=l94 sig_type=std_logic lab=short_en_n}
C {devices/lab_pin.sym} 1720 890 0 0 {name=l95 sig_type=std_logic lab=short_pre}
C {devices/lab_pin.sym} 1720 860 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {series pull-up 4x, sample gates short off} 1640 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=Mna_sht L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l97 sig_type=std_logic lab=short_pre}
C {devices/lab_pin.sym} 180 1080 2 0 {name=l98 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l100 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 140 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=Mnb_sht L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l101 sig_type=std_logic lab=short_pre}
C {devices/lab_pin.sym} 480 1080 2 0 {name=l102 sig_type=std_logic lab=short_en_n}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1080 0 0 {name=l104 sig_type=std_logic lab=vss}
T {parallel pull-down, minimum} 440 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1080 0 0 {name=Mp_sht1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1080 2 0 {name=l106 sig_type=std_logic lab=short_pre}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l107 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {minimum, light load} 740 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1080 0 0 {name=Mn_sht1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1050 0 0 {name=l109 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 1080 1080 2 0 {name=l110 sig_type=std_logic lab=short_pre}
C {devices/lab_pin.sym} 1120 1110 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1080 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum, light load} 1040 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1080 0 0 {name=Mp_sht2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1080 2 0 {name=l114 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l115 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {drives the short switch input} 1340 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1080 0 0 {name=Mn_sht2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l117 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1680 1080 2 0 {name=l118 sig_type=std_logic lab=short_n}
C {devices/lab_pin.sym} 1720 1110 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1080 0 0 {name=l120 sig_type=std_logic lab=vss}
T {drives the short switch input} 1640 1125 0 0 0.25 0.25 {}
