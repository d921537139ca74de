"""Types out xschem/cdac_driver.sch."""

from sheet import Sheet

wn, wp = 1, 4
s = Sheet("CDAC BOTTOM-PLATE DRIVER")
for kind, name in [("ipin", "in"), ("opin", "out"), ("iopin", "vref"), ("iopin", "vss")]:
    s.port(kind, name)
s.mos("pfet_01v8", "Mup", "out", "in", "vref", "vref", wp, 0.15, 1,
      "pull-up from vref, 4x Mdown for its 1.2 V drive, rise settles in about 1 ns")
s.mos("nfet_01v8", "Mdown", "out", "in", "vss", "vss", wn, 0.15, 1,
      "pull-down, settles in 0.5 ns into eight units")
s.write("cdac_driver", "cdac_driver.py")
