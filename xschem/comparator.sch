v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset trim on xp and xn} 310 -320 0 0 0.2 0.2 {}
T {input pair, area for under 5 mV offset sigma,} 540 170 0 0 0.2 0.2 {}
T {lvt for headroom at 1.62 V} 540 190 0 0 0.2 0.2 {}
T {clocked tail, its width sets} 960 230 0 0 0.2 0.2 {}
T {the integration window} 960 250 0 0 0.2 0.2 {}
T {precharge, 1 um restores xp and xn} 600 -300 0 0 0.2 0.2 {}
T {well within the reset half-cycle} 600 -280 0 0 0.2 0.2 {}
T {no capacitor on xp and xn, the drawn} 800 -40 0 0 0.2 0.2 {}
T {wiring loads each with about 30 fF} 800 -20 0 0 0.2 0.2 {}
T {strobe inverter, drives only the stage 2 tail} 360 680 0 0 0.2 0.2 {}
T {stage 2 tail, wide so stage 2} 1760 -390 0 0 0.2 0.2 {}
T {follows stage 1 without delay} 1760 -370 0 0 0.2 0.2 {}
T {stage 2 pair, 2 um for} 1600 -120 0 0 0.2 0.2 {}
T {gain into the latch inputs} 1600 -100 0 0 0.2 0.2 {}
T {hold ap and an at ground in reset,} 1600 60 0 0 0.2 0.2 {}
T {narrow so stage 2 trips early} 1600 80 0 0 0.2 0.2 {}
T {feedforward from xp and xn, sized like} 2300 -380 0 0 0.2 0.2 {}
T {the latch pull-ups they supply} 2300 -360 0 0 0.2 0.2 {}
T {reset lp and ln to vdd, minimum} 2040 -320 0 0 0.2 0.2 {}
T {to keep the strobe load low} 2040 -300 0 0 0.2 0.2 {}
T {cross pair, 1 um regenerates} 2610 -240 0 0 0.2 0.2 {}
T {into the output latch} 2610 -220 0 0 0.2 0.2 {}
T {latch inputs from ap and an,} 2300 150 0 0 0.2 0.2 {}
T {matched to the cross pair} 2300 170 0 0 0.2 0.2 {}
T {latch tail, cuts the pull-down in reset,} 2760 300 0 0 0.2 0.2 {}
T {2 um for a low stack drop} 2760 320 0 0 0.2 0.2 {}
T {isolate lp and ln from the output} 3200 40 0 0 0.2 0.2 {}
T {latch state, small load on the latch} 3200 60 0 0 0.2 0.2 {}
T {NOR latch, series pull-ups} 3640 -360 0 0 0.2 0.2 {}
T {twice the pull-down width} 3640 -340 0 0 0.2 0.2 {}
T {pull-downs drive a buf_2} 3440 150 0 0 0.2 0.2 {}
T {TRIPLE-TAIL COMPARATOR} 100 -1000 0 0 0.6 0.6 {}
T {xp and xn start at vdd and fall while strobe is high. The side with the larger input falls faster, so ap} 1000 -980 0 0 0.25 0.25 {}
T {rises first, pulls ln down through the latch input and sets outp. The feedforward pair feeds lp from xp,} 1000 -954 0 0 0.25 0.25 {}
T {which helps the same decision when the input is large. The NOR latch holds the result through the reset} 1000 -928 0 0 0.25 0.25 {}
T {half-cycle, and the inverters keep the latch state off lp and ln.} 1000 -902 0 0 0.25 0.25 {}
T {The trim array loads xp or xn with MOS-gate units, so the offset is trimmed on the stage 1 nodes.} 1000 -876 0 0 0.25 0.25 {}
N 100 -510 280 -510 {}
N 100 -490 280 -490 {}
N 100 -470 280 -470 {}
N 100 -450 280 -450 {}
N 100 -430 280 -430 {}
N 100 -410 280 -410 {}
N 700 -200 790 -200 {}
N 1010 -200 1100 -200 {}
N 700 40 790 40 {}
N 1010 40 1100 40 {}
N 900 170 990 170 {}
N 700 -170 700 10 {}
N 1100 -170 1100 10 {}
N 700 70 700 110 {}
N 700 110 1100 110 {}
N 1100 70 1100 110 {}
N 900 110 900 140 {}
N 100 40 660 40 {}
N 100 300 1180 300 {}
N 1180 40 1180 300 {}
N 1140 40 1180 40 {}
N 520 -480 560 -480 {}
N 560 -480 560 -140 {}
N 560 -140 700 -140 {}
N 520 -440 540 -440 {}
N 540 -440 540 -160 {}
N 540 -160 1100 -160 {}
N 700 -120 1460 -120 {}
N 1100 -60 1380 -60 {}
N 1380 -60 1380 140 {}
N 1380 140 1940 140 {}
N 500 480 590 480 {}
N 500 590 590 590 {}
N 460 480 460 590 {}
N 500 510 500 560 {}
N 100 520 460 520 {}
N 500 535 620 535 {}
N 1700 -300 1790 -300 {}
N 1700 -270 1700 -240 {}
N 1500 -240 1900 -240 {}
N 1500 -180 1590 -180 {}
N 1810 -180 1900 -180 {}
N 1500 0 1590 0 {}
N 1810 0 1900 0 {}
N 1500 -240 1500 -210 {}
N 1900 -240 1900 -210 {}
N 1500 -150 1500 -30 {}
N 1900 -150 1900 -30 {}
N 1460 -180 1460 0 {}
N 1940 -180 1940 0 {}
N 1940 0 1940 140 {}
N 2410 -300 2500 -300 {}
N 2900 -300 2990 -300 {}
N 2410 -180 2500 -180 {}
N 2900 -180 2990 -180 {}
N 2410 -20 2500 -20 {}
N 2900 -20 2990 -20 {}
N 2500 110 2590 110 {}
N 2810 110 2900 110 {}
N 2280 -240 2370 -240 {}
N 3030 -240 3120 -240 {}
N 2700 240 2790 240 {}
N 2500 -270 2500 -210 {}
N 2500 -150 2500 -50 {}
N 2500 10 2500 80 {}
N 2900 -270 2900 -210 {}
N 2900 -150 2900 -50 {}
N 2900 10 2900 80 {}
N 2500 140 2500 180 {}
N 2500 180 2900 180 {}
N 2900 140 2900 180 {}
N 2700 180 2700 210 {}
N 2280 -210 2280 -100 {}
N 2280 -100 2500 -100 {}
N 3120 -210 3120 -100 {}
N 2900 -100 3120 -100 {}
N 2540 -180 2540 -20 {}
N 2860 -180 2860 -20 {}
N 2500 -120 2620 -120 {}
N 2620 -120 2780 -80 {}
N 2780 -80 2860 -80 {}
N 2780 -120 2900 -120 {}
N 2620 -80 2780 -120 {}
N 2540 -80 2620 -80 {}
N 1900 -90 2200 -90 {}
N 2200 -90 2200 110 {}
N 2200 110 2460 110 {}
N 1500 -60 2150 -60 {}
N 2150 -60 2150 360 {}
N 2150 360 3000 360 {}
N 3000 110 3000 360 {}
N 2940 110 3000 110 {}
N 3280 -180 3370 -180 {}
N 4430 -180 4520 -180 {}
N 3280 -40 3370 -40 {}
N 4430 -40 4520 -40 {}
N 3700 -260 3790 -260 {}
N 4010 -260 4100 -260 {}
N 3610 -150 3700 -150 {}
N 4100 -150 4190 -150 {}
N 3610 0 3700 0 {}
N 4100 0 4190 0 {}
N 3520 70 3610 70 {}
N 4190 70 4280 70 {}
N 3240 -180 3240 -40 {}
N 3280 -150 3280 -70 {}
N 3200 -110 3240 -110 {}
N 3280 -110 3440 -110 {}
N 3440 -260 3440 70 {}
N 3440 -260 3660 -260 {}
N 3440 70 3480 70 {}
N 3700 -230 3700 -180 {}
N 3700 -120 3700 -30 {}
N 3520 -70 3520 40 {}
N 3520 -70 3700 -70 {}
N 3740 -150 3740 0 {}
N 4560 -180 4560 -40 {}
N 4520 -150 4520 -70 {}
N 4560 -110 4600 -110 {}
N 4360 -110 4520 -110 {}
N 4360 -260 4360 70 {}
N 4140 -260 4360 -260 {}
N 4320 70 4360 70 {}
N 4100 -230 4100 -180 {}
N 4100 -120 4100 -30 {}
N 4280 -70 4280 40 {}
N 4100 -70 4280 -70 {}
N 4060 -150 4060 0 {}
N 3700 -90 3840 -90 {}
N 3840 -90 3960 -60 {}
N 3960 -60 4060 -60 {}
N 3960 -90 4100 -90 {}
N 3840 -60 3960 -90 {}
N 3740 -60 3840 -60 {}
N 4060 0 4060 180 {}
N 4060 180 4720 180 {}
N 3740 0 3740 220 {}
N 3740 220 4720 220 {}
C {devices/ipin.sym} 100 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 300 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 100 520 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} 100 -510 0 0 {name=p4 lab=trim_sign}
C {devices/ipin.sym} 100 -490 0 0 {name=p5 lab=trim_mag3}
C {devices/ipin.sym} 100 -470 0 0 {name=p6 lab=trim_mag2}
C {devices/ipin.sym} 100 -450 0 0 {name=p7 lab=trim_mag1}
C {devices/ipin.sym} 100 -430 0 0 {name=p8 lab=trim_mag0}
C {devices/ipin.sym} 100 -410 0 0 {name=p9 lab=trim_half}
C {devices/opin.sym} 4720 180 0 0 {name=p10 lab=outp}
C {devices/opin.sym} 4720 220 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} 100 -700 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} 100 -670 0 1 {name=p13 lab=vss}
C {trim_array.sym} 400 -460 0 0 {name=xtrim}
C {devices/lab_pin.sym} 400 -560 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -360 3 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=Mpre_p
L=0.15
W=1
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
C {devices/lab_pin.sym} 790 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 1 {name=Mpre_n
L=0.15
W=1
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
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 40 0 0 {name=Min_p
L=0.35
W=8
nf=4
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
C {devices/lab_pin.sym} 790 40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 40 0 1 {name=Min_n
L=0.35
W=8
nf=4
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
C {devices/lab_pin.sym} 1010 40 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 170 0 0 {name=Mtail1
L=0.15
W=2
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
C {devices/lab_pin.sym} 990 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -230 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -230 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 200 3 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l24 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l25 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 860 170 0 0 {name=l26 sig_type=std_logic lab=strobe}
C {devices/lab_wire.sym} 800 110 0 0 {name=l27 sig_type=std_logic lab=tail1}
C {devices/lab_wire.sym} 820 -120 0 0 {name=l30 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 1200 -60 0 0 {name=l31 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=Msb_p
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 590 480 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 590 0 0 {name=Msb_n
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 590 590 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 450 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 620 3 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 535 0 1 {name=l36 sig_type=std_logic lab=strobe_b}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=Mtail2
L=0.15
W=4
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
C {devices/lab_pin.sym} 1790 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -330 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l39 sig_type=std_logic lab=strobe_b}
C {devices/lab_wire.sym} 1600 -240 0 0 {name=l40 sig_type=std_logic lab=tail2}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -180 0 0 {name=Ms2_p
L=0.15
W=2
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
C {devices/lab_pin.sym} 1590 -180 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -180 0 1 {name=Ms2_n
L=0.15
W=2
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
C {devices/lab_pin.sym} 1810 -180 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=Ms2r_p
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1590 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 1 {name=Ms2r_n
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1810 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 30 3 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 30 3 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 1 {name=Mff_p
L=0.15
W=1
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
C {devices/lab_pin.sym} 2410 -300 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -300 0 0 {name=Mff_n
L=0.15
W=1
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
C {devices/lab_pin.sym} 2990 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -180 0 1 {name=Mlu_p
L=0.15
W=1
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
C {devices/lab_pin.sym} 2410 -180 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -180 0 0 {name=Mlu_n
L=0.15
W=1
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
C {devices/lab_pin.sym} 2990 -180 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -20 0 1 {name=Mlx_p
L=0.15
W=1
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
C {devices/lab_pin.sym} 2410 -20 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -20 0 0 {name=Mlx_n
L=0.15
W=1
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
C {devices/lab_pin.sym} 2990 -20 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 110 0 0 {name=Mli_p
L=0.15
W=1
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
C {devices/lab_pin.sym} 2590 110 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2920 110 0 1 {name=Mli_n
L=0.15
W=1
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
C {devices/lab_pin.sym} 2810 110 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -240 0 0 {name=Mlr_p
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2370 -240 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -240 0 1 {name=Mlr_n
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 3030 -240 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2680 240 0 0 {name=Mtail3
L=0.15
W=2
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
C {devices/lab_pin.sym} 2790 240 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -330 1 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 -330 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -270 1 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -270 1 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 270 3 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -300 0 1 {name=l63 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2860 -300 0 0 {name=l64 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2240 -240 0 0 {name=l65 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 3160 -240 0 1 {name=l66 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2660 240 0 0 {name=l67 sig_type=std_logic lab=strobe}
C {devices/lab_wire.sym} 2500 -240 0 1 {name=l68 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 2900 -240 0 0 {name=l69 sig_type=std_logic lab=fn}
C {devices/lab_wire.sym} 2500 45 0 1 {name=l70 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 2900 45 0 0 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 2780 180 0 0 {name=l72 sig_type=std_logic lab=tail3}
C {devices/lab_wire.sym} 2500 -70 0 1 {name=l73 sig_type=std_logic lab=lp}
C {devices/lab_wire.sym} 2900 -70 0 0 {name=l74 sig_type=std_logic lab=ln}
C {devices/lab_wire.sym} 2050 -90 0 0 {name=l75 sig_type=std_logic lab=an}
C {devices/lab_wire.sym} 1560 -60 0 0 {name=l76 sig_type=std_logic lab=ap}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -180 0 0 {name=Minv_lp_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3370 -180 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4540 -180 0 1 {name=Minv_ln_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 4430 -180 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -40 0 0 {name=Minv_lp_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3370 -40 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -40 0 1 {name=Minv_ln_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4430 -40 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -260 0 0 {name=Moutp_pa
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 3790 -260 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4120 -260 0 1 {name=Moutn_pa
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 4010 -260 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -150 0 1 {name=Moutp_pb
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 3610 -150 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -150 0 0 {name=Moutn_pb
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 4190 -150 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 0 0 1 {name=Moutp_nb
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3610 0 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4080 0 0 0 {name=Moutn_nb
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 4190 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 70 0 0 {name=Moutp_na
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3610 70 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 70 0 1 {name=Moutn_na
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 4190 70 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 -210 1 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 -210 1 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3700 -290 1 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 -290 1 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -10 3 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 -10 3 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3700 30 3 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4100 30 3 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 100 3 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4280 100 3 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -110 0 0 {name=l99 sig_type=std_logic lab=lp}
C {devices/lab_wire.sym} 3360 -110 0 0 {name=l100 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 4600 -110 0 1 {name=l101 sig_type=std_logic lab=ln}
C {devices/lab_wire.sym} 4440 -110 0 1 {name=l102 sig_type=std_logic lab=lnb}
C {devices/lab_wire.sym} 3700 -190 0 1 {name=l103 sig_type=std_logic lab=outp_stack}
C {devices/lab_wire.sym} 4100 -190 0 0 {name=l104 sig_type=std_logic lab=outn_stack}
