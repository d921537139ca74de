v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GENERATOR} -300 -330 0 0 0.5 0.5 {}
T {strobe is high while cmp_en is high and clk is low, so the comparator resolves in the low half of
every enabled cycle. The sample and short paths each pass a NOR gate that also takes the other
output, so either one rises only after the other has fallen, and the plates are never shorted while
they track the input.} -300 -270 0 0 0.3 0.3 {}
T {STROBE} -300 90 0 0 0.4 0.4 {}
T {SAMPLE} -300 690 0 0 0.4 0.4 {}
T {SHORT} -300 1290 0 0 0.4 0.4 {}
T {Minimum. cmp_en changes half
a cycle before it is used.} 180 -55 0 0 0.2 0.2 {}
T {Series pull-up 4x, clk nearest the
output. Pull-downs minimum.} 480 -55 0 0 0.2 0.2 {}
T {Taper x3 towards the
output stage.} 920 -55 0 0 0.2 0.2 {}
T {Drives 30 fF of comparator
gates in under 100 ps.} 1160 -55 0 0 0.2 0.2 {}
T {Minimum, driven by
a kit buffer.} 180 545 0 0 0.2 0.2 {}
T {Series pull-up 4x. short holds
sample off. Pull-downs minimum.} 480 545 0 0 0.2 0.2 {}
T {Taper x3 towards the
output stage.} 920 545 0 0 0.2 0.2 {}
T {Drives two bootstrap clock
inputs in under 100 ps.} 1160 545 0 0 0.2 0.2 {}
T {Minimum, driven by
a kit buffer.} 180 1145 0 0 0.2 0.2 {}
T {Series pull-up 4x. sample holds
short off. Pull-downs minimum.} 480 1145 0 0 0.2 0.2 {}
T {Minimum, light load.} 920 1145 0 0 0.2 0.2 {}
T {Drives the short switch
input.} 1160 1145 0 0 0.2 0.2 {}
N 0 0 1340 0 {lab=vdd}
N 0 360 1340 360 {lab=vss}
N 260 0 260 130 {lab=vdd}
N 260 310 260 360 {lab=vss}
N 260 160 360 160 {lab=vdd}
N 360 0 360 160 {lab=vdd}
N 260 280 360 280 {lab=vss}
N 360 280 360 360 {lab=vss}
N 180 160 220 160 {lab=cmp_en}
N 180 160 180 220 {lab=cmp_en}
N 180 220 180 280 {lab=cmp_en}
N 180 280 220 280 {lab=cmp_en}
N 260 190 260 220 {lab=cmp_en_n}
N 260 220 260 250 {lab=cmp_en_n}
N 0 220 180 220 {lab=cmp_en}
N 760 0 760 40 {lab=vdd}
N 760 100 760 115 {lab=stb_mid}
N 760 115 760 130 {lab=stb_mid}
N 760 190 760 220 {lab=strobe_pre}
N 760 220 760 250 {lab=strobe_pre}
N 520 250 760 250 {lab=strobe_pre}
N 520 310 520 360 {lab=vss}
N 760 310 760 360 {lab=vss}
N 760 160 860 160 {lab=vdd}
N 860 70 860 160 {lab=vdd}
N 760 70 860 70 {lab=vdd}
N 860 0 860 70 {lab=vdd}
N 520 280 620 280 {lab=vss}
N 620 280 620 360 {lab=vss}
N 760 280 860 280 {lab=vss}
N 860 280 860 360 {lab=vss}
N 440 70 720 70 {lab=cmp_en_n}
N 440 280 480 280 {lab=cmp_en_n}
N 680 160 720 160 {lab=clk}
N 680 280 720 280 {lab=clk}
N 680 160 680 280 {lab=clk}
N 1000 0 1000 130 {lab=vdd}
N 1000 310 1000 360 {lab=vss}
N 1000 160 1100 160 {lab=vdd}
N 1100 0 1100 160 {lab=vdd}
N 1000 280 1100 280 {lab=vss}
N 1100 280 1100 360 {lab=vss}
N 920 160 960 160 {lab=strobe_pre}
N 920 160 920 220 {lab=strobe_pre}
N 920 220 920 280 {lab=strobe_pre}
N 920 280 960 280 {lab=strobe_pre}
N 1000 190 1000 220 {lab=strobe_n}
N 1000 220 1000 250 {lab=strobe_n}
N 760 220 920 220 {lab=strobe_pre}
N 1240 0 1240 130 {lab=vdd}
N 1240 310 1240 360 {lab=vss}
N 1240 160 1340 160 {lab=vdd}
N 1340 0 1340 160 {lab=vdd}
N 1240 280 1340 280 {lab=vss}
N 1340 280 1340 360 {lab=vss}
N 1160 160 1200 160 {lab=strobe_n}
N 1160 160 1160 220 {lab=strobe_n}
N 1160 220 1160 280 {lab=strobe_n}
N 1160 280 1200 280 {lab=strobe_n}
N 1240 190 1240 220 {lab=strobe}
N 1240 220 1240 250 {lab=strobe}
N 1000 220 1160 220 {lab=strobe_n}
N 260 220 440 220 {lab=cmp_en_n}
N 440 70 440 220 {lab=cmp_en_n}
N 440 220 440 280 {lab=cmp_en_n}
N 0 440 680 440 {lab=clk}
N 680 280 680 440 {lab=clk}
N 1240 220 1600 220 {lab=strobe}
N 0 600 1340 600 {lab=vdd}
N 0 960 1340 960 {lab=vss}
N 260 600 260 730 {lab=vdd}
N 260 910 260 960 {lab=vss}
N 260 760 360 760 {lab=vdd}
N 360 600 360 760 {lab=vdd}
N 260 880 360 880 {lab=vss}
N 360 880 360 960 {lab=vss}
N 180 760 220 760 {lab=sample_en}
N 180 760 180 820 {lab=sample_en}
N 180 820 180 880 {lab=sample_en}
N 180 880 220 880 {lab=sample_en}
N 260 790 260 820 {lab=sample_en_n}
N 260 820 260 850 {lab=sample_en_n}
N 0 820 180 820 {lab=sample_en}
N 760 600 760 640 {lab=vdd}
N 760 700 760 715 {lab=smp_mid}
N 760 715 760 730 {lab=smp_mid}
N 760 790 760 820 {lab=sample_pre}
N 760 820 760 850 {lab=sample_pre}
N 520 850 760 850 {lab=sample_pre}
N 520 910 520 960 {lab=vss}
N 760 910 760 960 {lab=vss}
N 760 760 860 760 {lab=vdd}
N 860 670 860 760 {lab=vdd}
N 760 670 860 670 {lab=vdd}
N 860 600 860 670 {lab=vdd}
N 520 880 620 880 {lab=vss}
N 620 880 620 960 {lab=vss}
N 760 880 860 880 {lab=vss}
N 860 880 860 960 {lab=vss}
N 440 670 720 670 {lab=short}
N 440 880 480 880 {lab=short}
N 680 760 720 760 {lab=sample_en_n}
N 680 880 720 880 {lab=sample_en_n}
N 680 760 680 820 {lab=sample_en_n}
N 680 820 680 880 {lab=sample_en_n}
N 1000 600 1000 730 {lab=vdd}
N 1000 910 1000 960 {lab=vss}
N 1000 760 1100 760 {lab=vdd}
N 1100 600 1100 760 {lab=vdd}
N 1000 880 1100 880 {lab=vss}
N 1100 880 1100 960 {lab=vss}
N 920 760 960 760 {lab=sample_pre}
N 920 760 920 820 {lab=sample_pre}
N 920 820 920 880 {lab=sample_pre}
N 920 880 960 880 {lab=sample_pre}
N 1000 790 1000 820 {lab=sample_n}
N 1000 820 1000 850 {lab=sample_n}
N 760 820 920 820 {lab=sample_pre}
N 1240 600 1240 730 {lab=vdd}
N 1240 910 1240 960 {lab=vss}
N 1240 760 1340 760 {lab=vdd}
N 1340 600 1340 760 {lab=vdd}
N 1240 880 1340 880 {lab=vss}
N 1340 880 1340 960 {lab=vss}
N 1160 760 1200 760 {lab=sample_n}
N 1160 760 1160 820 {lab=sample_n}
N 1160 820 1160 880 {lab=sample_n}
N 1160 880 1200 880 {lab=sample_n}
N 1240 790 1240 820 {lab=sample}
N 1240 820 1240 850 {lab=sample}
N 1000 820 1160 820 {lab=sample_n}
N 260 820 680 820 {lab=sample_en_n}
N 0 1200 1340 1200 {lab=vdd}
N 0 1560 1340 1560 {lab=vss}
N 260 1200 260 1330 {lab=vdd}
N 260 1510 260 1560 {lab=vss}
N 260 1360 360 1360 {lab=vdd}
N 360 1200 360 1360 {lab=vdd}
N 260 1480 360 1480 {lab=vss}
N 360 1480 360 1560 {lab=vss}
N 180 1360 220 1360 {lab=short_en}
N 180 1360 180 1420 {lab=short_en}
N 180 1420 180 1480 {lab=short_en}
N 180 1480 220 1480 {lab=short_en}
N 260 1390 260 1420 {lab=short_en_n}
N 260 1420 260 1450 {lab=short_en_n}
N 0 1420 180 1420 {lab=short_en}
N 760 1200 760 1240 {lab=vdd}
N 760 1300 760 1315 {lab=sht_mid}
N 760 1315 760 1330 {lab=sht_mid}
N 760 1390 760 1420 {lab=short_pre}
N 760 1420 760 1450 {lab=short_pre}
N 520 1450 760 1450 {lab=short_pre}
N 520 1510 520 1560 {lab=vss}
N 760 1510 760 1560 {lab=vss}
N 760 1360 860 1360 {lab=vdd}
N 860 1270 860 1360 {lab=vdd}
N 760 1270 860 1270 {lab=vdd}
N 860 1200 860 1270 {lab=vdd}
N 520 1480 620 1480 {lab=vss}
N 620 1480 620 1560 {lab=vss}
N 760 1480 860 1480 {lab=vss}
N 860 1480 860 1560 {lab=vss}
N 440 1270 720 1270 {lab=sample}
N 440 1480 480 1480 {lab=sample}
N 680 1360 720 1360 {lab=short_en_n}
N 680 1480 720 1480 {lab=short_en_n}
N 680 1360 680 1420 {lab=short_en_n}
N 680 1420 680 1480 {lab=short_en_n}
N 1000 1200 1000 1330 {lab=vdd}
N 1000 1510 1000 1560 {lab=vss}
N 1000 1360 1100 1360 {lab=vdd}
N 1100 1200 1100 1360 {lab=vdd}
N 1000 1480 1100 1480 {lab=vss}
N 1100 1480 1100 1560 {lab=vss}
N 920 1360 960 1360 {lab=short_pre}
N 920 1360 920 1420 {lab=short_pre}
N 920 1420 920 1480 {lab=short_pre}
N 920 1480 960 1480 {lab=short_pre}
N 1000 1390 1000 1420 {lab=short_n}
N 1000 1420 1000 1450 {lab=short_n}
N 760 1420 920 1420 {lab=short_pre}
N 1240 1200 1240 1330 {lab=vdd}
N 1240 1510 1240 1560 {lab=vss}
N 1240 1360 1340 1360 {lab=vdd}
N 1340 1200 1340 1360 {lab=vdd}
N 1240 1480 1340 1480 {lab=vss}
N 1340 1480 1340 1560 {lab=vss}
N 1160 1360 1200 1360 {lab=short_n}
N 1160 1360 1160 1420 {lab=short_n}
N 1160 1420 1160 1480 {lab=short_n}
N 1160 1480 1200 1480 {lab=short_n}
N 1240 1390 1240 1420 {lab=short}
N 1240 1420 1240 1450 {lab=short}
N 1000 1420 1160 1420 {lab=short_n}
N 260 1420 680 1420 {lab=short_en_n}
N 1240 820 1440 820 {lab=sample}
N 1440 820 1600 820 {lab=sample}
N 1240 1420 1500 1420 {lab=short}
N 1500 1420 1600 1420 {lab=short}
N 1440 820 1440 1040 {lab=sample}
N 440 1040 1440 1040 {lab=sample}
N 440 1040 440 1270 {lab=sample}
N 1500 1000 1500 1420 {lab=short}
N 440 1000 1500 1000 {lab=short}
N 440 880 440 1000 {lab=short}
N 440 670 440 880 {lab=short}
N 440 1270 440 1480 {lab=sample}
C {devices/ipin.sym} 0 440 0 0 {name=p_clk lab=clk}
C {devices/ipin.sym} 0 820 0 0 {name=p_sample_en lab=sample_en}
C {devices/ipin.sym} 0 220 0 0 {name=p_cmp_en lab=cmp_en}
C {devices/ipin.sym} 0 1420 0 0 {name=p_short_en lab=short_en}
C {devices/opin.sym} 1600 820 0 0 {name=p_sample lab=sample}
C {devices/opin.sym} 1600 220 0 0 {name=p_strobe lab=strobe}
C {devices/opin.sym} 1600 1420 0 0 {name=p_short lab=short}
C {devices/iopin.sym} 0 0 0 1 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 360 0 1 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=Mp_cen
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
C {sky130_fd_pr/nfet_01v8.sym} 240 280 0 0 {name=Mn_cen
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
C {devices/lab_wire.sym} 260 220 0 1 {name=l1 sig_type=std_logic lab=cmp_en_n}
C {sky130_fd_pr/pfet_01v8.sym} 740 70 0 0 {name=Mpa_stb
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
C {sky130_fd_pr/pfet_01v8.sym} 740 160 0 0 {name=Mpb_stb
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
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=Mna_stb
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
C {sky130_fd_pr/nfet_01v8.sym} 740 280 0 0 {name=Mnb_stb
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
C {devices/lab_wire.sym} 760 115 0 0 {name=l2 sig_type=std_logic lab=stb_mid}
C {devices/lab_wire.sym} 760 220 0 1 {name=l3 sig_type=std_logic lab=strobe_pre}
C {sky130_fd_pr/pfet_01v8.sym} 980 160 0 0 {name=Mp_stb1
L=0.15
W=1.4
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
C {sky130_fd_pr/nfet_01v8.sym} 980 280 0 0 {name=Mn_stb1
L=0.15
W=0.7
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
C {devices/lab_wire.sym} 1000 220 0 1 {name=l4 sig_type=std_logic lab=strobe_n}
C {sky130_fd_pr/pfet_01v8.sym} 1220 160 0 0 {name=Mp_stb2
L=0.15
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=Mn_stb2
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
C {devices/lab_wire.sym} 1240 220 0 1 {name=l5 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 0 600 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 960 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=Mp_sen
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
C {sky130_fd_pr/nfet_01v8.sym} 240 880 0 0 {name=Mn_sen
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
C {devices/lab_wire.sym} 260 820 0 1 {name=l8 sig_type=std_logic lab=sample_en_n}
C {sky130_fd_pr/pfet_01v8.sym} 740 670 0 0 {name=Mpa_smp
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
C {sky130_fd_pr/pfet_01v8.sym} 740 760 0 0 {name=Mpb_smp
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
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=Mna_smp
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
C {sky130_fd_pr/nfet_01v8.sym} 740 880 0 0 {name=Mnb_smp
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
C {devices/lab_wire.sym} 760 715 0 0 {name=l9 sig_type=std_logic lab=smp_mid}
C {devices/lab_wire.sym} 760 820 0 1 {name=l10 sig_type=std_logic lab=sample_pre}
C {sky130_fd_pr/pfet_01v8.sym} 980 760 0 0 {name=Mp_smp1
L=0.15
W=1.4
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
C {sky130_fd_pr/nfet_01v8.sym} 980 880 0 0 {name=Mn_smp1
L=0.15
W=0.7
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
C {devices/lab_wire.sym} 1000 820 0 1 {name=l11 sig_type=std_logic lab=sample_n}
C {sky130_fd_pr/pfet_01v8.sym} 1220 760 0 0 {name=Mp_smp2
L=0.15
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 880 0 0 {name=Mn_smp2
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
C {devices/lab_wire.sym} 1240 820 0 1 {name=l12 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1560 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 1360 0 0 {name=Mp_shen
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
C {sky130_fd_pr/nfet_01v8.sym} 240 1480 0 0 {name=Mn_shen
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
C {devices/lab_wire.sym} 260 1420 0 1 {name=l15 sig_type=std_logic lab=short_en_n}
C {sky130_fd_pr/pfet_01v8.sym} 740 1270 0 0 {name=Mpa_sht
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
C {sky130_fd_pr/pfet_01v8.sym} 740 1360 0 0 {name=Mpb_sht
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
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 0 0 {name=Mna_sht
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
C {sky130_fd_pr/nfet_01v8.sym} 740 1480 0 0 {name=Mnb_sht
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
C {devices/lab_wire.sym} 760 1315 0 0 {name=l16 sig_type=std_logic lab=sht_mid}
C {devices/lab_wire.sym} 760 1420 0 1 {name=l17 sig_type=std_logic lab=short_pre}
C {sky130_fd_pr/pfet_01v8.sym} 980 1360 0 0 {name=Mp_sht1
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
C {sky130_fd_pr/nfet_01v8.sym} 980 1480 0 0 {name=Mn_sht1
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
C {devices/lab_wire.sym} 1000 1420 0 1 {name=l18 sig_type=std_logic lab=short_n}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1360 0 0 {name=Mp_sht2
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 1480 0 0 {name=Mn_sht2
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
C {devices/lab_wire.sym} 1240 1420 0 1 {name=l19 sig_type=std_logic lab=short}
