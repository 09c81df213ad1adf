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

**A held DCO drew more than a running one.** While `en` was low, the 240-fin
hold devices overpowered stage 1's main inverters on live rails, so both sides
conducted and the DCO drew 3.76 mW against 2.12 mW running at typical (the dco
bench's start-up deck with `en` raised at 3 ns, band 13 and fine 98,
schematic). The header and footer are now gated from `en` through the DCO's own
enable inverters, so the rails are off while it is held. The ring is then still
fed through stage 1's cross-coupled pair from a1 and b1, and stage 1 fights the
hold devices on those rails through four devices in series. The held power fell
to 1.05 mW at typical, 0.62 mW at slow and 1.68 mW at fast, about half of the
running power near 4.0 GHz, with a1 and b1 held 86 to 88% of the supply apart
(`held_power_mw` and `held_apart_pct`, `signoff sim signoff/bbpll.toml dco
--corner C`, schematic). In the same deck at each corner, hold devices of 120
fins cut the held power by only a quarter, left a1 and b1 80% of the supply
apart and raised the frequency by 0.3 to 0.4%, so the 240-fin hold devices were
kept.

**The start-up figure was power-up settling.** The dco bench raised `en` 0.1 ns
after the supply ramp, before the held state had set, so its 0.14 ns at slow
timed the ring settling from the ramp. The start-up runs now raise `en` 2.6 ns
after the ramp and count a start only if a1 and b1 were apart by 70% of the
supply just before it. The starts now come 0.51, 0.90 and 0.30 ns after `en` at
typical, slow and fast (`startup_ns`, same runs).

**Band range missed the corners with 6 bits.** At slow, band 0 of the first cut
topped out at 4.11 GHz, and at fast band 63 bottomed out at 2.37 GHz, because
the ideal band capacitors move by ±20% on top of the device spread. The bank now
has 7 bits on a ring scaled about ten times, with a 3.1 fF unit. Band 0 reaches
4.22 GHz at slow and band 127 comes down to 1.91 GHz at fast, so all six factors
are reachable at every corner (`python3 benches/dco.py --corner C`). The plan's
targets of 4.4 and 1.8 GHz are still missed by about 4% each. The band unit
against the fine range moves 2.4 times from fast to slow, since the capacitors
and the MOS fine loads move in opposite directions, so the two range targets,
30% overlap and a 0.035% fine step cannot all be held with ideal capacitors. We
kept overlap and fine step, and about 5% of range beyond 2.0 and 4.0 GHz.

**Band carries were heavy.** At slow the 63 to 64 carry overlapped only 4%
against 28% for ordinary steps, since the off switches' drain and wire load take
a larger share off the small bits. Bits 0 to 4 are trimmed from +5% down to
+0.2%, set halfway between single and doubled wire loads. The slow carries went
to 37% and those at slow with doubled wires from 23% to 28% (`benches/dco.py`).

**Fine bit weights moved with the corner.** With the fine bits spread over all
stages, the 127 to 128 step was -0.025% at fast. All fine bits now sit on
stages 2 and 3, whose nodes carry like loads. The 127 to 128 step still reads
0.035 to 0.039% at fast, about 0.4 LSB heavy, against the plan's 0.035% (the
limit of 0.05% is met).

**An off band switch clamps its plate.** A switch that turns off while its node
is high leaves its plate below ground, and the first period after that reads up
to 0.7% slow. The dco bench waits 1.2 periods after a change that turns off 4 or
more units, and the loop bench's release run takes its codes one period before
the release, as the logic does.

**Transients stopped on a time step too small.** Code sources that rose before
the supply, load inverters switching in a few ps and band lines rising in a few
ps all stalled long steps. Code sources now ramp with the supply, the load
inverters drive 20 fF, the band line drivers are 1/64 of their switches, and the
dco bench damps trap with `xmu=0.45`. The first band inverters at 1 fin were then
too slow for the larger drivers (band 64 read 2.49 GHz instead of 1.85), so they
are 1/6 of the driver.

**Single periods scatter by 0.02%.** The time grid moves single periods, so a
two-period reading at fast gave a 0.054% fine step against about 0.03%. Band 0
carries are averaged over 7 periods.

## Regulator

**The bench crawled at fast after the supply step.** With the op, `.ac` copies
and both transients in one deck and a 1 ns step limit, the fast corner's
transient went on in steps of about 0.2 ns from the 100 ps supply step at
2.5 µs and had reached only 2.9 µs after 10 CPU minutes. The same deck with
a 0.2 ns limit ran its transient to 2.7 µs in 12 CPU seconds, and the rail had settled within 10 ns of
the step with no ringing, so the crawl was the solver's and not the
regulator's. The transients now run in a deck of their own with a 0.2 ns
limit, beside the small-signal deck, and the bench takes about 5 CPU seconds a
corner (runs by hand of 79058ff).

**The held rail rose 44 mV at slow.** With a 0.1 mA stand-in for the held DCO
the amplifier could not shut the 4,000-fin pass device at 105 °C, so the rail
sat at 0.55 V instead of 0.505 V (runs by hand of 79058ff). The DCO cell drawn
for the rail draws 1.82, 1.20 and 2.74 mA while en holds it, the leakage of its
slvt cell (dco bench of a655e1d by hand), and with that load the held rail sits
within 2.6 mV of its target at every corner (runs by hand of 233497a), so the pass device stays as it is.

**Regulator first judged at too light a load.** The stand-in first drew 2.2,
1.6 and 3.3 mA, the old ring's current, while the DCO cell drawn for the rail
draws 3.67, 2.46 and 5.54 mA at its 4.0 GHz code (dco bench of a655e1d by hand).
With that load the phase margin fell from 67.4, 87.0 and 55.1 degrees to 60.4,
82.5 and 49.2 at typical, slow and fast, and settling and headroom stayed
within their rows (runs by hand of 233497a). Fast keeps only 4 degrees over its
row, so the regulator was left as it is but has no room for more load.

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

