#!/usr/bin/env python3
"""Fits the real-number model at one corner and compares its wake-up with the transistors'."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle  # noqa: E402
from stress_run import RunError, expand, link_root_files, ngspice  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_SOURCES = ["model/rx_model.sv", "model/bias_model.sv", "model/tia_model.sv",
                 "model/integ_model.sv", "model/lim_model.sv", "rtl/seq.sv"]
ENABLE = 100.05e-9
BLOCKS = "benches/model_blocks.sp"
WAKE = "benches/model_wake.sp"

# parameter, printed name, printed scale
PRINTED = [
    ("BIAS_VBN", "bias_vbn_v", 1.0),
    ("BIAS_VBN_DELAY", "bias_vbn_delay_ns", 1e9),
    ("BIAS_VBN_RISE", "bias_vbn_rise_ns", 1e9),
    ("BIAS_VDDSW", "bias_vddsw_v", 1.0),
    ("BIAS_RAIL_DELAY", "bias_rail_delay_ns", 1e9),
    ("BIAS_RAIL_RISE", "bias_rail_rise_ns", 1e9),
    ("BIAS_KICK_AT", "bias_kick_at_ns", 1e9),
    ("BIAS_KICK", "bias_kick_mv", 1e3),
    ("BIAS_KICK_TAU", "bias_kick_tau_ns", 1e9),
    ("TIA_VDARK", "tia_vdark_v", 1.0),
    ("TIA_RT", "tia_rt_kohm", 1e-3),
    ("TIA_TAU1", "tia_tau1_ps", 1e12),
    ("TIA_TAU2", "tia_tau2_ps", 1e12),
    ("TIA_TAU_REF", "tia_tau_ref_ns", 1e9),
    ("INTEG_C", "integ_c_pf", 1e12),
    ("INTEG_VBN_TH", "integ_vbn_th_v", 1.0),
    ("INTEG_GM_BOOST", "integ_gm_boost_ua_per_v", 1e6),
    ("INTEG_GM_NARROW", "integ_gm_narrow_ua_per_v", 1e6),
    ("INTEG_I_BOOST", "integ_i_boost_ua", 1e6),
    ("INTEG_I_NARROW", "integ_i_narrow_na", 1e9),
    ("INTEG_TAU_IN", "integ_tau_in_ns", 1e9),
    ("INTEG_RZ", "integ_rz_kohm", 1e-3),
    ("INTEG_VDDSW_ON", "integ_vddsw_on_v", 1.0),
    ("INTEG_DRIVE_PRESET", "integ_drive_preset_v", 1.0),
    ("INTEG_DRIVE_MIN", "integ_drive_min_v", 1.0),
    ("INTEG_DRIVE_MAX", "integ_drive_max_v", 1.0),
    ("INJ_GM", "inj_gm_ua_per_v", 1e6),
    ("INJ_DRIVE_ZERO", "inj_drive_zero_v", 1.0),
    ("INJ_MIN", "inj_min_ua", 1e6),
    ("INJ_MAX", "inj_max_ua", 1e6),
    ("LIM_GAIN", "lim_stage_gain", 1.0),
    ("LIM_TAU", "lim_tau_ps", 1e12),
    ("LIM_SWING1", "lim_swing1_mv", 1e3),
    ("LIM_SWING2", "lim_swing2_mv", 1e3),
    ("LIM_SWING3", "lim_swing3_mv", 1e3),
    ("LIM_VCM", "lim_vcm_v", 1.0),
    ("LOOP_STEP_RESIDUAL", "loop_step_residual_log", 1.0),
]
# printed with the parameters, not written to the parameter file
CHECKS = {"LOOP_STEP_RESIDUAL"}


class FitError(Exception):
    pass


# ---- records

def columns(path, count, rows=10):
    """The value columns of an ngspice wrdata file holding count vectors, at least rows long."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < rows:
        raise FitError(f"{path}: expected {count} vectors, got {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def amperes(word):
    """A light level as ngspice prints it (2E-05) or as the deck names it (20u)."""
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}.get(word[-1:].lower(), 1.0)
    value = float(word[:-1] if scale != 1.0 else word) * scale
    return round(value * 1e9) / 1e9


