# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
characterisation decks or benches named in the entry.

## Sampling switch on-resistance over budget at the slow hot corner

At W = 10 um the bootstrapped switch had 167 ohm at ss, 85 C, 1.62 V with vin = 1.5 V, against its
150 ohm budget. Body effect at high input and less boost at low supply both cut its overdrive.
The switch was widened to W = 14 um, which gives 121 ohm there (transient deck with 1 mV across the
switch).

## Short switch too weak at slow and cold

Low-threshold transmission gates with NMOS widths of 2 to 6 um and PMOS widths of 4 to 12 um had
2.0 to 6.4 kOhm at ss, -40 C, 1.62 V with both plates at 0.9 V, against 1.5 kOhm. With its source at
0.9 V the NMOS is nearly off from body effect, so the PMOS carries the current. The PMOS was made
20 um wide in two devices of L = 0.35 um, which gives 1.28 kOhm there.

## Clock generator edges too slow

The first output stages gave 147 ps on the strobe's rising edge and 157 ps on sample's, against
about 100 ps. The output stage was resized to Wn = 2 um and Wp = 5 um behind a 0.7/1.4 um
pre-driver, which gives 94 ps and 100 ps into the comparator and the two sampling switches.

## Boost capacitor bottom plate dips below ground (open)

At the start of tracking the bottom plate of the boost capacitor dips to about -0.45 V for a few
tens of picoseconds, so a junction is briefly forward biased. Holding the bottom-plate pull-down on
into tracking reduced the dip to -0.25 V but put 2.1 V across its driver's gate oxide, so that
change was reverted. The dip stays open and is listed in signoff/pending with the sampler's stress
run.

## Co-simulated controller hung the simulator

The first controller wrapper had one 39-bit output vector. The smoke deck stopped advancing at
217 ns, just after an edge in the trim where several low bits changed, and sample_en, short_en and
cmp_en never left 0 V. The Icarus shim of ngspice 45's d_cosim holds 32 bits a port, so bits 38 to
32 never reached the simulator, and its bit loop shifts by the port width, which is undefined past
32 bits and never ends. The wrapper now has two output ports of 7 and 32 bits, which d_cosim joins
in declaration order, so the instance's 39 nodes are unchanged. The smoke deck then runs in about
1 s. Every d_cosim port in the project is kept to 32 bits or fewer.