**Release count one high when a ring edge follows the release closely.** The
ring clock is let go two inverters after `rst` falls. Releases 9 and 24 ps
before a ring edge gave N + 1 at typical in a pulse-clock run. The divider bench
accepts the first feedback edge from N - 1 to N + 1/4 ring periods after the
release (`python3 benches/divider.py --corner typical`).

**The enable pin stalled transients.** With the DCO's `en` pin driven through
1k, the kit's model stopped runs on a time step too small, where `a1` kicks the
240-fin hold devices through their gate overlap. Caps, gmin, rshunt and
junction areas did not cure it. The divider bench drives `en` through a 2 and
16-fin inverter pair, which cut the repeated runs at fast from five to one, and
`pll_core` now has the same pair between the logic's line and the DCO.

**fb high for under 40% of its period at N = 10.** The program counter counts
each half of the fb period from K = P/2 prescaler cycles, and for odd P the low
half runs one cycle longer. At N = 10 (P = 5) fb was high for 4 of 10 ring
periods, and the 3.5 to 5.5 ps between fb's rise and fall took that to 39.7%
at every corner (39.5% with doubled wires), below the 40% that keeps the
detector's capture range wide. N = 14 gave 42.6%. A latch that is open while
the prescaler clock is low now copies the toggle flop's output, and an AOI21
holds fb high until it falls for odd P, so both halves are 2K + 1 ring periods.
The rising edge, which the loop locks on, moved by under 1 ps. The smallest
share is now N = 9's low half, 44.7% (divider bench at three corners). The
latch and the gate add 14 devices.

