"""Reference bench: vref's share of the plate difference 5 ns after the bit-8 step."""

from benches.runner import ROOT, header_lines, run_folder, run_ngspice
from measure.vref import difference_share, reference_share, units_on_vref
from measure.waveform import guarded, load_wrdata, print_figures

SAMPLE_OPEN = 20e-9
STEP = 30e-9
READ_AFTER = 5e-9
STOP = 90e-9
LSB = 2.4 / 1024

# DAC state after the step: side p's vref half of bit 8 falls, side n's ground half rises
STATE_P = {"down": (8,)}
STATE_N = {"up": (8,)}


def dac_lines(side, state):
    """A dac_side instance whose down and up lines step with the bench's step source."""
    down = ["step" if bit in state.get("down", ()) else "vss" for bit in range(8, 0, -1)]
    up = ["step" if bit in state.get("up", ()) else "vss" for bit in range(8, 0, -1)]
    return f"xd{side} top_{side} vref {' '.join(down)} {' '.join(up)} vss vdd 0 dac_side"


def deck():
    return "\n".join([
        "* Flensar reference bench: bit-8 step on both CDAC sides",
        *header_lines(),
        f'.include "{ROOT / "spice" / "sar_adc_core.spice"}"',
        "",
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 20",
        "cvref_pin vref 0 150f",
        "xdecap vref 0 vref_decap",
        "",
        "* TOP PLATES",
        "* Both plates are held at vcm through kit switches until just before the step.",
        "vvcm vcm 0 {vcm}",
        f"vhold hold 0 pwl(0 {{vdd}} {SAMPLE_OPEN:.6g} {{vdd}} {SAMPLE_OPEN + 100e-12:.6g} 0)",
        "xholdp top_p hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "xholdn top_n hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "",
        "* BIT 8",
        f"vstep step 0 pwl(0 0 {STEP:.6g} 0 {STEP + 100e-12:.6g} {{vdd}})",
        dac_lines("p", STATE_P),
        dac_lines("n", STATE_N),
        "vvss vss 0 0",
        "",
        ".control",
        "save v(top_p) v(top_n) v(vref)",
        f"tran 20p {STOP:.6g}",
        "wrdata vref.dat v(top_p) v(top_n) v(vref)",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    folder = run_folder()
    run_ngspice(folder, deck(), "vref", minutes=10)
    time, waves = load_wrdata(folder / "vref.dat", ["top_p", "top_n", "vref"])
    share = difference_share(units_on_vref(**STATE_P), units_on_vref(**STATE_N))
    error, droop = reference_share(time, waves["vref"], STEP, READ_AFTER, STOP, share, LSB)
    print_figures({"vref_share_lsb": error, "vref_droop_mv": droop * 1e3,
                   "vref_difference_share": share, "plate_step_v": float(waves["top_p"][-1] - waves["top_n"][-1])})


if __name__ == "__main__":
    guarded("vref", main)
