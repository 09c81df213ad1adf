# Fabric clock generator

The fabric clock generator is a bang-bang digital PLL on ASAP7 at 0.7 V that
multiplies a 250 MHz reference by N = 8, 9, 10, 12, 14 or 16, giving 2.0 to
4.0 GHz on the network-on-chip clock spine of a switch ASIC. Software picks the
factor at run time to follow traffic load. A four-stage pseudo-differential ring
DCO is tuned by a 7-bit switched-capacitor band bank and an 8-bit switched-load
fine bank. A TSPC divide-by-2/3 prescaler with swallow and program counters
feeds a StrongARM bang-bang detector, and logic at 250 MHz calibrates the bands,
filters the decisions, drives the fine code through a first-order delta-sigma
modulator and changes the factor.

```
 ref 250 MHz ──► bbpd ──early──► logic (250 MHz) ──band[6:0], fine[7:0], en──► dco ──► spine_driver ──► spine (100 fF)
                  ▲                  │  P[3:0], S[1:0], divrst                        │
                  └──── fb ◄── program_counter ◄── swallow_counter ◄── prescaler23 ◄──┘
```

What sets the design apart is its factor memory. At enable the logic locks every
factor once and stores its band and integrator, so a factor change applies the
stored codes on the feedback edge at which the counters start the new modulus,
and only a short pull-in is left. While locked, the loop follows slow supply and
temperature drift by hopping to the next band with a matching offset in the
integrator, so it never searches again in service.

Figures marked schematic come from ASAP7 BSIM-CMG transistors in ngspice 45,
and those marked model from the z-domain model with parameters measured on the
schematic at the same corner. Nothing analog is drawn on ASAP7, so no analog
figure is from an extracted layout; doubled wire loads stand in for the layout
(see "Doubled wire loads"). The logic's timing is from its routed layout. Random
jitter and phase noise are estimates from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are silent
in transient. Every table names the run that made its figures.

## Ports

The IP is the analog core `pll_core` (`circuits/pll_core.sp`) and the logic
`pll_ctrl` (`rtl/pll_ctrl.sv`). The SoC sees the ports below.

| port | direction | width | description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1 | 0.7 V ± 5% core supply of the analog core and the logic |
| `ref` | in | 1 | 250 MHz reference, to the detector and to the logic's `ref_clk` |
| `spine` | out | 1 | 2.0 to 4.0 GHz clock spine, driven for a 100 fF load |
| `rst_n` | in | 1 | reset of the logic, active low, taken on the rising reference edge; must be held over at least two reference cycles with `ref` running |
| `bus_addr` | in | 5 | register address, sampled on the rising reference edge |
| `bus_wdata` | in | 32 | write data |
| `bus_write` | in | 1 | write strobe; the write takes effect on the edge that samples it |
| `bus_read` | in | 1 | read strobe; `bus_rdata` is registered on the edge that samples it |
| `bus_rdata` | out | 32 | read data |
| `locked` | out | 1 | in lock (also STATUS[0]) |
| `lol` | out | 1 | loss of lock, sticky (also STATUS[1]) |
| `cal_done` | out | 1 | calibration of all factors finished |
| `cal_error` | out | 1 | some factor could not be reached by the bands |
| `gear` | out | 2 | loop filter's gear, 3 is tracking |
| `integ` | out | 24 | integrator I, 8.16 fine LSB, for observation |
| `decision` | out | 1 | detector decision in use, for observation |

Between the core and the logic, inside the IP:

| net | from | to | description |
|---|---|---|---|
| `band[6:0]` | logic | DCO | band code, 0 is the fastest band |
| `fine[7:0]` | logic | DCO | fine code from the delta-sigma modulator, higher is faster |
| `en` | logic (`dco_en`) | DCO | DCO enable; low holds stage 1 apart and turns the rails off |
| `divrst` | logic (`div_rst`) | divider | holds the counters, released on a reference edge |
| `rail_bypass` | logic | not connected yet | bypass of a regulated rail's reference filter, high from reset until 512 reference cycles after the first enable, then low until the next reset (see "Bring-up") |
| `p[3:0]`, `s[1:0]` | logic | divider | program and swallow counts, N = 2P + S |
| `fb` | divider | detector, logic (`fb_clk`) | feedback clock, about 50% duty |
| `early` | detector | logic | decision, retimed on the falling reference edge |

## Factors

| CTRL factor | N | P | S | output (GHz) |
|---|---|---|---|---|
| 0 | 8 | 4 | 0 | 2.00 |
| 1 | 9 | 4 | 1 | 2.25 |
| 2 | 10 | 5 | 0 | 2.50 |
| 3 | 12 | 6 | 0 | 3.00 |
| 4 | 14 | 7 | 0 | 3.50 |
| 5 | 16 | 8 | 0 | 4.00 |

## Registers

The logic sits on a simple synchronous bus clocked by the reference.