def operating_points(log):
    """Operating points printed by the block runs, keyed by mode and light in amperes."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) > 3 and words[0] == "op":
            try:
                values = {words[index]: float(words[index + 1]) for index in range(3, len(words) - 1, 2)}
                light = amperes(words[2])
            except ValueError:
                raise FitError(f"unparsed operating point: {line.strip()}") from None
            if (len(words) - 3) % 2 or not all(math.isfinite(value) for value in values.values()):
                raise FitError(f"unparsed operating point: {line.strip()}")
            points[(words[1], light)] = values
    return points


def sweep_end(path, light):
    """Rail, VO and injection at the last point of a dc sweep of the light, which must reach light."""
    scale, (vddsw, vo, injection) = columns(path, 3)
    if abs(scale[-1] - light) > 1e-9:
        raise FitError(f"{path}: the sweep stops at {scale[-1] * 1e6:.3g} uA, not {light * 1e6:.3g} uA")
    return {"vddsw": vddsw[-1], "vo": vo[-1], "injection": injection[-1]}


def printed_value(log, name):
    match = re.search(rf"^{name}\s+(\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise FitError(f"no {name} in the block runs' log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


# ---- fits

def crossing(times, values, level, after=None, rising=True):
    """First instant after `after` at which values pass level in the given direction."""
    start = 0 if after is None else int(np.searchsorted(times, after))
    sign = 1.0 if rising else -1.0
    above = sign * (values[start:] - level) >= 0.0
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if found.size == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = start + found[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def kick(times, values, final, enable, within=1e-6):
    """Instant after enable, height above final and decay time of a bias line's overshoot."""
    window = np.nonzero((times > enable) & (times < enable + within))[0]
    peak = window[np.argmax(values[window])]
    height = values[peak] - final
    if height <= 0:
        return times[peak] - enable, 0.0, 1e-9
    decay = crossing(times, values, final + height / math.e, times[peak], rising=False)
    return times[peak] - enable, height, decay - times[peak]


def edge(times, values, final, enable):
    """Half-way instant after enable and the 50 to 90 % time stretched to a full ramp.

    The ramp passes through the 90 % point, where the integrator starts, and not
    through the slow start of an S-shaped edge.
    """
    half = crossing(times, values, 0.5 * final, enable)
    high = crossing(times, values, 0.9 * final, half)
    return half - enable, (high - half) / 0.4


def two_poles(freq, magnitude, low, high):
    """Two real time constants whose product of poles best fits a normalised magnitude."""
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 8:
        raise FitError("too few ac points for the pole fit")
    omega = 2 * math.pi * freq[keep]
    target = 20 * np.log10(magnitude[keep])

    def search(first, second):
        model = -10 * (np.log10(1 + (omega * first[:, None, None]) ** 2)
                       + np.log10(1 + (omega * second[None, :, None]) ** 2))
        error = np.sum((model - target) ** 2, axis=2)
        row, column = np.unravel_index(np.argmin(error), error.shape)
        return first[row], second[column]

    # a coarse grid, then a fine one around its best point
    grid = np.logspace(-12, -8.5, 141)
    first, second = search(grid, grid)
    fine = np.logspace(-0.05, 0.05, 101)
    first, second = search(first * fine, second * fine)
    return max(first, second), min(first, second)


def corner_frequency(freq, magnitude, reference):
    """First frequency above reference's at which the magnitude is 3 dB below it."""
    level = np.interp(reference, freq, magnitude) / math.sqrt(2)
    return crossing(freq, magnitude, level, reference, rising=False)


