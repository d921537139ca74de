v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=trim_sign}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=trim_mag3}
C {devices/ipin.sym} 40 140 0 0 {name=p6 lab=trim_mag2}
C {devices/ipin.sym} 40 160 0 0 {name=p7 lab=trim_mag1}
C {devices/ipin.sym} 40 180 0 0 {name=p8 lab=trim_mag0}
C {devices/ipin.sym} 40 200 0 0 {name=p9 lab=trim_half}
C {devices/opin.sym} 40 220 0 0 {name=p10 lab=outp}
C {devices/opin.sym} 40 240 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} 40 260 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} 40 280 0 0 {name=p13 lab=vss}
T {TRIPLE-TAIL COMPARATOR} -300 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=Min_p L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l14 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 200 2 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 230 0 0 {name=l16 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l17 sig_type=std_logic lab=vss}
T {input pair, area for offset, lvt for 1.62 V headroom} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=Min_n L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l18 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 200 2 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 230 0 0 {name=l20 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 520 200 0 0 {name=l21 sig_type=std_logic lab=vss}
T {input pair, area for offset, lvt for 1.62 V headroom} 440 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mtail1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l22 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 780 200 2 0 {name=l23 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 820 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l25 sig_type=std_logic lab=vss}
T {stage 1 tail, sets the integration rate} 740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=Mpre_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l26 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l27 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {precharge, restores xp within the reset half-cycle} 1040 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Mpre_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l30 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l31 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {precharge, restores xn within the reset half-cycle} 1340 245 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 200 0 0 {name=Cwire_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l34 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l35 sig_type=std_logic lab=vss}
T {wire estimate 10f on xp} 1640 245 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 200 0 0 {name=Cwire_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l36 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l37 sig_type=std_logic lab=vss}
T {wire estimate 10f on xn} 1940 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=Msb_p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l38 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 2280 200 2 0 {name=l39 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {strobe inverter for the stage 2 tail} 2240 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Msb_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l42 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 180 420 2 0 {name=l43 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 220 450 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l45 sig_type=std_logic lab=vss}
T {strobe inverter for the stage 2 tail} 140 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=Mtail2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l46 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 480 420 2 0 {name=l47 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 520 390 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 420 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {stage 2 tail, off in reset} 440 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=Ms2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l50 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 780 420 2 0 {name=l51 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 390 0 0 {name=l52 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 820 420 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {stage 2 pair, gain into the latch} 740 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 420 0 0 {name=Ms2_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l54 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1080 420 2 0 {name=l55 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l56 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {stage 2 pair, gain into the latch} 1040 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=Ms2r_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l58 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1380 420 2 0 {name=l59 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l61 sig_type=std_logic lab=vss}
T {holds ap low until xp falls} 1340 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 420 0 0 {name=Ms2r_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l62 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1680 420 2 0 {name=l63 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l65 sig_type=std_logic lab=vss}
T {holds an low until xn falls} 1640 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=Mlx_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l66 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1980 420 2 0 {name=l67 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l68 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l69 sig_type=std_logic lab=vss}
T {latch cross pair} 1940 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 420 0 0 {name=Mlx_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l70 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2280 420 2 0 {name=l71 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l72 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l73 sig_type=std_logic lab=vss}
T {latch cross pair} 2240 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=Mli_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l74 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 180 640 2 0 {name=l75 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 670 0 0 {name=l76 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 220 640 0 0 {name=l77 sig_type=std_logic lab=vss}
T {latch input from stage 2} 140 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=Mli_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 0 {name=l78 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 480 640 2 0 {name=l79 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 520 670 0 0 {name=l80 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 520 640 0 0 {name=l81 sig_type=std_logic lab=vss}
T {latch input from stage 2} 440 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=Mtail3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l82 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 780 640 2 0 {name=l83 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 820 670 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l85 sig_type=std_logic lab=vss}
T {latch tail} 740 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=Mlu_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l86 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1080 640 2 0 {name=l87 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l88 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {latch cross pair, pull-up} 1040 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=Mlu_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l90 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1380 640 2 0 {name=l91 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l92 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {latch cross pair, pull-up} 1340 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=Mff_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l94 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1680 640 2 0 {name=l95 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {feedforward from stage 1, decides large inputs early} 1640 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=Mff_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l98 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1980 640 2 0 {name=l99 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {feedforward from stage 1, decides large inputs early} 1940 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 0 0 {name=Mlr_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l102 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2280 640 2 0 {name=l103 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2320 610 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {latch reset to vdd} 2240 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=Mlr_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l106 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 180 860 2 0 {name=l107 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 220 830 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 860 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {latch reset to vdd} 140 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 860 0 0 {name=Mop_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 890 0 0 {name=l110 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 860 2 0 {name=l111 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 520 830 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 860 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {output latch, drives the controller input} 440 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 860 0 0 {name=Mop_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 890 0 0 {name=l114 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 860 2 0 {name=l115 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 860 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {output latch, drives the controller input} 740 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 860 0 0 {name=Mop_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l118 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1080 860 2 0 {name=l119 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1120 890 0 0 {name=l120 sig_type=std_logic lab=outp_stack}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l121 sig_type=std_logic lab=vss}
T {output latch, series pair doubled} 1040 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=Mop_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l122 sig_type=std_logic lab=outp_stack}
C {devices/lab_pin.sym} 1380 860 2 0 {name=l123 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l125 sig_type=std_logic lab=vss}
T {output latch, series pair doubled} 1340 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 860 0 0 {name=Mon_pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 890 0 0 {name=l126 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1680 860 2 0 {name=l127 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 860 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {output latch, drives the controller input} 1640 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 860 0 0 {name=Mon_pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 890 0 0 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 860 2 0 {name=l131 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 860 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {output latch, drives the controller input} 1940 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 860 0 0 {name=Mon_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 830 0 0 {name=l134 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2280 860 2 0 {name=l135 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2320 890 0 0 {name=l136 sig_type=std_logic lab=outn_stack}
C {devices/lab_pin.sym} 2320 860 0 0 {name=l137 sig_type=std_logic lab=vss}
T {output latch, series pair doubled} 2240 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=Mon_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l138 sig_type=std_logic lab=outn_stack}
C {devices/lab_pin.sym} 180 1080 2 0 {name=l139 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l141 sig_type=std_logic lab=vss}
T {output latch, series pair doubled} 140 1125 0 0 0.25 0.25 {}
C {trim_array.sym} 200 1300 0 0 {name=xtrim}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l142 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l143 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l144 sig_type=std_logic lab=trim_sign}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l145 sig_type=std_logic lab=trim_mag3}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l146 sig_type=std_logic lab=trim_mag2}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l147 sig_type=std_logic lab=trim_mag1}
C {devices/lab_pin.sym} 80 1320 0 0 {name=l148 sig_type=std_logic lab=trim_mag0}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l149 sig_type=std_logic lab=trim_half}
C {devices/lab_pin.sym} 80 1360 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l151 sig_type=std_logic lab=vss}
T {offset trim on the stage 1 nodes} 140 1420 0 0 0.25 0.25 {}
