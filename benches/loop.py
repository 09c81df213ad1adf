#!/usr/bin/env python3
"""Closed loop at 4.0 GHz on transistors, with the whole loop logic in d_cosim."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402
import rail  # noqa: E402
import spicerun  # noqa: E402
from model.loop import preset_run  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.loop import lock_report, mean_power_mw, model_agreement_pct, phase_errors  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
T_REF = 4e-9
N_RATIO = 16
P_CODE, S_CODE = 8, 0
FACTOR_INDEX = 5                # N = 16 in CTRL.factor
BAND_BITS = 7
INITIAL_ERROR = 22e-12          # feedback late at the first decision on a real edge
LOGIC_DELAY = 8e-12             # reference bridge, d_cosim and dac bridge, less the source edge
WINDOW = 16
MIN_REVERSALS = 3

# gears and gains as written to GAINS
START_GEAR = 2                  # beta = 1 LSB, alpha = 1/256 LSB
START_GEAR_CYCLES = 32          # GAINS' reset value
TRACKING_BETA = 64              # 2^-8 LSB units, 1/4 LSB
TRACKING_ALPHA = 16             # 2^-16 LSB units, 1/4096 LSB
CLOSED_CYCLES = 72              # from the first decision on a real feedback edge

# The whole closed run on transistors takes about 35 CPU minutes a corner, so
# signoff runs the two-run form. The settling run is the closed run with a
# behavioural DCO and divider fitted to the preset runs, and shows the settling
# and lock from the preset. The run on transistors starts from a phase step in
# the third gear, reaches tracking after its timed gear length, and gives the
# transistor figures from its cycles after the third reversal in tracking.
# The third gear can leave the phase a few ps from the detector's balance, which
# tracking closes at 0.2 ps a cycle, so the settling run gives tracking 40
# cycles before the measured 16.
SETTLING_CYCLES = START_GEAR_CYCLES + 40 + WINDOW
BEHAVIOURAL = ROOT / "benches" / "models" / "dco_divider.sp"
# reference at 0.55 vdd 1 ps after its edge, adc 1 ps, d_cosim 5 ps, half the
# dac's 20 ps edge
BEHAVIOURAL_ENABLE = 17e-12

# run on transistors
PULL_GEAR = 2
STEP_MIN = 6e-12
STEP_LIMIT_CYCLES = 5           # phase step, in limit-cycle amplitudes (half peak-to-peak) of the pull gear
MEASURED_MIN = 8                # cycles after the third reversal, about one tracking limit cycle
RUN_MARGIN = 2                  # cycles beyond the measured ones
RUN_CAP = 12                    # cycles past the model's plan before the run gives up

# Reference edges e_k: CODES, GAINS and CTRL are taken on e1, e2 and e3, and the
# logic starts the DCO and releases the divider on e5. Up to e4 the reference
# runs at SETUP_PERIOD, because the core steps at LOOP_STEP whether the DCO runs
# or not, and e4 to e5 is a whole period, so that the codes arrive one period
# before the release as in the release run. The DCO's start and the
# divider's delay put the feedback edges about 1 ns behind the reference, so the
# periods ending at e6 and e7 are stretched by half of that each, and e7 is the
# first edge that sees a feedback edge.
T_RAMP = 0.2e-9
T_FIRST_REF = 0.2e-9
SETUP_PERIOD = 1.2e-9
T_RESET = 0.6e-9
RELEASE_EDGE = 5
STRETCHED = 2
FIRST_DECISION_EDGE = RELEASE_EDGE + STRETCHED
# The release run idles at the reset codes and takes its codes one period before
# the release, as the logic does. Released 0.4 ns after the supply ramp, or with
# its codes in place from the start, the ring started 20 to 34 ps earlier than
# in the closed run, because the band switches that turn off leave their plates
# pumped below ground. It releases on e5 exactly, because the regulator's rail
# creeps up while the ring is held and the ring's start pulls it back, so the
# start's phase depends on how long the ring was held.
T_LEAD = 0.6e-9                 # ring start before the first open-loop setting
T_RELEASE = T_FIRST_REF + (RELEASE_EDGE - 1) * SETUP_PERIOD + T_REF
RESET_CODES = (64, 128)         # band and fine of the logic out of reset
T_RELEASE_DWELL = 9.5e-9        # two feedback periods after the release
# The rail recovers from the supply ramp and the ring's start within about 20 ns
# at slow, where its period then still moves by 0.02 ps, and 1 mV on the rail is
# about 9 fine LSB. So the fine curve is timed after RAIL_LEAD, and after a
# release the exact codes wait T_SETTLE (the period settles from 1.2 ps short
# over about 30 ns at slow; core at band 4, schematic, by hand on d7f559b).
RAIL_LEAD = 20e-9
T_SETTLE = 30e-9

# 100 steps a DCO cycle at 4.0 GHz, half the usual count for jitter, because
# the whole core costs about 3 CPU seconds a simulated ns even so. At 4 ps
# steps a closed run stopped on a time step too small. The preset runs must
# use the loop's own step, because trap integration shifts a ring's frequency
# with the step by more than a fine LSB.
LOOP_STEP = os.environ.get("LOOP_STEP", "2.5p")
TRAP = "method=trap xmu=0.45"
# A settling run in lock can stall on a time step too small where ref and fb
# meet within a picosecond and the sampler resolves slowly. At fast it stalled
# with trap at 248 ns, and with the program counter's output stage in front of
# the detector with gear at 145 ns, and each went through with the other method
# or a 2.2 ps step. Its DCO is behavioural, so its step and method don't move a
# ring's frequency, and a stalled settling run is run again with the next of these.
SETTLING_INTEGRATIONS = ((TRAP, LOOP_STEP), ("method=gear", LOOP_STEP), ("method=gear", "2.2p"))
# The whole closed run meets the same stall (at fast with trap at 245 ns). Its
# ring is on transistors, and gear moved the ring 15 fine LSB from the preset
# timed with trap, which the run could not pull in (688 ps static error at
# fast). So a stalled whole run is repeated with trap at the next step, preset
# search included.
FULL_STEPS = ("2.5p", "2.2p", "2.0p")


def gains_word(start_cycles=START_GEAR_CYCLES, beta=TRACKING_BETA, alpha=TRACKING_ALPHA):
    return (start_cycles << 24) | (alpha << 11) | beta


def ctrl_word(start_gear=START_GEAR):
    return 1 | (FACTOR_INDEX << 1) | (1 << 5) | (start_gear << 6)


def codes_word(band, preset_code):
    integral = int(round(preset_code * 65536))
    integral = max(0, min(integral, (1 << 24) - 1))
    return band | (integral << 7)


# deck pieces

def deck_head(title, header, netlist, integration=TRAP):
    # Supply ramp and no initial conditions, as at power-up. The 1 Tohm shunt
    # gives the floating band-capacitor plates and dynamic nodes a DC path, and
    # trap is damped a little (xmu), after closed runs at slow and at fast
    # stopped on a time step too small.
    return [title, f".include {header}", f".include {netlist}",
            f".include {ROOT / 'circuits' / 'pll_core.sp'}",
            f".options {integration} rshunt=1e12", f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})"]


def level_sources(name, bits, value):
    lines = []
    for bit in range(bits):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"V{name}{bit} {name}{bit}_src 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} {{1k*rscale}}")
    return lines


def core_lines(supply):
    """The transistor core, its DCO regulator started from the settled (rail, nodes)."""
    rail_voltage, nodes = supply
    bands = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    return [f"Xcore vdd 0 ref en divrst bypass {bands} "
            "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
            "p3 p2 p1 p0 s1 s0 spine fb early pll_core",
            f".ic v(xcore.rail)={rail_voltage:.6g}", *rail.ic_lines(nodes, "core.xsupply")]


def settled_supply(run_dir, header, netlist, corner):
    """The regulator's settled rail and nodes at the DCO's mean current at 4.0 GHz.

    The logic holds the reference filter's bypass from reset until the release,
    so the filtered reference starts at the divider's level. Left at its settled
    value, about 1 mV lower through the filter's leakage, it would move by an
    amount that depends on how long each run holds the bypass, and 1 mV on the
    rail is about 9 fine LSB.
    """
    voltage, nodes = rail.settled(header, netlist, rail.ring_current(corner),
                                  Path(run_dir) / "rail")
    nodes["ref"] = nodes["ref_raw"]
    return voltage, nodes


TO_ANALOG = (".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
             "t_rise=20p t_fall=20p input_load=1e-15")
COSIM_DELAY = 5e-12

# the rail and the filtered reference, to check runs against each other by hand
RAIL_SAVES = ["v(xcore.rail)", "v(xcore.xsupply.ref)", "v(bypass)"]
TRANSISTOR_SAVES = ["v(spine)", "v(xcore.outp)", "i(vdd)"] + RAIL_SAVES


def behavioural_core(fit):
    """The settling run's core: behavioural DCO and divider, fb stages and detector on transistors."""
    params = " ".join(f"{key}={value:.9g}" for key, value in fit.items())
    return [f".include {BEHAVIOURAL}",
            "Xosc en divrst fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 fb_src cycles "
            f"dco_divider vdd={{vdd}} n={N_RATIO} {params}",
            *detector.feedback_stages(),
            "Xbbpd vdd 0 ref fb early bbpd"]


