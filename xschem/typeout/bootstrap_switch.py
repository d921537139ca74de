"""Types out xschem/bootstrap_switch.sch."""

from sheet import Sheet

w_sw = 14
n_cap = 2
s = Sheet("BOOTSTRAPPED SAMPLING SWITCH", columns=5)
for kind, name in [("iopin", "vin"), ("iopin", "vout"), ("ipin", "sample"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, name)
N, P = "nfet_01v8", "pfet_01v8"

# clock phases
s.mos(P, "Mp_inv", "sample_n", "sample", "vdd", "vdd", 2, 0.15, 1, "drives the gate pull-down, fast turn-off")
s.mos(N, "Mn_inv", "sample_n", "sample", "vss", "vss", 1, 0.15, 1, "drives the gate pull-down, fast turn-off")
s.note("Mbot is enabled about 0.3 ns after sample falls, so the switch gate is already low when the bottom plate leaves vin. Note that bb dips to about -0.45 V for a few tens of ps at the start of tracking, while bt shares its charge with g.", -300, -150, 0.3)
s.mos(P, "Mp_dl1", "sample_d1", "sample", "vdd", "vdd", 0.84, 0.5, 1, "long L, delay stage for the Mbot enable")
s.mos(N, "Mn_dl1", "sample_d1", "sample", "vss", "vss", 0.42, 0.5, 1, "long L, delay stage for the Mbot enable")
s.mos(P, "Mp_dl2", "sample_d", "sample_d1", "vdd", "vdd", 0.84, 0.5, 1, "long L, delay stage for the Mbot enable")
s.mos(N, "Mn_dl2", "sample_d", "sample_d1", "vss", "vss", 0.42, 0.5, 1, "long L, delay stage for the Mbot enable")
s.mos(P, "Mpa_bot", "bot_mid", "sample_d", "vdd", "vdd", 0.84, 0.15, 1, "NOR pull-up, minimum")
s.mos(P, "Mpb_bot", "bot_en", "sample", "bot_mid", "vdd", 0.84, 0.15, 1, "NOR pull-up, minimum")
s.mos(N, "Mna_bot", "bot_en", "sample_d", "vss", "vss", 0.42, 0.15, 1, "NOR pull-down, minimum")
s.mos(N, "Mnb_bot", "bot_en", "sample", "vss", "vss", 0.42, 0.15, 1, "NOR pull-down, sample turns Mbot off at once")

# boost capacitor and its charging path
for k in range(1, n_cap + 1):
    s.mim(f"Cboost{k}", "bt", "bb", 10, 10, f"1 of {n_cap}, 412 fF in all, boosted Vgs about 0.91 vdd")
s.mos(N, "Mbot", "bb", "bot_en", "vss", "vss", 1, 0.15, 1, "grounds the bottom plate in hold, has 150 ns")
s.mos(P, "Mchg", "bt", "g", "vdd", "bt", 2, 0.15, 1, "recharges Cboost to vdd in hold, off once g is boosted, nwell on bt")

# gate drive
s.mos(P, "Mpass", "g", "x", "bt", "bt", 4, 0.15, 2, "joins bt to the switch gate, g rises in about 0.25 ns, nwell on bt")
s.mos(P, "Mxu", "x", "sample", "vdd", "vdd", 1, 0.15, 1, "holds Mpass off in hold")
s.mos(N, "Mxs", "x", "sample", "bb", "vss", 1, 0.15, 1, "starts Mpass at the start of tracking")
s.mos(N, "Mxa", "x", "g", "bb", "vss", 1, 0.15, 1, "keeps Mpass at vdd gate drive while vin is high")
s.mos(N, "Min", "bb", "g", "vin", "vss", 4, 0.15, 2, "lifts the bottom plate to vin, half the switch W is enough")
s.mos(N, "Mgp", "g", "vdd", "gp", "vss", 2, 0.15, 1, "gate at vdd keeps Mgd within vdd while g is boosted")
s.mos(N, "Mgd", "gp", "sample_n", "vss", "vss", 2, 0.15, 1, "pulls the switch gate down in about 0.12 ns")

# switch
s.mos(N, "Msw", "vout", "g", "vin", "vss", w_sw, 0.15, 4, "W for 121 ohm at vin = 1.5 V, ss 85 C 1.62 V, budget 150 ohm")
s.write("bootstrap_switch", "bootstrap_switch.py")
