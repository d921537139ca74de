v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOTSTRAPPED SAMPLING SWITCH} 0 -560 0 0 0.5 0.5 {}
T {In hold (sample low) Mbot grounds bb and Mchg charges Cboost to vdd, while Mgp and Mgd hold g, the gate of Msw,
at vss. When sample rises, Mxs pulls x down to bb, Mpass joins bt to g, and Min lifts bb to vin, so g rides about
0.91 vdd above vin and the on-resistance of Msw hardly depends on the input. Mxa keeps x at bb once g is up.
Mbot is enabled about 0.3 ns after sample falls, so g is already low when the bottom plate leaves vin, and it
stays on for the same delay after sample rises, so it holds bb while bt shares its charge with g. Released at
once, bb dipped to -0.49 V and drove Mxs and Mxu past 1.95 V for about 40 ps at every start of tracking.} 0 -500 0 0 0.3 0.3 {}
T {CLOCK PHASES} 0 -120 0 0 0.4 0.4 {}
T {BOOST CAPACITOR} 1480 -360 0 0 0.4 0.4 {}
T {GATE DRIVE} 1900 -360 0 0 0.4 0.4 {}
T {SWITCH} 3080 520 0 0 0.4 0.4 {}
T {Drives the gate pull-down
Mgd for a fast turn-off.} 180 -25 0 0 0.2 0.2 {}
T {Long L, delays the
Mbot enable.} 420 -25 0 0 0.2 0.2 {}
T {Long L, delays the Mbot enable.
Cdelay (about 75 fF) holds sample_d
near the rails against the Miller kick
of both stages and the coupling of the
drawn wiring, so the NOR stays inside
its rating.} 660 -75 0 0 0.2 0.2 {}
T {Both inputs on sample_d, so Mbot
turns off late as well as on. Pull-ups
2 um, so bb rising under Mbot lifts
bot_en no more than 0.1 V above vdd.} 960 -45 0 0 0.2 0.2 {}
T {Each 17 um by 17 um, about 1.2 pF in all,
for a boosted Vgs of about 0.9 vdd.} 1300 -30 0 0 0.2 0.2 {}
T {Recharges Cboost to vdd in hold,
off once g is boosted. Well on bt.} 1330 -220 0 0 0.2 0.2 {}
T {Grounds the bottom plate in hold, and
holds it through the charge sharing.} 1620 350 0 0 0.2 0.2 {}
T {Joins bt to g, which rises
in about 0.25 ns. Well on bt.} 1740 60 0 0 0.2 0.2 {}
T {Holds Mpass off in hold.} 2360 -200 0 0 0.2 0.2 {}
T {Starts Mpass at the start of tracking.
Weak, so bt shares its charge with g
slowly enough for Mbot to hold bb
near ground (at 1 um it dipped 0.16 V
at fast_hot).} 2220 100 0 0 0.2 0.2 {}
T {Keeps the Mpass gate drive
at vdd while vin is high.} 2500 100 0 0 0.2 0.2 {}
T {Lifts the bottom plate to vin,
scaled with Msw.} 2620 270 0 0 0.2 0.2 {}
T {Thick oxide. Mgd grounds gp while g is still boosted,
so for some tens of ps its drain-source reaches 2.5 V.
16 um at L 0.5 so that g still falls in about 0.2 ns.} 2880 370 0 0 0.2 0.2 {}
T {Pulls g down in about
0.12 ns, scaled with Msw.} 2880 490 0 0 0.2 0.2 {}
T {Msw's size, always off. Its drawn source-drain coupling
from the other side's input onto this plate cancels that of
Msw (about 5 fF) in the differential held voltage.} 3130 700 0 0 0.2 0.2 {}
T {W for 0.42 ns into the drawn array (7.9 pF at tt)
at vin = 1.5 V, ss, 85 C, 1.62 V, the slowest crossing.} 3000 650 0 0 0.2 0.2 {}
N 0 30 1340 30 {lab=vdd}
N 0 390 1340 390 {lab=vss}
N 260 30 260 160 {lab=vdd}
N 260 340 260 390 {lab=vss}
N 260 190 360 190 {lab=vdd}
N 360 30 360 190 {lab=vdd}
N 260 310 360 310 {lab=vss}
N 360 310 360 390 {lab=vss}
N 180 190 220 190 {lab=sample}
N 180 190 180 250 {lab=sample}
N 180 250 180 310 {lab=sample}
N 180 310 220 310 {lab=sample}
N 260 220 260 250 {lab=sample_n}
N 260 250 260 280 {lab=sample_n}
N 500 30 500 160 {lab=vdd}
N 500 340 500 390 {lab=vss}
N 500 190 600 190 {lab=vdd}
N 600 30 600 190 {lab=vdd}
N 500 310 600 310 {lab=vss}
N 600 310 600 390 {lab=vss}
N 420 190 460 190 {lab=sample}
N 420 190 420 250 {lab=sample}
N 420 250 420 310 {lab=sample}
N 420 310 460 310 {lab=sample}
N 500 220 500 250 {lab=sample_d1}
N 500 250 500 280 {lab=sample_d1}
N 740 30 740 160 {lab=vdd}
N 740 340 740 390 {lab=vss}
N 740 190 840 190 {lab=vdd}
N 840 30 840 190 {lab=vdd}
N 740 310 840 310 {lab=vss}
N 840 310 840 390 {lab=vss}
N 660 190 700 190 {lab=sample_d1}
N 660 190 660 250 {lab=sample_d1}
N 660 250 660 310 {lab=sample_d1}
N 660 310 700 310 {lab=sample_d1}
N 740 220 740 250 {lab=sample_d}
N 740 250 740 280 {lab=sample_d}
N 500 250 660 250 {lab=sample_d1}
N 1240 30 1240 70 {lab=vdd}
N 1240 130 1240 145 {lab=bot_mid}
N 1240 145 1240 160 {lab=bot_mid}
N 1240 220 1240 280 {lab=bot_en}
N 1000 280 1240 280 {lab=bot_en}
N 1000 340 1000 390 {lab=vss}
N 1240 340 1240 390 {lab=vss}
N 1240 190 1340 190 {lab=vdd}
N 1340 100 1340 190 {lab=vdd}
N 1240 100 1340 100 {lab=vdd}
N 1340 30 1340 100 {lab=vdd}
N 1000 310 1100 310 {lab=vss}
N 1100 310 1100 390 {lab=vss}
N 1240 310 1340 310 {lab=vss}
N 1340 310 1340 390 {lab=vss}
N 920 100 1160 100 {lab=sample_d}
N 1160 100 1200 100 {lab=sample_d}
N 1160 100 1160 190 {lab=sample_d}
N 920 100 920 250 {lab=sample_d}
N 920 250 920 310 {lab=sample_d}
N 920 310 960 310 {lab=sample_d}
N 740 250 920 250 {lab=sample_d}
N 880 250 880 260 {lab=sample_d}
N 880 320 880 390 {lab=vss}
N 1160 190 1200 190 {lab=sample_d}
N 1160 190 1160 310 {lab=sample_d}
N 1160 310 1200 310 {lab=sample_d}
N 0 470 180 470 {lab=sample}
N 180 470 420 470 {lab=sample}
N 180 310 180 470 {lab=sample}
N 420 310 420 470 {lab=sample}
N 1560 -240 2320 -240 {lab=vdd}
N 1600 -240 1600 -180 {lab=vdd}
N 1600 -120 1600 -60 {lab=bt}
N 1640 -150 1680 -150 {lab=g}
N 1480 -150 1600 -150 {lab=bt}
N 1480 -150 1480 -60 {lab=bt}
N 1480 -60 1520 -60 {lab=bt}
N 1520 -60 1600 -60 {lab=bt}
N 1600 -60 1680 -60 {lab=bt}
N 1680 -60 1780 -60 {lab=bt}
N 1780 -60 1900 -60 {lab=bt}
N 1520 -60 1520 0 {lab=bt}
N 1520 60 1520 150 {lab=bb}
N 1680 -60 1680 0 {lab=bt}
N 1680 60 1680 150 {lab=bb}
N 1520 150 1600 150 {lab=bb}
N 1600 150 1680 150 {lab=bb}
N 1680 150 2200 150 {lab=bb}
N 2200 150 2480 150 {lab=bb}
N 2480 150 2600 150 {lab=bb}
N 1600 150 1600 220 {lab=bb}
N 1600 280 1600 320 {lab=vss}
N 1600 250 1720 250 {lab=vss}
N 1240 250 1560 250 {lab=bot_en}
N 1900 -60 1900 -40 {lab=bt}
N 1780 -10 1900 -10 {lab=bt}
N 1780 -60 1780 -10 {lab=bt}
N 1900 20 1900 330 {lab=g}
N 2200 -240 2200 -180 {lab=vdd}
N 2200 -150 2320 -150 {lab=vdd}
N 2320 -240 2320 -150 {lab=vdd}
N 2200 -120 2200 -10 {lab=x}
N 2200 -10 2200 30 {lab=x}
N 1940 -10 2200 -10 {lab=x}
N 2200 -10 2480 -10 {lab=x}
N 2480 -10 2480 30 {lab=x}
N 2200 90 2200 150 {lab=bb}
N 2480 90 2480 150 {lab=bb}
N 2120 -150 2160 -150 {lab=sample}
N 2120 60 2160 60 {lab=sample}
N 2200 60 2300 60 {lab=vss}
N 2400 60 2440 60 {lab=g}
N 2480 60 2600 60 {lab=vss}
N 2600 150 2600 210 {lab=bb}
N 2600 270 2600 600 {lab=vin}
N 1900 330 2540 330 {lab=g}
N 2540 330 2700 330 {lab=g}
N 2700 330 2900 330 {lab=g}
N 2540 240 2560 240 {lab=g}
N 2540 240 2540 330 {lab=g}
N 2600 240 2720 240 {lab=vss}
N 2700 330 2700 390 {lab=g}
N 2700 450 2700 470 {lab=gp}
N 2700 470 2700 490 {lab=gp}
N 2700 550 2700 570 {lab=vss}
N 2620 420 2660 420 {lab=vdd}
N 2620 520 2660 520 {lab=sample_n}
N 2700 420 2820 420 {lab=vss}
N 2700 520 2820 520 {lab=vss}
N 2960 330 2960 560 {lab=g}
N 2900 330 2960 330 {lab=g}
N 0 600 2600 600 {lab=vin}
N 2600 600 2930 600 {lab=vin}
N 2960 600 2960 660 {lab=vss}
N 2990 600 3100 600 {lab=vout}
N 3100 600 3200 600 {lab=vout}
N 3100 600 3100 780 {lab=vout}
N 2990 780 3100 780 {lab=vout}
N 0 780 2930 780 {lab=vin_other}
N 2960 780 2960 840 {lab=vss}
C {devices/iopin.sym} 0 600 0 1 {name=p_vin lab=vin}
C {devices/iopin.sym} 3200 600 0 0 {name=p_vout lab=vout}
C {devices/iopin.sym} 0 780 0 1 {name=p_vin_other lab=vin_other}
C {devices/ipin.sym} 0 470 0 0 {name=p_sample lab=sample}
C {devices/iopin.sym} 0 30 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 390 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 190 0 0 {name=Mp_inv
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
C {sky130_fd_pr/nfet_01v8.sym} 240 310 0 0 {name=Mn_inv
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
C {devices/lab_wire.sym} 260 250 0 1 {name=l1 sig_type=std_logic lab=sample_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 190 0 0 {name=Mp_dl1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 480 310 0 0 {name=Mn_dl1
L=0.5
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
C {devices/lab_wire.sym} 500 250 0 1 {name=l2 sig_type=std_logic lab=sample_d1}
C {sky130_fd_pr/pfet_01v8.sym} 720 190 0 0 {name=Mp_dl2
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 720 310 0 0 {name=Mn_dl2
L=0.5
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
C {devices/lab_wire.sym} 740 250 0 1 {name=l3 sig_type=std_logic lab=sample_d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 290 0 0 {name=Cdelay model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 100 0 0 {name=Mpa_bot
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
C {sky130_fd_pr/pfet_01v8.sym} 1220 190 0 0 {name=Mpb_bot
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
C {sky130_fd_pr/nfet_01v8.sym} 980 310 0 0 {name=Mna_bot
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 310 0 0 {name=Mnb_bot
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
C {devices/lab_wire.sym} 1240 145 0 0 {name=l4 sig_type=std_logic lab=bot_mid}
C {devices/lab_pin.sym} 1560 -240 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -150 0 1 {name=Mchg
L=0.15
W=4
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
C {devices/lab_pin.sym} 1680 -150 2 0 {name=l6 sig_type=std_logic lab=g}
C {devices/lab_wire.sym} 1600 -60 0 1 {name=l7 sig_type=std_logic lab=bt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 30 0 0 {name=Cboost1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 30 0 0 {name=Cboost2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1600 150 0 1 {name=l8 sig_type=std_logic lab=bb}
C {sky130_fd_pr/nfet_01v8.sym} 1580 250 0 0 {name=Mbot
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 1600 320 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 250 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1240 250 0 1 {name=l11 sig_type=std_logic lab=bot_en}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -10 0 1 {name=Mpass
L=0.15
W=8
nf=4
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
C {devices/lab_wire.sym} 1900 330 0 1 {name=l12 sig_type=std_logic lab=g}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -150 0 0 {name=Mxu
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
C {sky130_fd_pr/nfet_01v8.sym} 2180 60 0 0 {name=Mxs
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2460 60 0 0 {name=Mxa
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
C {devices/lab_wire.sym} 2200 -10 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l14 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l15 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2300 60 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l17 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2600 60 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2580 240 0 0 {name=Min
L=0.15
W=9
nf=4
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
C {devices/lab_pin.sym} 2720 240 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2680 420 0 0 {name=Mgp
L=0.5
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2680 520 0 0 {name=Mgd
L=0.15
W=4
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
C {devices/lab_wire.sym} 2700 470 0 1 {name=l20 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2700 570 3 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l23 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2820 420 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 520 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 580 1 0 {name=Msw
L=0.15
W=36
nf=8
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
C {devices/lab_pin.sym} 2960 660 3 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 760 1 0 {name=Mdum
L=0.15
W=36
nf=8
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
C {devices/lab_pin.sym} 2960 740 1 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 840 3 0 {name=l28 sig_type=std_logic lab=vss}
