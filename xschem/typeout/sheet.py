"""Types out a leaf schematic: devices in a grid, joined by labels on their pins."""

import pathlib

MOS_GEOM = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self, title, columns=6):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.title = title
        self.columns = columns
        self.slot = 0
        self.labels = 0
        self.pins = 0

    def port(self, kind, name):
        self.pins += 1
        y = 20 + 20 * self.pins
        self.lines.append(f"C {{devices/{kind}.sym}} 40 {y} 0 0 {{name=p{self.pins} lab={name}}}")

    def _place(self):
        col = self.slot % self.columns
        row = self.slot // self.columns
        self.slot += 1
        return 200 + 300 * col, 200 + 220 * row

    def _label(self, x, y, net, left=False):
        self.labels += 1
        rot = "2 0" if left else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def _text(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 60} {y + 45} 0 0 0.25 0.25 {{}}")

    def mos(self, model, name, d, g, s, b, W, L, nf, why):
        x, y = self._place()
        sym = f"sky130_fd_pr/{model}.sym"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1 {MOS_GEOM} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self._label(x + 20, y - 30, top)
        self._label(x - 20, y, g, left=True)
        self._label(x + 20, y + 30, bottom)
        self._label(x + 20, y, b)
        self._text(x, y, why)

    def mim(self, name, c0, c1, W, L, why):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self._label(x, y - 30, c0)
        self._label(x, y + 30, c1)
        self._text(x, y, why)

    def cap(self, name, p, m, value, why):
        x, y = self._place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self._label(x, y - 30, p)
        self._label(x, y + 30, m)
        self._text(x, y, why)

    def cell(self, cell, name, a, x_out, vdd, vss, why):
        x, y = self._place()
        self.lines.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} VGND={vss} VNB={vss} VPB={vdd} VPWR={vdd} prefix=sky130_fd_sc_hd__ }}")
        self._label(x - 40, y, a, left=True)
        self._label(x + 40, y, x_out)
        self._text(x, y, why)

    def note(self, text, x=-300, y=-200, size=0.5):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, cell, script):
        self.lines.insert(6, f"T {{{self.title}}} -300 -200 0 0 0.5 0.5 {{}}")
        self.lines.insert(7, f"T {{Typed out by xschem/typeout/{script}; edit the script, not this file}} -300 -140 0 0 0.3 0.3 {{}}")
        path = pathlib.Path(__file__).resolve().parent.parent / f"{cell}.sch"
        path.write_text("\n".join(self.lines) + "\n")
