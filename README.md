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
`.ci/run` on a clean clone of commit 5b147d2 on 2026-12-21, whose bench logs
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
| detector offset, 3 sigma about the mean (ps) | 1.99 | 2.48 | 1.82 | 2.91 | ≤ 6 |
| detector offset, mean of the seeds (ps) | 1.73 | 0.86 | 1.51 | 1.09 | |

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
| random jitter at 4.0 GHz, 100 kHz to 100 MHz (ps rms) | 0.56 | 0.79 | 0.43 | 0.81 | ≤ 5 at slow |
| from DCO white noise alone (ps) | 0.55 | 0.80 | 0.41 | 0.80 | |
| from DCO flicker noise alone (ps) | 0.32 | 0.52 | 0.27 | 0.54 | |
| from detector noise alone (ps) | 0.33 | 0.50 | 0.28 | 0.51 | |
| dithering and limit cycle, noiseless (ps) | 0.32 | 0.52 | 0.28 | 0.55 | |
| with 100 uV rms of white supply noise added, estimate (ps) | 3.05 | 2.67 | 2.85 | 2.61 | |
| tracking bandwidth (MHz) | 16.1 | 16.2 | 18.7 | 15.1 | < 25 |
| DCO random walk per reference cycle (ps) | 0.248 | 0.352 | 0.189 | 0.355 | |
| tracking step per reference cycle (ps) | 0.195 | 0.259 | 0.171 | 0.260 | |
| DCO supply pushing at 4.0 GHz (%/V) | 256 | 238 | 237 | 239 | |
| detector offset at its pins (ps) | 1.66 | 0.89 | 1.38 | 1.12 | |
| detector timing noise, sampler and edges (ps rms) | 0.087, 0.087 | 0.134, 0.139 | 0.057, 0.064 | 0.152, 0.147 | |
| relock, worst of 30 pairs and 20 phases with the drift cases (ns) | 1088 | 920 | 988 | 988 | ≤ 2000 |
| relock at the calibration's own conditions (ns) | 56 | 300 | 0 | 296 | |
| lanes that fail to relock, of 5400 | 0 | 0 | 0 | 0 | |
| largest supply step held at 4.0 GHz, either sign (mV) | 3 | 3 | 3 | 3 | ≥ 3 (our own) |
| phase swing of a 1 mV step (ps) | 460 | 374 | 408 | 381 | |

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
| PLL jitter-power FoM, 10 log(σ² P / 1 mW), P the core's power (dB) | −241.2 | −240.1 | −241.7 | −239.9 |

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
lands 21 bands away with a code outside its band and takes 2.46 us, over the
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
(`supply_step_mv`, a row of our own, model, clean-clone run of 5b147d2), but
without margin. Over ten noise seeds it slipped in one lane of 20 at slow and at
fast (model, `make model-supply-seeds` on the parameter sets before the DCO's
hold change), and in the same clean-clone run the logic bench's +3 mV step at
fast (the RTL around the model) peaks at 1.98 ns and slips one cycle, which is
listed in `signoff/pending`. With 100 uV rms of white supply noise up to
100 MHz the random jitter at slow rises from 0.79 to 2.67 ps
(`rj_supply_noise_ps`, model, same run), so the DCO's supply needs a regulator or a filter that keeps its
noise at that level or below.

![Phase noise by source at slow](doc/phase_noise.png)

### Logic

From the `logic` bench: the cocotb cases in Icarus and Verilator around the
model with each corner's committed parameter set (`model/params/*.toml`, written
by `make model-params`), and the Icarus reset test, in the clean-clone sign-off
run of commit 5b147d2. The controller runs with its shipped defaults, GAINS
included; a case that needs other gear lengths writes them over the bus.

| figure | value | limit |
|---|---|---|
| cases run, both simulators, three corners | 87 | |
| cases failed | 2 (`supply_step` at fast, both simulators), listed | 0 |
| outputs unknown after reset | 0 | 0 |
| cold start of all six factors (Verilator case logs) | 139 to 160 µs | |

Beside the factor changes, drift, dither, slip and cold-start cases, the bench
takes band hops in tracking with the true offset and with another factor's, a
hop during a gear-0 pull-in, supply steps of ±3 mV in lock, a disable in the
middle of a factor change, a recalibration written while the sequencer is busy,
a cold start with every factor at a band centre and a long one-sided run in
gear 0. The temperature sweep holds still while the loop is out of tracking.
The cold start of 160 µs (start 1 with the slow parameter set) is over the
plan's 150 µs target; its cause has not been traced yet, and the other starts
took 139 to 143 µs.

`tests/test_model_mirror.py` runs one scenario (drift, a factor change, a band
hop in tracking and a supply step with three step-ups) through the RTL in
cocotb and through the model, without noise, and compares gear, band and I on
every one of 98,862 reference edges. They agree on every edge.