| register | fields |
|---|---|
| `CTRL` 0x0 | [0] enable, [3:1] factor (0 to 5 for N = 8, 9, 10, 12, 14, 16), [4] recalibrate (held while the sequencer is busy, cleared by a disable), [5] preset mode, [7:6] preset start gear, [8] skip calibration (use the codes written to CAL) |
| `STATUS` 0x4 | [0] locked, [1] loss of lock (sticky, write 1 to clear), [2] calibration done, [3] calibration error, [9:4] calibration error of each factor, [10] busy, [13:11] active factor, [15:14] gear, [23:16] band hops (write 1 to bit 16 to clear), [24] frequency lock, [25] band-hop offset measured, [26] recalibration pending |
| `CODES` 0x8 | [6:0] band, [30:7] I (8.16); written as the preset in preset mode, read live |
| `GAINS` 0xC | [10:0] tracking beta in 2^-8 LSB (reset 64, 1/4 LSB), [23:11] tracking alpha in 2^-16 LSB (reset 16, 1/4096 LSB), [31:24] preset gear length (reset 32) |
| `CAL` 0x10 | [6:0] band, [22:7] I (8.8), [25:23] index (factor 0 to 5, or 6 for the band-hop offset), [26] valid, [31] store; a write with [31] clear selects the index to read |


## Operation

### Bring-up

Most of the logic's registers take their reset on the rising edge of `ref`, so
`rst_n` must be held low while the reference runs for at least two cycles, and
it must be released by the SoC's synchroniser on the reference. The lines to
the analog core do not wait for that edge. From the moment `rst_n` falls the
DCO and the counters are held, band, fine, P and S carry their reset values
(64, 128, 4 and 0) and `rail_bypass` is high, so a supply that comes up before
the reference leaves the ring off. The feedback counter and the factor switch
keep an asynchronous clear, because the feedback clock stops while the counters
are held.

After reset the DCO is held and the divider is stopped. Software writes the
factor with `enable` set in CTRL. The sequencer first runs the DCO for 512
reference cycles (`RAIL_SETTLE`, about 2 µs) with the counters held and
`rail_bypass` high, then drops `rail_bypass` and calibrates every factor in
turn: a 7-step band search that counts feedback edges for 128 reference cycles,
a check of the two nearest bands, an 8-step fine search over 512 cycles, and a
closed-loop lock whose settled band and integrator are stored in CAL. At the
first factor whose code also lies in a neighbouring band, the loop locks in
that band as well, and the difference of the two integrators becomes the
band-hop offset. The sequencer then moves to the selected factor, sets
`cal_done` and, once the detector sees lock, `locked`. Calibration of all six
factors took 141 to 161 µs in the logic bench's cold starts (RTL around the
model, run of 3f4f545 by hand). A factor that the bands cannot reach after two re-searches sets its bit
of `cal_error`, and the others are still calibrated.

The `rail_bypass` line is there to short the resistor of the reference filter
of a regulated DCO rail, so that the reference settles within the wait and the
band search already sees the step that opening the bypass leaves. No regulator
is in `pll_core` yet, so the line is not connected, and today the wait only adds
about 2 µs to bring-up. Once low, `rail_bypass` stays low until the next reset,
so a later enable, a recalibration and the re-search after a loss of lock start
without the wait. With calibration skipped the wait comes before the loop closes
at the stored codes. A preset run has no wait and drops `rail_bypass` on the
edge that starts the DCO and releases the counters.

The C driver in `driver/` does this bring-up, selects factors and reports each
error with its own code (see "Software").

### Factor change

A write of a new factor to CTRL while locked takes the target's stored band and
integrator and corrects them for the drift that the active factor has seen since
calibration. Its band hops count at the band step measured at calibration, and
the drift scales by N_active/N_target, because the fine step in LSB is
proportional to frequency. This arithmetic takes 12 reference cycles, through
which the loop keeps running at the active factor. The logic then presents the
new P and S just after a rising feedback edge and applies the codes on the next
one, which is the edge at which the counters start the new modulus. The program
counter holds P in a latch that closes on the prescaler edge that starts each
feedback period, so the period in which a factor is presented keeps the old
modulus whole, and no period mixes two. The loop pulls in from gear 1 when the
correction is at most 2 LSB.

A larger correction can't be trusted to gear 0 as it stands, because the two
ends of the band table drift by up to about 1% apart. The filter then holds the
landed code for an open run of at most 80 reference cycles, in which the
sequencer times the first feedback edge that the count misses or gains and
corrects the integrator by the code error that this time shows. The DCO and the
counters are then held for a few reference cycles and released together on a
reference edge, and the loop pulls in from gear 0. The output clock pauses while
they are held and gives no short pulse. LOL is not raised during the open
run. The open run needs the stored codes of factors 8 and 16, and without them a
large correction goes straight to gear 0.

With the corner's own noise at three seeds, on the whole band table and with
the divider taking each new modulus whole on the load edge (`make
model-relock`, model, run by hand on 2026-12-24), relock took at most 0.34 µs
at the calibration's own conditions and at most 1.16 µs after the drift cases,
with no failing lane and every landing within 0.54 of gear 0's slip-free
pull-in (see "Model").

### Band hops and loss of lock

When the integrator nears a rail of the fine range, the lock detector asks for
a hop to the neighbouring band with the band-hop offset moved into I, and the
loop restarts in gear 1, or stays in gear 0. A hop taken in tracking refines the
offset. STATUS counts the hops. `lol` is raised when a window of 128 reference
cycles miscounts the feedback edges, when no band is left, or when a relock
runs past 2048 updates outside tracking before it has locked. Once locked, a
loop that stays out of tracking with every window exact is following a supply
slope and raises no LOL. A loop that is truly stuck still does: a detector
that holds one decision or a DCO that stops miscounts a window, and a fine
code at a rail with no band left is caught as such. A loss of lock searches
the active factor again and leaves the other stored codes alone.

