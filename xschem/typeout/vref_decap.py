"""Types out xschem/vref_decap.sch."""

from sheet import Sheet

count, w, l, nf = 6, 160, 4, 32
s = Sheet("REFERENCE DECOUPLING", columns=3)
for kind, name in [("iopin", "vref"), ("iopin", "vss")]:
    s.port(kind, name)
for k in range(1, count + 1):
    s.mos("nfet_01v8", f"Mcap{k}", "vss", "vref", "vss", "vss", w, l, nf,
          "one sixth of 30 pF, 5 um by 4 um fingers keep the series resistance low")
s.write("vref_decap", "vref_decap.py")
