#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse.py  charge per cycle, gain and settling from the pulse bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

LEVELS = ("0.3", "0.6", "0.9")
SMALL_ERROR = 0.1e-9
LARGE_ERROR = (0.5e-9, 1.5e-9)
LINEAR_FROM = 0.1e-9
LINEAR_TO = 1.5e-9
SETTLE_SHARE = 0.05
SETTLE_FLOOR = 2e-3
LOCK_LEVEL = "0.6"
LOCK_MEASURED = 4


class PulseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Columns of a wrdata table with a header line, by name."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"{path.name} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise PulseError(f"{path.name} has no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise PulseError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PulseError(f"{path.name} line {number} is not numeric") from None
    if not rows:
        raise PulseError(f"{path.name} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PulseError(f"{path.name} holds a value that is not finite")
    return [table[:, header.index(name)] for name in names]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def cycle_charges(time, current, starts, stops):
    """Charge delivered in each window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise PulseError("waveform is too short or its columns differ in length")
    if np.any(np.diff(time) < 0):
        raise PulseError("waveform time is not monotonic")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if np.any(starts < time[0]) or np.any(stops > time[-1]) or np.any(stops <= starts):
        raise PulseError("a charge window lies outside the waveform")
    return np.interp(stops, time, cumulative) - np.interp(starts, time, cumulative)


def pump_current(phase, charge, span=LARGE_ERROR):
    """Up and down currents from the slopes at large errors, where one
    side alone adds charge as the error grows."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    low, high = span[0] * (1 - 1e-9), span[1] * (1 + 1e-9)
    currents = []
    for sign in (1, -1):
        chosen = (sign * phase >= low) & (sign * phase <= high)
        if np.count_nonzero(chosen) < 2:
            raise PulseError("too few large phase errors to give the pump current")
        currents.append(float(np.polyfit(phase[chosen], charge[chosen], 1)[0]))
    return currents[0], currents[1]


def largest_mismatch(slopes):
    """Largest |up - down| over (up, down) pairs of slopes, one pair a level."""
    slopes = [tuple(pair) for pair in slopes]
    if not slopes or any(len(pair) != 2 for pair in slopes):
        raise PulseError("no pair of up and down slopes to compare")
    values = np.asarray(slopes, dtype=float)
    if not np.all(np.isfinite(values)):
        raise PulseError("an up or down slope is not finite")
    return float(np.max(np.abs(values[:, 0] - values[:, 1])))


def charge_at_zero(phase, charge):
    phase = np.asarray(phase, dtype=float)
    zero = np.flatnonzero(np.abs(phase) < 1e-15)
    if zero.size != 1:
        raise PulseError("the phase plan holds no single zero error")
    return float(np.asarray(charge)[zero[0]])


def slope_near_zero(phase, charge, span=SMALL_ERROR):
    """Least-squares slope of charge against phase over |phase| <= span."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    chosen = np.abs(phase) <= span * (1 + 1e-9)
    if np.count_nonzero(chosen) < 3 or phase[chosen].min() >= 0 or phase[chosen].max() <= 0:
        raise PulseError("too few phase errors on both sides of zero")
    return float(np.polyfit(phase[chosen], charge[chosen], 1)[0])


def linearity_pct(phase, charge, icp, low=LINEAR_FROM, high=LINEAR_TO):
    """Largest departure of charge from Icp times the error, in % of the ideal,
    with the charge at zero error taken off."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if icp <= 0:
        raise PulseError("pump current is not positive")
    chosen = (np.abs(phase) >= low * (1 - 1e-9)) & (np.abs(phase) <= high * (1 + 1e-9))
    if not np.any(chosen & (phase > 0)) or not np.any(chosen & (phase < 0)):
        raise PulseError("no phase errors in the linearity range on one side")
    ideal = icp * phase[chosen]
    error = charge[chosen] - charge_at_zero(phase, charge) - ideal
    return float(np.max(np.abs(error / ideal)) * 100)


def dead_zone(phase, charge, icp):
    """Width of the interval around zero error whose local slope is below
    half of Icp."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    slope = np.diff(charge) / np.diff(phase)
    flat = slope < icp / 2
    zero = int(np.flatnonzero(np.abs(phase) < 1e-15)[0]) if np.any(np.abs(phase) < 1e-15) else None
    if zero is None:
        raise PulseError("the phase plan holds no zero error")
    low = zero
    while low > 0 and flat[low - 1]:
        low -= 1
    high = zero
    while high < flat.size and flat[high]:
        high += 1
    return float(phase[high] - phase[low])


def step_time(time, out):
    """Start of the step of the held output."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    moved = np.flatnonzero(np.abs(out - out[0]) > 1e-3)
    if moved.size == 0:
        raise PulseError("the held output has no step")
    return float(time[max(moved[0] - 1, 0)])


def settle_time(time, value, start, band, target=None):
    """Time after start at which value last leaves a band around target, or
    around its final value if no target is given. A value that ends outside
    the band, or still moves by more than the band over the last 2 ns, has
    not settled, and the whole record after start is returned."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not np.any(time <= start) or time[-1] - start < 4e-9:
        raise PulseError("the waveform does not cover the step")
    tail = value[time >= time[-1] - 2e-9]
    if tail.max() - tail.min() > band:
        return float(time[-1] - start)
    if target is None:
        target = value[time >= time[-1] - 1e-9].mean()
    outside = np.flatnonzero((time > start) & (np.abs(value - target) > band))
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size:
        return float(time[-1] - start)
    return float(time[outside[-1] + 1] - start)


def follower_settle(time, error, start, band):
    """Settling time of a follower's error from its input. The error must
    end within band of its value before the step, or the follower has not
    settled and the whole record after start is returned."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    before = error[(time > start - 2e-9) & (time < start - 0.5e-9)]
    if before.size == 0:
        raise PulseError("no record of the follower before the step")
    final = error[time >= time[-1] - 1e-9].mean()
    if abs(final - before.mean()) > band:
        return float(time[-1] - start)
    return settle_time(time, error, start, band)


def band_of(time, value, start, share=SETTLE_SHARE, floor=SETTLE_FLOOR):
    """Settling band: share of the change across the step, or floor."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    change = value[time >= time[-1] - 1e-9].mean() - value[time <= start][-1]
    return max(share * abs(change), floor)


# ----------------------------------------------------------------------------
# Lock run
# ----------------------------------------------------------------------------

def block_means(charge, lead, block, measured=LOCK_MEASURED, level=None):
    """Lead, mean charge per cycle and mean level over the last measured cycles
    of each lead block, in the order the blocks ran. Cycles of block -1 are
    warm-up and are not measured."""
    charge = np.asarray(charge, dtype=float)
    lead = np.asarray(lead, dtype=float)
    block = np.asarray(block, dtype=float)
    level = np.zeros_like(charge) if level is None else np.asarray(level, dtype=float)
    if not charge.size == lead.size == block.size == level.size:
        raise PulseError("the lock plan and its charges differ in length")
    if np.any(block != np.round(block)):
        raise PulseError("a lock block number is not whole")
    numbers = [int(number) for number in dict.fromkeys(block) if number >= 0]
    if sorted(numbers) != list(range(len(numbers))):
        raise PulseError("the lock blocks are not numbered in turn")
    leads, charges, levels = [], [], []
    for number in numbers:
        cycles = np.flatnonzero(block == number)
        if np.any(np.diff(cycles) != 1):
            raise PulseError(f"lock block {number} is not one run of cycles")
        if cycles.size < measured:
            raise PulseError(f"lock block {number} holds {cycles.size} cycles, fewer than {measured}")
        if np.ptp(lead[cycles]) > 1e-15:
            raise PulseError(f"the lead of lock block {number} is not held")
        last = cycles[-measured:]
        leads.append(lead[last[0]])
        charges.append(charge[last].mean())
        levels.append(level[last].mean())
    return np.array(leads), np.array(charges), np.array(levels)


def lock_slope(leads, charges):
    """Slope of charge per cycle against lead through the block means, and the
    lead where that line crosses zero."""
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if np.unique(leads).size < 2:
        raise PulseError("the lock run needs two or more distinct leads")
    slope, intercept = np.polyfit(leads, charges, 1)
    if slope == 0:
        raise PulseError("the lock run's charge does not change with the lead")
    return float(slope), float(-intercept / slope)


def held_slope(phase, charge, low, high):
    """Slope of the held charge per cycle over the sweep's phases that span
    low to high, from the last phase at or below low to the first at or
    above high."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    below = phase[phase <= low * (1 + 1e-9)]
    above = phase[phase >= high * (1 - 1e-9)]
    if below.size == 0 or above.size == 0:
        raise PulseError("the held sweep does not span the lock run's leads")
    chosen = (phase >= below.max()) & (phase <= above.min())
    if np.count_nonzero(chosen) < 2:
        raise PulseError("too few held phases over the lock run's leads")
    return float(np.polyfit(phase[chosen], charge[chosen], 1)[0])


def lock_gain(folder, phase, charge):
    """Slope into the filter over the held slope at the same leads, the two
    slopes and the zero lead, from the lock run's files in folder."""
    folder = Path(folder)
    starts, stops, leads, blocks = read_columns(
        folder / "pulse_lock_plan.txt", ("lock_start", "lock_stop", "lock_lead", "lock_block"))
    time, out, current = read_columns(folder / "pulse_lock_wave", ("time", "out_node", "charge_current"))
    charges = cycle_charges(time, current, starts, stops)
    levels = cycle_charges(time, out, starts, stops) / (stops - starts)
    block_leads, block_charges, block_levels = block_means(charges, leads, blocks, level=levels)
    swung, zero = lock_slope(block_leads, block_charges)

    # The held runs take offset code 0. The sink only shifts their charge,
    # and their slope over these leads is that of code 3 within 0.1 %.
    held = held_slope(phase, charge, block_leads.min(), block_leads.max())
    if not swung > 0 or not held > 0:
        raise PulseError("the charge per cycle does not rise with the lead")
    return {"lock_gain": swung / held, "lock_slope_ua": swung * 1e6, "lock_held_slope_ua": held * 1e6,
            "lock_zero_ns": zero * 1e9, "lock_level_min_v": block_levels.min(),
            "lock_level_max_v": block_levels.max()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def evaluate(folder):
    folder = Path(folder)
    starts, stops, phase = read_columns(folder / "pulse_plan.txt", ("plan_start", "plan_stop", "plan_phase"))

    figures = {}
    curves = []
    gains, linearity, zones, settles, comp_settles, slopes = [], [], [], [], [], []
    extremes = {"vcp": [], "vcn": [], "x_error": []}
    for level in LEVELS:
        time, out, current, x_node, vcp, vcn = read_columns(
            folder / f"pulse_wave_{level}",
            ("time", "out_node", "charge_current", "x_node", "vcp_node", "vcn_node"))
        charge = cycle_charges(time, current, starts, stops)
        if level == LOCK_LEVEL:
            held_charge = charge
        up, down = pump_current(phase, charge)
        if min(up, down) <= 0:
            raise PulseError(f"pump current at {level} V is not positive")
        icp = (up + down) / 2
        slopes.append((up, down))
        curves += [(float(level), p * 1e9, q * 1e15) for p, q in zip(phase, charge)]

        gain = slope_near_zero(phase, charge) / icp
        gains.append(gain)
        linearity.append(linearity_pct(phase, charge, icp))
        zones.append(dead_zone(phase, charge, icp))
        tag = f"{round(float(level) * 100):03d}"
        figures[f"iup_ua_{tag}"] = up * 1e6
        figures[f"idn_ua_{tag}"] = down * 1e6
        figures[f"gain_ratio_{tag}"] = gain
        figures[f"charge_zero_fc_{tag}"] = charge_at_zero(phase, charge) * 1e15

        start = step_time(time, out)
        settles.append(follower_settle(time, x_node - out, start, band_of(time, out, start)))
        comp_settles.append(max(settle_time(time, node, start, band_of(time, node, start)) for node in (vcp, vcn)))
        sweep = time < start
        extremes["vcp"] += [vcp.min(), vcp.max()]
        extremes["vcn"] += [vcn.min(), vcn.max()]
        extremes["x_error"].append(np.max(np.abs(x_node[sweep] - out[sweep])))

    figures["gain_ratio_min"] = min(gains)
    figures["gain_ratio_max"] = max(gains)
    figures["mismatch_ua"] = largest_mismatch(slopes) * 1e6
    figures["linearity_pct"] = max(linearity)
    figures["dead_zone_ps"] = max(zones) * 1e12
    figures["step_settle_ns"] = max(settles) * 1e9
    figures["comp_settle_ns"] = max(comp_settles) * 1e9
    figures["vcp_min_v"] = min(extremes["vcp"])
    figures["vcp_max_v"] = max(extremes["vcp"])
    figures["vcn_min_v"] = min(extremes["vcn"])
    figures["vcn_max_v"] = max(extremes["vcn"])
    figures["x_error_mv"] = max(extremes["x_error"]) * 1e3
    figures.update(lock_gain(folder, phase, held_charge))
    return figures, curves


def write_curves(path, curves):
    with open(path, "w") as table:
        table.write("out_v phase_ns charge_fc\n")
        for out_v, phase_ns, charge_fc in curves:
            table.write(f"{out_v:.2f} {phase_ns:.3f} {charge_fc:.4f}\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, curves = evaluate(folder)
    except PulseError as error:
        print(f"pulse.py: {error}", file=sys.stderr)
        return 1
    write_curves(folder / "pulse_curves.txt", curves)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