### Closed loop (schematic, with a behavioural DCO and divider where marked)

The `loop` bench runs the specification's two-run form, because the whole
closed run on transistors takes about 35 CPU minutes a corner. The settling run
is the closed loop from the preset, 22 ps from balance in the third gear, with
the DCO and divider behavioural (fitted to the bench's own preset runs on the
transistor core), the detector on transistors and the whole logic in d_cosim.
The run started in lock is the whole core on transistors with the logic,
4 ps from the detector's balance in the tracking gear, for ten cycles. Both are
at N = 16 (4.0 GHz). The figures are from the clean-clone sign-off run of
commit 5b147d2. At fast the settling run stalled on a time step too small in
lock and was run again with gear integration, as the bench does whenever that
happens (`doc/failures.md`). Both runs are in preset mode, whose gears follow
their lengths with no step-up.

| figure | run | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|---|
| locked (both runs) | both | 1 | 1 | 1 | 1 | 1 |
| decision reversals in tracking before the measured cycles | settling | 14 | 14 | 12 | 9 | ≥ 3 |
| static phase error at the detector inputs (ps) | settling | 0.86 (fb late) | 1.16 (fb late) | 0.13 (fb early) | 1.93 (fb late) | ≤ 10 |
| worst phase error in the measured cycles (ps) | settling | 1.46 | 1.74 | 0.47 | 3.19 | |
| model agreement, share of the initial error (%) | settling | 8.1 | 8.7 | 7.6 | 6.8 | ≤ 20 |
| initial phase error (ps) | settling | 21.4 | 21.2 | 21.4 | 23.6 | ≥ 20 |
| preset error (fine LSB) | settling | 0.014 | 0.006 | 0.005 | 0.033 | < 0.2 |
| every cycle held exactly 16 DCO cycles | in lock | yes | yes | yes | yes | |
| phase correction over the ten cycles (ps), model | in lock | −1.87, −1.18 | −2.46, −1.94 | −1.64, −1.15 | −1.57, −1.47 | right sign |
| DJ of the spine, peak-to-peak (ps) | in lock | 1.85 | 2.49 | 2.01 | 1.87 | ≤ 10 |
| core power at 4.0 GHz (mW) | in lock | 2.39 | 1.55 | 3.66 | 1.55 | ≤ 30 at typical |

The run in lock starts late of balance, so the loop must raise the fine code and
the error must fall. `locked` holds only if the settling run locked, every
cycle of the run in lock held exactly 16 DCO cycles within ±10 ps, and its
error fell by at least half of what the model predicts from the same start. Its
DJ includes that correction, so it reads higher than the limit cycle alone. The
power covers the DCO, divider, detector and spine driver with its 100 fF spine,
and not the logic.

The whole closed run on transistors (`make lock`, or `python3 benches/loop.py
--form full`) gave these figures in the clean-clone sign-off run of 2026-12-21
(commit 8648722), when it was still the loop bench.

| figure | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 |
| decision reversals in tracking before the measured cycles | 6 | 3 | 5 | 9 | ≥ 3 |
| static phase error at the detector inputs (ps) | 1.16 (fb late) | 0.21 (fb late) | 0.90 (fb late) | 0.59 (fb late) | ≤ 10 |
| worst phase error in the measured cycles (ps) | 1.66 | 1.12 | 1.13 | 1.75 | |
| limit-cycle DJ of the spine, peak-to-peak (ps) | 1.01 | 1.85 | 0.82 | 2.02 | ≤ 10 |
| model agreement, share of the initial error (%) | 7.0 | 7.2 | 6.5 | 4.4 | ≤ 20 |
| initial phase error (ps) | 22.2 | 22.9 | 22.0 | 25.0 | ≥ 20 |
| preset error (fine LSB) | 0.068 | 0.026 | 0.031 | 0.014 | < 0.2 |
| core power at 4.0 GHz (mW) | 2.39 | 1.55 | 3.66 | 1.55 | ≤ 30 at typical |
| CPU of the bench (min) | 44.2 | 42.7 | 44.4 | 42.0 | |

With the preset moved by 8 fine LSB (`make loop-offset8`, the whole closed run
on the schematic at typical, run by hand on 2026-12-21) the loop did not lock. The third gear's
beta of 1 LSB cannot hold an 8 LSB frequency error, and its alpha of 1/256 LSB
would need about 2000 cycles to take it up, so the phase slipped through the
run (static phase error −352 ps, lock code 8.5 LSB from the preset). This is
listed in `signoff/pending`.

In both forms the phase error sits within about 2 ps of the reference edge,
because the detector's own offset is 0.8 to 1.6 ps at these corners
(`detector_offset_ps` of the same runs).

