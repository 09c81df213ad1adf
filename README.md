# Fabric clock generator

A bang-bang digital PLL on ASAP7 at 0.7 V that multiplies a 250 MHz reference by
N = 8, 9, 10, 12, 14 or 16, giving 2.0 to 4.0 GHz on the network-on-chip clock
spine of a switch ASIC. Software picks the factor at run time. A four-stage
pseudo-differential ring DCO is tuned by a 7-bit switched-capacitor band bank
and an 8-bit switched-load fine bank. A TSPC divide-by-2/3 prescaler with
swallow and program counters feeds a StrongARM bang-bang detector, and logic at
250 MHz calibrates the bands, filters the decisions, drives the fine code
through a first-order delta-sigma modulator and changes the factor. At enable
the logic locks every factor once and stores its codes, so a factor change
leaves only a short pull-in.

The DCO is to get a regulated rail of its own, because on the raw supply the
ring pushes about 250 %/V. The regulator (`dco_supply`) is drawn and judged by
a bench of its own with a stand-in for the DCO's load, and the logic already
holds its reference filter's bypass during bring-up, but the core does not use
it yet. The DCO cell for the rail and its benches were built and measured and
are kept out of the sign-off until they fit its CPU budget (see
`signoff/pending`).

```
 ref 250 MHz ──► bbpd ──early──► logic (250 MHz) ──band[6:0], fine[7:0], en──► dco ──► spine_driver ──► spine (100 fF)
                  ▲                  │  P[3:0], S[1:0], divrst                        │
                  └──── fb ◄── program_counter ◄── swallow_counter ◄── prescaler23 ◄──┘
```

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), has the ports, registers
and factors, the operation, and every figure at every corner with its margin and
its run. [`doc/verification.md`](doc/verification.md) describes the benches and
their cost, and [`driver/README.md`](driver/README.md) the C driver.

| folder | contents |
|---|---|
| `circuits/` | hand-written SPICE, one leaf block a file, and `pll_core.sp`, which wires them |
| `rtl/` | the logic in SystemVerilog, top `pll_ctrl` |
| `driver/` | the C driver: bring-up, factor selection, errors and the frequency policy |
| `model/` | the sampled z-domain model of the loop and its committed parameter sets |
| `measure/` | measurement code for edges, jitter, overlap, relock and the DCO's pushing from the supply |
| `benches/` | the sign-off benches and the scripts behind the plots |
| `flow/` | the logic's OpenROAD flow |
| `doc/` | datasheet, verification, margins, design review and design-failure notes |

## Results

Figures marked schematic come from ASAP7 BSIM-CMG transistors in ngspice 45,
and those marked model from the z-domain model with parameters measured on the
schematic at the same corner. Nothing analog is drawn on ASAP7, so no analog
figure is from an extracted layout. The worst figure over the typical, slow and
fast corners is given, from the whole `signoff run` of `.ci/run` on a clean
clone of commit aaca90d on 2026-12-23 (SIGNOFF PASS, 186.6 core-minutes of its
budget of 200). A second run of the same code, at commit 64847aa, gave every
figure the same in 164.1 core-minutes. The table was written by
`benches/datasheet_figures.py --summary` from the first of the two. The logic,
driver and flow benches have no corner, and the four planted faults were
caught.

