"""Reset bench: every output of sar_ctrl known and at its reset value once reset is asserted, and the
sampling switches open for as long as rst_n is low."""

from benches.controller import compile_bench, run_bench
from benches.runner import run_folder
from measure.waveform import guarded, print_figures


def main():
    folder = run_folder()
    binary = compile_bench(folder, "tb_controller_reset", ["tests/tb_controller_reset.sv", "rtl/sar_ctrl.sv"])
    unknown = run_bench(folder, binary, "controller_reset", figure="unknown_outputs")
    wrong = run_bench(folder, binary, "controller_reset", figure="wrong_reset_values")
    sampling = run_bench(folder, binary, "controller_reset", figure="sampling_in_reset")
    print_figures({"unknown_outputs": unknown, "wrong_reset_values": wrong, "sampling_in_reset": sampling})


if __name__ == "__main__":
    guarded("controller_reset", main)
