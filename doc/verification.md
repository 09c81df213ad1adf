# Verification

Each figure of the datasheet comes from one bench, run by `signoff run` at the
typical, slow and fast corners and at slow with doubled wire loads, or once for
the logic, the driver and the flow. No bench reads another's results. The block
benches and the loop bench run ngspice on one thread in their own run folder,
and every transient starts from a supply ramp with `uic`, because the operating
point of the ring and the TSPC nodes fails at some corners.

| bench | runs | figures |
|---|---|---|
| `dco` | f at fine codes 0, 128 and 255 in all 128 bands, every bit carry, the drift ends and a start-up from a ramped supply | reach, band overlap, fine step, start-up |
| `divider` | the DCO at its fastest setting into the divider at each factor, and five factor changes while the counters run | factors divided, fb's high and low times, fb periods across the changes |
| `detector` | 30 fixed mismatch seeds, the offset bisected at the pins | offset at 3 sigma |
| `dco_supply` | the DCO's regulator with a stand-in load: op, loop gain, rejection, output noise, bring-up in the sequencer's order and a supply step across the whole range | phase margin, rail settling, pass device's headroom |
| `model` | a slice of the band table, drift, the DCO's ISF and `.noise`, the detector, then the z-domain model | relock, random jitter, tracking bandwidth, supply step |
| `loop` | the preset search, the settling run and the run on transistors with the whole logic in d_cosim, and the model from the same start | lock, static phase error, DJ, power, model agreement |
| `logic` | cocotb cases in Icarus and Verilator around the model with each corner's committed parameter set, and the Icarus reset test | failures, unknown outputs after reset |
| `driver` | the C driver through ctypes in a cocotb bench around the model | factors locked, saturation errors reported, failures |
| `flow` | the logic through OpenROAD-flow-scripts to a routed layout, timed at slow and fast | route violations, setup and hold slack |

## The model bench

The model bench takes its block measurements from one module a block under
`benches/`. `dco_bands.py` measures the band table, the drift ratios and the
bands of the relock lanes at each drift case, `dco_noise.py` the DCO's impulse
sensitivity, its devices' `.noise` and the kit's channel-noise factor, and
`detector_timing.py` the detector's flip point and timing noise. They share the
corner's header, netlist and two ngspice workers from `block_runs.py`.
`benches/model.py` calls them in turn, fits the parameter set and prints the
model's figures. The split into modules left every printed figure unchanged at
typical, slow, fast and slow with doubled wires (runs of `signoff sim` before
and after, 2026-12-23).

## The divider bench

Each factor is divided from a release of `divrst`, with P and S set while the
counters are held. A further run changes the factor while the counters run, as
the factor switch does: two XSPICE state machines clocked by fb hold the codes,
and their outputs reach the code lines through a 20 ps ramp and an inverter
pair, 60 ps after a rising fb edge for one change and 300 ps for the next. From
N = 8 it presents 16, 8, 9, 14 and 10, and the bench counts the ring periods of
every fb period against `moduli()` of the model's divider, which gives the old
modulus for the period in which a factor is presented and the new one after.
The bench also checks that each code line moved in the period meant for it. At
fast this run stalled on a time step too small, at fb's falling edges, in most
trap runs by hand at 0.77 to 1 times the bench's step and in none of three gear
runs, so after a stall it runs again with gear first. The change run took the
divider bench from 1.5 to 2.8 CPU minutes at typical, and to 1.9 and 5.8 at
slow and fast, where seven runs were repeated (runs by hand on 2026-12-24).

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

## Planted faults

Five slips that a designer could make are kept as patches in `tests/faults/`.
In the clean-clone run of e44d12a all five were caught.
signoff applies each to a copy of the project and reruns the check named in its
`[[fault]]` entry, which must then fail. In the clean-clone runs of commits
c1ab1b7 and aaca90d every one was caught. The figures below are from the run
of c1ab1b7, but for the constraint slip, which is from aaca90d.