### Gears and the step-up

The loop filter has four gears. A gear advances on the lock detector after at
least 64 updates, once the feedback count is exact in two windows of 128 cycles
and the last 64 decisions are balanced (within ±16, with at least 8 reversals).
Under a supply slope the decisions carry a bias that balance does not allow,
so a loop that has gone 1024 updates without reaching a new gear advances on
exact windows and 8 reversals alone, and a calibration step or a relock
completes in any gear but 0 on the same terms. The model holds a supply slope
of 100 mV/ms at every corner with this rule (row `supply_slope`, model,
clean-clone run of 4e3c966).

| gear | beta (LSB) | alpha (LSB) | entered by |
|---|---|---|---|
| 0 | 32 | 2 | calibration, a factor change with drift, a step-up |
| 1 | 4 | 1/16 | an advance, a factor change without drift, a band hop, a step-up |
| 2 | 1 | 1/256 | an advance, a step-up |
| 3, tracking | 1/4 (GAINS) | 1/4096 (GAINS) | an advance |

The ring's pushing is about 250 %/V, so 1 mV moves the frequency by about 8 fine
LSB, which tracking alone cannot follow. When the last 16 decisions all have one
sign, the filter steps up one gear, and `locked` stays set. Gears 1 and 2
entered by an advance are armed for this only by a reversal from their third
update on, because the advancing edge still applies the old gear's beta and
throws the phase; a run of 64 one-sided decisions (128 in gear 1) steps them up
all the same. Tracking is armed as soon as it is entered, so a bias that gear 2
leaves and tracking can't hold steps back up after 16 decisions. A band hop
restarts in gear 1, or stays in gear 0. Gear 0, the run of 16 and the arming
rule were chosen with the model's relock sweep on the committed parameter sets
(model, `make model-gear0` and `make model-step-up`, run on 2026-12-21), where (32, 2) and its four
neighbours in beta and alpha relock every lane at every corner within 0.5 us at
the calibration's own conditions and 1.5 us after the drift cases. The tables
and the reasons are in `model/README.md`.

## Characteristics

The table below comes from the whole `signoff run` of `.ci/run` on a clean clone
of commit aaca90d on 2026-12-23 (SIGNOFF PASS, 186.6 core-minutes, and every
figure the same in the run of 64847aa, 164.1 core-minutes), whose bench
logs name the run. It has every row of the specification and every row of our
own, at each corner, with the least margin over the corners that the row binds,
and was written by `benches/datasheet_figures.py` from that run's
`spec/values.csv`. The logic, driver and flow benches have no corner, and
signoff files their figures under typical. Every row is met. Unless a table
below says otherwise, its figures come from the clean-clone run of commit
c1ab1b7 on the same circuits.

