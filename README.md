# Fabric clock generator

A bang-bang digital PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by
N = 8, 9, 10, 12, 14 or 16, giving 2.0 to 4.0 GHz on the network-on-chip clock
spine of a switch ASIC. A four-stage pseudo-differential ring DCO is tuned by a
6-bit switched-capacitor band bank and an 8-bit switched-load fine bank. A TSPC
divide-by-2/3 prescaler with swallow and program counters feeds a StrongARM
bang-bang detector, and logic at 250 MHz filters the decisions and drives the
codes through a first-order delta-sigma modulator.

```
 ref 250 MHz ──► bbpd ──early──► logic (250 MHz) ──band[5:0], fine[7:0]──► dco ──► spine_driver ──► spine (100 fF)
                  ▲                  │  P[3:0], S[1:0]                       │
                  └──── fb ◄── program_counter ◄── swallow_counter ◄── prescaler23 ◄┘
```

The circuits are hand-written SPICE in `circuits/`, one leaf block a file, with
`circuits/pll_core.sp` wiring them together. The loop filter and modulator are
SystemVerilog in `rtl/`, and run inside ngspice through d_cosim during
transistor runs. `benches/` holds the benches, `measure/` the measurement code,
and `doc/` the review table and the design-failure notes.

## Results

Every figure is from the schematic (ASAP7 BSIM-CMG transistors in ngspice 45)
unless marked otherwise. Nothing is drawn yet, so no figure is from an extracted
layout.

The closed loop at N = 16 (4.0 GHz), whole transistor core with the logic in
d_cosim, from the `loop` bench in a whole `signoff run` of `.ci/run` on a clean
clone on 2026-12-20 (schematic). Each corner's closed run takes about 22 CPU
minutes with the corners running side by side.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| static phase error at the detector inputs (ps) | 2.41 (fb early) | 4.52 (fb early) | 1.48 (fb early) | ≤ 10 |
| limit-cycle DJ of the spine, peak-to-peak (ps) | 0.74 | 1.06 | 0.67 | ≤ 10 |
| decision reversals in tracking before the measured cycles | 13 | 10 | 5 | ≥ 3 |
| power of the core at 4.0 GHz (mW) | 0.52 | 0.43 | 0.67 | ≤ 30 at typical |
| preset error (fine LSB) | 0.003 | 0.102 | 0.006 | < 0.2 |
| preset band and fine code | 9 / 178.43 | 0 / 182.15 | 26 / 115.87 | |

The power covers the DCO, divider, detector and spine driver with its 100 fF
spine. The logic runs in d_cosim and is not included.

Block figures from the block decks in `benches/blocks/` (schematic):

| figure | value | target | run |
|---|---|---|---|
| DCO band 0, fine 0 to 255 | 5.53 to 5.93 GHz | | `dco_sweep.py --corner typical` |
| DCO band 63, fine 0 to 255 | 1.389 to 1.413 GHz | | `dco_sweep.py --corner typical` |
| DCO top of band 0 at slow | 4.11 GHz (not met) | ≥ 4.4 GHz | `dco_sweep.py --corner slow --ends` |
| DCO bottom of band 63 at fast | 2.37 GHz (not met) | ≤ 1.8 GHz | `dco_sweep.py --corner fast --ends` |
| largest band step, typical | 4.61% | ≤ 6% | `dco_sweep.py --corner typical` |
| smallest band overlap, typical | 29.3% | ≥ 30% (limit 20%) | `dco_sweep.py --corner typical` |
| largest fine step, typical / fast | 0.026% / 0.031% | ≤ 0.035% (limit 0.05%) | `dco_sweep.py` |
| DCO start after `en`, supply ramp, no initial conditions | 0.39 ns typical, 0.68 ns slow | ≤ 2 ns | `benches/blocks/dco_startup.sp` |
| divider ratios N = 2P + S | 6 of 6 at 4 and 8 GHz typical, 5 GHz slow, 7.5 GHz fast | 6 | `divider_ratios.py` |
| detector offset at its pins, no mismatch | -2.3 ps | ≤ 3 ps | `bbpd_offset.py --corner typical` |
| spine edges 20 to 80% at 4 GHz | 14.8 / 14.2 ps | | `spine_driver.sp` at typical |

