"""Model bench: this corner's block parameters from the transistors, then the real-number model on a tone."""

import os

from benches import adc
from benches.parameters import block_parameters, compile_model, run_model, subfolder
from benches.runner import BenchError, run_folder, run_ngspice, setting
from measure import spectrum
from measure.waveform import guarded, load_wrdata, print_figures

SAMPLE_RATE = 5e6
TONE_FREQUENCY = 2.4e6
TONE_LEVEL_DB = -1.0
RECORD = 1024                 # conversions in the spectrum
NOMINAL_NOISE_SEED = 1        # a nominal run has no sample number to seed the model's noise


# TOP-PLATE GAIN
def measured_gain(folder, vdd, vcm, vref):
    """G at vcm, 0.3 V and 1.5 V from the bit-8 step on sar_adc_core with the comparator in reset."""
    work = subfolder(folder, "gain")
    run_ngspice(work, adc.gain_deck(vdd, vcm, vref), "gain", minutes=20)
    return adc.top_plate_gain(*load_wrdata(work / "gain.dat", ["top_p", "top_n", "vref"]))


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    temperature = setting("temp")
    seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_NOISE_SEED)
    folder = run_folder()

    gains = measured_gain(folder, vdd, vcm, vref)
    parameters, extra = block_parameters(folder, vdd, vref, temperature, gains)
    parameters["noise_on"] = 1
    parameters["seed"] = seed

    compiled = compile_model(folder)
    signal_bin = spectrum.coherent_bin(RECORD, TONE_FREQUENCY, SAMPLE_RATE)
    amplitude = parameters["gain"] * vref * 10 ** (TONE_LEVEL_DB / 20)
    codes = run_model(folder, compiled, parameters,
                      [f"+tone_amplitude={amplitude:.9g}", f"+tone_bin={signal_bin}", f"+count={RECORD}"],
                      "tone", vcm, vref)
    if codes.size != RECORD:
        raise BenchError(f"the model gave {codes.size} codes, expected {RECORD}")

    figures = {
        "sndr_db": spectrum.sndr(codes, signal_bin),
        "sfdr_db": spectrum.sfdr(codes, signal_bin),
        "tone_frequency_mhz": signal_bin / RECORD * SAMPLE_RATE / 1e6,
    }
    figures.update({name: value for name, value in parameters.items() if not name.startswith("weight_")})
    figures.update(extra)
    print_figures({name: float(value) for name, value in figures.items()})


if __name__ == "__main__":
    guarded("model", main)