| row | figure | limit | typical | slow | fast | slow, wire 2 | least margin | bench | source |
|---|---|---|---|---|---|---|---|---|---|
| factors_reachable | `dco.factors_reachable` | ≥ 6 | 6 | 6 | 6 | 6 | 0 | dco | schematic |
| band_overlap | `dco.band_overlap_min_pct` | ≥ 20 % | 50.23 | 32.1 | 68.95 | 28.08 | 12.1 % at slow | dco | schematic |
| fine_step | `dco.fine_step_max_pct` | ≤ 0.05 % | 0.03664 | 0.02757 | 0.03901 | 0.0272 | 0.01099 % at fast | dco | schematic |
| dco_startup | `dco.starts` | ≥ 1 | 1 | 1 | 1 | 1 | 0 | dco | schematic |
| divider_ratios | `divider.factors_correct` | ≥ 6 | 6 | 6 | 6 | 6 | 0 | divider | schematic |
| detector_offset | `detector.offset_3sigma_ps` | ≤ 6 ps | 1.966 | 2.512 | 1.772 | 2.94 | 3.488 ps at slow | detector | schematic, mismatch seeds |
| relock | `model.relock_max_ns` | ≤ 2000 ns | 1232 | 1080 | 1176 | 1096 | 768 ns at typical | model | model |
| random_jitter | `model.rj_rms_ps` | ≤ 5 ps |  | 0.8059 |  | 0.8072 | 4.194 ps | model | model |
| tracking_bandwidth | `model.tracking_bw_mhz` | ≤ 25 MHz | 16.1 | 14.98 | 18.79 | 15.89 | 6.208 MHz at fast | model | model |
| lock_typical | `loop.locked` | ≥ 1 | 1 |  |  | 1 | 0 | loop | schematic |
| lock_corners | `loop.locked` | ≥ 1 | 1 | 1 | 1 | 1 | 0 | loop | schematic |
| static_phase_error | `loop.static_phase_error_ps` | ≤ 10 ps | 1.924 | 1.006 | 1.267 | 1.069 | 8.076 ps at typical | loop | schematic |
| limit_cycle_jitter | `loop.dj_pp_ps` | ≤ 10 ps | 0.634 | 0.88 | 0.57 | 1.257 | 9.12 ps at slow | loop | schematic |
| power | `loop.power_mw` | ≤ 30 mW | 2.395 |  |  |  | 27.61 mW | loop | schematic |
| model_agreement | `loop.model_error_pct` | ≤ 20 % | 6.54 | 11.63 | 14.55 | 6.91 | 5.45 % at fast | loop | schematic |
| logic_bench | `logic.failures` | ≤ 0 | 0 |  |  |  | 0 | logic | RTL around the model |
| logic_reset | `logic.reset_unknown_outputs` | ≤ 0 | 0 |  |  |  | 0 | logic | RTL around the model |
| driver_lock | `driver.factors_locked` | ≥ 6 | 6 |  |  |  | 0 | driver | C driver, RTL around the model |
| driver_saturation | `driver.saturation_errors_reported` | ≥ 1 | 3 |  |  |  | 2 | driver | C driver, RTL around the model |
| driver_bench | `driver.failures` | ≤ 0 | 0 |  |  |  | 0 | driver | C driver, RTL around the model |
| flow_violations | `flow.route_violations` | ≤ 0 | 0 |  |  |  | 0 | flow | routed logic |
| setup_slack_slow | `flow.setup_slack_slow_ns` | ≥ 0 ns | 0.0992 |  |  |  | 0.0992 ns | flow | routed logic |
| hold_slack_slow | `flow.hold_slack_slow_ns` | ≥ 0 ns | 0.0596 |  |  |  | 0.0596 ns | flow | routed logic |
| setup_slack_fast | `flow.setup_slack_fast_ns` | ≥ 0 ns | 0.3076 |  |  |  | 0.3076 ns | flow | routed logic |
| hold_slack_fast | `flow.hold_slack_fast_ns` | ≥ 0 ns | 0.0208 |  |  |  | 0.0208 ns | flow | routed logic |
| tracking_reversals (our own) | `loop.reversals_tracking` | ≥ 3 | 3 | 3 | 3 |  | 0 | loop | schematic |
| fb_half_share (our own) | `divider.fb_half_min_pct` | ≥ 40 % | 44.68 | 44.73 | 44.7 |  | 4.682 % at typical | divider | schematic |
| fb_share_model (our own) | `divider.fb_share_model_gap_pct` | ≤ 1 % | 0.291 | 0.341 | 0.294 |  | 0.659 % at slow | divider | schematic |
| detector_flip_point (our own) | `detector.offset_nominal_ps` | ≥ -5 and ≤ 5 ps | 1.497 | 0.53 | 1.142 |  | 3.503 ps at typical | detector | schematic, mismatch seeds |
| relock_same_conditions (our own) | `model.relock_same_max_ns` | ≤ 500 ns | 0 | 332 | 0 |  | 168 ns at slow | model | model |
| relock_after_drift (our own) | `model.relock_drift_max_ns` | ≤ 1500 ns | 1232 | 1080 | 1176 |  | 268 ns at typical | model | model |
| relock_failing_lanes (our own) | `model.relock_failed_lanes` | ≤ 0 | 0 | 0 | 0 |  | 0 | model | model |
| relock_landing (our own) | `model.relock_landing_share` | ≤ 1 | 0.7523 | 0.7341 | 0.2916 |  | 0.2477 at typical | model | model |
| supply_step (our own) | `model.supply_step_mv` | ≥ 3 mV | 3 | 3 | 3 |  | 0 mV | model | model |
| supply_slope (our own) | `model.supply_slope_mv_per_ms` | ≥ 100 mV/ms | 1000 | 100 | 1000 |  | 0 mV/ms at slow | model | model |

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

Our design targets of 4.4 GHz in band 0 at slow, 1.8 GHz in band 127 at
fast and a 0.035% fine step at fast are missed by about 4%, 6% and 0.004%. The
specification's limits hold at every corner.

![DCO tuning at the slow corner](dco_tuning_slow.png)

The tuning curves at the other corners are in [typical](dco_tuning_typical.png)
and [fast](dco_tuning_fast.png) (`make dco-plots`, schematic).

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

The counters take a new P and S whole on the rising fb edge after the one that
presents them, so a factor change never mixes two moduli in one fb period. The
divider bench checks this with five changes made while the counters run, from
N = 8 to 16, 8, 9, 14 and 10, each presented 60 or 300 ps after a rising fb
edge as the factor switch does. Every fb period holds the ring periods of the
model's divider, the old modulus in the period in which a factor is presented
and the new one from the next edge (row `factor_change_periods`, divider bench
by hand on 2026-12-24, schematic; the clean-clone runs of f698252 and 470cdf5
gave the same row at every corner):

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| fb periods across the changes that differ from the model's divider | 0 of 6 | 0 of 6 | 0 of 6 | 0 (our own) |
| codes moved after a rising fb edge (ps) | 64 to 305 | 69 to 310 | 59 to 300 | |

### Model

From the `model` bench, which measures a slice of the band table (the bands
near each factor), the drift, the DCO's noise and the detector at the corner,
then runs the model with the gears of "Gears and the step-up" and tracking beta 1/4 and alpha
1/4096. Random jitter and phase noise are estimates from simulated
sensitivities and device noise, since ngspice's devices are silent in
transient. The parts by source are each one source alone in the loop, so they
do not add in quadrature, and the dithering part is the noiseless limit cycle
and modulator pattern. The jitter runs in service mode, with the lock detector
and the step-up live.