def reference_edges(count, step=0.0):
    """Rising edges e_k, with the STRETCHED periods after the release sharing step."""
    index = np.arange(count)
    setup = RELEASE_EDGE - 1
    edges = T_FIRST_REF + np.where(index <= setup, index * SETUP_PERIOD,
                                   setup * SETUP_PERIOD + (index - setup) * T_REF)
    for k in range(STRETCHED):
        edges[RELEASE_EDGE + 1 + k:] += step / STRETCHED
    return edges


def reference_source(edges, edge=20e-12):
    """Real 20 ps edges through 200 ohm, high for half of each period."""
    points = [(0.0, 0)]
    periods = np.append(np.diff(edges), T_REF)
    for rise, period in zip(edges, periods):
        for t, level in ((rise - edge / 2, 0), (rise + edge / 2, 1),
                         (rise + period / 2 - edge / 2, 1), (rise + period / 2 + edge / 2, 0)):
            points.append((t, level))
    pwl = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points)
    return [f"Vref ref_src 0 pwl({pwl})", "Rref ref_src ref {200*rscale}"]


# open-loop staircase runs

def staircase(run_dir, header, netlist, core, name, settings, dwells, vdd, min_edges=3,
              release=False, lead=T_LEAD):
    """DCO period at each (band, fine) setting of one transient, on the core.

    Each setting is held for its dwell and timed over its last two thirds, the
    first from lead on, with the ring running from the supply ramp. With
    release, the core idles first at the logic's reset codes, takes the first
    setting one reference period before the release, and then the DCO's enable
    and the divider's reset switch together, as the logic does it. The
    feedback edges after the release are returned too.
    """
    if release:
        lead = T_RELEASE
    starts = lead + np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    stop = lead + float(np.sum(dwells))
    t_on = lead if release else T_RAMP + 100e-12
    values = list(settings)
    changes = list(starts)
    if release:
        values = [RESET_CODES] + values
        changes = [0.0, lead - T_REF] + changes[1:]
    lines = deck_head(f"Open-loop DCO periods ({name})", header, netlist)
    lines += [f"Ven en_src 0 pwl(0 0 {t_on:.6g} 0 {t_on + 20e-12:.6g} {{vdd}})",
              "Ren en_src en {1k*rscale}",
              f"Vdivrst divrst_src 0 pwl(0 {{vdd}} {t_on:.6g} {{vdd}} {t_on + 20e-12:.6g} 0)",
              "Rdivrst divrst_src divrst {1k*rscale}",
              "Vref ref_src 0 0", "Rref ref_src ref {200*rscale}"]

    # The supply ramp couples into the filtered reference through the bypass
    # switches, so the bypass must rise as the logic's does in the closed run,
    # from 0 V once d_cosim's delay has passed and through its bridge's 20 ps
    # edge. A bypass high from t = 0 left the reference 38 uV lower (loop bench
    # at typical, schematic), which the closed run saw as a preset 0.6 LSB off.
    # A d_source can't stand in for d_cosim here, since it drops an event this
    # early in the run.
    rise = COSIM_DELAY + 20e-12
    lines += [f"Vbypass bypass_src 0 pwl(0 0 {COSIM_DELAY:.6g} 0 {rise:.6g} {{vdd}} "
              f"{t_on:.6g} {{vdd}} {t_on + 20e-12:.6g} 0)",
              "Rbypass bypass_src bypass {1k*rscale}"]
    lines += level_sources("p", 4, P_CODE) + level_sources("s", 2, S_CODE)
    lines += spicerun.code_bus("band", BAND_BITS, [band for band, _ in values], changes)
    lines += spicerun.code_bus("fine", 8, [fine for _, fine in values], changes)
    lines += core
    saved = " ".join(["v(xcore.outp)", "v(en)", "v(fb)"] + RAIL_SAVES)
    lines += [f".save {saved}",
              f".tran 0.5p {stop:.6g} 0 {LOOP_STEP} uic",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw {saved}", "echo SIM_END", ".endc", ".end"]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    spicerun.run(deck, run_dir)

    _, data = read_raw(Path(run_dir) / f"{name}.raw")
    require(data, ["time", "v(xcore.outp)", "v(en)", "v(fb)"])
    edges = crossings(data["time"], data["v(xcore.outp)"], vdd / 2, "rise")
    periods = []
    for setting, start, dwell in zip(settings, starts, dwells):
        inside = edges[(edges >= start + dwell / 3) & (edges < start + dwell - 10e-12)]
        if inside.size < min_edges:
            raise MeasurementError(f"{name}: setting {setting} gave {inside.size} edges "
                                   f"in {dwell * 2e9 / 3:.2f} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    if not release:
        return np.array(periods)
    en_on = crossings(data["time"], data["v(en)"], vdd / 2, "rise")
    fb = crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    return np.array(periods), fb[fb > en_on[0]] - t_on


class Preset:
    """Band and fractional fine code for the target period, with the fine curve there.

    feedback holds the feedback edges after the release, from the moment the
    enable and the reset switch, at the preset code.
    """

    def __init__(self, band, code, lsb_period, codes, periods, feedback, exact=None):
        self.band = band
        self.code = code
        self.lsb_period = lsb_period
        self.codes = np.asarray(codes, dtype=float)
        self.periods = np.asarray(periods, dtype=float)
        self.feedback = np.asarray(feedback, dtype=float)
        self.exact = exact

    def period_of_code(self, fine):
        return np.interp(fine, self.codes, self.periods)

    def behaviour(self, stage_delay=0.0):
        """Parameters of the behavioural DCO and divider, fitted to the preset runs.

        The period is a straight line through the six exact codes. The start
        phase puts feedback edge STRETCHED where the transistor core would have
        it in the closed run, BEHAVIOURAL_ENABLE after the release edge, and
        stage_delay earlier for the stages between it and the detector.
        """
        codes, periods = self.exact
        slope, at_code = np.polyfit(np.asarray(codes) - self.code, periods, 1)
        delay = (LOGIC_DELAY + self.feedback[STRETCHED - 1] - BEHAVIOURAL_ENABLE
                 - stage_delay)
        start = N_RATIO * STRETCHED - delay / at_code
        return {"c0": self.code, "p0": at_code, "p1": slope, "start": start}

    def behavioural_period(self, fine):
        fit = self.behaviour()
        return fit["p0"] + fit["p1"] * (np.asarray(fine, dtype=float) - fit["c0"])


def find_preset(run_dir, header, netlist, core, vdd):
    target = T_REF / N_RATIO

    # band at mid-scale fine; 4.0 GHz lies in band 0 at slow and near 40 at fast
    # Each dwell holds two periods of its band at slow, where band 48 runs near 1.3 GHz.
    bands = list(range(0, 56, 8))
    periods = staircase(run_dir, header, netlist, core, "preset_band", [(b, 128) for b in bands],
                        [1.2e-9 + 0.03e-9 * b for b in bands], vdd, min_edges=2)
    if target > periods[-1]:
        raise MeasurementError(f"bands {bands[0]} to {bands[-1]} at mid-scale fine reach down "
                               f"to {1 / periods[-1] / 1e9:.3f} GHz only")
    # above band 0's mid-scale, the fine run below says whether band 0 reaches
    band = int(np.clip(round(np.interp(target, periods, bands)), 0, (1 << BAND_BITS) - 1))

    # fine curve in that band
    coarse = [0, 64, 128, 192, 255]
    coarse_periods = staircase(run_dir, header, netlist, core, "preset_fine",
                               [(band, c) for c in coarse], [1.2e-9] * len(coarse), vdd,
                               lead=RAIL_LEAD)
    if not coarse_periods[-1] < target < coarse_periods[0]:
        raise MeasurementError(f"band {band} does not reach {1 / target / 1e9:.3f} GHz "
                               f"({1 / coarse_periods[0] / 1e9:.3f} to "
                               f"{1 / coarse_periods[-1] / 1e9:.3f} GHz)")
    # a parabola through the coarse points places the target within a code
    fit = np.polynomial.Polynomial.fit(coarse, coarse_periods - target, 2)
    roots = [r.real for r in fit.roots() if abs(r.imag) < 1e-9 and -1 <= r.real <= 256]
    if not roots:
        raise MeasurementError(f"the fine curve of band {band} does not cross the target")
    estimate = float(min(roots, key=lambda r: abs(r - 128)))

    # release at the nearest code, then the exact neighbours of the estimate
    nearest = int(round(estimate))
    first = int(np.clip(math.floor(estimate) - 2, 0, 250))
    codes = list(range(first, first + 6))
    settings = [(band, nearest)] * 2 + [(band, c) for c in codes]
    dwells = [T_RELEASE_DWELL, T_SETTLE] + [2.4e-9] * len(codes)
    measured, feedback = staircase(run_dir, header, netlist, core, "preset_exact", settings, dwells,
                                   vdd, release=True)
    exact = measured[2:]

    # fine curve of the model: coarse points with the exact ones in place
    keep = [(c, p) for c, p in zip(coarse, coarse_periods) if not first - 16 < c < first + 24]
    curve = sorted(keep + list(zip(codes, exact)))
    for index in range(len(codes) - 1):
        if exact[index] >= target >= exact[index + 1]:
            step = exact[index] - exact[index + 1]
            code = codes[index] + (exact[index] - target) / step
            # feedback edges as they would come at the fractional preset
            cycles = N_RATIO * np.arange(1, feedback.size + 1)
            shifted = feedback - cycles * (code - nearest) * step
            return Preset(band, code, step, [c for c, _ in curve], [p for _, p in curve], shifted,
                          (codes, exact))
    raise MeasurementError(f"no pair of codes {codes[0]}..{codes[-1]} brackets the target period")


# detector offset

def detector_offset(run_dir, header, netlist, vdd):
    """Fb delay at which the detector's decision flips, with no mismatch."""
    bench = detector.Detector(Path(run_dir) / "detector", header, vdd)
    bench.use(detector.detector_cell(netlist))
    pin, _ = bench.bracketed_flip(-20e-12, 40e-12, detector.NOMINAL_STEPS)
    return pin


def stage_delay(run_dir, header, netlist, vdd):
    """Rising delay of the program counter's output stage into the detector, from fb_src."""
    lines = ["Program counter output stage into the detector", f".include {header}",
             f".include {netlist}", ".options method=trap rshunt=1e12",
             "Vdd vdd 0 {vdd}", "Vref ref 0 0",
             "Vfb fb_src 0 pwl(0 0 100p 0 120p {vdd})", *detector.feedback_stages(),
             "Xbbpd vdd 0 ref fb early bbpd",
             ".tran 0.1p 300p 0 0.5p",
             ".control", "set filetype=binary", "run", "write stage.raw v(fb_src) v(fb)",
             "echo SIM_END", ".endc", ".end"]
    deck = Path(run_dir) / "stage.sp"
    deck.write_text("\n".join(lines) + "\n")
    spicerun.run(deck, run_dir)
    _, data = read_raw(Path(run_dir) / "stage.raw")
    require(data, ["time", "v(fb_src)", "v(fb)"])
    source = edge_times(data, "v(fb_src)", vdd)
    output = edge_times(data, "v(fb)", vdd)
    if source.size != 1 or output.size != 1:
        raise MeasurementError(f"the output stage gave {output.size} edges for {source.size}")
    return float(output[0] - source[0])


# closed loop

def cosim_nodes():
    """din and dout node lists, index 0 first (din[0], dout[0])."""
    din = ["d_ref", "d_fb", "d_rst_n", "d_early"]
    din += [f"d_addr{bit}" for bit in range(5)] + [f"d_wdata{bit}" for bit in range(32)]
    din += ["d_write", "d_read"]
    dout = [f"d_band{bit}" for bit in range(7)] + [f"d_fine{bit}" for bit in range(8)]
    dout += [f"d_p{bit}" for bit in range(4)] + [f"d_s{bit}" for bit in range(2)]
    dout += ["d_dco_en", "d_div_rst", "d_gear0", "d_gear1", "d_locked", "d_lol",
             "d_cal_done", "d_cal_error"]
    dout += [f"d_i{bit}" for bit in range(24)] + ["d_decision", "d_rail_bypass"]
    return din, dout


def bus_program(run_dir, writes):
    """d_source file for reset and the register writes, one write a reference cycle.

    Each word is presented half a setup period before the rising edge that takes it.
    """
    columns = ["d_rst_n"] + [f"d_addr{bit}" for bit in range(5)] \
        + [f"d_wdata{bit}" for bit in range(32)] + ["d_write", "d_read"]

    def row(t, reset_n, address=0, data=0, write=0):
        bits = [reset_n] + [(address >> b) & 1 for b in range(5)] \
            + [(data >> b) & 1 for b in range(32)] + [write, 0]
        return f"{t:.6e} " + " ".join(f"{b}s" for b in bits)

    if len(writes) > RELEASE_EDGE - 2:
        raise MeasurementError(f"{len(writes)} register writes do not fit before the release")
    edges = reference_edges(len(writes) + 2)
    lines = [row(0.0, 0), row(T_RESET, 1)]
    for k, (address, data) in enumerate(writes):
        lines.append(row(edges[k + 1] - SETUP_PERIOD / 2, 1, address, data, 1))
    lines.append(row(edges[len(writes) + 1] - SETUP_PERIOD / 2, 1))
    path = Path(run_dir) / "bus.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, columns


def reversal_stop(cycles):
    """Digital lines that raise stop_flag `cycles` reference edges after the third
    reversal of the decision in tracking.

    The decision in force is taken on each reference edge, and a change counts from
    the second edge after the logic entered tracking, as the bench counts them.
    """
    # XSPICE gates default to 1 ns delays, which would reach the next edge
    lines = [".model stop_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p "
             "fall_delay=1p",
             ".model stop_xor d_xor rise_delay=1p fall_delay=1p",
             ".model stop_and d_and rise_delay=1p fall_delay=1p",
             ".model stop_or d_or rise_delay=1p fall_delay=1p",
             ".model stop_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p"]

    def flop(name, data):
        lines.append(f"A{name} {data} d_ref NULL NULL {name} {name}_n stop_flop")

    # decisions and tracking, one and two edges back
    flop("stop_q0", "d_early")
    flop("stop_q1", "stop_q0")
    lines.append("Astop_rev [stop_q0 stop_q1] stop_rev stop_xor")
    lines.append("Astop_trk [d_gear0 d_gear1] stop_trk stop_and")
    flop("stop_tq1", "stop_trk")
    flop("stop_tq2", "stop_tq1")
    lines.append("Astop_inc [stop_rev stop_tq2] stop_inc stop_and")

    # three reversals, as a thermometer
    previous = None
    for count in (1, 2, 3):
        step = "stop_inc"
        if previous:
            lines.append(f"Astop_m{count} [stop_inc {previous}] stop_m{count} stop_and")
            step = f"stop_m{count}"
        lines.append(f"Astop_n{count} [{step} stop_t{count}] stop_n{count} stop_or")
        flop(f"stop_t{count}", f"stop_n{count}")
        previous = f"stop_t{count}"

    # then the cycles to measure
    for stage in range(1, cycles + 1):
        flop(f"stop_s{stage}", previous)
        previous = f"stop_s{stage}"
    lines.append(f"Astop_flag [{previous}] [stop_flag] stop_dac")
    return lines


def closed_loop_deck(path, header, netlist, preset, ref_edges, stop, core, saved,
                     start_gear=START_GEAR, integration=TRAP, gear_length=START_GEAR_CYCLES,
                     max_step=LOOP_STEP, stop_after=None):
    """Closed-loop deck around the given core lines, with the logic in d_cosim.

    With stop_after the run ends that many reference edges after the third
    decision reversal in tracking, or at stop.
    """
    lines = deck_head("Closed loop at N = 16 with the loop logic in d_cosim", header, netlist,
                       integration)
    lines += reference_source(ref_edges)
    lines += core

    # bridges
    lines += [".model to_digital adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} "
              "rise_delay=1p fall_delay=1p",
              TO_ANALOG,
              f".model ctrl d_cosim simulation=\"{COSIM}\" delay={COSIM_DELAY:g}"]
    lines.append("Aref [ref] [d_ref] to_digital")
    lines.append("Afb [fb] [d_fb] to_digital")
    lines.append("Aearly [early] [d_early] to_digital")

    # reset and register writes
    writes = [(0x8, codes_word(preset.band, preset.code)), (0xC, gains_word(gear_length)),
              (0x0, ctrl_word(start_gear))]
    bus_file, columns = bus_program(Path(path).parent, writes)
    lines.append(f".model bus d_source input_file=\"{bus_file.name}\"")
    lines.append(f"Abus [{' '.join(columns)}] bus")

    # d_cosim takes each vector MSB first
    din, dout = cosim_nodes()
    lines.append(f"Actrl [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] ctrl")

    # logic outputs into the core, through 1k each
    driven = [(f"d_band{b}", f"band{b}") for b in range(BAND_BITS)]
    driven += [(f"d_fine{b}", f"fine{b}") for b in range(8)]
    driven += [(f"d_p{b}", f"p{b}") for b in range(4)] + [(f"d_s{b}", f"s{b}") for b in range(2)]
    driven += [("d_dco_en", "en"), ("d_div_rst", "divrst"), ("d_rail_bypass", "bypass")]
    for digital, node in driven:
        lines.append(f"A{node} [{digital}] [{node}_drv] to_analog")
        lines.append(f"R{node} {node}_drv {node} {{1k*rscale}}")
    lines.append("Agearout [d_gear0 d_gear1] [gear0 gear1] to_analog")
    if stop_after:
        lines += reversal_stop(stop_after)

    saved = saved + ["v(ref)", "v(fb)", "v(early)", "v(en)", "v(divrst)", "v(gear0)", "v(gear1)"]
    saved += [f"v(fine{bit})" for bit in range(8)] + [f"v(band{bit})" for bit in range(BAND_BITS)]
    if stop_after:
        # stop when reads only saved vectors
        saved.append("v(stop_flag)")
    lines += [f".save {' '.join(saved)}",
              f".tran 0.5p {stop:.6g} 0 {max_step} uic",
              # With an XSPICE device in the circuit ngspice cuts trtol from 7
              # to 1 for the whole run unless xtrtol is set. The preset runs
              # have none, so without it the closed run took shorter steps,
              # which moves a ring's frequency, and stopped at fast on a time
              # step too small at 156 ns.
              ".control", "set filetype=binary", "set xtrtol=7",
              *(["stop when v(stop_flag) > 0.5"] if stop_after else []), "run",
              f"write {Path(path).stem}.raw {' '.join(saved)}",
              "echo SIM_END", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return saved


def edge_times(data, node, vdd, direction="rise"):
    return crossings(data["time"], data[node], vdd / 2, direction)


def core_edges(data, vdd):
    """Feedback, spine and DCO edges of a run of the transistor core."""
    return tuple(edge_times(data, node, vdd) for node in ("v(fb)", "v(spine)", "v(xcore.outp)"))


def code_at(data, instants, vdd, name="fine", bits=8):
    code = np.zeros(len(instants))
    for bit in range(bits):
        level = np.interp(instants, data["time"], data[f"v({name}{bit})"]) > vdd / 2
        code += level * (1 << bit)
    return code


def cycle_edges(time, cycles):
    """Instants at which the behavioural phase passes each whole DCO cycle."""
    whole = np.floor(cycles)
    steps = np.flatnonzero(np.diff(whole) > 0)
    edges = []
    for index in steps:
        for level in np.arange(whole[index] + 1, whole[index + 1] + 1):
            share = (level - cycles[index]) / (cycles[index + 1] - cycles[index])
            edges.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(edges)


def placed_edges(preset, initial_error, cycles):
    """Reference edges for a closed run, its reference step and its stop time.

    The release edge e5 reaches the core's enable through the logic and its
    bridge about as fast as the open-loop release source does, so the feedback
    edges of the release run place the first decision edge. A phase step of
    the reference puts feedback edge STRETCHED initial_error behind it.
    """
    if preset.feedback.size < STRETCHED:
        raise MeasurementError(f"{preset.feedback.size} feedback edges after the release, "
                               f"need {STRETCHED}")
    plain = reference_edges(FIRST_DECISION_EDGE + 1)
    release = plain[RELEASE_EDGE]
    target_fb = release + LOGIC_DELAY + preset.feedback[STRETCHED - 1]
    step = target_fb - initial_error - plain[FIRST_DECISION_EDGE]
    if abs(step) > 0.2 * T_REF * STRETCHED:
        raise MeasurementError(f"reference step of {step * 1e12:.0f} ps is out of range")
    edges = reference_edges(FIRST_DECISION_EDGE + cycles + 2, step)
    stop = edges[FIRST_DECISION_EDGE + cycles] + 0.6 * T_REF
    return edges, step, stop


def closed_run(run_dir, name, header, netlist, vdd, preset, core, saves, initial_error, cycles,
               start_gear, integrations=((TRAP, LOOP_STEP),), gear_length=START_GEAR_CYCLES,
               stop_after=None):
    """A closed run: its data, reference edges from the release on, step, stop and
    the first decision's index among them.

    A run that stalls on a time step too small is run again with the next of
    integrations, each an integration method and a largest step. A run with
    stop_after that stopped early has its stop half a period before its end, so
    that the last reference edge judged has its feedback edge.
    """
    edges, step, stop = placed_edges(preset, initial_error, cycles)
    deck = run_dir / f"{name}.sp"
    for index, (integration, max_step) in enumerate(integrations):
        saved = closed_loop_deck(deck, header, netlist, preset, edges, stop, core, saves,
                                 start_gear, integration, gear_length, max_step, stop_after)
        try:
            spicerun.run(deck, run_dir)
            break
        except spicerun.SimulationError:
            log = (run_dir / f"{name}.log").read_text(errors="replace").lower()
            if index == len(integrations) - 1 or "timestep too small" not in log:
                raise
            print(f"{name}: time step too small with {integration} at {max_step}, run again "
                  "with {} at {}".format(*integrations[index + 1]), file=sys.stderr)
    _, data = read_raw(run_dir / f"{name}.raw")
    require(data, ["time"] + saved)
    end = float(data["time"][-1])
    if stop_after and end < stop - 0.5 * T_REF:
        stop = end - 0.5 * T_REF
    ref = edge_times(data, "v(ref)", vdd)
    ref = ref[ref > edges[RELEASE_EDGE] - 0.5 * T_REF]
    first = int(np.argmin(np.abs(ref - edges[FIRST_DECISION_EDGE])))
    return data, ref, step, stop, first


def decisions_and_gear(data, ref, vdd):
    """Decision in force at each reference edge, and whether the logic tracks after it."""
    decisions = np.interp(ref - 0.1e-9, data["time"], data["v(early)"]) > vdd / 2
    tracking = ((np.interp(ref + 1e-9, data["time"], data["v(gear0)"]) > vdd / 2)
                & (np.interp(ref + 1e-9, data["time"], data["v(gear1)"]) > vdd / 2))
    if not tracking.any():
        raise MeasurementError("the logic never entered the tracking gear")
    return decisions.astype(int), int(np.argmax(tracking))


def third_reversal(decisions, begin):
    """Index of the decision that makes the third sign change from begin on, or None."""
    turns = np.flatnonzero(np.diff(np.asarray(decisions[begin:], dtype=int)) != 0)
    return begin + int(turns[2]) + 1 if turns.size >= 3 else None


def lock_code(data, ref, fb, report, vdd, preset):
    """Mean fine code over the measured window, corrected for the phase drift there."""
    window_ref = ref[(ref >= report.window_start - 1e-12) & (ref <= report.window_end + 1e-12)]
    codes = code_at(data, window_ref[:-1] + T_REF / 2, vdd)
    window_errors = phase_errors(window_ref, fb)
    drift = window_errors[-1] - window_errors[0]
    return codes.mean() + drift / (len(codes) * N_RATIO * preset.lsb_period)


def run_period_curve(data, ref, dco, first, vdd):
    """Straight line of DCO period against fine code, from the cycles of this run.

    Each reference cycle gives the mean period of its DCO edges from 0.4 ns after
    the reference edge, by when the new code has reached the ring, to 50 ps
    before the next.
    """
    codes, periods = [], []
    for k in range(first, ref.size - 1):
        inside = dco[(dco > ref[k] + 0.4e-9) & (dco < ref[k + 1] - 50e-12)]
        if inside.size < 8:
            raise MeasurementError(f"{inside.size} DCO edges in reference cycle {k - first}")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
        codes.append(code_at(data, [ref[k] + T_REF / 2], vdd)[0])
    codes, periods = np.array(codes), np.array(periods)
    if np.unique(codes).size < 2:
        raise MeasurementError("the run held one fine code, so its period curve has no slope")
    slope, at_zero = np.polyfit(codes, periods, 1)
    if slope >= 0:
        raise MeasurementError(f"the period rises with the fine code ({slope * 1e12:.4f} ps a code)")
    return (lambda fine: at_zero + slope * np.asarray(fine, dtype=float)), -slope


def model_response(period_of_code, offset, preset, start_gear, pull_cycles, initial, cycles,
                   decision=None):
    return preset_run(period_of_code, offset, preset.band, preset.code, start_gear,
                      [pull_cycles, 1 << 20], TRACKING_BETA / 256, TRACKING_ALPHA / 65536,
                      initial, cycles, n=N_RATIO, decision=decision)


def plan_transistor_run(preset, offset):
    """Phase step, timed length of the pull gear and cycle count, from the model.

    The step is at least STEP_MIN and STEP_LIMIT_CYCLES times the amplitude,
    half the peak-to-peak, of the pull gear's limit cycle. The gear length is
    the one after which the tracking gear has reversed three times soonest, in
    the worst of a preset 0.1 LSB off either way and a start 0.4 ps off either
    way. The logic counts the gear from the release, two edges before the
    first decision.
    """
    settled = model_response(preset.period_of_code, offset, preset, PULL_GEAR, 1 << 20, offset, 200)
    pull_cycle = float(np.ptp(settled[100:]))
    step = max(STEP_MIN, STEP_LIMIT_CYCLES * pull_cycle / 2)

    plan = None
    for pull in range(2, 40):
        worst = 0
        for code_error in (-0.1, 0.0, 0.1):
            curve = lambda fine, shift=code_error: preset.period_of_code(np.asarray(fine) - shift)
            for start_error in (-0.4e-12, 0.0, 0.4e-12):
                # the edge before the first decision sees the same late feedback
                errors = model_response(curve, offset, preset, PULL_GEAR, pull,
                                        offset + step + start_error, 80, decision=False)
                decisions = (errors < offset).astype(int)
                turned = np.any(np.diff(decisions[:pull]) != 0)
                third = third_reversal(decisions, pull)
                if not turned or third is None:
                    worst = None
                    break
                worst = max(worst, third)
            if worst is None:
                break
        if worst is not None and (plan is None or worst < plan[1]):
            plan = (pull, worst)
    if plan is None:
        raise MeasurementError(f"no length of the pull gear up to 39 cycles gives the model three "
                               f"tracking reversals after a {step * 1e12:.1f} ps step")
    pull, third = plan
    # decision i is in force from reference edge first + i + 1, and the measured
    # cycles start one edge after the reversal
    cycles = third + 2 + MEASURED_MIN + RUN_MARGIN
    return step, pull_cycle, pull + STRETCHED, cycles


def settling_figures(data, ref, fb, spine, dco, stop, first, vdd, preset):
    """Lock figures of the settling run, from the preset in the start gear."""
    decisions, tracking = decisions_and_gear(data, ref, vdd)
    report = lock_report(ref, fb, spine, dco, N_RATIO, t_stop=stop, window=WINDOW,
                         tolerance_ps=10.0, decisions=decisions,
                         settle_from=ref[tracking] + 0.5 * T_REF, min_reversals=MIN_REVERSALS)
    errors = phase_errors(ref, fb)
    return report, [
        f"settling_initial_phase_error_ps = {errors[first] * 1e12:.3f}",
        f"settling_preset_error_lsb = {abs(preset.code - lock_code(data, ref, fb, report, vdd, preset)):.4f}",
        f"settling_tracking_from_cycle = {tracking - first}",
        f"settling_reversals_tracking = {report.reversals_before_window}",
        f"settling_static_phase_error_ps = {report.static_phase_error_ps:.3f}",
        f"settling_worst_phase_error_ps = {report.worst_phase_error_ps:.3f}",
        f"settling_locked = {report.locked}"]


def transistor_figures(run_dir, data, ref, stop, first, vdd, preset, offset, start_gear,
                       window=None):
    """Figures of a closed run on transistors, and its response against the model.

    The measured cycles are the last window cycles, or with no window all those
    after the third reversal in tracking (at least MEASURED_MIN).
    """
    fb, spine, dco = core_edges(data, vdd)
    decisions, tracking = decisions_and_gear(data, ref, vdd)
    settle_from = ref[tracking] + 0.5 * T_REF
    last = int(np.searchsorted(ref, stop, side="right")) - 1
    if window is None:
        third = third_reversal(decisions, tracking + 1)
        window = MEASURED_MIN if third is None else max(MEASURED_MIN, last - third - 1)
    report = lock_report(ref, fb, spine, dco, N_RATIO, t_stop=stop, window=window,
                         tolerance_ps=10.0, decisions=decisions, settle_from=settle_from,
                         min_reversals=MIN_REVERSALS)
    power = mean_power_mw(data["time"], data["i(vdd)"], vdd, report.window_start,
                          report.window_end)

    # response against the model, with this run's own period curve and gear change
    measured = phase_errors(ref, fb)[first:last]
    curve, run_lsb = run_period_curve(data, ref[:last + 1], dco, first, vdd)
    modelled = model_response(curve, offset, preset, start_gear, tracking - first, measured[0],
                              measured.size, decision=bool(decisions[first]))
    agreement = model_agreement_pct(measured, modelled, measured[0] - offset)
    np.savetxt(run_dir / "phase_error_ps.txt",
               np.column_stack([ref[first:last], measured * 1e12, modelled * 1e12]),
               header="reference edge (s), phase error at the detector (ps): "
                      "schematic, model with the run's own period curve")

    # the step is late of balance, so the error must first fall
    fall = measured[min(4, measured.size - 1)] - measured[0]
    right_sign = int(measured[0] > offset and fall < 0)
    return report, [
        f"initial_phase_error_ps = {measured[0] * 1e12:.3f}",
        f"phase_step_ps = {(measured[0] - offset) * 1e12:.3f}",
        f"right_sign = {right_sign}",
        f"tracking_from_cycle = {tracking - first}",
        f"reversals_tracking = {report.reversals_before_window}",
        f"measured_cycles = {window}",
        f"counts_held = {int(np.all(report.cycle_counts == N_RATIO))}",
        f"preset_error_lsb = {abs(preset.code - lock_code(data, ref, fb, report, vdd, preset)):.4f}",
        f"static_phase_error_ps = {report.static_phase_error_abs_ps:.3f}",
        f"static_phase_error_signed_ps = {report.static_phase_error_ps:.3f}",
        f"worst_phase_error_ps = {report.worst_phase_error_ps:.3f}",
        f"dj_pp_ps = {report.dj_pp_ps:.3f}",
        f"power_mw = {power:.4f}",
        f"run_fine_lsb_ps = {run_lsb * 1e12:.5f}",
        f"model_error_pct = {agreement:.2f}"], right_sign


SETTLING_SOURCE = ("  settling_*: settling run (behavioural DCO and divider, fb stages, detector "
                   "and logic on transistors)")
TRANSISTOR_SOURCE = "  {}: {} (the whole core on transistors with the logic)"


def full_run(run_dir, header, netlist, core, vdd, preset, detector_offset_s):
    """The whole closed run on transistors, as printed lines."""
    data, ref, step, stop, first = closed_run(
        run_dir, "loop_closed", header, netlist, vdd, preset, core,
        TRANSISTOR_SAVES, INITIAL_ERROR, CLOSED_CYCLES, START_GEAR, ((TRAP, LOOP_STEP),))
    report, figures, _ = transistor_figures(run_dir, data, ref, stop, first, vdd, preset,
                                            detector_offset_s, START_GEAR, window=WINDOW)
    print("figures by run:", TRANSISTOR_SOURCE.format("every figure", "loop_closed"), sep="\n")
    return [f"reference_step_ps = {step * 1e12:.2f}"] + figures + [
        f"locked = {report.locked}",
        f"detector_offset_ps = {detector_offset_s * 1e12:.3f}"]


def two_runs(run_dir, header, netlist, core, vdd, preset, detector_offset_s):
    """The settling run and the run on transistors, as printed lines."""
    # settling run: behavioural DCO and divider, fb stages, detector and logic as built
    delay = stage_delay(run_dir, header, netlist, vdd)
    data, ref, step, stop, first = closed_run(
        run_dir, "loop_settling", header, netlist, vdd, preset,
        behavioural_core(preset.behaviour(delay)), ["v(cycles)"], INITIAL_ERROR, SETTLING_CYCLES,
        START_GEAR, SETTLING_INTEGRATIONS)
    bands = code_at(data, ref[first:] + T_REF / 2, vdd, "band", BAND_BITS)
    if np.any(bands != preset.band):
        raise MeasurementError(f"the settling run left band {preset.band}, which is the only "
                               "band its behavioural DCO models")
    fb = edge_times(data, "v(fb)", vdd)
    dco = cycle_edges(data["time"], data["v(cycles)"])
    settled, settling = settling_figures(data, ref, fb, dco, dco, stop, first, vdd, preset)

    # run on transistors: a phase step in the pull gear, then tracking
    phase_step, pull_cycle, gear_length, cycles = plan_transistor_run(preset, detector_offset_s)
    data, ref, _, stop, first = closed_run(
        run_dir, "loop_locked", header, netlist, vdd, preset, core,
        TRANSISTOR_SAVES, detector_offset_s + phase_step, cycles + RUN_CAP, PULL_GEAR,
        gear_length=gear_length, stop_after=MEASURED_MIN + RUN_MARGIN)
    run_cycles = int(np.searchsorted(ref, stop, side="right")) - 1 - first
    held, figures, right_sign = transistor_figures(run_dir, data, ref, stop, first, vdd, preset,
                                                   detector_offset_s, PULL_GEAR)
    locked = int(settled.locked and held.locked and right_sign)

    print("figures by run:", SETTLING_SOURCE,
          TRANSISTOR_SOURCE.format("every other figure", "loop_locked"),
          "  locked: both runs", sep="\n")
    return [f"output_stage_delay_ps = {delay * 1e12:.3f}"] + settling + [
        f"pull_gear_limit_cycle_ps = {pull_cycle * 1e12:.3f}",
        f"planned_step_ps = {phase_step * 1e12:.3f}",
        f"gear_length = {gear_length}",
        f"planned_cycles = {cycles}",
        f"run_cycles = {run_cycles}"] + figures + [
        f"locked_run_locked = {held.locked}",
        f"locked = {locked}",
        f"detector_offset_ps = {detector_offset_s * 1e12:.3f}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float, help="wire-load scale for a run by hand")
    parser.add_argument("--offset-lsb", type=float,
                        default=float(os.environ.get("PRESET_OFFSET_LSB", "0")),
                        help="move the preset by this many fine LSB")
    parser.add_argument("--form", choices=["two-run", "full"], default="two-run",
                        help="the specification's two-run form, or the whole closed run "
                             "on transistors")
    args = parser.parse_args()

    # run folder and views
    run_dir, header, netlist = spicerun.views("loop", args.corner, args.wire)
    spicerun.prepare(run_dir)
    if not COSIM.exists():
        raise spicerun.SimulationError(f"missing {COSIM}: run make first")
    vdd = spicerun.header_params(header)["vdd"]

    global LOOP_STEP
    steps = [LOOP_STEP]
    if args.form == "full":
        steps += [step for step in FULL_STEPS if float(step[:-1]) < float(LOOP_STEP[:-1])]
    offset = detector_offset(run_dir, header, netlist, vdd)
    supply = settled_supply(run_dir, header, netlist, args.corner)
    core = core_lines(supply)
    for index, LOOP_STEP in enumerate(steps):
        # preset on this netlist, at the run's own step
        preset = find_preset(run_dir, header, netlist, core, vdd)
        preset.code += args.offset_lsb
        try:
            if args.form == "full":
                lines = full_run(run_dir, header, netlist, core, vdd, preset, offset)
            else:
                lines = two_runs(run_dir, header, netlist, core, vdd, preset, offset)
            break
        except spicerun.SimulationError as error:
            if index == len(steps) - 1 or "timestep too small" not in str(error).lower() + \
                    (run_dir / "loop_closed.log").read_text(errors="replace").lower():
                raise
            print(f"loop_closed: time step too small at {LOOP_STEP}, preset and run again "
                  f"at {steps[index + 1]}", file=sys.stderr)
    print(f"loop_step_ps = {float(LOOP_STEP[:-1]):g}")
    print(f"rail_settled_v = {supply[0]:.5f}")
    print(f"preset_band = {preset.band}")
    print(f"preset_fine = {preset.code:.4f}")
    print(f"fine_lsb_ps = {preset.lsb_period * 1e12:.5f}")
    for line in lines:
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
