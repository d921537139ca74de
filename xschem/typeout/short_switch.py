"""Types out xschem/short_switch.sch."""

from sheet import Sheet

s = Sheet("TOP-PLATE SHORT SWITCH", columns=4)
for kind, name in [("iopin", "a"), ("iopin", "b"), ("ipin", "short"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, name)
s.mos("pfet_01v8", "Mp_inv", "short_n", "short", "vdd", "vdd", 2, 0.15, 1, "drives 20 um of PMOS gate in about 0.3 ns")
s.mos("nfet_01v8", "Mn_inv", "short_n", "short", "vss", "vss", 1, 0.15, 1, "drives 20 um of PMOS gate in about 0.3 ns")
s.note("Each device is split in two halves with drain and source swapped, so both plates see the same junctions.", -300, -150, 0.3)
s.mos("pfet_01v8_lvt", "Mp_ab", "a", "short_n", "b", "vdd", 10, 0.35, 2, "lvt for 0.72 V drive at 1.62 V, 20 um total for 1.26 kOhm at ss -40 C")
s.mos("pfet_01v8_lvt", "Mp_ba", "b", "short_n", "a", "vdd", 10, 0.35, 2, "mirror half of Mp_ab")
s.mos("nfet_01v8_lvt", "Mn_ab", "a", "short", "b", "vss", 2, 0.15, 2, "lvt, helps near the rails, small for plate junctions")
s.mos("nfet_01v8_lvt", "Mn_ba", "b", "short", "a", "vss", 2, 0.15, 2, "mirror half of Mn_ab")
s.write("short_switch", "short_switch.py")