The clean-clone sign-off run of commit 7d99f98 took 160.3 core-minutes of CPU
in 41.5 minutes on 8 cores, within its budget of 200. The loop bench took 18 to
20 CPU minutes a corner and 35 at fast, where the sampler regenerates slowly
from the small inputs near balance and the settling run takes short steps. The
model bench took 5.5 to 8, the dco bench 5 to 6, the divider 2 to 3 and the
detector about 1.5 a corner, and the logic bench 2.6. The clean-clone run of
commit 36c9f60, whose benches differ only in one shared helper, printed the same
figures and took 180.0 core-minutes in 46.0 minutes, every bench about 10%
slower on the same machine, so the margin to the budget is about 20
core-minutes. CI fails a run over the budget unless `signoff/pending` lists it.

The clean-clone run of commit 5b147d2 took 114.4 core-minutes in 22.5 minutes.
The loop bench took 12 to 14 CPU minutes a corner and 18 at fast, where the
settling run's gear retry replaced the rest of a trap run, the model bench 5.3
to 6.8 and the dco bench about 4. In the model bench the DCO's noise stage grew
from about 48 to 100 CPU seconds a corner with the rail kicks and 32 bias
points, and the detector stage fell from about 43 to 33 with the short
bisection runs. The clean-clone run of commit e4db3db, whose benches write the
same decks, printed every figure again and took 69.9 core-minutes in 13.5
minutes, every bench about 40% faster, so the machine's own load and speed
still move the total by that much.

The clean-clone run of commit ff42024 took 129.1 core-minutes in 30.6 minutes.
Its loop bench, unchanged, took 14 to 15 CPU minutes a corner and 25 at fast,
about a quarter less than in the runs above, so the machine's own speed moves
the total by that much. The benches changed there grew by about 2 core-minutes
in all: the model bench's model part from about 15 to 33 CPU seconds a run (its
jitter now runs in service mode, and it adds the supply steps), and the logic
bench from 94 to 152 CPU seconds with its new cases.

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
| `make lock` | the whole closed run on transistors at typical (or `CORNER=slow`), about 45 CPU minutes, and `doc/lock_transient.png`, failing unless the loop locked |
| `make loop-offset8` | the same with the preset moved by 8 fine LSB |
| `make dco-plots` | the dco bench at three corners and `doc/dco_tuning_*.png` |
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
DCO and releases the divider on one reference edge. The feedback edges come
about 1 ns behind the reference after the release, because of the ring's start
and the divider's delay, so the two reference periods after the release are
stretched to put the second feedback edge at the wanted phase error. Every
closed run sets ngspice's `xtrtol` to 7. With an XSPICE device in a circuit
ngspice otherwise cuts trtol to 1 for the whole run, the closed run then takes
shorter steps than the preset runs, and trap integration moves the ring's
frequency with its step, by about a quarter of a fine LSB at typical.

The whole closed run on transistors starts 22 ps from balance in the third gear
(beta = 1 LSB, alpha = 1/256 LSB), runs 40 cycles there and then moves to
tracking (beta = 1/4, alpha = 1/4096) by itself, 72 cycles in all. That takes
about 35 CPU minutes a corner, so under signoff two runs serve in its place, as
the specification allows.

- The settling run is the same closed run with `benches/models/dco_divider.sp`
  in place of the DCO and the divider. Its period is a straight line in the
  fine code through the six exact periods, and its phase starts so that the
  feedback edges after the release fall where the transistor core put them. It
  runs 96 cycles, because the third gear can end a few ps from the detector's
  balance, which tracking closes at about 0.2 ps a cycle.
- The run started in lock is the whole core on transistors, with the logic
  preset in the tracking gear at the preset code and the phase 4 ps late of the
  detector's balance, for ten cycles. It shows the count of 16 and a correction
  of the right sign, and gives the spine's jitter and the core's power.

A loop counts as locked when every one of the last 16 cycles of the settling
run holds exactly 16 DCO cycles, every phase error at the detector inputs is
within ±10 ps, and the decisions reversed at least three times in tracking
before those 16 cycles. The settling run also goes through the model, from the
same preset, detector offset and initial error, with the same period against
code. The agreement is the largest gap between the 8-cycle running means of the
two phase-error records, as a share of the initial error. The whole closed run
is judged the same way against the model, with the DCO's period taken from the
preset runs.

Closed runs step at 2.5 ps, 100 steps a DCO cycle, which is half the count
usually taken for jitter. At 1.25 ps the whole closed run would take about an
hour of CPU a corner, and 4 and 5 ps steps stopped on a time step too small
(see `doc/failures.md`). The jitter that the run in lock measures is a few
picoseconds against a 10 ps limit.

![Lock transient](doc/lock_transient.png)