| row | worst figure | limit | source |
|---|---|---|---|
| factors_reachable | 6 | ≥ 6 | schematic |
| band_overlap | 32.1 % at slow | ≥ 20 % | schematic |
| fine_step | 0.03901 % at fast | ≤ 0.05 % | schematic |
| dco_startup | 1 | ≥ 1 | schematic |
| divider_ratios | 6 | ≥ 6 | schematic |
| detector_offset | 2.512 ps at slow | ≤ 6 ps | schematic, mismatch seeds |
| relock | 1232 ns at typical | ≤ 2000 ns | model |
| random_jitter | 0.8059 ps | ≤ 5 ps | model |
| tracking_bandwidth | 18.79 MHz at fast | ≤ 25 MHz | model |
| lock_typical | 1 | ≥ 1 | schematic |
| lock_corners | 1 | ≥ 1 | schematic |
| static_phase_error | 1.924 ps at typical | ≤ 10 ps | schematic |
| limit_cycle_jitter | 0.88 ps at slow | ≤ 10 ps | schematic |
| power | 2.395 mW | ≤ 30 mW | schematic |
| model_agreement | 14.55 % at fast | ≤ 20 % | schematic |
| logic_bench | 0 | ≤ 0 | RTL around the model |
| logic_reset | 0 | ≤ 0 | RTL around the model |
| driver_lock | 6 | ≥ 6 | C driver, RTL around the model |
| driver_saturation | 3 | ≥ 1 | C driver, RTL around the model |
| driver_bench | 0 | ≤ 0 | C driver, RTL around the model |
| flow_violations | 0 | ≤ 0 | routed logic |
| setup_slack_slow | 0.0992 ns | ≥ 0 ns | routed logic |
| hold_slack_slow | 0.0596 ns | ≥ 0 ns | routed logic |
| setup_slack_fast | 0.3076 ns | ≥ 0 ns | routed logic |
| hold_slack_fast | 0.0208 ns | ≥ 0 ns | routed logic |
| tracking_reversals | 3 | ≥ 3 | schematic |
| fb_half_share | 44.68 % at typical | ≥ 40 % | schematic |
| fb_share_model | 0.341 % at slow | ≤ 1 % | schematic |
| detector_flip_point | 1.497 ps at typical | ≥ -5 and ≤ 5 ps | schematic, mismatch seeds |
| relock_same_conditions | 332 ns at slow | ≤ 500 ns | model |
| relock_after_drift | 1232 ns at typical | ≤ 1500 ns | model |
| relock_failing_lanes | 0 | ≤ 0 | model |
| relock_landing | 0.7523 at typical | ≤ 1 | model |
| supply_step | 3 mV | ≥ 3 mV | model |
| supply_slope | 100 mV/ms at slow | ≥ 100 mV/ms | model |

The whole closed run on transistors, the sign-off's two runs in one, locked at
every corner (`make lock`, schematic, by hand on 2026-12-22 at commit e6d6bfb).

| whole closed run | typical | slow | fast | limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| static phase error (ps) | 1.77 | 1.00 | 1.33 | ≤ 10 |
| limit-cycle DJ, peak-to-peak (ps) | 0.77 | 1.16 | 1.07 | ≤ 10 |
| core power at 4.0 GHz (mW) | 2.39 | 1.55 | 3.66 | ≤ 30 |

At fast the run stalls on a time step too small at 2.5 ps and runs whole again
with a 2.2 ps step, as the datasheet describes.

Relock is figured with the corner's own noise over three seeds, on bands
measured at every drift case, and no lane fails. On the whole band table
(`make model-relock`, model, 2026-12-24) the worst relock was 1.16, 1.08 and
1.13 µs at typical, slow and fast. The datasheet's open items give the known
limits. What is not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Running it

On a machine with ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, `signoff` and ASAP7 under
`$PDK_ROOT`, two commands matter:

```
make check                          # the tests, the RTL and driver builds, then signoff run
signoff run signoff/bbpll.toml      # the sign-off alone, from the project's root
```

`.ci/run` installs the packages it needs and runs `make check` on a clean
build. The project needs `signoff`, the sign-off command installed on the
design machines. It runs the benches at the typical, slow and fast corners, and
at slow with doubled wire loads for the stretch rows, and holds each figure to
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list. CI also prints the CPU time of the whole `signoff run` in core-minutes,
which must stay within 200 so that CI ends inside its 120 minutes on a 2-core
machine. The make targets for longer sweeps are listed in
`doc/verification.md`.