Runs of the loop outside CI:

| run | result | kind |
|---|---|---|
| `make loop-behavioural` (settling run, DCO fitted to the typical sweep) | locked, 7 reversals, static error 2.2 ps | behavioural |
| `make loop-offset8-behavioural` (preset moved by 8 LSB, fixed gear lengths) | not locked, 1 reversal in tracking | behavioural |
| `make loop-offset8` (the same on transistors) | not run, about 2 CPU hours | schematic |
| whole `.ci/run` on 8 cores, clean clone, SIGNOFF OPEN | 33 minutes (1971 s) | |

The DCO's band range misses the corners, which is the main open design item. What
is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. It runs the benches at the typical, slow and fast corners and holds
each figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list.

## Running it

On a fresh machine with ngspice 45, Verilator, Icarus Verilog, `signoff` and
ASAP7 under `$PDK_ROOT`, two commands do everything:

```
make lock     # locks the transistor loop at typical and writes doc/lock_transient.png
make check    # the tests: pytest, the RTL testbench, the d_cosim smoke deck and signoff run
```

`.ci/run` installs the packages it needs and runs `make check` on a clean build.
Other targets: `make loop-behavioural` (the settling run on behavioural blocks),
`make loop-offset8` and `make loop-offset8-behavioural` (the loop with its preset
moved by 8 fine LSB) and `make rtl-test` (the loop-filter testbench in Icarus and
Verilator). The block decks in `benches/blocks/` run one at a time with
`python3 benches/spicerun.py DECK --corner C` or through their Python drivers.

## The loop bench

The loop bench first finds its preset on its own netlist. Three short open-loop
runs of the whole core, at the loop's own 1.25 ps step (200 steps a DCO cycle)
with the codes stepped through a staircase, give the band at mid-scale fine, the
fine curve in that band, and the exact periods of the eight codes around the
target. The fractional
code is interpolated between the two codes that bracket 250 ps. The step must be
the loop's own, because trap integration moves a ring's frequency with the step
by more than a fine LSB.

A fourth run holds the preset codes and gives the feedback edges after the DCO
starts. In the closed run the DCO is enabled later by the shift that puts one of
those edges 10 ps behind a reference edge, so the loop starts from a known 10 ps
error with the feedback late.

The closed run releases the preset in the third gear (beta = 1 LSB,
alpha = 1/256 LSB) and asks for tracking (beta = 1/8, alpha = 1/16384) after 20
reference cycles. In preset mode the logic takes a new gear only at a decision
reversal, so tracking starts where the third gear crosses balance. The run lasts
64 cycles. The loop counts as locked when every one of the last 16 cycles holds
exactly 16 DCO cycles, every phase error at the detector inputs is within
±10 ps, and the decisions reversed at least three times in tracking before those
16 cycles. A loop that never reversed has not reached its balance, so its static
error and limit cycle would mean nothing.

The start is 10 ps rather than 20 ps, and the run 64 cycles rather than 40,
because of how weak the tracking gear is here. One fine LSB moves the phase only
about 0.7 ps a reference cycle at 4.0 GHz, and the detector balances with the
feedback about 2 ps early. Pulling in 22 ps in the third gear takes about 32
decisions of one sign, which winds the integrator up by about 0.12 LSB. That is
as much as the tracking gear's whole proportional step, so the phase then
stalls on one side of balance for hundreds of cycles. From 10 ps the windup is
about half of that step and tracking settles within the run.

The bench prints the preset error as the gap between the preset and the code the
loop settles on. That code is the mean fine code over the last 16 cycles,
corrected for the phase drift over them.

![Lock transient](doc/lock_transient.png)
