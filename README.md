# Fabric clock generator

A bang-bang digital PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by
N = 8, 9, 10, 12, 14 or 16, giving 2.0 to 4.0 GHz on the network-on-chip clock
spine of a switch ASIC. A four-stage pseudo-differential ring DCO is tuned by a
7-bit switched-capacitor band bank and an 8-bit switched-load fine bank. A TSPC
divide-by-2/3 prescaler with swallow and program counters feeds a StrongARM
bang-bang detector, and logic at 250 MHz calibrates the bands, filters the
decisions, drives the fine code through a first-order delta-sigma modulator and
changes the factor.

```
 ref 250 MHz ──► bbpd ──early──► logic (250 MHz) ──band[6:0], fine[7:0], en──► dco ──► spine_driver ──► spine (100 fF)
                  ▲                  │  P[3:0], S[1:0], divrst                        │
                  └──── fb ◄── program_counter ◄── swallow_counter ◄── prescaler23 ◄──┘
```

At enable the logic locks every factor once and stores its band and integrator,
so a factor change applies stored codes on the feedback edge at which the
counters start the new modulus and only a short pull-in is left. While locked,
the loop follows slow supply and temperature drift by hopping to the next band
with a matching offset in I. The tracking gains were chosen with the model
against the DCO's own measured noise.

The circuits are hand-written SPICE in `circuits/`, one leaf block a file, with
`circuits/pll_core.sp` wiring them together. The logic is SystemVerilog in
`rtl/` and runs inside ngspice through d_cosim during transistor runs. `model/`
is the sampled z-domain model of the loop, `benches/` holds the benches,
`measure/` the measurement code, and `doc/` the review table and the
design-failure notes. ngspice's raw files are read by spicelib's `RawRead`
after `measure/rawfile.py` has checked their header; its tests check the pair on
written, truncated and garbled files and on a file from ngspice itself.

## Results

Figures marked schematic come from ASAP7 BSIM-CMG transistors in ngspice 45,
and those marked model from the z-domain model with parameters measured on the
schematic. Nothing is drawn on ASAP7, so no figure is from an extracted layout.
Unless a table says otherwise, its figures come from the whole `signoff run` of
`.ci/run` on a clean clone of commit 0eb922d on 2026-12-21, whose bench logs
name the run. What is not met or not built yet is listed, with its reason, in
`signoff/pending`.

### DCO (schematic)

From the `dco` bench (`python3 benches/dco.py --corner C`).

| figure | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|
| factors reachable, 10% of the fine range spare | 6 | 6 | 6 | 6 | 6 |
| band 0 top (GHz) | 5.93 | 4.22 | 7.75 | 4.15 | |
| band 127 bottom (GHz) | 1.107 | 0.623 | 1.913 | 0.623 | |
| smallest band overlap (%) | 50.2 | 32.1 | 69.0 | 28.1 | ≥ 20 |
| smallest overlap at a band-bit carry (%) | 55.2 | 36.5 | 73.8 | 28.1 | |
| largest fine step (%) | 0.0366 | 0.0276 | 0.0390 | 0.0272 | ≤ 0.05 |
| start after `en`, raised 2.6 ns after the supply ramp (ns) | 0.51 | 0.90 | 0.30 | 0.90 | ≤ 2 |
| DCO power near 4.0 GHz (mW) | 2.08 | 1.23 | 3.33 | 1.23 | |
| DCO current while held, `en` low (µA) | 1503 | 940 | 2281 | 940 | |
| DCO power while held (mW) | 1.05 | 0.62 | 1.68 | 0.62 | |
| a1 and b1 apart while held (% of the supply) | 87 | 88 | 86 | 88 | ≥ 70 (our own) |
| band and fine code for 4.0 GHz | 13, 99.0 | 0, 55.5 | 38, 100.8 | 0, 115.5 | |
| df/dV (%/V), df/dT (%/°C) | 270, −0.105 | 278, −0.100 | 245, −0.111 | 277, −0.100 | |

While `en` is low the header and footer are off and the hold devices keep a1
and b1 apart. A start counts only if they were 70% of the supply apart just
before `en` rises, so that the figure times the ring's start and not its
settling from the supply ramp. The ring is still fed through stage 1's
cross-coupled pair while held, so a held DCO draws about half of its running
power (see `doc/failures.md`).