**A factor change mixed two moduli in one fb period.** The program counter
reloaded K = P/2 from the P pins at the terminal count of each half of the fb
period and decoded p0 live for the odd extra cycle. The logic presents a new P
and S just after a rising fb edge, so the counters took the new P at the next
falling edge, halfway through the period, and that period ran the old high half
and the new low half. The logic switches band and fine on the next rising edge,
so the fb edge moved by (N_old − N_new)/2 ring periods at every change that
moves P, half a reference period for 8 to 16. Our benches missed it because the
divider bench changed P and S only with the counters held, and the model
switches modulus and codes together. The divider bench now also runs five
changes while the counters run, presented 60 and 300 ps after a rising fb edge
by state machines clocked by fb, and counts the ring periods of every fb period
against the model's divider (row `factor_change_periods`). On the old counters,
with the bench's first sequence from N = 16, at typical (`python3
benches/divider.py --corner typical`, schematic, the DCO at its fastest setting)
the periods read 12, 12, 12, 13 and 12 against 16, 8, 16, 9 and 14 for the
changes 16 to 8, 8 to 16, 16 to 9, 9 to 14 and 14 to 10, and 10 after the last,
as the model has it, so 5 of 6 periods were wrong.

The program counter now holds P in a latch that is open only while `load` is
high and the prescaler clock is low, the last clock-low phase of the fb-low
half. It closes on the clock edge that starts the period, before fb rises, so
the logic may change P from the fb edge on. The count logic reloads K from the
latch at both edges, and the odd-P decode and the output stage read p0 through a
TSPC flop on that same clock edge, because the terminal count reads p0 in the
phase in which the latch is open, and a latch alone would let a change from even
to odd P end the low half one clock late. The fix adds 49 devices (113 to 162).
The change run then read 8, 16, 8, 9, 14 and 10 ring periods for the changes 8
to 16, 16 to 8, 8 to 9, 9 to 14 and 14 to 10, as the model has them, at typical,
slow and fast, with the codes moving 59 to 310 ps after a rising fb edge
(divider bench by hand, schematic, 2026-12-24). The factors and fb's halves held
(fb's smallest half 44.68% at any corner). The loop bench by hand locked at
typical, slow and fast with static phase errors of 2.00, 1.03 and 1.41 ps, DJ of
0.63, 0.89 and 0.96 ps and model agreements of 11.8, 9.2 and 7.2%, and 2.395 mW
at typical, against 1.92, 1.01 and 1.27 ps, 0.63, 0.88 and 0.57 ps, 6.5, 11.6
and 14.6% and 2.395 mW in the clean-clone run of aaca90d. The model's relock on
the whole band table (`make model-relock`) gave the same figures as before,
since the model already took each modulus whole on the load edge.

**The change run stalled at fast.** With the code lines from state machines
clocked by fb, the change run at fast stopped on a time step too small ("cause
unrecorded") a few ps after one of fb's falling edges, on the old counters and
the new alike, in most trap runs by hand at 0.77 to 1 times the bench's step. It
stalled as well with the code lines from PWL sources instead of the state
machines, with wider or later thresholds on the bridge, and on a bridge from the
detector's buffered fb, so we did not find its cause. Three gear runs went
through. Raising ngspice's trtol back to 7 (`xtrtol`) made it worse: gear then
stalled too. The change run now keeps the default trtol and, after a stall,
runs again with gear, which does not move a ring-period count (divider bench by
hand at fast, 2026-12-24).

## Detector

**The pin delay took a crossing of the supply ramp.** With the AOI21 output
stage in front of the detector, fb crosses half the supply once while the
supply ramps, and the bench's `rise=1` measure took that crossing as the test
edge (an offset of -118 ps at typical with doubled wires). The measure now takes
the last rise.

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

**Offset over its 3 ps target at slow.** At slow the mismatch gave 3.16 ps at
3 sigma, and 3.40 ps with doubled wires. A per-device sensitivity run showed the
1-fin bleeds, the 4-fin fb delay pair and the latch NMOS carrying most of the
variance, not the input pair. The fb delay pair and the latch NMOS are now
8 fins, and the bleeds l = 40 nm. Slow reads 2.28 ps and 2.64 ps with doubled
wires (`python3 benches/detector.py --corner slow`).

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

**Relock after drift missed.** Before a factor change the stored codes are
corrected by the drift seen at the active factor, scaled by N_active /
N_target. That holds only while every band drifts by the same share. On our DCO,
0.735 V with 105 °C moves the 4 GHz band by -0.6% and the 2 GHz band by +0.9% at
typical, so the change from 16 to 8 lands up to 148 LSB off. Three attempts
failed: a restart in the tracking path, a restart of every large correction in
gear 0 (over 8 LSB, then over 2 LSB), and band hops in every gear, which still
left 249 of 5400 model lanes failing at typical, because gear 0 at (16, 1)
pulled in only about 60 LSB without a slip. Gear 0 is now (32, 2) LSB, chosen on
the model's relock sweep over the committed parameter sets (`make model-gear0`),
and every lane relocks at every corner, the drift cases within 1.14, 1.06 and
1.32 us at typical, slow and fast.

**The tracking gear slipped on a 0.3 mV supply step.** The ring's pushing is
about 270 %/V, so 1 mV moves the frequency by about 8 fine LSB, while tracking
moves I by 1/4096 LSB a cycle. In the model the locked loop swung 1.6 ns on a
0.1 mV step. The filter now steps up one gear after 16 one-sided decisions in a
row, and the model bench holds a 3 mV step at every corner (`supply_step_mv`).

**Calibration hung once the step-up was in.** A step-up restarted the gear's
dwell, so a loop that went back and forth between gears 0 and 1 never timed
out (the cold start at slow stayed in factor 3 for ever). The time-out now
counts updates spent outside tracking, and restarts only at a load, at a
step-up out of tracking, or at an advance into a gear not reached before
(`tests/rtl/tb_loop_filter.sv`).

**No relock plateau with the first arming rule.** A gear entered by an advance
was armed by its first reversal. The advancing edge still applies the old
gear's beta, which throws the phase by about 30 ps after gear 0, and gear 0's
limit cycle often turns on the very next update, so gear 1 was armed at once and
stepped back up after 16 decisions. Some lanes repeated this for the whole
2.5 us, and no gear 0 setting on the grid relocked every lane with its
neighbours (`make model-gear0` with R = 16, 24 and 32). Reversals on a gear's
first two updates no longer arm it.

**Tracking entered off balance never armed.** In the logic bench's temperature
sweep (`drift_held_by_hops`) gear 2 advanced while its decisions were still
40 to 24 one way, tracking then ran one-sided for over 200 updates without a
reversal, and the loop slipped and raised LOL at every corner. A run of 64
one-sided decisions now steps up a gear that is not armed. Runs of 128 and 96
were too long (LOL in `drift_held_by_hops`, and `hop_in_tracking` hopped from
gear 1). A run of 64 in gear 1 cut some pull-ins after gear 0 short: the model
bench at typical left two of 5400 lanes failing (9 to 16 after 0.665 V and
105 °C), and the relock sweep lost its plateau. Gear 1 waits for a run of 128,
and every lane relocks again, within 1.02, 0.92 and 0.74 us on the bench's own
parameter sets at typical, slow and fast.

**Gear 0 clamped at the ends of the fine range.** At slow the fine search left
factor 3 at 13 LSB in band 8, where gear 0's beta takes the code to 0 on every
early decision, so the loop could not settle, timed out and searched again.
When the fine search ends beyond the hop rails (below 32 or from 224 LSB) it now
runs once more in the neighbouring band, and the loop closes with the result
nearer mid-scale (`tests/rtl/tb_sequencer.sv`).

**The logic bench's plant was late on code changes.** Codes that changed on a
rising edge were integrated only from the next feedback edge, a hop's load edge
was read at the next falling edge, and a feedback edge within a picosecond of a
reference edge was rounded onto it. Part of the `drift_then_change` misses came
from the plant, not the logic. The plant now integrates from the rising edge,
reads the switch's load edge at once and keeps such edges on their own side.

**The model did not follow the RTL edge by edge.** A scenario run through both
(`tests/test_model_mirror.py`) first differed at edge 257. The model's first
lock window started two edges early, its balance history held the present
decision instead of the one the filter used, its modulator emptied on a load
while the RTL keeps the loaded fraction, and it saw a rail of I one edge early.
With all four mirrored, 52,742 edges agree in gear, band and I.

**A 3 mV supply step held without margin (open).** In the logic bench the
step from -3 mV back to nominal at slow peaks at 2.02 ns and slips one cycle
(`supply_step`, both simulators). The step-up climbs one gear for every 16
one-sided decisions, and gears 2 and 1 do little against 24 LSB of frequency
error, so the phase runs for about 48 cycles before gear 0 catches it. Three
attempts are recorded: an unarmed run of 128 passed this case but failed ten
others (above); R = 12 moved the slip to fast (2.03 ns); and a second step-up
after 4 more one-sided decisions held 5 mV in 29 of 30 model runs (ten seeds
at three corners) but raised the
random jitter with 100 uV of supply noise from 3 to 8 ps, took the relock at
the calibration's own conditions to 544 ns at fast, and failed
`hop_in_tracking` at slow and fast. The model's fixed-seed figure holds 3 mV at
every corner. With the parameter sets regenerated after the DCO's hold and
noise changes, the same case slips at fast instead, on the +3 mV step (peak
1.98 ns, both simulators), and passes at slow (`signoff sim signoff/bbpll.toml
logic`, 2026-12-21).

**Reset test did not build in the sign-off run.** When the two whole-logic
testbenches took their port list from `tests/rtl/pll_ctrl_ports.svh`, the make
targets gained the include path but the logic bench, which builds the reset
test itself, did not, and the clean-clone run of 2026-12-21 (47c1c01) stopped
on a syntax error there. The bench now passes `-I tests/rtl` to Icarus.

**First window after a restart counted 126.** The count reaches the reference
domain 1.5 cycles late and the first feedback edge comes one cycle after the
release. The window now starts two cycles in (the dither case of the logic
bench).

**Gears advanced on a slow swing through balance.** A slow phase swing sums near
zero, and the loop lost lock after a drift relock. Balance now also needs at
least 8 reversals among the last 64 decisions (`tests/rtl/tb_lock_detector.sv`).

**Offset refinement absorbed drift.** During a temperature sweep each hop shrank
the band-hop offset by about 12 LSB until a hop slipped and raised LOL. The
refinement now subtracts the trend of I over the 256 updates before the hop
(case `drift_held_by_hops`).

**Neighbour-band offset lock wasted 8 us a factor** when the default offset
pointed outside the band. It now gives up as soon as I is pinned, and slow
calibration is back to 139 us.

**A hop expected where none was due.** The logic bench case of a change from 16
to 8 after 0.735 V and 105 °C (`open_run_after_far_drift`) asserted a band hop
in the drift sweep whenever the band nearest mid-scale moved between the two
conditions. With the parameter sets that gained the bands measured at the
drift cases, the stored band of factor 16 at typical still reaches the far end
with its code inside the hop rails, so the loop rightly made no hop and the
case failed at typical under Icarus and Verilator (clean-clone run of 910dc0d).
The case now expects a hop only where the far end puts the stored band's code
past a rail (`signoff sim signoff/bbpll.toml logic`, 99 of 99 cases pass).

**A supply slope in lock timed out into LOL.** The sequencer raised LOL on any
gear time-out in service. A supply slope steeper than tracking follows (about
8 mV/ms at 4.0 GHz) keeps the loop in gear 2 or 1, and in the model 30 mV/ms
held for 100 µs timed out without a miscounted window at typical and fast, and
60 mV/ms at slow too. In service a time-out now raises LOL only before the loop
has locked, which is a failed relock. After lock the flag drops at the first
inexact window, so a time-out with every window exact since lock is the slope
and nothing is lost. The model then holds ±10 to ±100 mV/ms for 100 µs at every
corner without LOL (model runs by hand, 2026-12-22, seed 13), and the logic
bench's `droop_in_lock` case covers it.

**Gear 2 could neither follow a slope nor advance.** Following a slope s needs
a decision bias of s/α, while balance allows 1/4. Between about 17 and
69 mV/ms gear 2 followed but never balanced, and above that it could not follow
at all (a bias of 1.35 at typical at 4.0 GHz). A factor change or a calibration
step then timed out. At 100 mV/ms only 18 of 60 changes at typical locked, and
102 of 144 calibration locks failed. A loop that has gone 1024 updates without
a new gear, with exact windows and at least 8 reversals in 64 decisions, now
advances without balance and counts as locked in any gear but 0. Every change
and calibration lock then completes at 10 to 100 mV/ms at every corner, within
6.0 and 9.0 µs (model runs by hand, 2026-12-22).

**Reversals alone slowed the relock.** Advancing on exact windows with 8
reversals and no sum let gear 2 hand tracking an error it could not hold. The
worst relock with noise rose from 1.19, 1.04 and 1.13 µs to 1.65, 1.62 and
1.50 µs at typical, slow and fast, and dropping the sum only from gear 2 on
still gave 1.68 µs at slow. The relaxed rule waits 1024 updates without a new
gear. The latest advance in the relock, supply-step and jitter runs comes 605
updates after a new gear, so those figures did not move.

## Model

**Wrong detector noise.** One bias point gave 25 ps, because the inputs sat below
threshold there. The sampler's `.noise` is now integrated across its decision
window, giving 0.08 to 0.13 ps.

**Slow `.noise` operating points.** With 1 Tohm shunts each bias point fell back
to a transient operating point of 20 s. With 1 Gohm it converges in 1 s and gives
the same noise.

**Tracking beta of 1/2 was too wide.** Against the ring's measured walk of
0.25 ps a cycle it gave a 42 MHz tracking bandwidth at typical. Beta = 1/4 gives
16 MHz and 0.51 ps (`make model-gains`), so it is the GAINS default.

**Shared rail noise counted eight times, the rails never kicked.** The DCO's
white FM sat at the ideal ring's bound (FoM -164.3, -165.1 and -165.3 dB at
slow, typical and fast). `vdd_ring` and `vss_ring` were neither kicked nor held,
so the header and footer entered only as a share of the noise at `outp`, and
that share was multiplied by the eight ring nodes as if it were eight
independent sources. The rails now have their own ISFs from kicks, are held in
`.noise`, and every device is counted coherently: a ring device once for each
node with its node's and its rail's ISF, a shared device once (see the model's
README). At typical the recount alone lowered the white FM from 3.01e-17 to
2.82e-17 per Hz, 0.05 dB under the bound at 2.12 mW, and the bench failed
there. The cause was the sampling, not a missing device: the ISF and the noise
both peak at the ring's edges, and with 32 kicks and bias points a cycle
instead of 16 the white FM rose by 0.39 dB, and by 0.04 dB more with 64. An
injected white current of known density into `outp` in a 50 ns transient at
typical spread the edges 1.2 times as fast as the ISF predicts, which is within
the ±30% that its 20 windows allow. With 32 points the white FM is 6.19e-17,
3.08e-17 and 1.79e-17 per Hz at slow, typical and fast, 0.11, 0.34 and 0.40 dB
above the bound (FoM -163.7, -164.2 and -164.4 dB at 1 MHz, flicker included),
and the header and footer with their gate drivers carry 7% of it. So the 3 to
6 dB that a pseudo-differential ring with cross-coupled pairs was expected to
lose is not seen. The random jitter at slow went from 0.76 to 0.80 ps (model
bench runs by hand, `python3 benches/model.py --corner C`, schematic,
2026-12-21).

**Detector noise and offset too coarse.** The sampler's noise deck held `ref`,
`fb` and the clock through 1 Ω, so the buffer and delay inverters that set the
sampling instant added nothing, and the offset came from sweeps on a 1.5 ps
grid, so every parameter set held 0.75 ps (2.25 ps at slow with doubled wires).
Each of those edges now gets `.noise` across it, added in power to the
sampler's, and the offset is bisected to 0.09 ps after an early and after a
late decision with the detector bench's bisection. The edges add about as much
as the sampler: the detector's noise went from 0.133, 0.084 and 0.050 ps to
0.190, 0.123 and 0.090 ps at slow, typical and fast. With fb from an ideal
source the bisected offsets came out 1.17, 0.70 and 0.05 ps, against 0.76, 1.58
and 1.38 ps from the detector bench's nominal flip point, whose fb comes
through the program counter's last two stages. The model bench now drives fb
through the same two stages and reads the flip point at the pins, which gives
0.89, 1.66 and 1.38 ps at slow, typical and fast (`make model-params`,
schematic), within 0.13 ps of the detector bench. The bisection's runs are
short transients at a 0.5 ns period, and the detector stage costs about 35 s
a corner against 44 s before.

**Relock after a hot drift at fast misses with the full band table.**
With the parameter sets regenerated after the DCO's hold and noise changes, the
relock at fast on the full band table (`make model-params`) took 2.46 us, over
the limit of 2 us, against 1.32 us on the previous fast set, and 2.43 us on the
sets made again after the program counter's output stage changed. All 40 slow lanes
are the changes from 16 to 8 and from 14 to 8 after 0.735 V and 105 °C. At the
active factor the loop has hopped nine bands by then, and the drift correction
scales that to the target with the band-hop offset refined at the active
factor's bands, so the target lands 21 bands away with a code that its band
does not hold (before, it landed 119 LSB off inside the band). Gear 0 then
pulls it in across the bands. The model bench's own run interpolates the bands
it does not measure and gave 988 ns at fast, so the signed-off row passes while
the fuller table does not. Gear 0 at (40, 3) gave 1.62 us, and (32, 3) and
(48, 4) each left lanes failing, so a gear 0 change alone has no margin. The
correction now counts hops and normalises at the band step measured at
calibration, which cut that landing from 210 to 128 LSB, and the rest, the
bands' unequal drift, is measured at the landed code by an open run timed to
the first slip (see the model's README). The worst landing is now 58 LSB at
fast, and the whole-table relock 1.08 us with the corner's noise (`make
model-relock`, model, 2026-12-22).

**Arithmetic alone can't land at slow.** With hops counted at the
calibration's band step, every landing was within 146 LSB on the two-band
drift, and at fast and typical gear 0 pulls that in without a slip. At slow the
change from 16 to 8 after 0.735 V and 105 °C still landed 120 LSB off against a
slip-free pull-in of 100 LSB at N = 8, and 170 LSB off once the bands at the
drift cases were measured (`make model-relock MODEL_ARGS=--arithmetic-only`),
which took the worst relock there to 1.52 us. The error is the two ends of the band table drifting
about 1% apart, with opposite signs for supply and temperature, which nothing
seen at the active factor can tell apart. The open run measures it at the
landed code.

**An open run that restarted the windows cost over a microsecond.** The first
form of the open run closed the loop with the lock detector's windows
restarted, as calibration's close does, so gear 0 could not advance before two
new windows of 128 cycles, and every coarse change took 1.61 to 1.75 us
without noise. The windows are now held through the open run and the close and
keep their record of exact windows, as they do across a switch.

**The drift path jumped onto the measured periods.** The first bench run with
the bands measured at the drift cases failed 22 lanes at slow, all changes to
16 after 0.735 V and 0 °C. The slow drift from calibration to a case took the
two-band drift ratios on the way and the measured rows at the end, so its last
step jumped, the jump read as a hop's error, and the band-hop offset was
refined to 68 LSB against a true step of 171. The loop then hopped back and
forth between bands 8 and 9 and never settled. The path now closes the gap
between the ratios and the measured rows in step with the drift.

**Tracking entered unarmed drifted out of 10 ps with noise.** With the
corner's noise the worst relock was 1.76, 2.10 and 1.92 us at fast, slow and
typical, in a few lanes each. Gear 2 advanced with a decision bias near the 1/4
that balance allows, which leaves tracking a frequency error above the 1/4 LSB
that its proportional step can hold, and tracking, entered unarmed, ran
one-sided for 64 decisions before stepping up. The phase reached 10 to 13 ps
on the way. Tracking is now armed as soon as it is entered, and the same runs
gave 0.99, 0.92 and 1.03 us with the random jitter unchanged.

## Loop bench

**Ten cycles in lock measured a correction ramp.** The run on transistors
started 4 ps late in the tracking gear and ran ten cycles, so every decision had
one sign and its DJ (2.18 ps at typical) was the correction, not the limit cycle
(1.01 ps in the whole closed run). The agreement with the model came from the
settling run, whose DCO is the straight line the model is given, and the static
phase error from a settling run whose fb came from an ideal source. The run on
transistors now starts from a phase step in the third gear, moves to tracking
by its gear length and is measured after three reversals there, and it gives
all four figures. The settling run's fb reaches the detector through the
program counter's output stage.

**The run on transistors is longer than planned.** The plan gave it about 25
cycles. The step must be at least 6 ps and five times the third gear's
limit-cycle amplitude, 7 to 14 ps here, which the third gear closes at 0.7 to
1 ps a cycle, and the modulator's pattern in tracking holds one sign for 4 to 10
cycles, so three reversals take 10 to 20 cycles. With 9 measured cycles the run
takes 37 to 44 cycles (clean-clone run of 0eb922d).

**The run on transistors stopped before its measured cycles.** Its length came
from the model's worst case, and in the clean-clone run of commit af55e53 the
run at slow with doubled wires reversed only twice in tracking before its last
8 cycles, where the code sat so close to the right frequency that the phase
crept 0.01 ps a cycle for 9 cycles. A chain of XSPICE flip-flops in the deck now
counts the reversals in tracking, and ngspice's `stop when` ends the run ten
reference edges after the third.

**The settling run started 10 ps late.** With the output stage in front of the
detector the settling run's first error was 30 to 38 ps instead of 22, because
the stage's delay was taken as a fixed 10 ps. It is 20 to 35 ps with the AOI21
and doubled wires, so the bench now measures it at the corner in a short run.

**The settling run stalled in lock at fast.** After the DCO's hold change the
preset search at fast chose band 39 at fine 158, and the settling run stopped
on a time step too small 248 ns into the run, in the tracking gear with ref and
fb 0.3 ps apart, where the sampler regenerates from almost nothing. The same
deck with a 2.4 ps step stopped at 240 ns, and with 2.0 ps at 18 ns. With gear
integration at 2.5 ps the whole run took about 3 minutes, against about 10 for
the trap run's first 248 ns (decks run by hand on 2026-12-21), and locked, so a settling run that stalls is run again with gear integration. Its
DCO and divider are behavioural, so the damping of gear touches only the
detector. The runs on transistors keep trap. With the program counter's output
stage in front of the detector, trap went through at fast and gear stalled at
145 ns instead (gear at 2.2 ps went through), so a stalled settling run now
goes on to gear and then to gear at 2.2 ps.

**The tracking gear stalled after a 20 ps start.** With a tracking beta of 1/8
LSB, pulling in 22 ps wound the integrator up by as much as the tracking step,
and the phase then sat on one side of balance. The first loop dodged it with a
10 ps start. With the tracking beta of 1/4 chosen by the model and 24 cycles in
the third gear, the loop started 25 ps from balance (now 22 ps, below).

**The preset runs put the start 47 ps off.** The run that times the first
feedback edges after the release had its codes from power-up and was released
0.4 ns after the supply ramp. In the closed run the logic loads the codes one
period before the release, after 20 ns, and band switches that turn off leave
their plates pumped below ground, so the ring started 34 ps later and ran 0.03%
slow at first. The release run now idles at the logic's reset codes and takes its
codes one period before the release (`python3 benches/loop.py --corner typical`).

**The loop did not reach three reversals in tracking.** With the whole logic
moving the gears and a 25 ps start, typical reversed once and fast not at all
(three recorded attempts: 56 and 64 closed cycles, exact codes timed at two
moments, a longer band staircase). At typical the closed loop's balance lay
0.26 LSB from the preset, so the integrator entered tracking more than the
tracking beta of 1/4 from balance, and at fast the third gear's 24 cycles ended
8 ps short. The offset was not in the circuit: with an XSPICE device in the
circuit ngspice cuts trtol from 7 to 1 for the whole run ("Reducing trtol to 1
for xspice 'A' devices"), so the closed run took shorter steps than the preset
runs, which have none, and trap integration moves a ring's frequency with the
step. The closed run now sets `xtrtol=7`. With that, a 40-cycle third gear, a
22 ps start and 72 closed cycles, the loop locks at all four runs (preset error
0.068 / 0.026 / 0.031 / 0.014 LSB and 6 / 3 / 5 / 9 reversals at typical, slow,
fast and slow with doubled wires; `python3 benches/loop.py --corner C`, and
`--wire 2`, 2026-12-21).

**Time step too small at fast.** The first fast run with the 40-cycle third
gear stopped at 156.3 ns, just after a reference edge as the phase crossed
balance, with the step cut to 3e-24 s; 40 Newton iterations a point (itl4) did
not move it. It ran through once trtol was back at 7 (above).

**Band staircase too short at slow.** Widening the preset's band staircase to
band 60 with a fixed 1.6 ns dwell left band 50 at slow, and band 30 at slow with
doubled wires, with one edge in the timed part, so the clean-clone sign-off run
stopped there. The dwell now grows with the band (1.2 ns plus 30 ps a band) up
to band 48, and both slow runs lock (`python3 benches/loop.py --corner slow`,
with and without `--wire 2`). The same grid still picks band 13 at typical and
39 at fast.

**Closed run over 30 CPU minutes.** With about 440 transistors the core costs
about 7 CPU seconds a simulated ns at 2.5 ps steps, 90% of it in the devices'
evaluation at about three Newton iterations a point. With the 72-cycle closed
run each loop run took 42 to 46 CPU minutes in the clean-clone sign-off runs of
2026-12-21, 35 of them in the closed run, and the whole `signoff run` 259.1 and
then 248.9 core-minutes against its budget of 200. What we tried, by hand at one
corner each on 2026-12-21:

- 4 and 5 ps steps, with breakpoints every 2.5 ps through the supply ramp, the
  ring's start and each band switch turning on: the band staircase at fast
  stopped on a time step too small in band 0 (about 6 GHz, nodes `en` and
  `divrst`), and at 5 ps the release run at typical stopped 2 ns after the
  release. Where 4 ps ran, the preset search took 0.77 of its CPU at 2.5 ps.
- KLU in place of Sparse: 516 against 500 CPU s for the preset search.
- reltol 2e-3, abstol 1e-10 and vntol 1e-5: 2.95 against 3.17 iterations a
  point and 7% less CPU over the first 60 ns of the closed run.

None of these brings the closed run under 30 minutes, so under signoff the loop
bench runs the specification's two-run form: the same closed run with a
behavioural DCO and divider fitted to the preset runs, and ten tracking cycles
of the whole core on transistors started in lock. The whole closed run is `make
lock` and `python3 benches/loop.py --form full`. In the clean-clone sign-off run
of commit 7d99f98 the loop bench took 18 to 20 CPU minutes a corner and 35 at
fast, and the whole `signoff run` 160.3 core-minutes.

**Settling run short of reversals at slow.** With the transistor run's 72 closed
cycles the settling run at slow, and at slow with doubled wires, reversed only
twice before the measured cycles. The third gear ended 1.5 ps from the
detector's balance, which tracking closes at about 0.2 ps a cycle, so 12 of the
18 tracking cycles went by before the first reversal. The settling run costs
about 2.5 CPU seconds a cycle, so it now runs 96 cycles, 40 of them in tracking
before the measured 16, and gave 15 and 10 reversals.

**Settling run slow at fast.** At fast the settling run took three times the CPU
of typical in tracking. The phase error sits within 0.4 ps of the reference edge
there, and the StrongARM sampler regenerates slowly from so small an input, so
ngspice takes sub-picosecond steps at each decision. We left it, because the
sampler's own behaviour is what the run is for.

**A preset 8 LSB off did not lock.** The whole closed run at typical with the
preset moved by 8 fine LSB (`make loop-offset8`, 2026-12-21) slipped cycles
through the run, with the lock code 8.5 LSB from the preset. It starts in the
third gear, where beta is 1 LSB and alpha 1/256 LSB, so the frequency error
outruns the proportional path and the integrator would need about 2000 cycles.
Run again on 2026-12-22 with the present logic (commit 0eb922d) it slipped the
same way, and so did the settling run of the two-run form with the same offset.
A start in an acquisition gear is the likely cure, and was not tried.

**Time step too small at slow.** A closed run at slow stopped at 14.2 ns on a
time step too small, at a falling reference edge. The loop decks carry a 1 Tohm
shunt on every node (`rshunt`), which gives the floating band-capacitor plates
and dynamic nodes a DC path.

**Preset error of 0.33 LSB.** The preset runs used a 1 ps step and the loop
1.25 ps. Trap integration moves the ring's frequency with the step by more than
a fine LSB, so both use the same step.

**The operating point of the whole core did not converge.** The cross-coupled
ring stages and the divider's latches gave a singular matrix. Every loop deck
ramps the supply from 0 V in 200 ps and starts with `uic`.

**Power figure taken for a missing unit prefix.** signoff read 0.52 mW against a
30 mW limit as a possible unit slip and failed the row. The figure is right, so
the loop bench lists `power_mw` under `as_printed`.

**The whole closed run stalled at fast.** With trap at 2.5 ps the run stopped
on a time step too small at 245 ns, where ref and fb meet within a picosecond
and the sampler resolves slowly, and `make lock` piped the failure into `tee`
and ran on into the plot script. Running it again with gear, as the settling
run does, moved the ring 15 fine LSB from the preset timed with trap, and the
run ended 688 ps off without locking (`make lock CORNER=fast`, by hand,
2026-12-22). A stalled whole run now repeats the preset search and the run with
trap at 2.2 ps, which locked with 1.33 ps of static phase error, and `make
lock` runs the bench under `pipefail`.

## Driver

**cocotb's bridge was not where 1.x kept it.** In cocotb 2.1 `bridge` and
`resume` live in `cocotb.task`, not on the top-level module, and `bridge()` on a
ctypes function stopped with `'_FuncPtr' object has no attribute
'__qualname__'`. The bench wraps the C call in a plain Python function before
bridging it.

**Errors in a ctypes callback vanished.** ctypes drops an exception raised in a
callback and returns 0 to C, so a failed bus access read as a register of
zeros. The callbacks catch and record every exception, and a case fails on any
recorded error.

**Lock seen at the old factor.** Right after a CTRL write, STATUS can still show
lock at the old factor for a cycle, because the sequencer takes the write on the
next edge. The driver counts lock only with the requested factor active.

## Planted faults

**Slips in the tuning range stop the model bench.** A band unit at half its
size stopped the model bench at fast with "calibration did not lock", because
the shorter range no longer reaches N = 8 to 12, and a fine bank with doubled
loads stopped it at slow because 4.0 GHz left band 0 (3.89 GHz). A bench that
stops fails its rows, which is right for the product, but a fault must be
caught by a failing figure, so neither could serve. The fault on the model's
rows is a detector slip instead (its fb delay pair at 1 fin), which moves the
detector's offset to -12 to -27 ps, so no relock lane comes within 10 ps.

**A swapped S bus stopped the divider bench.** With s1 and s0 swapped, N = 9
divides by 10, and the fb-share measurement window, sized for N = 9, held only
one fb edge, so the bench exited after printing the count. The planted fault
is bit 0 loading from s1, which divides N = 9 by 8 and keeps the bench running.

## Logic layout

**Reset recovery into the feedback domain.** The first routed block missed by
3.4 ns at floorplan and 134 ps after the clock tree, because `rst_n`'s
1000 ps input delay counted inside the 1000 ps bound of the crossing into the
feedback domain, on an unbuffered fanout of about 1,100. While `rst_n` is low
the DCO is off and the counters are held, and they stay held for cycles after
its release, so the reset paths into the feedback domain are false paths with
that reason, and the reset's input delay is 400 ps, because the falling-edge
registers' recovery checks get only half a period.

**Half-cycle path on RVT cells.** The path from the falling-edge samples of the
feedback count through the Gray decode and the band search missed setup by
77 ps at slow after routing, and resizing could not close it. The flow now maps
to RVT and LVT cells (about 10% LVT), which gives it +111 ps. Leakage was not
evaluated.

**Detailed routing costs most of the flow.** Its first pass leaves about 3,300
violations, mostly M2 end-of-line spacing and pin access, although global
routing shows no congestion, and five passes take 31 to 39 of the flow's 46 to
52 CPU minutes. Utilisation of 40% instead of 50%, or a site of padding on
every cell, changed the count by under 6%, and so did synthesis for area
(`ABC_AREA`, 14,019 cells against 13,922) at 40% and at 30% utilisation with a
placement density of 0.4 (3,389 and 3,211 after the first pass, runs by hand
stopped there). Because a planted fault reruns its check
whole, the constraint slip is caught by the flow's short test (`flow/run.py
--early`, placement and setup at both corners, about 5 CPU minutes) instead of
a second routed run.

**A short test on the synthesised netlist missed on the clean design.** The
first form of the flow's short test timed `1_synth.odb` with ideal clocks and
gave −1.82 ns at slow on the clean tree, because `rst_n` drives about 1,100
recovery checks unbuffered until placement's repair. The short test now runs
through placement and its buffering and times the placed block with wires
estimated from placement, +0.045 ns at slow on the clean tree.

**The flow's exit code was lost.** The stock `make run` pipes through `tee`, so
a failing openroad session returned 0. The timing script calls openroad
directly and checks its exit code.

**The short test missed on the clean tree after the open run.** With the open
run in the sequencer the placed block missed setup by 21.6 ps at slow in the
clean-clone run of 910dc0d (+0.334 ns at fast), so the planted constraint slip
had no clean pass to stand against. Two half-cycle paths from the falling-edge
samples of the feedback count were at fault. The band search's choice between
two bands took the count through a subtraction, two distances and their
comparison, which had not changed but now lay further apart in a block 22%
larger. The open run's landing took the slip's sign into a single adder,
because synthesis had merged the add and the subtract of the correction and
let the sign pick the operand. The band search now compares the count with two
bounds held in registers (the same choice for every 12-bit count, checked
exhaustively in Python), and the open run takes only the slip's sign from the
count and lands after the multiplier. The short test then gave +78.3 ps at
slow and +336 ps at fast (`flow/run.py --early`, by hand, 2026-12-22).

**A whole multiplier for a few products a change.** The correction, the open
run's scale and its move each took a 40 by 16 product in one cycle, about a
quarter of the logic's cells in a generic Yosys synthesis (4,300 of 16,800),
while detailed routing, whose time follows the cell count, took 47 of the
flow's 63 CPU minutes (clean-clone run of fd104d5). The sequencer now has one multiplier that takes four bits of its
operand a cycle, and drift times N is one adder. A factor change reaches the
switch eight cycles later (13 in all) and an open run closes five cycles later.

**A loop frozen through the arithmetic.** The filter stood still from the edge
that took a factor change to the load, so the eight cycles of the multiplier
also held the last proportional step eight cycles longer. On the whole band
table at typical with the corner's noise (seed 3) the relocks at the
calibration's own conditions went from 52 to about 100 ns, and one lane of 600
drifted 21 ps, stepped up to gear 0 and took 596 ns (model, runs by hand of
`figures.relock`, 2026-12-22). The loop now keeps running through the
arithmetic and is frozen only from the request register, and the same lanes
stay within ±10 ps throughout (0 ns).

**Tie cells were not what slowed detailed routing.** Every flop with an
asynchronous reset mapped to `DFFASRHQNx1`, whose unused set pin took a
`TIEHIx1` of its own (1,294 on 1,292 flops), and we took those ties for the
cause of the router's first-pass violations. The reference-domain registers
now take their reset on the reference edge, which leaves 101 flops with a
clear (the feedback counter and the factor switch) and 104 ties. With the
flow's settings unchanged the first pass still left 3,380 violations, 1,506 of
them M2 end-of-line keep-outs, and the flow took 55.1 CPU minutes with 15,687
cells and 1,916 µm² (`flow/run.py` by hand, 2026-12-23). The synchronous reset
was kept because it gave the fewer cells and the smaller area of the two with
the settings below (15,686 cells and 1,916 µm² against 16,799 and 1,969 µm²
with the asynchronous reset, run C against run G).

**Router settings tried.** Each run below went through the whole flow by hand
on 2026-12-23 from the same logic, before the change to drift times N below,
with two to four runs sharing the machine, and CPU time moves by about 10%
with that load.

| run | settings beside the committed ones | first-pass violations | flow CPU (min) | result |
|---|---|---|---|---|
| A | stock global routing, routability-driven placement | 3,380 | 55.1 | routed, met |
| B | M2 layer adjustment 0.6 | 2,773 | 48.3 | routed, met |
| C | M2 layer adjustment 0.8, no routability-driven placement | 2,623 | 46.6 | routed, met, committed |
| D | 60% utilisation, placement density 0.70 | 3,877 | | stopped after the first pass |
| E | C on one thread | 2,623 | | first pass 11.3 CPU minutes against 9.7, stopped |
| F | C on RVT cells alone | 2,525 | 50.8 | routed, met (+0.081 ns at slow) |
| G | C with the asynchronous reset | 2,553 | 54.6 | routed, met |

None came near 30 CPU minutes. With one adder for drift times N, the committed
settings took 48.4 and 41.3 CPU minutes for 15,256 cells and 1,882 µm² in the
clean-clone runs of aaca90d and 64847aa, on the same logic. The detailed router's first two passes each
route every net, the second on shifted tiles, and took 9.7 and 12.7 CPU
minutes in run C. Pin access runs twice, once for global routing and once for
detailed routing, at 3.5 CPU minutes each. With about 7 minutes for synthesis,
placement, clock tree and reports, the flow cannot go much below 35 CPU
minutes at this cell count, whatever its settings, and we first took under 30 to need
about a third fewer cells (the next note shows that fewer cells alone do not
get there). The sequencer holds most of them, 9,249 of about 13,000 in a
generic Yosys synthesis. Its band product (hops times the band step, 9 by 25
bits in one cycle) takes 1,544 cells and the multiplier's four-bit step 1,347,
and 17 of its adders are 40 bits wide.

**Fewer cells did not shorten routing.** The stock flow maps every adder's
carry chain to a Kogge-Stone tree unless its synthesis arguments are set. Run
H, by hand on 2026-12-23, gave synthesis `-top pll_ctrl` as its argument, which
keeps Yosys's own Brent-Kung chains, with the committed logic and settings
otherwise: 13,624 cells after synthesis against 15,368, and 13,464 and
1,724 µm² after the flow against 15,256 and 1,882. It routed with no violation
but took 45.5 CPU minutes, inside the 40.1 to 48.4 of the committed flow in
clean-clone runs. Its first pass started from 2,450 violations and took 9.6
CPU minutes, its second 10.9, and pin access 4.1, so the detailed router took
27.9 CPU minutes against 25.1 in the clean-clone run of b1837c3. Cutting 12% of
the cells moved none of the router's passes, so the third fewer cells estimated
above would not by itself bring the flow under 30 either; the router's time
here follows the die and its pin access more than the cell count. Each
sequencer change was also measured by synthesis alone, by hand: writing the
two products with their true widths saved 100 cells, and the multiplier's
step as four shifted sums 214. The committed logic and settings were kept,
since neither changes the flow's time.

**Drift times N was four adders.** The case that scales the drift by N had a
sum of its own in each arm, so synthesis built four 40-bit adders where the
comment meant one. The arms now only pick the two operands and the sign, and
one adder takes them, which removed 425 generic cells (9,674 to 9,249 in the
sequencer alone). A Yosys SAT proof on a miter of the two forms, run by hand,
found them equal for every 40-bit drift and every select, and the logic
bench's cases and the mirror test passed on the new form.
