# Margins

## Doubled wire loads

Nothing analog is drawn on ASAP7, so every wire capacitor in the netlists stands
in for the layout's wiring, and doubling them all (`wire = 2`) is the design's
layout step. The specification asks that every margin at slow hold with all
wire loads doubled, and how each margin moves. The table gives every row that
the specification states at slow, at `wire = 1` and at `wire = 2`, both from the
clean-clone sign-off run of commit 0eb922d on 2026-12-21 (the `slow` and
`slow_wire_2` runs of each bench). The margin is the distance to the limit in
the row's own unit, and the move is the change of the margin, negative where
it shrinks. Rows of our own are marked.

| row | limit | wire 1 | margin | wire 2 | margin | move | from |
|---|---|---|---|---|---|---|---|
| factors reachable, 10% of the fine range spare | ≥ 6 | 6 | 0 | 6 | 0 | none | schematic, `dco` |
| band 0 top, for the 4.0 GHz factor (GHz) | | 4.220 | 5.5% over 4.0 | 4.152 | 3.8% over 4.0 | −1.7 points | schematic, `dco` |
| smallest band overlap (%) | ≥ 20 | 32.10 | 12.10 | 28.08 | 8.08 | −4.02 | schematic, `dco` |
| largest fine step (%) | ≤ 0.05 | 0.0276 | 0.0224 | 0.0272 | 0.0228 | +0.0004 | schematic, `dco` |
| DCO start-up after `en` (ns) | ≤ 2 | 0.896 | 1.104 | 0.897 | 1.103 | −0.001 | schematic, `dco` |
| factors divided at the DCO's fastest setting | ≥ 6 | 6 at 4.22 GHz | 0 | 6 at 4.15 GHz | 0 | none | schematic, `divider` |
| fb's shorter half, share of its period (%, our own) | ≥ 40 | 44.74 | 4.74 | 44.99 | 4.99 | +0.25 | schematic, `divider` |
| detector offset, 3 sigma over 30 seeds (ps) | ≤ 6 | 2.51 | 3.49 | 2.94 | 3.06 | −0.43 | schematic, `detector` |
| relock, worst pair and phase (ns) | ≤ 2000 | 928 | 1072 | 984 | 1016 | −56 | model, `model` |
| random jitter at 4.0 GHz (ps rms) | ≤ 5 | 0.798 | 4.202 | 0.808 | 4.192 | −0.010 | model, `model` |
| tracking bandwidth (MHz) | < 25 | 14.98 | 10.02 | 15.89 | 9.11 | −0.91 | model, `model` |
| supply step held (mV, our own) | ≥ 3 | 3 | 0 | 3 | 0 | none | model, `model` |
| closed loop locked | 1 | 1 | | 1 | | none | schematic, `loop` |
| static phase error (ps) | ≤ 10 | 1.01 | 8.99 | 1.07 | 8.93 | −0.06 | schematic, `loop`, run on transistors |
| limit-cycle DJ of the spine (ps) | ≤ 10 | 0.88 | 9.12 | 1.26 | 8.74 | −0.38 | schematic, `loop`, run on transistors |
| model agreement (%) | ≤ 20 | 11.6 | 8.4 | 6.9 | 13.1 | +4.7 | schematic and model, `loop` |

Power is stated at typical only. The core drew 2.395 mW at typical in the
sign-off run (`wire = 1`) and 2.401 mW with doubled wires (`signoff sim
signoff/bbpll.toml loop --corner typical`, run by hand on 2026-12-21 on the
benches of commit 0eb922d, schematic), against 30 mW, a move of 0.3%.

The margins that move most are the band overlap at slow, which falls by 4
points because the wire capacitance adds to every band's fixed load, and the
reach of band 0, whose top falls from 5.5% to 3.8% above 4.0 GHz. The divider
still divides at the DCO's fastest setting, which is itself slower with the
doubled loads. The detector's offset spreads by 0.4 ps with the slower edges of
its buffers. The model's figures move by the same few percent as the DCO's
period, and the closed loop locks with every transistor figure far inside its
limit.

## Crossings

The locked corners put slow transistors with hot, low supply and high passives,
and fast transistors with the opposite. The specification's ranges also allow
the crossings below, where one range sits at its other end. Before the corners
count as closed, each block's shortest bench runs once at each of them, outside
CI. Every wire load is at its nominal value (wire = 1).

| crossing | process | supply (V) | temperature (°C) | cscale, rscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | 0 | 1.2 |
| ff_hot_low | ff | 0.665 | 105 | 0.8 |
| ss_passives_low | ss | 0.665 | 105 | 0.8 |
| ff_passives_high | ff | 0.735 | 0 | 1.2 |

`make crossings` runs `benches/crossings.py`. For each crossing it writes a
header in the same form as a corner's and the bench's cell netlist, and it runs
each bench with the `SIGNOFF_*` variables that signoff gives a command bench,
so the benches read a crossing as they read a corner. The short forms are the
dco bench's start-up runs and end bands (`--only startup,ends`), the whole
divider bench, the detector's flip point without mismatch (`--nominal`) and
the spine driver's block deck. A bench that fails at a crossing is recorded
with its error, and the target fails when any run fails or leaves out a figure.
The figures go to `build/crossings/results.txt`, and the table below holds them
to the specification's rows. A row missed at a crossing would become a row of
the project's own configuration, which signoff judges.

### Block benches