The plan's design targets of 4.4 GHz in band 0 at slow, 1.8 GHz in band 127 at
fast and a 0.035% fine step at fast are missed by about 4%, 6% and 0.004%. The
specification's limits hold at every corner.

![DCO tuning at the slow corner](doc/dco_tuning_slow.png)

### Divider and detector (schematic)

From the `divider` and `detector` benches. The detector bench takes 30 fixed
mismatch seeds with 20 mV sigma on two fins, scaled by sqrt(2/nfin).

| figure | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|
| factors divided correctly at the DCO's fastest setting | 6 | 6 | 6 | 6 | 6 |
| DCO's fastest setting (GHz) | 5.93 | 4.22 | 7.75 | 4.15 | |
| first feedback edge N DCO cycles after the reset's release | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 | |
| fb's shorter half, share of its period, any factor (%) | 44.7 | 44.7 | 44.7 | 45.0 | ≥ 40 (our own) |
| largest gap between fb's high share and the model's (%) | 0.29 | 0.34 | 0.29 | 0.62 | ≤ 1 (our own) |
| detector offset, 3 sigma about the mean (ps) | 1.97 | 2.51 | 1.77 | 2.94 | ≤ 6 |
| detector offset, mean of the seeds (ps) | 1.65 | 0.65 | 1.31 | 0.79 | |

The detector calls fb early only while fb is high, so fb's high and low times
set its capture range, and the model takes fb's high share from the program
counter's counts (`model/feedback.py`). For odd P the program counter holds fb
high for half a clock more, so both halves are 2K + 1 ring periods and every
factor but N = 9 runs at 50%. At N = 9 the swallowed cycle falls in the high
half, 5 of 9 ring periods. The bench drives the divider from the DCO at its
fastest setting, so its fb period is N ring periods there and the table gives
shares, which are the same in lock. At typical, in ns at the fastest setting:

| N | 8 | 9 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|---|
| fb high (ns) | 0.670 | 0.839 | 0.845 | 1.007 | 1.183 | 1.344 |
| fb low (ns) | 0.678 | 0.678 | 0.840 | 1.015 | 1.178 | 1.352 |

### Model

From the `model` bench, which measures a slice of the band table (the bands
near each factor), the drift, the DCO's noise and the detector at the corner,
then runs the model with the gears below and tracking beta 1/4 and alpha
1/4096. Random jitter and phase noise are estimates from simulated
sensitivities and device noise, since ngspice's devices are silent in
transient. The parts by source are each one source alone in the loop, so they
do not add in quadrature, and the dithering part is the noiseless limit cycle
and modulator pattern. The jitter runs in service mode, with the lock detector
and the step-up live.

| figure | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|
| random jitter at 4.0 GHz, 100 kHz to 100 MHz (ps rms) | 0.56 | 0.80 | 0.43 | 0.81 | ≤ 5 at slow |
| from DCO white noise alone (ps) | 0.55 | 0.80 | 0.41 | 0.80 | |
| from DCO flicker noise alone (ps) | 0.32 | 0.52 | 0.27 | 0.54 | |
| from detector noise alone (ps) | 0.33 | 0.50 | 0.28 | 0.51 | |
| dithering and limit cycle, noiseless (ps) | 0.32 | 0.52 | 0.28 | 0.55 | |
| with 100 uV rms of white supply noise added, estimate (ps) | 3.05 | 2.67 | 2.84 | 2.64 | |
| tracking bandwidth (MHz) | 16.1 | 15.0 | 18.8 | 15.9 | < 25 |
| DCO random walk per reference cycle (ps) | 0.248 | 0.352 | 0.189 | 0.355 | |
| tracking step per reference cycle (ps) | 0.195 | 0.259 | 0.171 | 0.260 | |
| DCO supply pushing at 4.0 GHz (%/V) | 256 | 238 | 237 | 239 | |
| detector offset at its pins (ps) | 1.58 | 0.68 | 1.22 | 0.81 | |
| detector timing noise, sampler and edges (ps rms) | 0.086, 0.087 | 0.134, 0.140 | 0.053, 0.064 | 0.146, 0.148 | |
| relock, worst of 30 pairs and 20 phases with the drift cases (ns) | 1064 | 928 | 880 | 984 | ≤ 2000 |
| relock at the calibration's own conditions (ns) | 56 | 276 | 0 | 308 | |
| lanes that fail to relock, of 5400 | 0 | 0 | 0 | 0 | |
| largest supply step held at 4.0 GHz, either sign (mV) | 3 | 3 | 3 | 3 | ≥ 3 (our own) |
| phase swing of a 1 mV step (ps) | 460 | 373 | 409 | 382 | |

