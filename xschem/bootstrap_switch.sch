v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOTSTRAPPED SAMPLING SWITCH} -300 -200 0 0 0.5 0.5 {}
T {Typed out by xschem/typeout/bootstrap_switch.py; edit the script, not this file} -300 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 40 60 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} 40 80 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} 40 100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mp_inv L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 200 2 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives the gate pull-down, fast turn-off} 140 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mn_inv L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 480 200 2 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives the gate pull-down, fast turn-off} 440 245 0 0 0.25 0.25 {}
T {Mbot is enabled about 0.3 ns after sample falls, so the switch gate is already low when the bottom plate leaves vin. Note that bb dips to about -0.45 V for a few tens of ps at the start of tracking, while bt shares its charge with g.} -300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=Mp_dl1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 2 0 {name=l10 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 sig_type=std_logic lab=sample_d1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {long L, delay stage for the Mbot enable} 740 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mn_dl1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=sample_d1}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l14 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {long L, delay stage for the Mbot enable} 1040 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Mp_dl2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l18 sig_type=std_logic lab=sample_d1}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l19 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {long L, delay stage for the Mbot enable} 1340 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mn_dl2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l21 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 180 420 2 0 {name=l22 sig_type=std_logic lab=sample_d1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {long L, delay stage for the Mbot enable} 140 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=Mpa_bot L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 420 2 0 {name=l26 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 520 450 0 0 {name=l27 sig_type=std_logic lab=bot_mid}
C {devices/lab_pin.sym} 520 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {NOR pull-up, minimum} 440 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=Mpb_bot L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 0 {name=l29 sig_type=std_logic lab=bot_mid}
C {devices/lab_pin.sym} 780 420 2 0 {name=l30 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 820 450 0 0 {name=l31 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 820 420 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {NOR pull-up, minimum} 740 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=Mna_bot L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l33 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 1080 420 2 0 {name=l34 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l36 sig_type=std_logic lab=vss}
T {NOR pull-down, minimum} 1040 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=Mnb_bot L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l37 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 1380 420 2 0 {name=l38 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {NOR pull-down, sample turns Mbot off at once} 1340 465 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=Cboost1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 610 0 0 {name=l41 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 200 670 0 0 {name=l42 sig_type=std_logic lab=bb}
T {1 of 2, 412 fF in all, boosted Vgs about 0.91 vdd} 140 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 640 0 0 {name=Cboost2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 0 {name=l43 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 500 670 0 0 {name=l44 sig_type=std_logic lab=bb}
T {1 of 2, 412 fF in all, boosted Vgs about 0.91 vdd} 440 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=Mbot L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l45 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 780 640 2 0 {name=l46 sig_type=std_logic lab=bot_en}
C {devices/lab_pin.sym} 820 670 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {grounds the bottom plate in hold, has 150 ns} 740 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=Mchg L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 640 2 0 {name=l50 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l51 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l52 sig_type=std_logic lab=bt}
T {recharges Cboost to vdd in hold, off once g is boosted, nwell on bt} 1040 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=Mpass L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l53 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1380 640 2 0 {name=l54 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l55 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l56 sig_type=std_logic lab=bt}
T {joins bt to the switch gate, g rises in about 0.25 ns, nwell on bt} 1340 685 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=Mxu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 860 2 0 {name=l58 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 220 890 0 0 {name=l59 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 860 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {holds Mpass off in hold} 140 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 860 0 0 {name=Mxs L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 830 0 0 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 860 2 0 {name=l62 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 520 890 0 0 {name=l63 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 520 860 0 0 {name=l64 sig_type=std_logic lab=vss}
T {starts Mpass at the start of tracking} 440 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 860 0 0 {name=Mxa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l65 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 860 2 0 {name=l66 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 890 0 0 {name=l67 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 820 860 0 0 {name=l68 sig_type=std_logic lab=vss}
T {keeps Mpass at vdd gate drive while vin is high} 740 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 860 0 0 {name=Min L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l69 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1080 860 2 0 {name=l70 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1120 890 0 0 {name=l71 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l72 sig_type=std_logic lab=vss}
T {lifts the bottom plate to vin, half the switch W is enough} 1040 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=Mgp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l73 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1380 860 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l75 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l76 sig_type=std_logic lab=vss}
T {gate at vdd keeps Mgd within vdd while g is boosted} 1340 905 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=Mgd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l77 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 180 1080 2 0 {name=l78 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l80 sig_type=std_logic lab=vss}
T {pulls the switch gate down in about 0.12 ns} 140 1125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=Msw L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l81 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 480 1080 2 0 {name=l82 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l83 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 520 1080 0 0 {name=l84 sig_type=std_logic lab=vss}
T {W for 121 ohm at vin = 1.5 V, ss 85 C 1.62 V, budget 150 ohm} 440 1125 0 0 0.25 0.25 {}
