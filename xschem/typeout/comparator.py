"""Types out xschem/comparator.sch and xschem/trim_array.sch."""

import pathlib

FOLDER = pathlib.Path(__file__).resolve().parent.parent

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self, title, note=None, columns=8):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.pin_count = 0
        self.label_count = 0
        self.slot = 0
        self.columns = columns
        self.text(-300, -200, title, 0.5)
        if note:
            for row, line in enumerate(note):
                self.text(-300, -150 + 30 * row, line)

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, name):
        self.pin_count += 1
        y = 20 + 20 * self.pin_count
        self.lines.append(f"C {{devices/{kind}.sym}} 40 {y} 0 0 {{name=p{self.pin_count} lab={name}}}")

    def label(self, x, y, net, flip=False):
        self.label_count += 1
        rotation = 2 if flip else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def place(self):
        column, row = self.slot % self.columns, self.slot // self.columns
        self.slot += 1
        return 200 + 340 * column, 400 + 240 * row

    def mos(self, model, name, w, l, nf, d, g, s, b, note):
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} "
                          f"mult=1 {JUNCTIONS} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if model.startswith("nfet") else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, g, flip=True)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, b)
        self.text(x - 60, y + 45, note)

    def cap(self, name, value, p, m, note):
        x, y = self.place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          f"footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.text(x - 60, y + 45, note)

    def mim(self, name, w, l, top, bottom, note):
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={w} L={l} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x - 60, y + 45, note)

    def block(self, symbol, name, nets, note):
        x, y = self.place()
        y += 100
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for index, net in enumerate(nets):
            self.label(x - 120, y - 100 + 20 * index, net)
        self.text(x - 60, y + 120, note)

    def write(self, path):
        self.lines.insert(6, "T {Typed out by xschem/typeout/comparator.py; edit the script, not this file} -300 -260 0 0 0.3 0.3 {}")
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def nand(sheet, name, a, b, y, vdd, vss, why):
    middle = f"{y}_stack"
    sheet.mos("pfet_01v8", f"M{name}_pa", 0.42, 0.15, 1, y, a, vdd, vdd, why)
    sheet.mos("pfet_01v8", f"M{name}_pb", 0.42, 0.15, 1, y, b, vdd, vdd, why)
    sheet.mos("nfet_01v8", f"M{name}_na", 0.42, 0.15, 1, y, a, middle, vss, why)
    sheet.mos("nfet_01v8", f"M{name}_nb", 0.42, 0.15, 1, middle, b, vss, vss, why)


def select(sheet, name, a, b, drive, fingers, vdd, vss, why):
    """NAND, then two inverters, so the drive strength never depends on which input is low."""
    nand(sheet, name, a, b, f"nand_{name}", vdd, vss, why)
    sheet.mos("pfet_01v8", f"M{name}_ap", 0.42, 0.15, 1, f"and_{name}", f"nand_{name}", vdd, vdd, "minimum static logic")
    sheet.mos("nfet_01v8", f"M{name}_an", 0.42, 0.15, 1, f"and_{name}", f"nand_{name}", vss, vss, "minimum static logic")
    width_n = round(max(0.42, 0.21 * fingers), 2)
    width_p = round(2 * width_n, 2)
    sheet.mos("pfet_01v8", f"M{name}_dp", width_p, 0.15, 1, drive, f"and_{name}", vdd, vdd,
              "unit driver, width follows the weight for equal time constants")
    sheet.mos("nfet_01v8", f"M{name}_dn", width_n, 0.15, 1, drive, f"and_{name}", vss, vss,
              "unit driver, width follows the weight for equal time constants")