The DCO's noise is estimated from the ISFs of `outp` and of both ring rails and
from `.noise` at 32 bias points of the cycle, each device counted once and
coherently (`model/README.md`). The ideal ring's bound, L(Δf) = 7.33 kT/P
(f0/Δf)², with P the DCO's own power and T the corner's temperature, is the
floor that a ring can't beat, and the model bench fails a white FM below it.
These figures are estimates, from the same run as the table above.

| estimate at 4.0 GHz | typical | slow | fast | slow, wire 2 |
|---|---|---|---|---|
| free-running DCO, L(1 MHz) (dBc/Hz) | −95.5 | −92.7 | −97.7 | −92.6 |
| DCO power at that setting (mW) | 2.12 | 1.27 | 3.39 | 1.27 |
| DCO FoM at 1 MHz (dB) | −164.2 | −163.7 | −164.4 | −163.6 |
| white FM over the ideal ring's bound (dB) | 0.34 | 0.11 | 0.40 | 0.19 |
| share of the white FM from the header, footer and rails (%) | 7.2 | 7.3 | 6.5 | 7.1 |
| PLL jitter-power FoM, 10 log(σ² P / 1 mW), P the core's power (dB) | −241.2 | −240.1 | −241.8 | −239.9 |

The plan expected the ring with its cross-coupled pairs and its header to land
3 to 6 dB above the bound, and it lands 0.1 to 0.4 dB above it. We found no
source left out beyond two small ones that `model/README.md` names, and an
injected white current into `outp` spread the edges as the ISF predicts within
the ±30% that the check allows, so we take the figure as it stands. The core's
power for the jitter FoM is the loop bench's `power_mw` of the same run.

Relock covers every ordered pair of factors from 20 start phases, with the
change made at the calibration's own supply and temperature and after the
supply, the temperature or both have moved to a far end of their ranges. The
drift correction misses where bands drift by unequal shares, so after 0.735 V
and 105 °C the 16 to 8 change lands far off, and gear 0 at (32, 2) pulls that
in without a slip. The plan's targets of 0.5 us at the calibration's
own conditions and 1.5 us after drift are met at every corner in these runs.
With the full band table at fast (`make model-params`, model) the same change
lands 21 bands away with a code outside its band and takes 2.43 us, over the
limit. The bench's slice interpolates the bands it does not measure and misses
it, so the case is listed in `signoff/pending` and described in
`doc/failures.md`.

The first cut's tracking beta of 1/8 LSB moved the phase 0.096 ps a cycle
against a walk of 0.25 ps at typical and 0.35 ps at slow, so tracking was
slew-limited and gave 0.65 and 0.94 ps (`make model-gains`, which runs the
sweep on the committed full-table sets). With the ring at 2 mW and beta = 1/4
the slow corner meets the plan's 1.5 ps target, so the DCO's power was not
raised further. At beta = 3/8 the bandwidth passes 25 MHz.

### Gears and the step-up

The loop filter has four gears. A gear advances on the lock detector after at
least 64 updates, once the feedback count is exact in two windows of 128 cycles
and the last 64 decisions are balanced (within ±16, with at least 8 reversals).

| gear | beta (LSB) | alpha (LSB) | entered by |
|---|---|---|---|
| 0 | 32 | 2 | calibration, a factor change with drift, a step-up |
| 1 | 4 | 1/16 | an advance, a factor change without drift, a band hop, a step-up |
| 2 | 1 | 1/256 | an advance, a step-up |
| 3, tracking | 1/4 (GAINS) | 1/4096 (GAINS) | an advance |