The figures below come from `make crossings` on 2026-12-22, on the schematic,
first on commit a03e173 with the crossings script and the benches' short-form
options not yet committed (no circuit differed from the commit), and again on
the tree committed after e032f91, where the script only records the figures.
Both runs gave the same figures. The second took 5.4 CPU minutes in 2.2
minutes, three benches at a time.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|
| DCO start after `en` (ns) | 0.81 | 0.40 | 0.64 | 0.42 | ≤ 2 |
| a1 and b1 apart while held (% of the supply) | 88 | 87 | 88 | 86 | ≥ 70 (our own) |
| band 0 top (GHz) | 4.75 | 5.84 | 4.29 | 7.64 | |
| band 127 bottom (GHz) | 0.686 | 1.428 | 0.887 | 1.363 | |
| factors between the end bands' reach, 10% of the fine range spare | 6 | 6 | 6 | 6 | 6 |
| 4.0 GHz under band 0's reach by (%) | 18.0 | 44.9 | 6.5 | 89.6 | |
| 2.0 GHz over band 127's reach by (%) | 65.7 | 28.5 | 55.6 | 31.7 | |
| factors divided correctly at the DCO's fastest setting | 6 | 6 | 6 | 6 | 6 |
| first feedback edge N DCO cycles after the reset's release | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | |
| DCO's fastest setting (GHz) | 4.75 | 5.84 | 4.29 | 7.65 | |
| fb's shorter half, share of its period, any factor (%) | 44.7 | 44.6 | 44.6 | 44.8 | ≥ 40 (our own) |
| largest gap between fb's high share and the model's (%) | 0.26 | 0.24 | 0.22 | 0.38 | ≤ 1 (our own) |
| detector offset without mismatch (ps) | 1.15 | 1.33 | 0.42 | 1.62 | ≤ 6 |
| spine driver delay, rising and falling (ps) | 58.4, 59.6 | 36.4, 36.7 | 52.6, 52.3 | 33.7, 35.0 | |
| spine edge 20 to 80%, rising and falling (ps) | 23.2, 21.9 | 11.3, 10.7 | 18.4, 16.6 | 12.4, 12.4 | |
| spine duty at 4 GHz (%) | 51.5 | 50.7 | 50.4 | 51.4 | |
| spine driver power (mW) | 0.257 | 0.198 | 0.187 | 0.331 | |

Every block works at every crossing and meets every row that its short bench
measures. The DCO starts, the divider divides all six factors, and the spine
deck printed every figure that it measures. The spine driver's delays and
edges lie between those of the slow and fast corners (29 to 63 ps delay, 8.7 to
26.5 ps rising edge, `make blocks-spine` on the same tree and day).

The end bands alone cannot show that every factor is reachable, because a gap
between two inner bands would not show in them. The reach above assumes that
adjacent bands overlap. The detector's limit holds the 3-sigma offset over 30
mismatch seeds, and the short bench takes only the offset without mismatch,
so it shows that the systematic part stays near a picosecond and no more.

The kit's model stalled the divider bench on a time step too small at the
ring's enable input six times (twice at ff_hot_low, three times at
ff_passives_high and once at ss_passives_low). The bench repeats such a run
with a shorter step, and every one went through on a repeat.

The first cut's DCO sweep deck could not find its operating point at ss and
0 °C. The dco bench starts every transient from a supply ramp with `uic`, and
it ran through at ss_cold.

### The whole DCO bench

Because the end bands leave the overlap unmeasured, the whole dco bench also
ran once at each crossing, by hand, with the headers and netlists that `make
crossings` wrote (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` set,
`python3 benches/dco.py --jobs 1`), on the same tree and day, schematic, 9.3
CPU minutes with three runs at a time. Its band 0 top and band 127 bottom agree
with the short form's within 0.07%, and its start-up runs are the same.

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|
| factors reachable, 10% of the fine range spare | 6 | 6 | 6 | 6 | 6 |
| smallest band overlap (%), at band | 21.2, 120 | 70.5, 96 | 54.7, 97 | 54.4, 70 | ≥ 20 |
| smallest overlap at a band-bit carry (%) | 26.2 | 73.9 | 58.2 | 59.1 | |
| largest fine step (%) | 0.0353 | 0.0333 | 0.0265 | 0.0360 | ≤ 0.05 |
| smallest fine step (%) | 0.0008 | −0.0016 | 0.0032 | −0.0028 | |
| band and fine code for 4.0 GHz | 3, 58.5 | 18, 150.5 | 1, 106.5 | 25, 183.9 | |
| band and fine code for 2.0 GHz | 29, 94.8 | 79, 103.2 | 37, 80.6 | 78, 119.2 | |
| DCO power near 4.0 GHz (mW) | 1.34 | 2.03 | 1.24 | 3.33 | |

ss_cold is the tightest case for the band overlap. The smallest overlap there
is 21.2%, so the row holds by 1.2 points, against 32.1% at the slow corner, and
39 of the 127 band pairs fall under 25%. The band capacitors are ideal and 20%
high there, while the fine bank is made of MOS loads at slow, cold devices, so
the fine range is narrow next to the band step. In band 127 it is 0.91% at
ss_cold, against 1.37% at typical (the whole dco bench at typical, by hand on
the same tree and day). The fine code also lowers the frequency by a hair at one step
at the two ff crossings, as it does at typical (−0.0009%), which is well inside
a fine LSB.

Band 0 at ss_passives_low reaches 4.0 GHz with 6.5% to spare, but 4.0 GHz sits
in band 1 there, and the slow corner's band 0 (4.22 GHz) is lower still, so the
corners already cover the top of the range.
