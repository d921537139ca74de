"""I/Q pair bench: one channel's own model parameters for the pair's image rejection, from one
mismatch sample: the comparator's offset and trim step from a trim run of the controller's search,
and the top-plate gain from the bit-8 step of the whole sar_adc_core.

Each deck is its own ngspice process, so the trim run and the gain run draw their devices apart;
both are draws of the sample's mismatch, as in the model bench.
"""

from benches.adc import GAIN_POINTS, gain_deck, top_plate_gain
from benches.parameters import comparator_trim, subfolder
from benches.runner import run_folder, run_ngspice, setting
from measure.waveform import guarded, load_wrdata, print_figures


def channel_figures(folder, vdd, vcm, vref):
    offset, step, residual, code, measured = comparator_trim(folder, vdd)
    # The model takes its gain at vcm alone, so only that step is run, as in the startup bench.
    at_vcm = GAIN_POINTS[:1]
    work = subfolder(folder, "gain")
    run_ngspice(work, gain_deck(vdd, vcm, vref, at_vcm), "gain", minutes=20)
    gains = top_plate_gain(*load_wrdata(work / "gain.dat", ["top_p", "top_n", "vref"]), at_vcm)
    return {
        "offset_mv": offset,                  # the model's offset, settled to the run's own code
        "measured_offset_mv": measured,
        "trim_step_mv": step,
        "trimmed_code": code,
        "residual_offset_mv": residual,
        "top_plate_gain": gains["vcm"],
    }


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    print_figures({name: float(value) for name, value in channel_figures(run_folder(), vdd, vcm, vref).items()})


if __name__ == "__main__":
    guarded("iq_pair", main)