def loop_step(params, records, grids, step=100e-12, floor=0.5e-3):
    """Current limit, nulling resistor and input pole of the boost loop that best follow light steps.

    The loop of the model (TIA, VREF filter, integrator with its input pole,
    current limit, capacitor and nulling resistor, injection) is simulated for
    every point of the three grids at once, from balance after each step of the
    light, and compared with the transistors' offset from its value before the
    step on a log scale above floor, so that the tail, which sets the settling
    time, weighs as much as the slewing. Each record is a pair of times and
    offsets. Returns the best point and its RMS error in that scale.
    """
    limit, rz, tau = np.meshgrid(*grids, indexing="ij")
    gm, capacitor = params["INTEG_GM_BOOST"], params["INTEG_C"]
    injection_gm, rt = params["INJ_GM"], params["TIA_RT"]
    reference = 1.0 - math.exp(-step / params["TIA_TAU_REF"])
    sensing = 1.0 - np.exp(-step / tau)
    error = np.zeros_like(rz)
    samples = 0
    for times, offsets in records:
        light = offsets[0] / rt
        vref = np.zeros_like(rz)
        sensed = np.zeros_like(rz)
        held = np.zeros_like(rz)
        injection = np.zeros_like(rz)
        grid = np.arange(times[0], times[-1], step)
        target = np.interp(grid, times, offsets)
        samples += grid.size
        for index in range(grid.size):
            vref = vref + reference * (-rt * injection - vref)
            offset = rt * light - vref
            error += (np.log(np.abs(offset) + floor) - math.log(abs(target[index]) + floor)) ** 2
            sensed = sensed + sensing * (offset - sensed)
            current = np.clip(gm * sensed, -limit, limit)
            held = held - current * step / capacitor
            injection = injection_gm * (held - rz * current)
    best = np.unravel_index(np.argmin(error), error.shape)
    return tuple(grid_[index] for grid_, index in zip(grids, best)) + (math.sqrt(error[best] / samples),)


def step_record(times, offset, at):
    """Offset from its value just before a light step at `at`, until it has come
    within half the settling band, because the slower drift after that would
    outweigh the tail."""
    before = np.interp(at - 1e-9, times, offset)
    moving = np.nonzero((times > at + 1e-9) & (times < at + 0.3e-6) & (np.abs(offset - before) > 0.5e-3))[0]
    if moving.size == 0:
        raise FitError(f"the light step at {at * 1e6:g} us does not move the offset")
    span = (times >= at + 1e-9) & (times <= times[moving[-1]] + 10e-9)
    return times[span], offset[span] - before