| figure | typical | slow | fast | slow, wire 2 | limit |
|---|---|---|---|---|---|
| random jitter at 4.0 GHz, 100 kHz to 100 MHz (ps rms) ¹ | 0.57 | 0.81 | 0.43 | 0.81 | ≤ 5 at slow |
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
| relock with the corner's noise, worst of 30 pairs, 20 phases and 3 seeds with the drift cases (ns) ¹ | 1232 | 1080 | 1176 | 1096 | ≤ 2000 |
| relock at the calibration's own conditions (ns) ¹ | 0 | 332 | 0 | 340 | ≤ 500 (our own) |
| lanes that fail to relock, or reach an unmeasured band ¹ | 0 | 0 | 0 | 0 | 0 (our own) |
| largest supply step held at 4.0 GHz, either sign (mV) ¹ | 3 | 3 | 3 | 3 | ≥ 3 (our own) |
| phase swing of a 1 mV step (ps) ¹ | 427 | 365 | 423 | 373 | |
| steepest supply slope held for 100 µs, either sign (mV/ms) ¹ | 1000 | 100 | 1000 | 100 | ≥ 100 (our own) |
| worst phase error over the held slopes (ps) ¹ | 302 | 67 | 245 | 15 | |
| channel-noise factor γ of one nmos_rvt, 10 fins ¹ | 0.99 | 0.96 | 1.04 | 0.96 | |

¹ From the clean-clone run of commit 4e3c966 on 2026-12-22. The other rows are
from the run of c1ab1b7, on the same circuits. Tracking has since been armed
at once, which moved the total random jitter by less than 0.01 ps.

The DCO's noise is estimated from the ISFs of `outp` and of both ring rails and
from `.noise` at 32 bias points of the cycle, each device counted once and
coherently (`model/README.md`). The ideal ring's bound, L(Δf) = 7.33 kT/P
(f0/Δf)², with P the DCO's own power and T the corner's temperature, is the
floor that a ring can't beat, and the model bench fails a white FM below it.
That bound takes long-channel channel noise (γ = 2/3), while one `.noise` run
of the kit's nmos_rvt gives γ of 0.96 to 1.04 over the corners
(`nmos_channel_gamma` of the model bench). With that γ the bound would lie 1.6
to 1.9 dB higher, above the white FM counted here, so the phase noise below may
be optimistic by about 1.5 to 3 dB. These figures are estimates, from the same
run as the table above.

| estimate at 4.0 GHz | typical | slow | fast | slow, wire 2 |
|---|---|---|---|---|
| free-running DCO, L(1 MHz) (dBc/Hz) | −95.5 | −92.7 | −97.7 | −92.6 |
| DCO power at that setting (mW) | 2.12 | 1.27 | 3.39 | 1.27 |
| DCO FoM at 1 MHz (dB) | −164.2 | −163.7 | −164.4 | −163.6 |
| white FM over the ideal ring's bound (dB) | 0.34 | 0.11 | 0.40 | 0.19 |
| share of the white FM from the header, footer and rails (%) | 7.2 | 7.3 | 6.5 | 7.1 |
| PLL jitter-power FoM, 10 log(σ² P / 1 mW), P the core's power (dB) | −241.2 | −240.1 | −241.8 | −239.9 |

We expected the ring with its cross-coupled pairs and its header to land
3 to 6 dB above the bound, and it lands 0.1 to 0.4 dB above it. We found no
source left out beyond two small ones that `model/README.md` names, and an
injected white current into `outp` spread the edges as the ISF predicts within
the ±30% that the check allows, so we take the figure as it stands. The core's
power for the jitter FoM is the loop bench's `power_mw` of the same run.

Relock covers every ordered pair of factors from 20 start phases, with the
change made at the calibration's own supply and temperature and after the
supply, the temperature or both have moved to a far end of their ranges, with
the corner's own noise at three seeds. Every band a lane runs in is measured at
its supply and temperature. Our targets of 0.5 us at the calibration's own
conditions and 1.5 us after drift are rows of our own (`relock_same_conditions`,
`relock_after_drift`), and `relock_landing` holds every landing within two
thirds of gear 0's slip-free pull-in at its factor. On the whole band table
(`make model-relock`, model, 2026-12-24) the worst relock was 1.16, 1.08 and
1.13 µs at typical, slow and fast, and at most 0.34 µs at the calibration's own
conditions.

The first cut's tracking beta of 1/8 LSB moved the phase 0.096 ps a cycle
against a walk of 0.25 ps at typical and 0.35 ps at slow, so tracking was
slew-limited and gave 0.65 and 0.94 ps (`make model-gains`, which runs the
sweep on the committed full-table sets). With the ring at 2 mW and beta = 1/4
the slow corner meets our 1.5 ps target, so the DCO's power was not
raised further. At beta = 3/8 the bandwidth passes 25 MHz.

![Phase noise by source at slow](phase_noise.png)

### Supply

The ring pushes 237 to 256 %/V at 4.0 GHz (model bench, `dco_pushing_pct_per_v`),
so 1 mV on the supply moves the frequency by about 8 fine LSB. The loop rides
small steps by stepping up a gear, and the supply must be regulated or filtered
for anything larger.