The ring's pushing is about 250 %/V, so 1 mV moves the frequency by about 8 fine
LSB, which tracking alone cannot follow. When the last 16 decisions all have one
sign, the filter steps up one gear, and `locked` stays set. A gear entered by an
advance is armed for this only by a reversal from its third update on, because
the advancing edge still applies the old gear's beta and throws the phase; a run
of 64 one-sided decisions (128 in gear 1) steps it up all the same. A band hop
restarts in gear 1, or stays in gear 0. Gear 0, the run of 16 and the arming
rule were chosen with the model's relock sweep on the committed parameter sets
(model, `make model-gear0` and `make model-step-up`, run on 2026-12-21), where (32, 2) and its four
neighbours in beta and alpha relock every lane at every corner within 0.5 us at
the calibration's own conditions and 1.5 us after the drift cases. The tables
and the reasons are in `model/README.md`.

A 3 mV supply step is held at every corner by the model bench's figure
(`supply_step_mv`, a row of our own, model, clean-clone run of 0eb922d), but
without margin. Over ten noise seeds it slipped in one lane of 20 at slow and at
fast (model, `make model-supply-seeds` on the parameter sets before the DCO's
hold change), and in the same clean-clone run the logic bench's -3 mV step back
to nominal at slow (the RTL around the model) peaks at 2.01 ns and slips one
cycle, which is listed in `signoff/pending`. With the parameter sets before the
program counter's output stage changed it was the +3 mV step at fast instead.
With 100 uV rms of white supply noise up to 100 MHz the random jitter at slow
rises from 0.80 to 2.67 ps
(`rj_supply_noise_ps`, model, same run), so the DCO's supply needs a regulator or a filter that keeps its
noise at that level or below.

![Phase noise by source at slow](doc/phase_noise.png)

### Logic

From the `logic` bench: the cocotb cases in Icarus and Verilator around the
model with each corner's committed parameter set (`model/params/*.toml`, written
by `make model-params`), and the Icarus reset test, in the clean-clone sign-off
run of commit 0eb922d. The controller runs with its shipped defaults, GAINS
included; a case that needs other gear lengths writes them over the bus.

| figure | value | limit |
|---|---|---|
| cases run, both simulators, three corners | 87 | |
| cases failed | 2 (`supply_step` at slow, both simulators), listed | 0 |
| outputs unknown after reset | 0 | 0 |
| cold start of all six factors (Verilator case logs) | 140 to 159 µs | |

Beside the factor changes, drift, dither, slip and cold-start cases, the bench
takes band hops in tracking with the true offset and with another factor's, a
hop during a gear-0 pull-in, supply steps of ±3 mV in lock, a disable in the
middle of a factor change, a recalibration written while the sequencer is busy,
a cold start with every factor at a band centre and a long one-sided run in
gear 0. The temperature sweep holds still while the loop is out of tracking.
The cold start of 159 µs (start 1 with the slow parameter set) is over the
plan's 150 µs target; its cause has not been traced yet, and the other starts
took 140 µs.

`tests/test_model_mirror.py` runs one scenario (drift, a factor change, a band
hop in tracking and a supply step with three step-ups) through the RTL in
cocotb and through the model, without noise, and compares gear, band and I on
every one of 98,862 reference edges. They agree on every edge.

### Closed loop (schematic, with a behavioural DCO and divider where marked)