def fit(folder):
    with open(os.path.join(folder, "model_blocks.log"), errors="replace") as handle:
        log = handle.read()
    points = operating_points(log)
    for key in [("boost", 20e-6), ("narrow", 5e-6), ("narrow", 20e-6), ("narrow", 60e-6)]:
        if key not in points:
            raise FitError(f"no operating point in {key[0]} mode at {key[1] * 1e6:g} uA")
    typical = points[("narrow", 20e-6)]
    params = {}

    # bias edges from the power-up
    times, (vddsw, vbn, vdata, vref, vo, capacitor, offset, stage1, stage2, stage3) = columns(
        os.path.join(folder, "powerup.txt"), 10)
    params["BIAS_VBN"] = typical["vbn"]
    params["BIAS_VDDSW"] = typical["vddsw"]
    params["BIAS_VBN_DELAY"], params["BIAS_VBN_RISE"] = edge(times, vbn, typical["vbn"], ENABLE)
    params["BIAS_RAIL_DELAY"], params["BIAS_RAIL_RISE"] = edge(times, vddsw, typical["vddsw"], ENABLE)
    params["BIAS_KICK_AT"], params["BIAS_KICK"], params["BIAS_KICK_TAU"] = kick(times, vbn, typical["vbn"], ENABLE)

    # tail threshold from the square law over the reference sweep
    reference, (bias,) = columns(os.path.join(folder, "sweep_reference.txt"), 1, rows=5)
    slope, intercept = np.polyfit(bias, np.sqrt(reference), 1)
    params["INTEG_VBN_TH"] = -intercept / slope
    if not 0.0 < params["INTEG_VBN_TH"] < typical["vbn"]:
        raise FitError(f"tail threshold of {params['INTEG_VBN_TH']:.3f} V outside 0 V to VBN")

    # TIA levels from the three light levels, poles from the ac runs
    light = np.array([5e-6, 20e-6, 60e-6])
    level = np.array([points[("narrow", name)]["vdata"] for name in light])
    slope, intercept = np.polyfit(light, level, 1)
    params["TIA_RT"] = -slope
    params["TIA_VDARK"] = intercept
    freq, (signal, signal_phase, zt, integ, integ_phase, limiter) = columns(
        os.path.join(folder, "ac_narrow.txt"), 6)
    mid = np.interp(20e6, freq, signal)
    params["TIA_TAU1"], params["TIA_TAU2"] = two_poles(
        freq, signal / mid, 20e6, 2.5 * corner_frequency(freq, signal, 20e6))
    filter_freq, (filter_,) = columns(os.path.join(folder, "ac_filter.txt"), 1)
    params["TIA_TAU_REF"] = 1 / (2 * math.pi * corner_frequency(filter_freq, filter_, 1e6))

    # injection: gate drive against current over the three light levels
    drive = np.array([points[("narrow", name)]["vddsw"] - points[("narrow", name)]["vo"] for name in light])
    current = np.array([points[("narrow", name)]["injection"] for name in light])
    gm, zero = np.polyfit(drive, current, 1)
    params["INJ_GM"] = gm
    params["INJ_DRIVE_ZERO"] = -zero / gm
    low = sweep_end(os.path.join(folder, "sweep_low.txt"), -30e-6)
    high = sweep_end(os.path.join(folder, "sweep_high.txt"), 250e-6)
    params["INJ_MIN"], params["INJ_MAX"] = low["injection"], high["injection"]
    params["INTEG_DRIVE_MIN"] = low["vddsw"] - low["vo"]
    params["INTEG_DRIVE_MAX"] = high["vddsw"] - high["vo"]

    # integrator: Miller capacitor, gm over C where its transfer integrates
    params["INTEG_C"] = printed_value(log, "miller")
    params["INTEG_GM_NARROW"] = np.interp(1e3, freq, integ) * 2 * math.pi * 1e3 * params["INTEG_C"]
    boost_freq, boost = columns(os.path.join(folder, "ac_boost.txt"), 6)
    params["INTEG_GM_BOOST"] = np.interp(1e5, boost_freq, boost[3]) * 2 * math.pi * 1e5 * params["INTEG_C"]

    # narrow slewing: VO's mean slope late in the narrow step, where the
    # nulling resistor's drop has settled
    late = (times > 2.95e-6) & (times < 3.1e-6)
    params["INTEG_I_NARROW"] = params["INTEG_C"] * abs(np.polyfit(times[late], vo[late], 1)[0])

    # boost slewing, nulling resistor and input pole from the boost loop's steps up at 1 us and down at 1.4 us
    grids = (np.linspace(10e-6, 80e-6, 15), np.linspace(0.0, 12e3, 25), np.logspace(-9.5, -7.5, 21))
    records = [step_record(times, offset, 1.0e-6), step_record(times, offset, 1.4e-6)]
    (params["INTEG_I_BOOST"], params["INTEG_RZ"], params["INTEG_TAU_IN"],
     params["LOOP_STEP_RESIDUAL"]) = loop_step(params, records, grids)

    # loop start: the capacitor's gate drive once the rail is at 90 %
    params["INTEG_VDDSW_ON"] = 0.9 * typical["vddsw"]
    start = crossing(times, vddsw, params["INTEG_VDDSW_ON"], ENABLE)
    params["INTEG_DRIVE_PRESET"] = float(np.interp(start, times, vddsw - capacitor))

    # limiter: gain and bandwidth from the ac run, swings from the boost step
    gain = np.interp(1e6, freq, limiter)
    params["LIM_GAIN"] = gain ** (1 / 3)
    bandwidth = corner_frequency(freq, limiter, 1e6)
    params["LIM_TAU"] = math.sqrt(2 ** (1 / 3) - 1) / (2 * math.pi * bandwidth)
    window = (times > 1.01e-6) & (times < 1.03e-6)
    params["LIM_SWING1"] = np.abs(stage1[window]).mean()
    params["LIM_SWING2"] = np.abs(stage2[window]).mean()
    params["LIM_SWING3"] = np.abs(stage3[window]).mean()
    params["LIM_VCM"] = 0.5 * (typical["outp"] + typical["outn"])

    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
    for name in ("TIA_RT", "INTEG_C", "INTEG_GM_BOOST", "INTEG_GM_NARROW", "INTEG_I_BOOST",
                 "INTEG_I_NARROW", "INJ_GM", "LIM_GAIN", "BIAS_RAIL_RISE", "BIAS_VBN_RISE"):
        if params[name] <= 0:
            raise FitError(f"{name} is {params[name]:.4g}, not positive")
    return params


