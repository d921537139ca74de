# CDAC layout

One side of the CDAC is drawn by layout/cdac.tcl from the kit's cap_mim_m3_1 generator (`make layout` writes build/layout/cdac.gds). The other side is the same cell. The schematic stays spice/cdac.spice, one kit instance a bit-half, and LVS merges the drawn units into those instances.

![CDAC layout](cdac_layout.png)

## Array

The 512 units of 2.5 um by 2.5 um sit in 16 rows and 32 columns at a pitch of 5.6 um by 4.1 um. A ring of 100 dummy units surrounds them. The pitch is set by Magic's rule that keeps metal3 of another net 1.34 um from capm, because each unit has its own bottom plate.

The placement is a point mirror about the array's centre, so every group of two or more units has its centroid on the centre and a linear gradient cancels. The four single units (a1, b1, a0 and the in-array dummy) fill the 2 by 2 block in the middle. We interleave whole columns for the large groups and mix the small ones in the four columns on each side of the centre.

| Columns (left half, the right half mirrored) | Groups |
|---|---|
| 0, 3, 6, 9 | a8 |
| 1, 4, 7, 10 | b8 |
| 2, 8 | a7 |
| 5, 11 | b7 |
| 12 | a6, a4, a3 |
| 13 | b6, b4, b3 |
| 14 | b6, b5, a2, b2 |
| 15 | a6, a5, a1, a0 (column 16 holds b1 and the dummy in their place) |

## Wiring

- The top plate is a metal4 strap down each column, over the units' top contacts. The straps are joined by metal5 straps in the row gaps and a metal5 spine left of the ring, which carries the top label.
- Each unit's bottom plate drops through via2 onto a metal2 track of its group. A column holds at most four tracks, all beside the capm footprint, because Magic's rules keep via2 0.1 um clear of capm.
- The tracks run down under the bottom ring row to metal3 buses along the lower edge, where the drivers sit. Each signal bus ends just past its outermost track and is labelled with its port name.
- vref is a metal3 bus along the outer edge, for the drivers' supply. It touches no unit, so the schematic keeps vref as a port with no element and LVS matches both as unconnected.
- Both plates of every ring unit are joined on metal4 and tied to vss. LVS drops them as shorted dummies. The corner dummies reach down to the vss bus, which also takes the in-array dummy's track.
- One extra top-plate strap, with no units under it, is drawn right of the last column and the right ring column stands one pitch further out. Without it the last column lost about 0.3 fF a unit of coupling to the top plate (see doc/failures.md).

| Port | Layer | Place |
|---|---|---|
| top | metal5 | spine left of the ring |
| vref | metal3 | outermost bus, whole width |
| vss | metal3 | bus nearest the ring, whole width, and the ring |
| a8 to a1, b8 to b1, a0 | metal3 | buses between them, left end |

## Results

From `signoff run signoff/cdac.toml -j 2` on commit f1c96ec (SIGNOFF PASS in 9 s), on the extracted layout (capacitance only). DRC (Magic's full rules and the KLayout deck) and LVS are clean, and the planted fault cdac_unit_wrong_line is caught by LVS. The cell is 198 um by 89.5 um (17,714 um2).

The weight error of a group is |C_group / C_array x 512 - units|, where C_group is its line's capacitance to the top plate with every other line at AC ground and C_array is the sum over the 17 groups. The in-array dummy cannot be driven apart from vss, so it is taken equal to a0, the same unit beside it. Everything else the top plate sees is its parasitic.

| Corner | Largest weight error (LSB) | Worst group | Unit with its wiring (fF) | Array (pF) | Top plate to vss and substrate (fF) | Share of the array |
|---|---|---|---|---|---|---|
| tt | 0.047 | a5 | 15.46 | 7.92 | 99.1 | 1.25% |
| slow_cold | 0.040 | a5 | 18.22 | 9.33 | 99.1 | 1.06% |
| fast_hot | 0.056 | a5 | 13.04 | 6.67 | 99.1 | 1.49% |

The row's limit is 0.25 LSB at every corner, and the array also meets the 0.1 LSB that the plan set for it. a5 and b5 are the worst. A quarter of their units sit in the top and bottom rows, against an eighth for the whole-column groups, which is the likely cause. Every unit carries about 1.4 fF of wiring coupling to its own line beside the 14.4 fF of the device, which scales every weight alike.

Extraction (`signoff extract signoff/cdac.toml cdac`) takes 1.4 s. The vref bench of signoff/flensar.toml was run on the extracted array (`signoff sim signoff/flensar.toml vref --corner C -j 2`) and with `--schematic`, whose array now has no wiring. Each run took about 18 s.

| Corner | vref_share, extracted array (LSB) | vref_share, schematic (LSB) |
|---|---|---|
| tt | 0.0079 | 0.0052 |
| slow_cold | 0.0173 | 0.0113 |
| fast_hot | 0.0053 | 0.0034 |

The limit is 0.02 LSB. The drawn array is larger than the schematic's by its wiring, so vref droops further after the bit-8 step (23.3 mV against 21.2 mV at slow_cold).

## In the whole circuit

signoff/flensar.toml gives cdac its layout, so every bench that instantiates cdac simulates the extracted array (one instance a unit). The single benches below were run on commit f1c96ec, with the comparator extracted, the bootstrap switch still on its schematic and the 30 pF vref decap of that time. The release's own figures, with the drawn switch and the 21 pF decap, are those of the CI run of commit 457c105 in README.md (vref_share 0.0068 LSB and driver_delay 2.247 ns at slow_cold, for example).

| Row | Corner | Extracted array | Limit | Run |
|---|---|---|---|---|
| sampler_time_constant | tt | 0.272 ns | 0.45 ns | switches, 18 s |
| sampler_time_constant | slow_cold | 0.348 ns | 0.45 ns | switches, 18 s |
| sampler_time_constant | fast_hot | 0.219 ns | 0.45 ns | switches, 18 s |
| driver_delay | slow_cold | 2.242 ns | 2.3 ns | adc, 7.6 min |
| trim_plate_difference | slow_cold | 0.0079 LSB | 0.1 LSB | adc |
| dc_codes | slow_cold | 0.71 LSB | 4 LSB | adc |
| model_agreement | slow_cold | 1 LSB | 1 LSB | adc |
| sndr | slow_cold | 60.2 dB | 54 dB (57 dB stretch) | model, 4.5 min |
| kickback | tt | 0.022 mV | 1.2 mV | kickback, 88 s |
| sampler_sndr | tt | 89.4 dB | 70 dB | sampler, 101 s |

The model bench measured a side of 9.43 pF at slow_cold. The driver delay at slow_cold has 58 ps left, against 117 ps in the CI run of commit fb974ff on the schematic array with wire estimates (2.183 ns). The bit-8 line now carries about 160 fF of its own wiring, where the estimate was 35 fF.

At the slow_hot crossing the drawn array first put the sampling time constant at 0.466 ns, over the 0.45 ns limit. The sampling switch then grew from 32 um to 36 um, and signoff/crossing.toml now simulates the drawn array too, at 0.422 ns (doc/failures.md).