| fault | slip | caught by | figure under the fault |
|---|---|---|---|
| `weak_fb_delay_pair` | the detector's fb delay pair drawn with 1 fin where 8 were meant, so the detector's offset moves to −12 to −27 ps | `detector_flip_point` (schematic) at every corner | −17.2 ps at typical, against ±5 ps |
| `swallow_bit0_reads_s1` | the swallow counter's bit 0 loading from s1, so N = 9 divides by 8 | `divider_ratios` (schematic) at every corner | 5 factors divided, against 6 |
| `feedback_count_rising_edge` | the feedback count sampled on the rising reference edge, where a locked feedback edge sits, so windows miscount | `driver_lock` (RTL around the model) | 0 factors locked, against 6 |
| `regulator_inputs_swapped` | the regulator's error amplifier with its inputs swapped, so its loop is positive feedback | `rail_phase_margin` (schematic) at every corner | 0° at every corner, the loop's DC gain at −44 to −49 dB, against at least 45° (clean-clone run of e44d12a) |
| `fb_period_dropped_zero` | the feedback clock constrained at 100 ps where 1000 ps was meant | the flow's short test, `flow/run.py --early` | setup slack −0.494 ns at slow and −0.270 ns at fast on the placed block |

The regulator's slip is caught by its own bench, which costs about 5 CPU
seconds a corner, rather than by a row on the running DCO. Under the slip the
rail also never settles within the 3 µs of the bring-up run.

The detector slip used to be caught by the relock row, which reruns the model
bench at three corners. With the bands measured at the drift cases that bench
costs 6.5 to 10.5 CPU minutes a corner, so the slip is now caught where it is
made, by the detector bench's flip point at its pins, which the pair exists to
hold near zero. Under the slip the relock row still misses (2500 ns, no lane
within 10 ps, in the clean-clone run of commit c1ab1b7), and the detector's
own mismatch row misses at typical too (3 sigma 6.76 ps against 6, `signoff
sim` of the detector bench on a patched copy, run by hand).

The constraint slip is caught by the flow's short test, which places the block
and times it at both corners with ideal clocks, because a second routed run
would cost 46 to 55 CPU minutes. On the clean copy that test gives +0.070 ns at
slow and +0.311 ns at fast (clean-clone run of aaca90d). With the slip the
routed block of an earlier logic also missed, by −0.469 ns at slow and
−0.307 ns at fast (`signoff sim` of the flow bench on a patched copy of
c1ab1b7, run by hand).

## CPU

CI prints the CPU of the whole `signoff run` in core-minutes against a budget of
200, so that CI ends inside its 120 minutes on a 2-core machine. The clean-clone
run of commit 64847aa on 2026-12-23 took 164.1 core-minutes in 35.3 minutes on
8 cores. By bench and corner, in CPU minutes (each bench's `cpu_s`):

| bench | typical | slow | fast | slow, wire 2 | all |
|---|---|---|---|---|---|
| dco | 2.4 | 2.4 | 2.5 | 2.1 | 9.4 |
| detector | 0.9 | 0.9 | 0.8 | 0.7 | 3.3 |
| divider | 1.6 | 1.1 | 2.2 | 0.8 | 5.7 |
| loop | 12.7 | 12.2 | 15.8 | 12.5 | 53.2 |
| model | 10.9 | 6.5 | 8.2 | 5.7 | 31.3 |
| logic, no corner | | | | | 3.2 |
| driver, no corner | | | | | 0.8 |
| flow, no corner | | | | | 41.3 |
| all benches | | | | | 148.1 |

The remaining 16 core-minutes are the four planted faults (425 s of the run)
and signoff's own work. A fault reruns its row's bench at every corner of the
row on a patched copy: the detector slip reruns the detector bench at three
corners (about 3 CPU minutes), the swallow-counter slip the divider bench at
four (about 5), the logic slip the driver bench (about 1.5), and the constraint
slip runs the flow's short test on a clean copy and on the patched one (about 6
each).

The run of aaca90d just before, on the same code and with every figure the
same, took 186.6 core-minutes in 41.0 minutes, with the flow at 48.4, the loop
bench at 61.1 and the model bench at 34.3 CPU minutes. The same code thus moves
the total by about 12% between runs, as the runs of 4e3c966 and 11fd648 did
(187.7 and 196.0). Against those runs the flow went from 51.5 to 55.9 CPU
minutes down to 41.3 to 48.4, with the synchronous reset, the router settings
of the design-failure notes and one adder for drift times N. The budget has
about 13 to 47 core-minutes left over the four clean-clone runs of this logic
(below), which is short of the 30 that the DCO's regulated rail and the port
clock are expected to need when a run comes out high. A run by hand with 12% fewer cells took as long (see the design-failure
notes), so the flow's CPU stays near 40 and the room has to come from the new
benches being short. The clean-clone runs of b1837c3 and 792bdba took 156.1
and 153.4 core-minutes, with the flow at 40.1 and 38.9, and every figure as in
the run of 64847aa. The same
benches took 81.2 core-minutes in the clean-clone run of commit 0eb922d, where
the loop bench took 49.3.

