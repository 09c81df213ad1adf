#!/usr/bin/env python3
"""Closed loop at 4.0 GHz on transistors, with the loop logic in d_cosim.

Run by signoff as the command bench `loop`, or by hand with --corner. The
preset comes from open-loop runs on the same netlist, then the loop starts in
preset mode from a 10 ps phase error.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.loop import lock_report, mean_power_mw, phase_errors  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
BEHAVIOURAL_CORE = ROOT / "benches" / "models" / "pll_core_behavioural.sp"
T_REF = 4e-9
N_RATIO = 16
P_CODE, S_CODE = 8, 0
INITIAL_ERROR = 10e-12          # feedback late at the first counted decision
# (gear, reference cycles). In preset mode the logic takes a new gear at the
# next decision reversal, so tracking starts where the third gear first crosses
# balance, and has room to reverse before the 16 measured cycles.
SCHEDULE = [(2, 20), (3, 44)]
WINDOW = 16
MIN_REVERSALS = 3
T_RAMP = 0.2e-9
T_LEAD = 0.6e-9                 # ring start before the first open-loop setting
T_RESET = 0.1e-9
T_FIRST_REF = 0.2e-9            # the preset is loaded on the first reference edge
T_ENABLE = 0.6e-9
# 200 steps a DCO cycle at 4.0 GHz. The preset runs must use the loop's own
# step, because trap integration shifts a ring's frequency with the step by
# more than a fine LSB.
MAX_STEP = "1.25p"
LOOP_STEP = MAX_STEP


# deck pieces

def deck_head(title, header, netlist):
    """netlist None takes the behavioural core in place of the transistors."""
    if netlist is None:
        views = [f".include {BEHAVIOURAL_CORE}"]
    else:
        views = [f".include {netlist}", f".include {ROOT / 'circuits' / 'pll_core.sp'}"]
    # Supply ramp and no initial conditions, as at power-up. The 1 Tohm shunt
    # gives the floating band-capacitor plates and dynamic nodes a DC path,
    # after a closed run at slow stopped on a time step too small.
    return [title, f".include {header}"] + views + [
        ".options method=trap rshunt=1e12", f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})"]


def bit_sources(name, bits, values, starts, edge=20e-12):
    """PWL sources for a code bus taking values[k] from starts[k], through 1k each."""
    lines = []
    for bit in range(bits):
        points = [(0.0, (values[0] >> bit) & 1)]
        for start, value in zip(starts[1:], values[1:]):
            level = (value >> bit) & 1
            if level != points[-1][1]:
                points.append((start, points[-1][1]))
                points.append((start + edge, level))
        pwl = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit}_src 0 pwl({pwl})")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} {{1k*rscale}}")
    return lines


def divider_sources(p_code=P_CODE, s_code=S_CODE):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (p_code >> bit) & 1 else "0"
        lines.append(f"Vp{bit} p{bit} 0 {level}")
    for bit in range(2):
        level = "{vdd}" if (s_code >> bit) & 1 else "0"
        lines.append(f"Vs{bit} s{bit} 0 {level}")
    return lines


def core_instance(behavioural=False):
    return ("Xcore vdd 0 ref en band5 band4 band3 band2 band1 band0 "
            "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
            "p3 p2 p1 p0 s1 s0 spine fb early "
            + ("pll_core_behavioural" if behavioural else "pll_core"))


def enable_source(t_en):
    return [f"Ven en_src 0 pwl(0 0 {t_en:.6g} 0 {t_en + 20e-12:.6g} {{vdd}})",
            "Ren en_src en {1k*rscale}"]


def reference_source(delay, stop_low=False):
    if stop_low:
        return ["Vref ref_src 0 0", "Rref ref_src ref {200*rscale}"]
    high = T_REF / 2 - 20e-12
    return [f"Vref ref_src 0 pulse(0 {{vdd}} {delay:.6g} 20p 20p {high:.6g} {T_REF:.6g})",
            "Rref ref_src ref {200*rscale}"]


# open-loop staircase runs

def staircase(run_dir, header, netlist, name, settings, dwells, vdd, min_edges=3):
    """DCO period at each (band, fine) setting of one transient, on the core.

    Each setting is held for its dwell and timed over its last two thirds.
    """
    bands = [band for band, _ in settings]
    fines = [fine for _, fine in settings]
    starts = T_LEAD + np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    stop = T_LEAD + float(np.sum(dwells))
    lines = deck_head(f"Open-loop DCO periods ({name})", header, netlist)
    lines += enable_source(T_RAMP + 100e-12)
    lines += reference_source(0, stop_low=True)
    lines += divider_sources()
    lines += bit_sources("band", 6, bands, starts)
    lines += bit_sources("fine", 8, fines, starts)
    lines += [core_instance(),
              f".tran 0.5p {stop:.6g} 0 {MAX_STEP} uic",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw v(xcore.outp)", "echo SIM_END", ".endc", ".end"]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    spicerun.run(deck, run_dir)

    _, data = read_raw(Path(run_dir) / f"{name}.raw")
    require(data, ["time", "v(xcore.outp)"])
    edges = crossings(data["time"], data["v(xcore.outp)"], vdd / 2, "rise")
    periods = []
    for setting, start, dwell in zip(settings, starts, dwells):
        inside = edges[(edges >= start + dwell / 3) & (edges < start + dwell - 10e-12)]
        if inside.size < min_edges:
            raise MeasurementError(f"{name}: setting {setting} gave {inside.size} edges "
                                   f"in {dwell * 2e9 / 3:.2f} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def find_preset(run_dir, header, netlist, vdd):
    target = T_REF / N_RATIO

    # band at mid-scale fine
    bands = list(range(0, 64, 9))
    # dwell for two periods at the slow corner's low bands
    periods = staircase(run_dir, header, netlist, "preset_band", [(b, 128) for b in bands],
                        [1.2e-9 + 0.06e-9 * b for b in bands], vdd, min_edges=2)
    band = int(np.clip(round(np.interp(target, periods, bands)), 0, 63))

    # fine curve in that band
    coarse = list(range(0, 256, 32)) + [255]
    periods = staircase(run_dir, header, netlist, "preset_fine", [(band, c) for c in coarse],
                        [1.5e-9] * len(coarse), vdd)
    if not periods[-1] < target < periods[0]:
        raise MeasurementError(f"band {band} does not reach {1 / target / 1e9:.3f} GHz "
                               f"({1 / periods[0] / 1e9:.3f} to {1 / periods[-1] / 1e9:.3f} GHz)")
    estimate = float(np.interp(-target, -periods, coarse))

    # exact neighbours of the estimate, long dwell
    first = int(np.clip(math.floor(estimate) - 3, 0, 248))
    codes = list(range(first, first + 8))
    periods = staircase(run_dir, header, netlist, "preset_exact", [(band, c) for c in codes],
                        [2.4e-9] * len(codes), vdd)
    for index in range(len(codes) - 1):
        if periods[index] >= target >= periods[index + 1]:
            step = periods[index] - periods[index + 1]
            fraction = (periods[index] - target) / step
            return band, codes[index] + fraction, step
    raise MeasurementError(f"no pair of codes {codes[0]}..{codes[-1]} brackets the target period")


# closed loop

def cosim_nodes():
    """din and dout node lists, index 0 first (din[0], dout[0])."""
    din = ["d_clk", "d_rst_n", "d_early", "d_preset_mode", "d_preset_load",
           "d_gear0", "d_gear1"]
    din += [f"d_pband{bit}" for bit in range(6)]
    din += [f"d_pi{bit}" for bit in range(24)]
    dout = [f"d_band{bit}" for bit in range(6)] + [f"d_fine{bit}" for bit in range(8)]
    dout += ["d_dco_en", "d_gear_out0", "d_gear_out1"]
    dout += [f"d_i{bit}" for bit in range(24)]
    dout += ["d_decision", "d_gear_timeout"]
    return din, dout


def closed_loop_deck(path, header, netlist, band, preset_code, t_enable, stop, compare_at,
                     schedule=SCHEDULE):
    """The whole core with the logic, released from its preset just after compare_at.

    The preset is loaded on the first reference edge, well before the DCO is
    enabled. With compare_at None the preset stays loaded for the whole run,
    which holds the codes and gives the feedback edges of the start.
    """
    preset = int(round(preset_code * 65536))
    preset = max(0, min(preset, (1 << 24) - 1))
    lines = deck_head("Closed loop at N = 16 with the logic in d_cosim", header, netlist)
    lines += enable_source(t_enable)
    lines += reference_source(T_FIRST_REF)
    lines += divider_sources()
    lines.append(core_instance(netlist is None))

    # logic inputs
    lines += [".model to_digital adc_bridge in_low={vdd*0.45} in_high={vdd*0.55} "
              "rise_delay=1p fall_delay=1p",
              ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
              "t_rise=20p t_fall=20p input_load=1e-15",
              ".model pin_high d_pullup load=1e-15",
              ".model pin_low d_pulldown load=1e-15",
              f".model ctrl d_cosim simulation=\"{COSIM}\" delay=5p"]
    lines.append("Aref [ref] [d_clk] to_digital")
    lines.append("Aearly [early] [d_early] to_digital")
    lines.append(f"Vrst rst_src 0 pwl(0 0 {T_RESET:.6g} 0 {T_RESET + 20e-12:.6g} {{vdd}})")
    if compare_at is None:
        lines.append("Vload load_src 0 {vdd}")
        changes = [(0.0, schedule[0][0])]
    else:
        release = compare_at + T_REF / 2
        lines.append(f"Vload load_src 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} "
                     f"{release + 20e-12:.6g} 0)")
        changes, elapsed = [(0.0, schedule[0][0])], 0
        for gear, cycles in schedule[:-1]:
            elapsed += cycles
            changes.append((compare_at + (elapsed + 0.5) * T_REF, schedule[len(changes)][0]))
    for bit in range(2):
        points = [(0.0, (changes[0][1] >> bit) & 1)]
        for when, gear in changes[1:]:
            level = (gear >> bit) & 1
            if level != points[-1][1]:
                points += [(when, points[-1][1]), (when + 20e-12, level)]
        pwl = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"Vgear{bit} gear{bit}_src 0 pwl({pwl})")
    lines.append("Arst [rst_src] [d_rst_n] to_digital")
    lines.append("Aload [load_src] [d_preset_load] to_digital")
    lines.append("Agear [gear0_src gear1_src] [d_gear0 d_gear1] to_digital")
    lines.append("Amode d_preset_mode pin_high")
    for bit in range(6):
        lines.append(f"Apband{bit} d_pband{bit} {'pin_high' if (band >> bit) & 1 else 'pin_low'}")
    for bit in range(24):
        lines.append(f"Api{bit} d_pi{bit} {'pin_high' if (preset >> bit) & 1 else 'pin_low'}")

    # d_cosim takes each vector MSB first
    din, dout = cosim_nodes()
    lines.append(f"Actrl [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] ctrl")

    # logic outputs into the code lines
    for bit in range(6):
        lines.append(f"Aband{bit} [d_band{bit}] [band{bit}_drv] to_analog")
        lines.append(f"Rband{bit} band{bit}_drv band{bit} {{1k*rscale}}")
    for bit in range(8):
        lines.append(f"Afine{bit} [d_fine{bit}] [fine{bit}_drv] to_analog")
        lines.append(f"Rfine{bit} fine{bit}_drv fine{bit} {{1k*rscale}}")
    lines.append("Adecision [d_decision] [decision] to_analog")
    lines.append("Agearout [d_gear_out0 d_gear_out1] [gear_out0 gear_out1] to_analog")

    saved = ["v(ref)", "v(fb)", "v(spine)", "v(xcore.outp)", "v(early)", "v(decision)",
             "v(gear_out0)", "v(gear_out1)", "i(vdd)"] + [f"v(fine{bit})" for bit in range(8)]
    lines += [f".tran 0.5p {stop:.6g} 0 {LOOP_STEP} uic",
              ".control", "set filetype=binary", "run",
              f"write {Path(path).stem}.raw {' '.join(saved)}",
              "echo SIM_END", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def edge_times(data, node, vdd, direction="rise"):
    return crossings(data["time"], data[node], vdd / 2, direction)


def code_at(data, instants, vdd):
    code = np.zeros(len(instants))
    for bit in range(8):
        level = np.interp(instants, data["time"], data[f"v(fine{bit})"]) > vdd / 2
        code += level * (1 << bit)
    return code


def run_loop(run_dir, header, netlist, vdd, band, preset_code, lsb_period, schedule=SCHEDULE):
    """Hold run, closed run and the lock figures, as printed lines."""
    figures = []

    # feedback edges with the codes held
    hold_deck = run_dir / "loop_hold.sp"
    closed_loop_deck(hold_deck, header, netlist, band, preset_code, T_ENABLE,
                     T_ENABLE + 4 * T_REF, None, schedule)
    spicerun.run(hold_deck, run_dir)
    _, hold = read_raw(run_dir / "loop_hold.raw")
    require(hold, ["time", "v(fb)", "v(ref)"])
    fb_edges = edge_times(hold, "v(fb)", vdd)
    ref_edges = edge_times(hold, "v(ref)", vdd)
    usable = fb_edges[fb_edges > T_ENABLE + 1.2 * T_REF]
    if usable.size == 0:
        raise MeasurementError("no feedback edge after the start with the codes held")
    first_edge = usable[0]

    # The DCO is enabled later by the shift that puts that feedback edge 10 ps
    # behind a reference edge. The codes were loaded long before, so the start
    # itself is the same in both runs.
    later = ref_edges[ref_edges >= first_edge - INITIAL_ERROR]
    if later.size == 0:
        raise MeasurementError("the hold run ended before a reference edge after the start")
    shift = later[0] + INITIAL_ERROR - first_edge
    compare_at = later[0]
    cycles = sum(count for _, count in schedule)
    stop = compare_at + (cycles + 0.6) * T_REF

    # closed loop
    loop_deck = run_dir / "loop_closed.sp"
    closed_loop_deck(loop_deck, header, netlist, band, preset_code, T_ENABLE + shift, stop,
                     compare_at, schedule)
    spicerun.run(loop_deck, run_dir)
    _, data = read_raw(run_dir / "loop_closed.raw")
    require(data, ["time", "v(ref)", "v(fb)", "v(spine)", "v(xcore.outp)", "v(early)",
                   "i(vdd)"])

    # figures
    ref = edge_times(data, "v(ref)", vdd)
    fb = edge_times(data, "v(fb)", vdd)
    spine = edge_times(data, "v(spine)", vdd)
    dco = edge_times(data, "v(xcore.outp)", vdd)
    decisions = np.interp(ref - 0.1e-9, data["time"], data["v(early)"]) > vdd / 2
    # tracking from the first edge at which the logic reports gear 3
    tracking = ((np.interp(ref + 1e-9, data["time"], data["v(gear_out0)"]) > vdd / 2)
                & (np.interp(ref + 1e-9, data["time"], data["v(gear_out1)"]) > vdd / 2))
    if not tracking.any():
        raise MeasurementError("the logic never entered the tracking gear")
    t_track = ref[np.argmax(tracking)] + 0.5 * T_REF
    report = lock_report(ref, fb, spine, dco, N_RATIO, t_stop=stop, window=WINDOW,
                         tolerance_ps=10.0, decisions=decisions.astype(int),
                         settle_from=t_track, min_reversals=MIN_REVERSALS)
    power = mean_power_mw(data["time"], data["i(vdd)"], vdd, report.window_start,
                          report.window_end)

    # lock code from the window: mean code corrected for the phase drift
    window_ref = ref[(ref >= report.window_start - 1e-12) & (ref <= report.window_end + 1e-12)]
    codes = code_at(data, window_ref[:-1] + T_REF / 2, vdd)
    errors = phase_errors(window_ref, fb)
    drift = errors[-1] - errors[0]
    lock_code = codes.mean() + drift / (len(codes) * N_RATIO * lsb_period)
    preset_error = preset_code - lock_code

    first = phase_errors(ref, fb)
    start_index = int(np.argmin(np.abs(ref - compare_at)))
    figures.append(f"initial_phase_error_ps = {first[start_index] * 1e12:.3f}")
    figures.append(f"preset_error_lsb = {abs(preset_error):.4f}")
    figures.append(f"tracking_from_cycle = {int(np.argmax(tracking)) - start_index}")
    figures.append(f"reversals_tracking = {report.reversals_before_window}")
    figures.append(f"locked = {report.locked}")
    figures.append(f"static_phase_error_ps = {report.static_phase_error_abs_ps:.3f}")
    figures.append(f"static_phase_error_signed_ps = {report.static_phase_error_ps:.3f}")
    figures.append(f"worst_phase_error_ps = {report.worst_phase_error_ps:.3f}")
    figures.append(f"dj_pp_ps = {report.dj_pp_ps:.3f}")
    figures.append(f"power_mw = {power:.4f}")
    np.savetxt(run_dir / "phase_error_ps.txt", np.column_stack([ref, first * 1e12]),
               header="reference edge (s), phase error at the detector (ps)")
    return figures


def parse_schedule(text):
    """'0:16,1:32,2:32,3:30' as [(gear, cycles)]; empty gives the default."""
    if not text.strip():
        return SCHEDULE
    schedule = []
    for item in text.split(","):
        gear, cycles = (int(part) for part in item.split(":"))
        if not 0 <= gear <= 3 or cycles < 1:
            raise ValueError(f"bad gear schedule item {item!r}")
        schedule.append((gear, cycles))
    if schedule[-1][0] != 3:
        raise ValueError("the schedule must end in the tracking gear")
    return schedule


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    args = parser.parse_args()

    # run folder and views
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / args.corner))
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.sp"
        netlist = run_dir / "cells.sp"
        spicerun.write_header(header, args.corner)
        spicerun.write_netlist(netlist)
    spicerun.prepare(run_dir)
    if not COSIM.exists():
        raise spicerun.SimulationError(f"missing {COSIM}: run make first")
    vdd = spicerun.header_params(header)["vdd"]

    # preset on this netlist
    band, preset_code, lsb_period = find_preset(run_dir, header, netlist, vdd)
    preset_code += float(os.environ.get("PRESET_OFFSET_LSB", "0"))
    print(f"preset_band = {band}")
    print(f"preset_fine = {preset_code:.4f}")
    print(f"fine_lsb_ps = {lsb_period * 1e12:.5f}")

    schedule = parse_schedule(os.environ.get("LOOP_GEARS", ""))
    for line in run_loop(run_dir, header, netlist, vdd, band, preset_code, lsb_period, schedule):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