def trim_array(size, path):
    sheet = Sheet("TRIM ARRAY", [
        "A unit adds its channel capacitance to xp or xn when its driver pulls the channel low.",
        "With the channel high the gate sits below threshold and only the overlap is left,",
        "which both nodes carry equally because each weight has one unit on each side. Every driver is an",
        "inverter, because a NAND output holds the channel with one or two devices and the difference shows as offset.",
    ])
    for name in ["xp", "xn"]:
        sheet.pin("iopin", name)
    for name in ["trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0", "trim_half"]:
        sheet.pin("ipin", name)
    for name in ["vdd", "vss"]:
        sheet.pin("iopin", name)

    sheet.mos("pfet_01v8", "Msign_p", 0.42, 0.15, 1, "sign_b", "trim_sign", "vdd", "vdd", "sign inverter, minimum static logic")
    sheet.mos("nfet_01v8", "Msign_n", 0.42, 0.15, 1, "sign_b", "trim_sign", "vss", "vss", "sign inverter, minimum static logic")

    length = size["trim_l"]
    width = size["trim_w"]
    for bit, weight in [(3, 8), (2, 4), (1, 2), (0, 1)]:
        fingers = 2 * weight
        select(sheet, f"selp{bit}", f"trim_mag{bit}", "trim_sign", f"drive_p{bit}", fingers, "vdd", "vss",
               f"selects weight {weight} on xp, minimum static logic")
        select(sheet, f"seln{bit}", f"trim_mag{bit}", "sign_b", f"drive_n{bit}", fingers, "vdd", "vss",
               f"selects weight {weight} on xn, minimum static logic")
        for copy in range(fingers):
            sheet.mos("nfet_01v8", f"Mcp{bit}_{copy}", width, length, 1,
                      f"drive_p{bit}", "xp", f"drive_p{bit}", "vss",
                      f"half-step unit {copy + 1} of {fingers}, weight {weight} on xp, L sets the step")
        for copy in range(fingers):
            sheet.mos("nfet_01v8", f"Mcn{bit}_{copy}", width, length, 1,
                      f"drive_n{bit}", "xn", f"drive_n{bit}", "vss",
                      f"half-step unit {copy + 1} of {fingers}, weight {weight} on xn, L sets the step")

    select(sheet, "selph", "trim_half", "sign_b", "drive_ph", 1, "vdd", "vss", "half step on xp when the trim is on xn, minimum logic")
    select(sheet, "selnh", "trim_half", "trim_sign", "drive_nh", 1, "vdd", "vss", "half step on xn when the trim is on xp, minimum logic")
    sheet.mos("nfet_01v8", "Mcph", width, length, 1, "drive_ph", "xp", "drive_ph", "vss",
              "half-step unit on xp, L sets the step")
    sheet.mos("nfet_01v8", "Mcnh", width, length, 1, "drive_nh", "xn", "drive_nh", "vss",
              "half-step unit on xn, L sets the step")
    sheet.write(path)