A 3 mV supply step is held at every corner by the model bench's figure
(`supply_step_mv`, a row of our own, model, the clean-clone run of c1ab1b7), but
without margin. Over ten noise seeds it slipped in one lane of 20 at slow and at
fast (model, `make model-supply-seeds` on the parameter sets before the DCO's
hold change). In the clean-clone run of c1ab1b7 the logic bench's -3 mV step
back to nominal at slow (the RTL around the model) peaked at 2.01 ns and slipped
one cycle, and with older parameter sets it was the +3 mV step at fast. In the
clean-clone runs of 910dc0d, 5dd2826 and 4e3c966 every supply step of the logic bench
held, but a step this size has no margin.

With 100 uV rms of white supply noise up to 100 MHz the random jitter at slow
rises from 0.80 to 2.67 ps (`rj_supply_noise_ps`, model, clean-clone run of
c1ab1b7), so the
DCO's supply needs a regulator or a filter that keeps its noise at that level
or below.

A supply slope is a different matter, because the gears follow it. The model
holds a ramp of either sign for 100 µs at 4.0 GHz without a miscount or LOL up
to 1,000 mV/ms at typical and fast and 100 mV/ms at slow (`supply_slope`, a row
of our own, at least 100 mV/ms, model, clean-clone run of 4e3c966). At slow a
falling ramp of 300 mV/ms takes the supply below the point where band 0 still
reaches 4.0 GHz. A ramp that hops a band throws the phase out by up to 302 ps
before the loop pulls it back (same run), while at 30 mV/ms and below it stayed
within about 12 ps (model, runs by hand of `figures.supply_slope` on the
committed parameter sets, 2026-12-22).

The DCO's own regulator (`dco_supply`) is drawn and has a bench of its own, but
it is not wired into `pll_core` yet and the DCO still runs from `vdd`. Its
reference is 0.76 of the supply behind a 1 ms filter whose resistor the
`rail_bypass` line shorts during bring-up, and a five-transistor error amplifier
drives a 4,000-fin slvt PMOS pass device into a 3 nF output capacitor. The bench
loads it with a stand-in for the DCO cell drawn for the rail: a resistor to a
stall voltage at that cell's current at its 4.0 GHz code (3.67, 2.46 and
5.54 mA at typical, slow and fast) while it runs, and its current while held
(1.82, 1.20 and 2.74 mA). The rejection below is therefore the regulator's own
and not the DCO's pushing from the pin (schematic, `dco_supply` bench, runs by
hand of 233497a).

| figure | typical | slow | fast |
|---|---|---|---|
| phase margin (row `rail_phase_margin`, at least 45°) | 60.4° | 82.5° | 49.2° |
| unity-gain frequency | 91 MHz | 28 MHz | 162 MHz |
| rail within 1% after the enable, bypass opening included (row `rail_settle`, at most 2 µs) | 0.90 µs | 1.40 µs | 0.54 µs |
| pass device's headroom after 0.735 to 0.665 V in 100 ps (row `rail_headroom`, at least 100 mV) | 107.1 mV | 107.3 mV | 107.4 mV |
| worst rejection from 10 kHz to 1 GHz, at 10 kHz | -37.3 dB | -36.1 dB | -34.0 dB |
| output noise at 1 MHz | 3.1 nV/√Hz | 4.3 nV/√Hz | 2.5 nV/√Hz |
| quiescent current | 293 µA | 219 µA | 406 µA |
| rail error against 0.76 vdd, running and held | -1.0 and +0.2 mV | -0.3 and +2.6 mV | -1.4 and -0.4 mV |

The worst rejection sits at the bottom of the band, where the filtered
reference still follows the supply. Above it the loop and the output capacitor
hold the rail. The phase margin at fast keeps 4° over its row, so the
regulator has no room for a heavier DCO.

### Logic

From the `logic` bench: the cocotb cases in Icarus and Verilator around the
model with each corner's committed parameter set (`model/params/*.toml`, written
by `make model-params`), and the Icarus reset test, in the clean-clone sign-off
run of commit aaca90d. The controller runs with its shipped defaults, GAINS
included; a case that needs other gear lengths writes them over the bus.

| figure | value | limit |
|---|---|---|
| cases run, both simulators, three corners | 129 | |
| cases failed | 0 | 0 |
| outputs unknown after reset | 0 | 0 |
| cold start of all six factors (Verilator case logs, run of 3f4f545 by hand) | 141 to 161 µs | |

The reset test holds `rst_n` low with the reference running and counts every
output bit that is unknown at any check, through three reference edges in
reset, the release, bus reads and an enable. The lines to the analog core
(band, fine, P, S, `dco_en`, `div_rst` and `rail_bypass`) are checked before
the first edge as well, and must carry their reset values there.

Beside the factor changes, drift, dither, slip and cold-start cases, the bench
takes band hops in tracking with the true offset and with another factor's, a
hop during a gear-0 pull-in, supply steps of ±3 mV in lock, a disable in the
middle of a factor change, a recalibration written while the sequencer is busy,
a cold start with every factor at a band centre, a long one-sided run in
gear 0, the change from 16 to 8 after 0.735 V and 105 °C with its open run, a
10 mV supply droop in lock, a factor change and a recalibration during a
100 mV/ms supply slope, and three stuck loops that must raise LOL (a detector
that holds one decision, a DCO that stops, a fine code pinned in band 0). The
temperature sweep holds still while the loop is out of tracking. Every cold
start also checks `rail_bypass`: high from reset, exactly 511 cycles of the DCO
on the bypassed rail with the counters held and no search, and never high again
once it has dropped.
The cold start of 161 µs (start 1 with the slow parameter set) is over the
150 µs target; its cause has not been traced yet, and the other starts
took 141 to 143 µs.