The clean-clone run of e44d12a, with the regulator's bench and its fault
added, signed off (SIGNOFF PASS, 38 of 38 rows, 5 of 5 faults) but took 324.0
core-minutes in 68.5 minutes, over the budget, and is listed in the pending
rows. The benches whose code was unchanged since the run of 792bdba took 1.7
to 2.1 times their CPU there (dco 4.1 to 4.4 CPU minutes a corner, loop 24.3
to 31.8, model 12.0 to 20.3, flow 85.4), so that machine gave about half the
work a CPU second, and the table above stays as the run of 64847aa measured
it. The regulator's bench took 5.3 to 6.8 CPU seconds a corner in that run.

The flow and the loop bench are the costliest. The flow spends 28 to 42 of its
CPU minutes in detailed routing (see `doc/failures.md`). The loop bench's
preset search takes about 3 CPU minutes a corner, its settling run about 1.5,
and its run on transistors about 7 (the core costs about 3 CPU seconds a
simulated ns). The run on transistors grew from 10 to 37 to 44 cycles, and to
pay for it the settling run runs 88 cycles instead of 96 (the gear length out
of reset is 32, not 40), and the closed runs take their register writes on a
1.2 ns reference instead of 4 ns. The preset search was left whole, because
the run on transistors needs its preset within a tenth of a fine LSB and the
ring's period settles for 30 ns after a start. The model bench's band slices
were left as they are, because thinner slices would interpolate bands that a
relock crosses.

## Make targets

Longer sweeps run outside CI, and their results are recorded in the datasheet,
in `doc/margins.md` and in `model/README.md`.

| target | what it does |
|---|---|
| `make lock` | the whole closed run on transistors at typical (or `CORNER=slow` or `CORNER=fast`), about 16 CPU minutes at typical and 36 at fast, where it stalls at 2.5 ps and runs again at 2.2 ps, and `doc/lock_transient.png`, failing with the bench's own message unless the loop locked |
| `make loop-offset8` | the same with the preset moved by 8 fine LSB |
| `make dco-plots` | the dco bench at three corners and `doc/dco_tuning_*.png` |
| `make crossings` | each block's shortest bench (DCO start-up and end bands, divider, detector offset without mismatch, spine driver) at the four crossings of the supply, temperature and passive ranges, about 6 CPU minutes, into `build/crossings/results.txt` |
| `make model-params` | all 128 bands and the noise at three corners into `model/params/*.toml`, about 35 CPU minutes a corner |
| `make model-gains` | random jitter and tracking bandwidth against the tracking beta, from the committed sets |
| `make model-gear0` | relock of every lane over a grid of gear 0's beta and alpha, from the committed sets, failing when no point has a plateau |
| `make model-step-up` | supply step, random jitter and relock against the step-up's run length (`MODEL_ARGS="--runs 12 16 24"`) |
| `make model-supply-seeds` | the supply steps over ten noise seeds at every corner |
| `make phase-noise` | `doc/phase_noise.png` from the slow set |
| `make flow` | the logic through the OpenROAD flow by hand into `build/flow`, about 27 minutes and 46 to 49 CPU minutes on two cores, with 5 GB in detailed routing |
| `make logic-layout` | `doc/logic_layout.png` from the flow's final GDS |
| `make driver driver-test` | the driver's libraries and its known-answer tests |
| `make rtl-test rtl-synth cosim-smoke` | unit testbenches in Icarus and Verilator, Yosys synthesis, the d_cosim library and its smoke deck |

Every bench also runs by hand at one corner, for example `python3
benches/dco.py --corner slow`, and the block decks in `benches/blocks/` run with
`python3 benches/spicerun.py DECK --corner C`.

