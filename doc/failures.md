# Design failures

Each note gives the cause, the fix and the run that shows it. Runs named
`spicerun` are block decks at one corner (`python3 benches/spicerun.py DECK --corner C`).

## DCO

**Ring too fast for the fine step.** With 16-fin, l = 40 nm inverters and no
starving, band 0 ran at 8.6 GHz with a 9.6% fine range, because the ring's own
capacitance was small against its drive. We put the fine LSB on a single node,
starved the ring lightly with an 80-fin header and footer, made the coupling
inverters 11/16 of the main ones and used 4-fin band switches, whose off
capacitance adds load. Band 0 now spans 5.53 to 5.93 GHz at typical with a
largest fine step of 0.026% (`python3 benches/blocks/dco_sweep.py --corner typical`).

**Fine step from 127 to 128 was negative (-0.04%).** The PMOS fine loads pump
charge into their code line at twice the ring frequency, so a weak line driver
(4 fins for the 128-fin bit) let the line move and shrank that bit's step. Each
line driver is now a quarter of its load's fins, and bit 7 has one extra fin on
b1. The 127 to 128 step is now +0.023% in band 0 at typical.

**Band carries would have doubled the step.** With a switch off, its drain
capacitance and wire load sit in series with the band capacitor and shrink the
small bits by up to 18%. The capacitor values are trimmed so that the measured
bit weights are 1 : 2.01 : 4.03 : 8.07 : 16.18 : 32.42 at typical.

**Enable does not hold stage 1 at the rails.** With the odd inversion the held
stage fights its own main inverters, so `en` low leaves a1 and b1 at 0.59 V and
0.06 V at typical. The differential state is clear and the ring starts in
opposition within 0.4 ns at every corner (`benches/blocks/dco_startup.sp` at
typical, slow, fast and slow with doubled wires), so the 24-fin hold devices
were kept.

**Band range misses the corners (open).** At slow, band 0 tops out at 4.11 GHz
against the 4.4 GHz target, and at fast band 63 bottoms out at 2.37 GHz against
1.8 GHz. The ring's fast-to-slow speed ratio is 1.93 in band 0 and 3.0 in band
63, against 1.6 in the budget, because the ideal band capacitors move by ±20%
on top of the device spread. Covering both ends with 6 bits would need band
steps of about 7.6%, over the 6% budget. This stays open under
`factors_reachable` until the corners are designed.

## Divider

**No operating point for the divider.** The TSPC storage and stack nodes have no
DC path, so the operating point failed with NaN on every node. The divider decks
ramp the supply from 0 V and start with `uic`.

**Power-up edges counted as periods.** Counting from the second fb edge caught
spurious edges of the supply ramp and read 10 instead of 16. The block deck now
counts only after 50 input cycles (`benches/blocks/divider_ratios.py --ghz 4`,
6 of 6 at typical).

**The first counters were too large to simulate.** The program counter had 171
transistors, which cost closed-loop time. It was rewritten as a 3-bit counter
that counts each half of the fb period from P/2, with fb from a TSPC toggle flop,
in 86 transistors. The swallow counter went from 48 to 38. All ratios stay
correct at 4 and 8 GHz typical, 5 GHz slow and 7.5 GHz fast, and from forced
power-up states (`divider_ratios.py --ghz 6 --start high above`). The program
counter now covers P from 2 to 9, which holds every factor.

## Detector

**Pass gates miswired.** The always-on pass gates in the complement paths had
their gate and source pins swapped, so the complement nets never switched. The
pin order is now drain, gate, source, bulk.

**Sampler hung half-way.** Near the flip point fb swaps while the StrongARM
integrates, leaving one side with its input device off and floating, so the
latch could sit between states for the whole 2 ns phase. One-fin bleed devices
from the left and right nodes to the tail fixed it. A 0.2 ps input now resolves
in 38 ps at typical (`benches/blocks/bbpd_offset.py --corner typical`).

**Static offset of +10.9 ps.** The sampler decides about 8 ps after its clock
crosses mid-rail. A two-inverter delay in the fb path brought the source-referred
offset to +0.1 to +0.9 ps over the three corners.

**Hysteresis of 1.5 ps.** The sampler outputs drove the top devices of the NAND
latch stacks, whose gate load changed with the latch state. They now drive the
bottom devices.

