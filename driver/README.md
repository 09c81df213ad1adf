# PLL driver

The driver brings the clock generator up from reset, changes its factor and
runs the attack/decay frequency policy on the SoC's CPU. It reaches the
registers only through a `struct pll_bus`, which holds `read32`, `write32`, a
`wait_cycles` function that waits a number of 250 MHz reference cycles, and a
context pointer. The SoC fills it with its own register access and timer, and
the driver bench fills it with callbacks into the cocotb testbench, so the same
code runs in both places. Every time-out is a count of polls spaced a known
number of reference cycles apart, never a time read from a clock.

Build it with `make driver`, which gives `build/driver/libpll_driver.a` for the
SoC and `build/driver/libpll_driver.so` for the bench (gcc, `-std=c11 -Wall
-Wextra -Werror -O2`). `make driver-test` builds and runs the known-answer
tests.

## Bring-up and factor changes

`pll_bring_up` writes CTRL with enable and the factor's index, reads CTRL back,
and polls STATUS until calibration is done. The sequencer calibrates all six
factors and then closes the loop at the factor in CTRL, so no second write is
needed. The driver then polls until STATUS shows lock with that factor active.
A new enable clears LOL and starts a new calibration, so bring-up first writes
a disable and can be called again on a running loop.

`pll_select_factor` writes the new index into CTRL and waits for lock in the
same way. Note that the first STATUS read after the write can still show lock
at the old factor, because the sequencer sees the write one cycle later. Lock
therefore counts only with the new factor in STATUS's active factor field.

The defaults from `pll_default_limits` poll every 64 reference cycles and allow
1024 polls for calibration (262 µs, where the driver bench's bring-ups took 143
to 148 µs with the three corners' parameter sets in a run at commit 3f4f545) and 256 polls for lock (65 µs).

| function | does |
|---|---|
| `pll_init(pll, bus, limits)` | takes the bus and the limits (NULL for the defaults) |
| `pll_default_limits(limits)` | fills in the default poll spacing and counts |
| `pll_bring_up(pll, n)` | enables, calibrates and locks at N |
| `pll_select_factor(pll, n)` | moves a running loop to N and waits for lock |
| `pll_check(pll)` | reads STATUS and reports a loss of lock |
| `pll_clear_lol(pll)` | clears the sticky LOL bit |
| `pll_disable(pll)` | writes a disable |
| `pll_result_name(result)` | names a result code |
| `pll_factor_index(n)`, `pll_factor_of_index(index)`, `pll_factor_khz(n)` | factor table (N = 8, 9, 10, 12, 14, 16 at indices 0 to 5) |
| `pll_policy_init(policy, n)` | starts the policy at the frequency of N |
| `pll_policy_step(policy, occupancy)` | applies one tick of the rule and returns the N to request, or 0 |
| `pll_nearest_factor(target_khz)` | nearest factor to a target |
| `pll_tick(pll, policy, occupancy, &requested)` | one policy tick, with the request applied through the bus |

## Result codes

| code | value | returned when |
|---|---|---|
| `PLL_OK` | 0 | the loop is locked at the requested factor |
| `PLL_INVALID_FACTOR` | 1 | N is not one of 8, 9, 10, 12, 14, 16, and nothing is written |
| `PLL_UNREACHABLE` | 2 | STATUS reports a calibration error for this factor (bits [9:4]), so no band reaches it |
| `PLL_CAL_TIMEOUT` | 3 | calibration was not done within the allowed polls |
| `PLL_LOCK_TIMEOUT` | 4 | no lock at the factor within the allowed polls |
| `PLL_LOSS_OF_LOCK` | 5 | STATUS LOL was set during the wait, or before a factor change |
| `PLL_READBACK` | 6 | CTRL read back differently from what was written |
| `PLL_NOT_ENABLED` | 7 | a factor change was asked for before bring-up |
| `PLL_INVALID_ARGUMENT` | 8 | `pll_init` got a missing callback or a poll spacing under 4 cycles |

The per-factor bits are what count, because bit 3 of STATUS is set when any
factor failed. With the bands cut below 4.0 GHz, for example, bring-up at N = 16
returns `PLL_UNREACHABLE`, while a bring-up or a change to N = 14 still locks.
After a failed bring-up the sequencer parks with the DCO off until CTRL names a
factor that calibrated. LOL is sticky, so `pll_select_factor` refuses a change
while it is set and the caller decides what to do before `pll_clear_lol`.

## Attack/decay policy

The policy keeps a continuous target frequency between 2.0 and 4.0 GHz. On each
tick it compares the queue's occupancy with the previous tick's. A change of
more than 1.7% of the queue's depth, up or down, raises the target by 7%.
Otherwise the target decays by 0.17%. The target is then clamped, and the
driver requests the nearest factor (2.0, 2.25, 2.5, 3.0, 3.5 or 4.0 GHz) only
when it differs from the current one.

The specification leaves two points open, and we chose as follows:

- Occupancy is passed as a share of the queue's depth in hundredths of a
  percent (0 to 10000), and its change is counted in percentage points of the
  depth. A move of exactly 1.70 points decays. A value above 10000 counts as a
  full queue.
- A target exactly midway between two factors takes the faster one (2.125 GHz
  gives N = 9), because a queue that is filling should not wait a tick.

The arithmetic is integer, so the policy needs no floating point on the SoC.
The target is held in kHz, and each step rounds down (`target * 107 / 100` and
`target * 9983 / 10000`). The first tick after `pll_policy_init` has no previous
occupancy and decays. From 4.0 GHz an idle queue reaches 3.75 GHz on the 38th
tick and the driver then asks for N = 14, while one tick of a burst takes
2.0 GHz to 2.14 GHz and so to N = 9.

`pll_policy_step` touches no register, so it can be tested alone.
`pll_tick` runs it and, when it returns a factor, calls `pll_select_factor`.
A tick without a request makes no bus access. If the change fails, the
policy keeps its old factor and the next tick asks again.

## Verification

The known-answer tests (`tests/driver/test_pll_driver.c`, `make driver-test`)
run the policy on exact targets, both sides of every midpoint and both clamps,
and run bring-up and every error path against a register file scripted in
reference cycles (`tests/driver/fake_pll.c`). They print `N passed, N failed`.

The driver bench (`python3 benches/driver.py`) loads the shared library into a
cocotb testbench in Verilator. Its callbacks drive the bus of the loop logic,
which runs in closed loop around the model's DCO and detector with each corner's
committed parameter set. A factor counts as locked only if the driver reported
lock and the plant's phase error at the detector then stayed within ±10 ps for
128 cycles, at all three parameter sets. The bench also brings the loop up with
band 0 cut to 3.9 GHz, and runs the synthetic trace in
`tests/cases/driver_occupancy_trace.csv` through `pll_tick` in closed loop
against the rule written again in Python (`tests/driver/policy.py`).
