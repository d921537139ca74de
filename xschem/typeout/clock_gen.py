"""Types out xschem/clock_gen.sch."""

from sheet import Sheet

s = Sheet("CLOCK GENERATOR", columns=6)
for kind, name in [("ipin", "clk"), ("ipin", "sample_en"), ("ipin", "cmp_en"), ("ipin", "short_en"),
                   ("opin", "sample"), ("opin", "strobe"), ("opin", "short"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, name)

N, P = "nfet_01v8", "pfet_01v8"

def inverter(tag, a, y, wn, wp, why):
    s.mos(P, f"Mp_{tag}", y, a, "vdd", "vdd", wp, 0.15, 1, why)
    s.mos(N, f"Mn_{tag}", y, a, "vss", "vss", wn, 0.15, 1, why)

def nor(tag, a, b, y, wn, wp, why):
    s.mos(P, f"Mpa_{tag}", f"{tag}_mid", a, "vdd", "vdd", wp, 0.15, 1, why)
    s.mos(P, f"Mpb_{tag}", y, b, f"{tag}_mid", "vdd", wp, 0.15, 1, why)
    s.mos(N, f"Mna_{tag}", y, a, "vss", "vss", wn, 0.15, 1, "parallel pull-down, minimum")
    s.mos(N, f"Mnb_{tag}", y, b, "vss", "vss", wn, 0.15, 1, "parallel pull-down, minimum")

# strobe = clk low and cmp_en
inverter("cen", "cmp_en", "cmp_en_n", 0.42, 0.84, "minimum, cmp_en changes half a cycle before use")
nor("stb", "cmp_en_n", "clk", "strobe_pre", 0.42, 1.68, "series pull-up 4x, clk nearest the output")
inverter("stb1", "strobe_pre", "strobe_n", 0.7, 1.4, "taper x3 towards the output stage")
inverter("stb2", "strobe_n", "strobe", 2, 5, "drives 30 fF of comparator gates in under 100 ps")

# sample, held off while short is high
inverter("sen", "sample_en", "sample_en_n", 0.42, 0.84, "minimum, input from a kit buffer")
nor("smp", "short", "sample_en_n", "sample_pre", 0.42, 1.68, "series pull-up 4x, short gates sample off")
inverter("smp1", "sample_pre", "sample_n", 0.7, 1.4, "taper x3 towards the output stage")
inverter("smp2", "sample_n", "sample", 2, 5, "drives two bootstrap clock inputs in under 100 ps")

# short, held off while sample is high
inverter("shen", "short_en", "short_en_n", 0.42, 0.84, "minimum, input from a kit buffer")
nor("sht", "sample", "short_en_n", "short_pre", 0.42, 1.68, "series pull-up 4x, sample gates short off")
inverter("sht1", "short_pre", "short_n", 0.42, 0.84, "minimum, light load")
inverter("sht2", "short_n", "short", 1, 2, "drives the short switch input")
s.write("clock_gen", "clock_gen.py")