The `loop` bench runs the specification's two-run form at N = 16 (4.0 GHz),
both runs in preset mode with the tracking gains that GAINS resets to. The
settling run is the closed loop from the preset, 22 ps from balance in the third
gear for its reset length of 32 cycles, with the DCO and divider behavioural
(fitted to the bench's own preset runs on the transistor core), fb through the
program counter's output stage, and the detector and the whole logic as built.
The run on transistors is the whole core with the logic, from a phase step in
the third gear into tracking, and gives every transistor figure. Its form and
length are described under "The loop bench" below. The bench prints which run
made each figure, and the table names it.

| figure | run | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|---|
| locked (both runs) | both | 1 | 1 | 1 | 1 | 1 |
| static phase error at the detector inputs (ps) | transistors | 1.92 (fb late) | 1.01 (fb late) | 1.27 (fb late) | 1.07 (fb late) | ≤ 10 |
| limit-cycle DJ of the spine, peak-to-peak (ps) | transistors | 0.63 | 0.88 | 0.57 | 1.26 | ≤ 10 |
| core power at 4.0 GHz (mW) | transistors | 2.39 | 1.55 | 3.66 | 1.56 | ≤ 30 at typical |
| model agreement, share of the phase step (%) | transistors | 6.5 | 11.6 | 14.6 | 6.9 | ≤ 20 |
| decision reversals in tracking before the measured cycles | transistors | 3 | 3 | 3 | 3 | ≥ 3 |
| measured cycles, after the third reversal | transistors | 9 | 9 | 9 | 9 | ≥ 8 (our own) |
| every measured cycle held exactly 16 DCO cycles | transistors | yes | yes | yes | yes |  |
| phase step from the detector's balance (ps) | transistors | 9.7 | 12.8 | 7.2 | 14.0 | ≥ 6 (our own) |
| third gear's limit cycle, peak-to-peak (ps) | model | 3.82 | 4.81 | 2.95 | 4.56 |  |
| third gear's length from the release (cycles) | model | 17 | 18 | 17 | 16 |  |
| cycles from the first decision to the last measured | transistors | 39 | 38 | 37 | 44 |  |
| preset error, from the lock code (fine LSB) | transistors | 0.065 | 0.027 | 0.038 | 0.039 |  |
| fine LSB from the run's own cycles (ps) | transistors | 0.0455 | 0.0632 | 0.0427 | 0.0635 |  |
| fine LSB from the preset runs (ps) | preset | 0.0457 | 0.0661 | 0.0436 | 0.0659 |  |
| locked | settling | 1 | 1 | 1 | 1 | 1 |
| decision reversals in tracking before the last 16 cycles | settling | 13 | 14 | 16 | 10 | ≥ 3 |
| static phase error (ps) | settling | 1.83 (fb late) | 1.00 (fb late) | 1.00 (fb late) | 1.06 (fb late) |  |
| initial phase error (ps) | settling | 22.9 | 23.0 | 23.7 | 25.5 |  |
| fb output stage's delay (ps) | stage | 20.9 | 27.5 | 16.9 | 35.3 |  |
| detector offset at its pins (ps) | detector | 1.50 | 0.53 | 1.14 | 0.63 |  |

The run on transistors takes 37 to 44 cycles from its first decision, not the
25 that the plan expected. The step is at least 6 ps and five times the third
gear's limit-cycle amplitude, 7 to 14 ps here, which the third gear closes at
0.7 to 1 ps a cycle. In tracking the preset's fraction in the modulator holds
one sign for 4 to 10 cycles at a time, so three reversals take 10 to 20 cycles,
and the run stops ten edges after the third, which leaves 9 measured cycles.
The power covers the DCO, divider, detector and spine driver with its 100 fF
spine, and not the logic.

The whole closed run on transistors (`make lock`, or `python3 benches/loop.py
--form full`) ran once at typical by hand on 2026-12-21, on the circuits and
logic of commit af55e53. It locked, with the static phase error and DJ taken
over its last 16 cycles.

| figure | typical | limit |
|---|---|---|
| locked | 1 | 1 |
| decision reversals in tracking before the measured cycles | 7 | ≥ 3 |
| static phase error at the detector inputs (ps) | 1.77 (fb late) | ≤ 10 |
| worst phase error in the measured cycles (ps) | 2.19 | |
| limit-cycle DJ of the spine, peak-to-peak (ps) | 0.77 | ≤ 10 |
| model agreement, share of the phase step (%) | 3.9 | ≤ 20 |
| initial phase error, and step from the detector's balance (ps) | 22.3, 20.9 | |
| preset error, from the lock code (fine LSB) | 0.092 | |
| core power at 4.0 GHz (mW) | 2.39 | ≤ 30 |
| CPU of the run with its preset search (min) | 16.3 | |

With the preset moved by 8 fine LSB (`make loop-offset8`, the whole closed run
on the schematic at typical, run by hand on 2026-12-22 on the circuits, logic
and benches of commit 0eb922d) the loop did not lock. An 8 LSB frequency error
moves the phase about 6 ps a cycle, the third gear's beta of 1 LSB moves it
0.7 ps, and its alpha of 1/256 LSB would need about 2000 cycles to take the
error up, so the phase slipped through the run (static phase error −358 ps over
the last 16 cycles, lock code 8.6 LSB from the preset, no reversal in
tracking). The two-run form with the same offset (`python3 benches/loop.py
--offset-lsb 8`, same day and commit) did the same: its settling run, with the
behavioural DCO and divider, slipped about 6 ps a cycle from its first decision
to −476 ps after 88 cycles, and the bench stopped before its run on
transistors, because the model found no length of the third gear after which
tracking reverses. A preset this far off needs an acquisition gear, which
preset mode can start in (CTRL's preset gear) but which these runs do not use.

In both forms the phase error sits within about 2 ps of the reference edge,
because the detector's own offset is 0.5 to 1.5 ps at these corners
(`detector_offset_ps` of the same runs).

### Doubled wire loads (layout step)

Every wire capacitor in the netlists stands in for the layout's wiring, so the
benches run a fourth time at slow with all of them doubled. From the same
sign-off run, schematic except the model rows; `doc/margins.md` gives each
margin and its move, and the runs at the crossings of the ranges.

| row at slow | wire 1 | wire 2 | limit |
|---|---|---|---|
| factors reachable; band 0 top (GHz) | 6; 4.220 | 6; 4.152 | 6 |
| smallest band overlap (%) | 32.1 | 28.1 | ≥ 20 |
| largest fine step (%) | 0.028 | 0.027 | ≤ 0.05 |
| DCO start-up (ns) | 0.90 | 0.90 | ≤ 2 |
| factors divided at the DCO's fastest setting | 6 | 6 | 6 |
| detector offset, 3 sigma (ps) | 2.51 | 2.94 | ≤ 6 |
| relock (ns), model | 928 | 984 | ≤ 2000 |
| random jitter (ps rms), model | 0.80 | 0.81 | ≤ 5 |
| tracking bandwidth (MHz), model | 15.0 | 15.9 | < 25 |
| closed loop locked | 1 | 1 | 1 |
| static phase error (ps) | 1.01 | 1.07 | ≤ 10 |
| limit-cycle DJ (ps) | 0.88 | 1.26 | ≤ 10 |
| model agreement (%) | 11.6 | 6.9 | ≤ 20 |

Power, stated at typical, moves from 2.395 to 2.401 mW with doubled wires.

At the crossings of the ranges (`make crossings`, outside CI) every block
works and meets every row that its short bench measures. The tightest case is
the band overlap at ss, 0 °C and 0.665 V, 21.2% against 20%, where the fine
range of the slow bands is narrow next to their band step.

### CPU

CI prints the CPU of the whole `signoff run` in core-minutes against a budget of
200, so that CI ends inside its 120 minutes on a 2-core machine, and the flow,
the driver bench and the four planted faults must still fit. The clean-clone
run of commit 0eb922d took 81.6 core-minutes in 17.2 minutes. By
bench and corner, in CPU minutes:

| bench | typical | slow | fast | slow, wire 2 | all |
|---|---|---|---|---|---|
| dco | 2.3 | 2.2 | 2.4 | 2.0 | 8.9 |
| detector | 0.8 | 0.8 | 0.7 | 0.7 | 3.1 |
| divider | 1.4 | 0.9 | 2.1 | 0.8 | 5.2 |
| logic | 1.8 |  |  |  | 1.8 |
| loop | 11.8 | 11.1 | 14.6 | 11.9 | 49.3 |
| model | 3.3 | 3.1 | 3.7 | 2.9 | 13.0 |
| all benches | | | | | 81.2 |

The benches' own CPU lines sum to 81.2, and the rest is signoff's own work. The
logic bench runs once, with no corner.

The loop bench is the costliest. Its preset search takes about 3 CPU minutes a
corner, its settling run about 1.5, and its run on transistors about 7 (the
core costs about 3 CPU seconds a simulated ns). The run on transistors grew
from 10 to 37 to 44 cycles, and to pay for it the settling run now runs 88
cycles instead of 96 (the gear length out of reset is 32, not 40), and the
closed runs take their register writes on a 1.2 ns reference instead of 4 ns.
The settling run at fast was not cut: in this run it stalled on a time step too
small with trap and with gear at 2.5 ps, and went through with gear at 2.2 ps,
4.6 CPU minutes in all, as much as its trap run and gear retry took before. The
preset search was left whole, because the run on transistors needs its preset
within a tenth of a fine LSB and the ring's period settles for 30 ns after a
start. The model bench's band slices were left as they are, because thinner
slices would interpolate bands that a relock crosses. The clean-clone runs of
commits 5b147d2 and e4db3db, whose benches wrote the same decks, took 114.4 and
69.9 core-minutes, so the machine's own load moves the total by up to about
60%.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines. It runs the benches at the typical, slow and fast corners, and at slow
with doubled wire loads for the stretch rows, and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list,
`signoff/pending`, which CI prints. CI also prints the CPU time of the whole
`signoff run` in core-minutes, which must stay within 200 so that CI ends inside
its 120 minutes on a 2-core machine.

## Running it

On a fresh machine with ngspice 45, Verilator, Icarus Verilog, Yosys, `signoff`
and ASAP7 under `$PDK_ROOT`, one command runs the tests:

```
make check    # pytest, the RTL testbenches, the synthesis check, the d_cosim smoke deck and signoff run
```

`.ci/run` installs the packages it needs and runs `make check` on a clean build.

| target | what it does |
|---|---|
| `make lock` | the whole closed run on transistors at typical (or `CORNER=slow`), about 16 CPU minutes at typical, and `doc/lock_transient.png`, failing unless the loop locked |
| `make loop-offset8` | the same with the preset moved by 8 fine LSB |
| `make dco-plots` | the dco bench at three corners and `doc/dco_tuning_*.png` |
| `make crossings` | each block's shortest bench (DCO start-up and end bands, divider, detector offset without mismatch, spine driver) at the four crossings of the supply, temperature and passive ranges, about 6 CPU minutes, into `build/crossings/results.txt` |
| `make model-params` | all 128 bands and the noise at three corners into `model/params/*.toml`, about 35 CPU minutes a corner |
| `make model-gains` | random jitter and tracking bandwidth against the tracking beta, from the committed sets |
| `make model-gear0` | relock of every lane over a grid of gear 0's beta and alpha, from the committed sets, failing when no point has a plateau |
| `make model-step-up` | supply step, random jitter and relock against the step-up's run length (`MODEL_ARGS="--runs 12 16 24"`) |
| `make model-supply-seeds` | the supply steps over ten noise seeds at every corner |
| `make phase-noise` | `doc/phase_noise.png` from the slow set |
| `make rtl-test rtl-synth cosim-smoke` | unit testbenches in Icarus and Verilator, Yosys synthesis, the d_cosim library and its smoke deck |

Every bench also runs by hand at one corner, for example `python3
benches/dco.py --corner slow`, and the block decks in `benches/blocks/` run with
`python3 benches/spicerun.py DECK --corner C`.

## Registers

The logic sits on a simple synchronous bus clocked by the reference.

| register | fields |
|---|---|
| `CTRL` 0x0 | [0] enable, [3:1] factor (0 to 5 for N = 8, 9, 10, 12, 14, 16), [4] recalibrate (held while the sequencer is busy, cleared by a disable), [5] preset mode, [7:6] preset start gear, [8] skip calibration (use the codes written to CAL) |
| `STATUS` 0x4 | [0] locked, [1] loss of lock (sticky, write 1 to clear), [2] calibration done, [3] calibration error, [9:4] calibration error of each factor, [10] busy, [13:11] active factor, [15:14] gear, [23:16] band hops (write 1 to bit 16 to clear), [24] frequency lock, [25] band-hop offset measured, [26] recalibration pending |
| `CODES` 0x8 | [6:0] band, [30:7] I (8.16); written as the preset in preset mode, read live |
| `GAINS` 0xC | [10:0] tracking beta in 2^-8 LSB (reset 64, 1/4 LSB), [23:11] tracking alpha in 2^-16 LSB (reset 16, 1/4096 LSB), [31:24] preset gear length (reset 32) |
| `CAL` 0x10 | [6:0] band, [22:7] I (8.8), [25:23] index (factor 0 to 5, or 6 for the band-hop offset), [26] valid, [31] store; a write with [31] clear selects the index to read |

## The loop bench

The loop bench runs the whole core with the whole `pll_ctrl` in d_cosim. It
first finds its preset on its own netlist. Three short open-loop runs on
transistors at the loop's own step, with the codes stepped through a staircase,
give the band at mid-scale fine, the fine curve in that band, and the exact
periods of six codes around the target. The step must be the loop's own,
because trap integration moves a ring's frequency with the step by more than a
fine LSB. The last of these runs also releases the DCO and the divider
together, one period after taking the codes, as the logic does, and times the
feedback edges that follow. The exact codes are timed only 30 ns after that
start, because the ring's period still shortens by about a third of a fine LSB
over that time.

A closed run writes CODES, GAINS and CTRL over the bus, and the logic starts the
DCO and releases the divider on one reference edge. Until the logic has taken
its codes the reference runs at 1.2 ns, because the whole core steps at 2.5 ps
whether the DCO runs or not, and the codes still arrive one whole period before
the release, as in the release run. The feedback edges come
about 1 ns behind the reference after the release, because of the ring's start
and the divider's delay, so the two reference periods after the release are
stretched to put the second feedback edge at the wanted phase error. Every
closed run sets ngspice's `xtrtol` to 7. With an XSPICE device in a circuit
ngspice otherwise cuts trtol to 1 for the whole run, the closed run then takes
shorter steps than the preset runs, and trap integration moves the ring's
frequency with its step, by about a quarter of a fine LSB at typical.

The whole closed run on transistors starts 22 ps from balance in the third gear
(beta = 1 LSB, alpha = 1/256 LSB), runs there for the 32 cycles that GAINS
gives the gear out of reset, and then moves to tracking (beta = 1/4, alpha =
1/4096) by itself, 72 cycles in all. That takes about 16 CPU minutes at
typical with the preset search, too long for four configurations in CI, so
under signoff two runs serve in its place, as the specification allows. Both
write the tracking gains that GAINS resets to.

- The settling run is the same closed run with `benches/models/dco_divider.sp`
  in place of the DCO and the divider. Its period is a straight line in the
  fine code through the six exact periods. Its fb reaches the detector through
  a copy of the program counter's output stage on transistors, whose delay the
  bench measures at the corner in a short run, so that the feedback edges after
  the release fall where the transistor core put them. It runs 88 cycles, 40 of
  them in tracking before the last 16, because the third gear can end a few ps
  from the detector's balance, which tracking closes at about 0.2 ps a cycle.
  It shows the settling and lock from the preset, and its figures are printed
  as `settling_*`. A settling run that stalls on a time step too small is run
  again with gear integration, and then with gear at a 2.2 ps step.
- The run on transistors is the whole core with the logic. It starts in the
  third gear at the preset code, late of the detector's balance by at least
  6 ps and five times the amplitude (half the peak-to-peak) of that gear's
  limit cycle, which the model gives at the bench's own preset. The logic moves
  it to tracking after the gear length that the bench writes to GAINS, chosen
  with the model as the length after which tracking reverses three times
  soonest in the worst of a preset 0.1 LSB off and a start 0.4 ps off either
  way. A few XSPICE flip-flops in the deck count the decision's reversals in
  tracking, and ngspice's `stop when` ends the run ten reference edges after
  the third, or 12 cycles past the model's plan if the third never comes. The
  cycles after the third reversal, 9 when the run stops by itself, give the
  static phase error, the spine's DJ and the core's power.

The run on transistors also goes through the model from the same phase error,
preset code and decision in force, with the period against code fitted to the
run's own cycles and the gear change on the cycle where the logic made it. The
agreement is the largest gap between the 8-cycle running means of the two
phase-error records, as a share of the phase step. `locked` holds only if the
settling run's last 16 cycles and the measured cycles of the run on transistors
each held exactly 16 DCO cycles with every phase error at the detector inputs
within ±10 ps, both reversed at least three times in tracking first, and the
error of the run on transistors fell over its first four cycles. The whole
closed run is judged the same way over its last 16 cycles.

Closed runs step at 2.5 ps, 100 steps a DCO cycle, which is half the count
usually taken for jitter. At 1.25 ps the whole closed run would take about an
hour of CPU a corner, and 4 and 5 ps steps stopped on a time step too small
(see `doc/failures.md`). The jitter that the run on transistors measures is
about a picosecond against a 10 ps limit.

![Lock transient](doc/lock_transient.png)