def write_params(params, path, corner):
    lines = [f"// generated by tools/model_bench.py from the block runs at {corner}"]
    for name, _, _ in PRINTED:
        if name in CHECKS:
            continue
        lines.append(f"localparam real {name} = {params[name]:.6e};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ---- simulators

def compose(deck, folder, root, header, cells, kit=None):
    lines = expand(deck, root)
    lines = [line.replace("$ROOT/tools/", os.path.join(root, "tools", "")) for line in lines]
    lines = link_root_files(lines, root, folder)
    if not lines or not lines[0].strip():
        raise RunError(f"{deck} has no title line")
    body = [lines[0], f".include {header}", f".include {cells}"]
    if kit:
        body.append(f".include {kit}")
    target = os.path.join(folder, os.path.basename(deck))
    with open(target, "w") as handle:
        handle.write("\n".join(body + lines[1:]) + "\n")
    return target


def icarus(root, folder, params_dir, top, extra=(), defines=()):
    """Compiles the model with a bench and runs it in folder; the bench's printed lines."""
    out = os.path.abspath(os.path.join(folder, top + ".vvp"))
    sources = [os.path.join(root, name) for name in MODEL_SOURCES + list(extra)]
    command = ["iverilog", "-g2012", "-Wall", "-I", params_dir, "-I", os.path.join(root, "model"),
               "-s", top, "-o", out] + [f"-P{top}.{name}={value}" for name, value in defines] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise RunError(f"iverilog: {(result.stderr or result.stdout).strip() or result.returncode}")
    result = subprocess.run(["vvp", "-n", out], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower() or result.stderr.strip():
        raise RunError(f"vvp {top}: {(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def fitted(root, folder, header, cells, corner):
    """Runs the block runs at a corner and writes the fitted parameter file; its folder and the parameters."""
    blocks = compose(BLOCKS, folder, root, header, cells)
    ngspice(blocks, folder)
    params = fit(folder)
    params_dir = os.path.join(folder, "model")
    os.makedirs(params_dir, exist_ok=True)
    write_params(params, os.path.join(params_dir, "params.svh"), corner)
    return params_dir, params


def pattern(root, folder, params_dir, bits, average, amplitude, start=1.2e-6, sample=50):
    """The model from power-down on a light carrying bits from start; the limiter output record."""
    with open(os.path.join(folder, "bits.txt"), "w") as handle:
        handle.write("\n".join(str(bit) for bit in bits) + "\n")
    defines = [("COUNT", len(bits)), ("AVERAGE", repr(average)), ("AMPLITUDE", repr(amplitude)),
               ("START", round(start * 1e12)), ("SAMPLE", sample)]
    printed = icarus(root, folder, params_dir, "pattern_tb", ["model/pattern_tb.sv"], defines)
    if "ready_ns" not in printed:
        raise RunError("the pattern bench printed no READY time")
    # contiguous columns, because np.interp copies a strided one on every call
    record = np.loadtxt(os.path.join(folder, "eye.txt"), ndmin=2)
    if record.shape[1] != 2 or not np.all(np.isfinite(record)):
        raise RunError("the pattern bench wrote a garbled record")
    return np.ascontiguousarray(record[:, 0]), np.ascontiguousarray(record[:, 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        kit = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model: {tool} is not installed", file=sys.stderr)
            return 1

    try:
        if not os.path.isfile(kit):
            raise RunError(f"no standard cells at {kit}")

        params_dir, params = fitted(root, folder, header, cells, corner)

        # the parameters are printed first, so that a failed wake-up still shows them
        for name, printed, scale in PRINTED:
            print(f"{printed} = {params[name] * scale:.6g}", flush=True)

        # the model's wake-up
        icarus(root, params_dir, params_dir, "wake_tb", ["model/wake_tb.sv"])
        model_times, model_offsets = settle.read_record(os.path.join(params_dir, "wake.txt"))
        model_settle = settle.settling_time(model_times, model_offsets, 100e-9)

        # the transistors' wake-up
        wake = compose(WAKE, folder, root, header, cells, kit)
        ngspice(wake, folder)
        times, offsets = settle.read_record(os.path.join(folder, "wake_offset.txt"))
        transistor_settle = settle.settling_time(times, offsets, ENABLE)
    except (RunError, FitError, settle.SettleError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if transistor_settle <= 0:
        print("model: the transistors' offset never leaves the band", file=sys.stderr)
        return 1

    error = 100 * abs(model_settle - transistor_settle) / transistor_settle
    print(f"wake_err_pct = {error:.2f}")
    print(f"settle_model_ns = {model_settle * 1e9:.2f}")
    print(f"settle_transistors_ns = {transistor_settle * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
