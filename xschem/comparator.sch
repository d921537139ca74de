v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout/comparator.py; edit the script, not this file} -300 -260 0 0 0.3 0.3 {}
T {TRIPLE-TAIL COMPARATOR} -300 -200 0 0 0.5 0.5 {}
T {xp and xn start at vdd and fall while strobe is high. The side with the larger input falls faster,} -300 -150 0 0 0.25 0.25 {}
T {so ap rises first, pulls ln down and sets outp. The feedforward pair feeds lp from xp, which helps} -300 -120 0 0 0.25 0.25 {}
T {the same decision. The NOR latch holds the result through the reset half-cycle.} -300 -90 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=Min_p L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 400 2 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l3 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, area for under 5 mV offset sigma, lvt for headroom at 1.62 V} 140 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 400 0 0 {name=Min_n L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 0 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 520 400 2 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 430 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 560 400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, area for under 5 mV offset sigma, lvt for headroom at 1.62 V} 480 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=Mtail1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l9 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 860 400 2 0 {name=l10 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 900 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {stage 1 tail switch, its width sets the integration window} 820 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 400 0 0 {name=Mpre_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 400 2 0 {name=l14 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, 1 um restores xp well within the reset half-cycle} 1160 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=Mpre_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 400 2 0 {name=l18 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {precharge, 1 um restores xn well within the reset half-cycle} 1500 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=Msb_p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 400 2 0 {name=l22 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l23 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {strobe inverter, drives only the stage 2 tail} 1840 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 400 0 0 {name=Msb_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l25 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 2220 400 2 0 {name=l26 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2260 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {strobe inverter, drives only the stage 2 tail} 2180 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 400 0 0 {name=Mtail2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 400 2 0 {name=l30 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l31 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2600 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {stage 2 tail, wide so stage 2 follows stage 1 without delay} 2520 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=Ms2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 180 640 2 0 {name=l34 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 670 0 0 {name=l35 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 220 640 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {stage 2 pair, 2 um for gain into the latch inputs} 140 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 640 0 0 {name=Ms2_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 610 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 520 640 2 0 {name=l38 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 560 670 0 0 {name=l39 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 560 640 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {stage 2 pair, 2 um for gain into the latch inputs} 480 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=Ms2r_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 610 0 0 {name=l41 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 860 640 2 0 {name=l42 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 900 670 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 640 0 0 {name=l44 sig_type=std_logic lab=vss}
T {holds ap at ground in reset, narrow so stage 2 trips early} 820 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 640 0 0 {name=Ms2r_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 610 0 0 {name=l45 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1200 640 2 0 {name=l46 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {holds an at ground in reset, narrow so stage 2 trips early} 1160 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=Mlr_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 640 2 0 {name=l50 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l51 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {resets lp to vdd, minimum to keep the strobe load low} 1500 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=Mlr_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 640 2 0 {name=l54 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l55 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {resets ln to vdd, minimum to keep the strobe load low} 1840 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 640 0 0 {name=Mff_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 610 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 640 2 0 {name=l58 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2260 670 0 0 {name=l59 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2260 640 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {feedforward from xp, sized like the lp pull-up it supplies} 2180 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 640 0 0 {name=Mff_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 610 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 640 2 0 {name=l62 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l63 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2600 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {feedforward from xn, sized like the ln pull-up it supplies} 2520 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=Mlu_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l65 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 180 880 2 0 {name=l66 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 220 910 0 0 {name=l67 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 220 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {latch cross pair, 1 um regenerates into the output latch} 140 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 880 0 0 {name=Mlu_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 850 0 0 {name=l69 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 520 880 2 0 {name=l70 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 560 910 0 0 {name=l71 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 560 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {latch cross pair, 1 um regenerates into the output latch} 480 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 880 0 0 {name=Mlx_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 850 0 0 {name=l73 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 860 880 2 0 {name=l74 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 900 910 0 0 {name=l75 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 900 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {latch cross pair, 1 um regenerates into the output latch} 820 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 880 0 0 {name=Mlx_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 850 0 0 {name=l77 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1200 880 2 0 {name=l78 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1240 910 0 0 {name=l79 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l80 sig_type=std_logic lab=vss}
T {latch cross pair, 1 um regenerates into the output latch} 1160 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=Mli_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l81 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1540 880 2 0 {name=l82 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l83 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l84 sig_type=std_logic lab=vss}
T {latch input from an, matches the cross pair} 1500 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 880 0 0 {name=Mli_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1880 880 2 0 {name=l86 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1920 910 0 0 {name=l87 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l88 sig_type=std_logic lab=vss}
T {latch input from ap, matches the cross pair} 1840 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 880 0 0 {name=Mtail3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l89 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 2220 880 2 0 {name=l90 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2260 910 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 880 0 0 {name=l92 sig_type=std_logic lab=vss}
T {latch tail, cuts the pull-down at reset, 2 um for a low stack drop} 2180 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 880 0 0 {name=Minv_lp_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 850 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 880 2 0 {name=l94 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2600 910 0 0 {name=l95 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 2600 880 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {isolates lp from the output latch state, small load on the latch} 2520 925 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1120 0 0 {name=Minv_lp_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l97 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 180 1120 2 0 {name=l98 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l100 sig_type=std_logic lab=vss}
T {isolates lp from the output latch state, small load on the latch} 140 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1120 0 0 {name=Minv_ln_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1090 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1120 2 0 {name=l102 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l103 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 560 1120 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {isolates ln from the output latch state, small load on the latch} 480 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1120 0 0 {name=Minv_ln_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l105 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 860 1120 2 0 {name=l106 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l108 sig_type=std_logic lab=vss}
T {isolates ln from the output latch state, small load on the latch} 820 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1120 0 0 {name=Moutp_pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1090 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1120 2 0 {name=l110 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1240 1150 0 0 {name=l111 sig_type=std_logic lab=outp_stack}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {output NOR latch, series pull-up doubled} 1160 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1120 0 0 {name=Moutp_pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1090 0 0 {name=l113 sig_type=std_logic lab=outp_stack}
C {devices/lab_pin.sym} 1540 1120 2 0 {name=l114 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l115 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {output NOR latch, series pull-up doubled} 1500 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=Moutp_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1090 0 0 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 1120 2 0 {name=l118 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 1920 1150 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l120 sig_type=std_logic lab=vss}
T {output NOR latch, drives a buf_2} 1840 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1120 0 0 {name=Moutp_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1090 0 0 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2220 1120 2 0 {name=l122 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2260 1150 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 1120 0 0 {name=l124 sig_type=std_logic lab=vss}
T {output NOR latch, drives a buf_2} 2180 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1120 0 0 {name=Moutn_pa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1090 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 1120 2 0 {name=l126 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 2600 1150 0 0 {name=l127 sig_type=std_logic lab=outn_stack}
C {devices/lab_pin.sym} 2600 1120 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {output NOR latch, series pull-up doubled} 2520 1165 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1360 0 0 {name=Moutn_pb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l129 sig_type=std_logic lab=outn_stack}
C {devices/lab_pin.sym} 180 1360 2 0 {name=l130 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l131 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 1360 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {output NOR latch, series pull-up doubled} 140 1405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1360 0 0 {name=Moutn_na L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1330 0 0 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 1360 2 0 {name=l134 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 560 1390 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1360 0 0 {name=l136 sig_type=std_logic lab=vss}
T {output NOR latch, drives a buf_2} 480 1405 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1360 0 0 {name=Moutn_nb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l137 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 860 1360 2 0 {name=l138 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 1390 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 1360 0 0 {name=l140 sig_type=std_logic lab=vss}
T {output NOR latch, drives a buf_2} 820 1405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 1360 0 0 {name=Cx_p model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l141 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l142 sig_type=std_logic lab=vss}
T {MIM load, brings xp to about 46 fF for the noise budget} 1160 1405 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1360 0 0 {name=Cx_n model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l143 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1560 1390 0 0 {name=l144 sig_type=std_logic lab=vss}
T {MIM load, brings xn to about 46 fF for the noise budget} 1500 1405 0 0 0.25 0.25 {}
C {trim_array.sym} 1900 1460 0 0 {name=xtrim}
C {devices/lab_pin.sym} 1780 1360 0 0 {name=l145 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1780 1380 0 0 {name=l146 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l147 sig_type=std_logic lab=trim_sign}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l148 sig_type=std_logic lab=trim_mag3}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l149 sig_type=std_logic lab=trim_mag2}
C {devices/lab_pin.sym} 1780 1460 0 0 {name=l150 sig_type=std_logic lab=trim_mag1}
C {devices/lab_pin.sym} 1780 1480 0 0 {name=l151 sig_type=std_logic lab=trim_mag0}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l152 sig_type=std_logic lab=trim_half}
C {devices/lab_pin.sym} 1780 1520 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l154 sig_type=std_logic lab=vss}
T {offset trim on the stage 1 nodes} 1840 1580 0 0 0.25 0.25 {}