`tests/test_model_mirror.py` runs two scenarios through the RTL in cocotb and
through the model, without noise, and compares gear, band and I on every
reference edge: drift, a factor change, a band hop in tracking and a supply
step with three step-ups (98,830 edges), and the change from 16 to 8 after the
far drift on the fast whole-table set with its open run (50,648 edges). They
agree on every edge.

### Closed loop (schematic, with a behavioural DCO and divider where marked)

The `loop` bench runs the specification's two-run form at N = 16 (4.0 GHz),
both runs in preset mode with the tracking gains that GAINS resets to. The
settling run is the closed loop from the preset, 22 ps from balance in the third
gear for its reset length of 32 cycles, with the DCO and divider behavioural
(fitted to the bench's own preset runs on the transistor core), fb through the
program counter's output stage, and the detector and the whole logic as built.
The run on transistors is the whole core with the logic, from a phase step in
the third gear into tracking, and gives every transistor figure. Its form and
length are described under "The loop bench" in `doc/verification.md`. The bench prints which run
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
25 that we expected. The step is at least 6 ps and five times the third
gear's limit-cycle amplitude, 7 to 14 ps here, which the third gear closes at
0.7 to 1 ps a cycle. In tracking the preset's fraction in the modulator holds
one sign for 4 to 10 cycles at a time, so three reversals take 10 to 20 cycles,
and the run stops ten edges after the third, which leaves 9 measured cycles.
The power covers the DCO, divider, detector and spine driver with its 100 fF
spine, and not the logic.

The whole closed run on transistors (`make lock CORNER=...`, or `python3
benches/loop.py --form full`) ran at typical, slow and fast by hand on
2026-12-22 on the circuits and logic of commit e6d6bfb. It locked at every
corner, with the static phase error and DJ taken over its last 16 cycles. At
fast the run with trap at 2.5 ps stopped on a time step too small at 245 ns,
where ref and fb meet within a picosecond, and the bench ran the preset search
and the closed run again with trap at 2.2 ps.

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| largest time step (ps) | 2.5 | 2.5 | 2.2 | |
| decision reversals in tracking before the measured cycles | 7 | 10 | 4 | ≥ 3 |
| static phase error at the detector inputs (ps, fb late) | 1.77 | 1.00 | 1.33 | ≤ 10 |
| worst phase error in the measured cycles (ps) | 2.19 | 1.55 | 2.03 | |
| limit-cycle DJ of the spine, peak-to-peak (ps) | 0.77 | 1.16 | 1.07 | ≤ 10 |
| model agreement, share of the phase step (%) | 3.9 | 4.9 | 3.9 | ≤ 20 |
| initial phase error, and step from the detector's balance (ps) | 22.3, 20.9 | 22.7, 22.2 | 23.2, 22.0 | |
| preset error, from the lock code (fine LSB) | 0.092 | 0.002 | 0.023 | |
| core power at 4.0 GHz (mW) | 2.39 | 1.55 | 3.66 | ≤ 30 |
| CPU of the run with its preset search (min) | 18.6 | 18.1 | 35.8 | |

The CPU figures were taken while other jobs shared the machine, and the one
at fast includes the run that stopped.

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

![Lock transient](lock_transient.png)

### Logic implementation (routed layout)

The logic goes through the stock OpenROAD-flow-scripts on the asap7 platform
by `flow/run.py`, with `flow/config.mk` and the constraints in
`flow/constraint.sdc`. Synthesis maps to the slow corner's libraries with RVT
and LVT cells, and the flow repairs timing at the slow and fast corners. Global
placement runs without its routability passes, and global routing leaves M2
mostly to pin access (a layer adjustment of 0.8 where the platform gives 0.25),
which cut the detailed router's first-pass violations from 3,380 to about
2,600. The
routed block is then timed one corner at a time, on that corner's Liberty and
the extracted parasitics, with a derate of 5% either way. The flow's own
`make lvs` fails as installed on this machine, so it is not run, and no LVS of
the logic is claimed.

The reference clock is constrained at 250 MHz. The feedback clock is
constrained at 1 GHz, because the band search counts fb with the DCO in its
fastest bands, up to 7.75 GHz in band 0 at fast, which gives about 970 MHz at
N = 8. The feedback count and the factor switch's handshake cross between the
two clocks, and each crossing is bounded by one feedback period with a written
reason in the constraints.

From the `flow` bench of the clean-clone run of commit aaca90d on 2026-12-23
(routed logic):

| figure | value | limit |
|---|---|---|
| route violations after detailed routing | 0 | 0 |
| worst setup slack at slow (ns) | 0.099 | ≥ 0 |
| worst hold slack at slow (ns) | 0.060 | ≥ 0 |
| worst setup slack at fast (ns) | 0.308 | ≥ 0 |
| worst hold slack at fast (ns) | 0.021 | ≥ 0 |
| cells, less fill and tap cells | 15,256 | |
| flops, of which with an asynchronous clear | 1,372, 101 | |
| tie cells | 102 | |
| standard-cell area (µm²) | 1,882 | |
| core (µm) | 67.6 × 67.6, 40% utilisation | |
| CPU of the flow (min) | 48.4, and 41.3 in the run of 64847aa | |

The worst setup path at slow is the crossing from the factor switch's load
toggle in the feedback domain to `fine`. An earlier logic missed by 77 ps on
RVT cells alone, at the half-cycle path from the falling-edge samples of the
feedback count into the band search, which is why LVT cells are allowed. On
the present logic RVT alone met at +0.081 ns at slow in a run by hand, but
that run took no less CPU, so the mix was kept. Hold at fast is the smallest
margin, about the flow's own 20 ps hold margin.

The flow's CPU stays above the 30 minutes we want in CI. The detailed router
routes every net twice in its first two passes and computes pin access twice,
which at about 15,000 cells costs some 30 CPU minutes whatever the settings,
so only a leaner sequencer can take the flow under 30. Its two multipliers
alone take about 2,900 of the logic's 13,000 cells in a generic synthesis, and
17 of its adders are 40 bits wide. The settings and runs that were tried are
in the design-failure notes.

![Routed loop logic](logic_layout.png)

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

![Margins at slow with nominal and doubled wire loads](margins.png)

The plot was drawn by `benches/datasheet_figures.py --plot` from the
clean-clone run of c1ab1b7. Rows whose figure is a count at its limit (factors
reached and divided, start-up, lock) have no bar.

## Software

The C driver in `driver/` brings the PLL up, changes its factor and runs the
attack/decay frequency policy, through a small bus interface that an SoC fills
with its own register access and the driver bench fills with calls into the
RTL. Every time-out is a count of polls at a known spacing in reference cycles.
`driver/README.md` has the API and the policy's choices.

| result | returned when |
|---|---|
| `PLL_OK` | the loop is locked at the requested factor |
| `PLL_INVALID_FACTOR` | N is not one of 8, 9, 10, 12, 14, 16; nothing is written |
| `PLL_UNREACHABLE` | STATUS reports a calibration error for this factor, so no band reaches it |
| `PLL_CAL_TIMEOUT` | calibration did not finish within the allowed polls |
| `PLL_LOCK_TIMEOUT` | no lock at the factor within the allowed polls |
| `PLL_LOSS_OF_LOCK` | LOL was set during the wait, or before a factor change |
| `PLL_READBACK` | CTRL read back differently from what was written |
| `PLL_NOT_ENABLED` | a factor change was asked for before bring-up |
| `PLL_INVALID_ARGUMENT` | `pll_init` got a missing callback or too short a poll spacing |

The policy keeps a target between 2.0 and 4.0 GHz. A change of queue
occupancy of more than 1.7% of the queue's depth in a tick raises the target by
7%, and otherwise it decays by 0.17% a tick. The driver requests the nearest
factor only when it differs from the current one, and a target exactly midway
between two factors takes the faster one. From 4.0 GHz an idle queue brings
the request for 3.5 GHz on the 38th tick.

From the `driver` bench of the same run (the C driver through ctypes, RTL
around the model):

| figure | value | limit |
|---|---|---|
| factors brought from reset to lock, at all three parameter sets | 6 | 6 |
| unreachable-factor errors reported with band 0 cut to 3.9 GHz, one a set | 3 | ≥ 1 |
| factor requests of the policy on the synthetic occupancy trace | 7 | |
| cases failed | 0 of 7 | 0 |

A factor counts as locked only if the driver reported lock and the plant's
phase error at the detector then stayed within ±10 ps for 128 cycles. In the
bench's logs of a run at commit 3f4f545 (`signoff sim`), the bring-ups took 143
to 148 µs and each factor change locked 204 reference cycles after its request,
except the first change (16 to 8), which took 270 and 336 cycles with the typical
and slow parameter sets.

## Open items

The items below are known and open. `signoff/pending` lists the ones that the
sign-off prints as unmet.

| item | state |
|---|---|
| supply droop onset | The logic bench's 10 mV droop falls over 10 µs and recovers over 100 µs. A droop that falls in 1 µs or less is a supply step past the 3 mV that the loop holds, and in the model it slipped one or two cycles in gear 0, where the windows are not judged (model runs by hand, 2026-12-22). |
| phase-noise basis | The DCO's white FM lands 0.1 to 0.4 dB above the ideal ring's bound, which assumes long-channel noise, while the kit's nmos_rvt gives a channel-noise factor of 0.96 to 1.04 (`nmos_channel_gamma`), so the phase noise may be optimistic by about 1.5 to 3 dB. The jitter figures are estimates and keep a margin of six times. |
| supply | The DCO's regulator is drawn and has its own bench, but the DCO still runs from `vdd`, where the ring pushes about 250 %/V. With 100 µV rms of white supply noise up to 100 MHz the random jitter at slow rises from 0.80 to 2.67 ps (model), so the DCO's supply needs a regulator or a filter that holds its noise to that level or below. |
| logic LVS | The flow's `make lvs` fails as installed, so no LVS of the routed logic was run. |