def comparator(size, path):
    sheet = Sheet("TRIPLE-TAIL COMPARATOR", [
        "xp and xn start at vdd and fall while strobe is high. The side with the larger input falls faster,",
        "so ap rises first, pulls ln down and sets outp. The feedforward pair feeds lp from xp, which helps",
        "the same decision. The NOR latch holds the result through the reset half-cycle.",
    ])
    for name in ["inp", "inn", "strobe", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0", "trim_half"]:
        sheet.pin("ipin", name)
    for name in ["outp", "outn"]:
        sheet.pin("opin", name)
    for name in ["vdd", "vss"]:
        sheet.pin("iopin", name)

    s = size
    # stage 1
    for side, gate, node in [("p", "inp", "xp"), ("n", "inn", "xn")]:
        sheet.mos("nfet_01v8_lvt", f"Min_{side}", s["in_w"], s["in_l"], s["in_nf"], node, gate, "tail1", "vss",
                  "input pair, area for under 5 mV offset sigma, lvt for headroom at 1.62 V")
    sheet.mos("nfet_01v8", "Mtail1", s["tail1_w"], 0.15, s["tail1_nf"], "tail1", "strobe", "vss", "vss",
              "stage 1 tail switch, its width sets the integration window")
    for side, node in [("p", "xp"), ("n", "xn")]:
        sheet.mos("pfet_01v8", f"Mpre_{side}", s["pre_w"], 0.15, 1, node, "strobe", "vdd", "vdd",
                  f"precharge, 1 um restores {node} well within the reset half-cycle")

    # stage 2
    sheet.mos("pfet_01v8", "Msb_p", 1.0, 0.15, 1, "strobe_b", "strobe", "vdd", "vdd", "strobe inverter, drives only the stage 2 tail")
    sheet.mos("nfet_01v8", "Msb_n", 0.5, 0.15, 1, "strobe_b", "strobe", "vss", "vss", "strobe inverter, drives only the stage 2 tail")
    sheet.mos("pfet_01v8", "Mtail2", s["tail2_w"], 0.15, s["tail2_nf"], "tail2", "strobe_b", "vdd", "vdd",
              "stage 2 tail, wide so stage 2 follows stage 1 without delay")
    for side, node, out in [("p", "xp", "ap"), ("n", "xn", "an")]:
        sheet.mos("pfet_01v8", f"Ms2_{side}", s["s2_w"], 0.15, s["s2_nf"], out, node, "tail2", "vdd",
                  "stage 2 pair, 2 um for gain into the latch inputs")
    for side, node, out in [("p", "xp", "ap"), ("n", "xn", "an")]:
        sheet.mos("nfet_01v8", f"Ms2r_{side}", s["s2r_w"], 0.15, 1, out, node, "vss", "vss",
                  f"holds {out} at ground in reset, narrow so stage 2 trips early")

    # stage 3
    for side, node in [("p", "lp"), ("n", "ln")]:
        sheet.mos("pfet_01v8", f"Mlr_{side}", s["lr_w"], 0.15, 1, node, "strobe", "vdd", "vdd",
                  f"resets {node} to vdd, minimum to keep the strobe load low")
    for side, gate, node in [("p", "xp", "fp"), ("n", "xn", "fn")]:
        sheet.mos("pfet_01v8", f"Mff_{side}", s["ff_w"], 0.15, 1, node, gate, "vdd", "vdd",
                  f"feedforward from {gate}, sized like the {'lp' if side == 'p' else 'ln'} pull-up it supplies")
    for side, out, other, supply in [("p", "lp", "ln", "fp"), ("n", "ln", "lp", "fn")]:
        sheet.mos("pfet_01v8", f"Mlu_{side}", s["lu_w"], 0.15, 1, out, other, supply, "vdd", "latch cross pair, 1 um regenerates into the output latch")
    for side, out, other, stack in [("p", "lp", "ln", "sp"), ("n", "ln", "lp", "sn")]:
        sheet.mos("nfet_01v8", f"Mlx_{side}", s["lx_w"], 0.15, 1, out, other, stack, "vss", "latch cross pair, 1 um regenerates into the output latch")
    for side, stack, gate in [("p", "sp", "an"), ("n", "sn", "ap")]:
        sheet.mos("nfet_01v8", f"Mli_{side}", s["li_w"], 0.15, 1, stack, gate, "tail3", "vss",
                  f"latch input from {gate}, matches the cross pair")
    sheet.mos("nfet_01v8", "Mtail3", s["tail3_w"], 0.15, s["tail3_nf"], "tail3", "strobe", "vss", "vss",
              "latch tail, cuts the pull-down at reset, 2 um for a low stack drop")

    # output latch
    for node, inverted in [("lp", "lpb"), ("ln", "lnb")]:
        sheet.mos("pfet_01v8", f"Minv_{node}_p", s["inv_wp"], 0.15, 1, inverted, node, "vdd", "vdd",
                  f"isolates {node} from the output latch state, small load on the latch")
        sheet.mos("nfet_01v8", f"Minv_{node}_n", s["inv_wn"], 0.15, 1, inverted, node, "vss", "vss",
                  f"isolates {node} from the output latch state, small load on the latch")
    for out, setter, other in [("outp", "lpb", "outn"), ("outn", "lnb", "outp")]:
        stack = f"{out}_stack"
        sheet.mos("pfet_01v8", f"M{out}_pa", s["nor_wp"], 0.15, 1, stack, setter, "vdd", "vdd",
                  "output NOR latch, series pull-up doubled")
        sheet.mos("pfet_01v8", f"M{out}_pb", s["nor_wp"], 0.15, 1, out, other, stack, "vdd",
                  "output NOR latch, series pull-up doubled")
        sheet.mos("nfet_01v8", f"M{out}_na", s["nor_wn"], 0.15, 1, out, setter, "vss", "vss",
                  "output NOR latch, drives a buf_2")
        sheet.mos("nfet_01v8", f"M{out}_nb", s["nor_wn"], 0.15, 1, out, other, "vss", "vss",
                  "output NOR latch, drives a buf_2")

    # stage 1 load
    for side, node in [("p", "xp"), ("n", "xn")]:
        sheet.mim(f"Cx_{side}", s["load_w"], s["load_l"], node, "vss",
                  f"MIM load, brings {node} to about 46 fF for the noise budget")

    sheet.block("trim_array.sym", "xtrim",
                ["xp", "xn", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0", "trim_half", "vdd", "vss"],
                "offset trim on the stage 1 nodes")
    sheet.write(path)


SIZES = dict(in_w=8, in_l=0.35, in_nf=4, tail1_w=2, tail1_nf=1, pre_w=1, tail2_w=4, tail2_nf=2,
               s2_w=2, s2_nf=1, s2r_w=0.5, lr_w=0.5, ff_w=1, lu_w=1, lx_w=1, li_w=1, tail3_w=2, tail3_nf=1,
               inv_wp=0.84, inv_wn=0.42, nor_wp=1.68, nor_wn=0.84, load_w=2.7, load_l=2.7, trim_w=0.42, trim_l=0.22)

if __name__ == "__main__":
    comparator(SIZES, FOLDER / "comparator.sch")
    trim_array(SIZES, FOLDER / "trim_array.sch")
