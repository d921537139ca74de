# Flensar

Flensar is a 10-bit, 5 MS/s fully differential SAR ADC in SKY130 for the I and Q baseband of a
low-IF receiver. One channel is built. It samples on the top plates of a split-half binary CDAC
through bootstrapped switches, resolves one bit a clock with a triple-tail comparator that has a
feedforward path into its latch, and trims that comparator's offset with a signed 5-bit capacitor
array at every start-up. A SystemVerilog controller runs the conversion and the trim search. It
runs from 1.62 to 1.98 V and -40 to 85 C, with a 1.2 V reference (2.4 V differential full scale,
2.34 mV LSB) and a 60 MHz clock from the system.

```
 vinp --[bootstrap_switch]--+------ top_p ------+
                            |  cdac (side p)    +--[comparator + trim_array]-- outp/outn
                       [short_switch]           |          ^ strobe   ^ trim, trim_half
                            |  cdac (side n)    |          |          |
 vinn --[bootstrap_switch]--+------ top_n ------+     [clock_gen]     |
                                 ^ vref              ^ clk, sample_en, cmp_en, short_en
                                 |                   |                |
                           dac_hi/dac_lo [8:0]   sar_ctrl (SystemVerilog) -> dout[9:0], dvalid, ready
```

## Results

RESULTS_TABLE

Every figure comes from the schematic (xschem leaves with estimated wire loads, transistors of the
kit), never from an extracted layout or a model, because neither exists yet. Rows marked pending
are listed with their reasons in `signoff/pending`.

## Commands

```
make          # build netlists, CDAC and controller, then convert eight DC inputs at tt
make test     # build, pytest, signoff run on every configuration in signoff/, pending list
```

`make` prints the trim code the controller found and the eight raw DC codes. `.ci/run` installs
what the tests use (pytest) and calls `make test` with an empty HOME.

## Tools

The project needs xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with NumPy and
pytest, and `signoff`, the sign-off command of this machine. `signoff run signoff/flensar.toml`
judges every row of the specification at the tt, slow_cold and fast_hot corners. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is the state of this release.

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V, 50 ohm source in the benches |
| vref | in | 1.2 V reference, 20 ohm source in the benches, decoupled on chip by 30 pF |
| clk | in | 60 MHz clock from a kit standard-cell buffer |
| rst_n | in | asynchronous reset, active low; the trim runs after its release |
| dout[9:0] | out | offset binary code, valid with dvalid |
| dvalid | out | high for one cycle a conversion |
| ready | out | high once the trim is done |
| trim_code[4:0] | out | sign and magnitude of the trim code found at start-up |
| vdd, vss | supply | analog supply; the controller and its buffers have their own |

A conversion takes 12 clock cycles (200 ns). The first conversion starts 40 cycles after reset is
released, once the trim search has ended.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and the scripts in xschem/typeout/ that type them out |
| spice/ | hand-written analog core, and the CDAC netlist with its generator |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks and command benches of signoff/flensar.toml |
| measure/ | measurement code used by the benches |
| tests/ | pytest tests, controller testbenches and the d_cosim smoke deck |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design failures |