**Mismatch of 3.4 ps at 3 sigma.** The 2-fin first stages of the buffers were too
small. At 4 fins a 16-seed run at typical gave 2.4 ps. This was a one-off run,
and the detector bench with fixed seeds is still to be built.

## Logic and co-simulation

**ngspice's d_cosim shim corrupts vector bits from 31 up.** The installed shim
shifts a plain `int`, which is undefined from bit 31, so I and the fine code
came out as garbage. `make cosim` builds from a copy of the shim under
`build/cosim/` with 64-bit shifts, and checks the build log that the copy was
used. The installed ngspice is not touched (`make cosim-smoke` prints
`cosim_ok = 1`).

**d_cosim outputs arrived 1 ns late.** The model's own `delay` parameter
defaults to 1 ns, like XSPICE gates and bridges. Every deck sets it (10 ps in
the smoke deck, 5 ps in the loop).

**No reset state before the first clock edge.** Verilator is two-state, so a
reset held low from time zero was never seen as a falling edge. The library is
built with `--x-initial-edge`.

## Loop bench

**The loop did not pull in within the planned 20 cycles.** The first typical
run started 26 ps late instead of 20 ps and ended 17 ps late, with no decision
reversal in tracking. One fine LSB moves the phase only 0.75 ps a reference
cycle, so the third gear needs about 27 cycles for 20 ps, and the tracking gear
(0.1 ps a cycle) cannot remove what is left. The bench's own reversal check
reported the run as not locked. With 30 cycles in each gear the next run reached
balance only at cycle 33, since the detector balances 2.2 ps early, and tracking
reversed twice before the measured cycles, one short of the three required. The
third gear then ran 36 cycles and tracking 30.

**The tracking gear stalled after a 20 ps start.** With 36 cycles in the third
gear, the shift to tracking landed at the far end of the third gear's limit
cycle, 1.7 ps past balance, and the phase then sat on that side with no reversal
for the rest of the run. Pulling in 22 ps takes about 32 decisions of one sign,
which wind the integrator up by about 0.12 LSB, as much as the tracking gear's
proportional step of 1/8 LSB. The behavioural settling run, with the DCO gain
and fine step fitted to the typical corner, showed the same stall. We changed
two things. In preset mode the logic now takes a new gear only at a decision
reversal, so tracking starts where the phase crosses balance. The loop bench
starts 10 ps from balance, which halves the windup, and runs 20 cycles in the
third gear and 44 in tracking. The behavioural run then locks from every start
between 12 and 16 ps with four or more reversals (`benches/loop_behavioural.py
--initial-ps N`).

**Closed run over 30 CPU minutes.** At 1 ps steps the closed run took about 35
CPU minutes with four loops running side by side. The loop decks now use
1.25 ps, which is 200 steps a DCO cycle at 4.0 GHz, in the preset runs as well.

**Time step too small at slow.** A closed run at slow stopped at 14.2 ns on a
time step too small, at a falling reference edge. The loop decks now carry a
1 Tohm shunt on every node (`rshunt`), which gives the floating band-capacitor
plates and dynamic nodes a DC path. The same start then ran through at 1.25 ps.

**Preset error of 0.33 LSB.** The preset runs used a 1 ps step and the loop
1.25 ps. Trap integration moves the ring's frequency with the step by more than
that. Both now use the same step.

**The start phase moved between the hold run and the closed run.** The preset
was loaded on the first reference edge, whose time depended on the reference
phase, and the floating bottom plates of the band capacitors then started the
ring 4 ps later. The reference now has a fixed phase in both runs and the DCO
enable is shifted instead.

**The operating point of the whole core did not converge.** The cross-coupled
ring stages and the divider's latches gave a singular matrix and failed gmin
and source stepping. Every loop deck now ramps the supply from 0 V in 200 ps and
starts with `uic`, as the chip powers up, and the DCO is enabled after the ramp.

**Preset staircase too short at slow.** At slow the band staircase held each
setting too briefly for the low bands (band 27 gave two edges), and at slow with
doubled wires the fine staircase did the same. The band dwell now grows with the
band code and needs two edges, and the fine dwell is 1.5 ns. The slow loop then
found band 0, fine 182.15 and locked in CI.

**Power figure taken for a missing unit prefix.** signoff read 0.52 mW against a
30 mW limit as a possible unit slip and failed the row. The figure is right, so
the loop bench lists `power_mw` under `as_printed`.
