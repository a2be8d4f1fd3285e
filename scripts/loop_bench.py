#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_bench.py  closed transistor loop at one corner
# ----------------------------------------------------------------------------
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import sleep

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import pump_pulse  # noqa: E402
from measure import (MeasureError, correction_check, count_check, first_regular_edge, local_gain,  # noqa: E402
                     mean_frequency, nodesets, phase_errors, phase_tone, read_named, read_state, ripple_amplitude,
                     rising_crossings, sideband_dbc, slips_read, window_errors, window_mean, worst)
from signoff_corner import BenchError, corner, run_ngspice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit as model_fit  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/loop"

# ----------------------------------------------------------------------------
# Channel and loop settings
# ----------------------------------------------------------------------------

F_REF       = 125e6
MODULUS     = 8191
NINT        = 26
X_WORD      = 3276                        # 3.30 GHz channel
F_TARGET    = F_REF * (NINT + X_WORD / MODULUS)
KVCO_NOM    = 80e6                        # Hz/V, gain the filter was placed for
LOOP_GAIN   = 1.0
OFFSET      = 3                           # pump offset code, 4 % of Icp a step
PHASE_ERROR = 0.2e-9                      # feedback leads its locked phase by this at the start
RUN_TIME    = 3.0e-6
WINDOW      = 64 / F_REF                  # one lock window, 64 reference cycles
WINDOWS     = 4                           # lock is judged on the worst of the last four
TONE_FLOOR  = 2e6                         # tones are counted beyond the loop bandwidth
SLIP_CYCLES = 256                         # the logic's slip window
SPUR_SPAN   = 1e-6                        # vctrl record for the reference spur
BAND_GUESS  = 16
LOCK_CENTRE = 0.5                         # V, where the varactor's gain is highest at every corner
FIT_VOLTS   = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
DIVIDER_DELAY = 250e-12                   # clkp to out of the transistor divider at 3.3 GHz, typical
BASE_KICK   = 0.05                        # V on one tank base, so the oscillator starts at once

# The modulator moves the divider phase by up to 1.97 oscillator cycles
# (0.60 ns) either side of its mean on this channel. In lock the offset sink
# is balanced by an up pulse of STATIC_PHASE every reference cycle, 0.96 ns
# at code 3, the 12 uA that the filter design and the jitter estimate take.
# Code 2 (0.64 ns) also keeps the phase error on one side, but its settling
# runs crossed into the pump's excess charge near zero error and carried a
# -35.6 dBc tone at typical. The settling run starts 0.2 ns from this phase,
# and the transistor cycles start at it.
STATIC_PHASE = 0.04 * OFFSET / F_REF

# Step limits. The oscillator runs keep 50 steps a cycle. The settling run
# has no tank, so the pump and PFD edges set its steps.
STEP_FIT    = 1 / (F_TARGET * 50)
STEP_SETTLE = 200e-12
STEP_CYCLES = 1 / (F_TARGET * 50)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(text, values):
    """The deck with each named .param set to its value; every name must appear exactly once."""
    found = dict.fromkeys(values, 0)

    def one(line):
        if not line.startswith(".param"):
            return line
        for name, value in values.items():
            line, count = re.subn(rf"\b{name}(\s*=\s*)\S+", lambda m: f"{name}{m.group(1)}{value}", line)
            found[name] += count
        return line

    text = "\n".join(one(line) for line in text.split("\n"))
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError("deck parameters not found exactly once: " + ", ".join(wrong))
    return text


def number(value):
    if isinstance(value, str):
        return value
    return str(value) if isinstance(value, (int, np.integer)) else f"{value:.9g}"


def run_deck(setup, name, deck, values, files=None):
    """Run a copy of a deck under benches/loop with its parameters set; return its folder."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    links = {"header.spice": setup["header"], "cells.spice": setup["netlist"],
             "stdcells.spice": STDCELLS, "root": ROOT}
    for link, target in links.items():
        path = folder / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target)
    for file, text in (files or {}).items():
        (folder / file).write_text(text)
    text = fill((DECKS / deck).read_text(), {key: number(value) for key, value in values.items()})
    (folder / deck).write_text(text)
    run_ngspice(folder, deck, name)
    return folder


# ----------------------------------------------------------------------------
# Co-simulated logic
# ----------------------------------------------------------------------------

COSIM_LIBRARIES = ["benches/lib/settle_cosim.sp", "benches/lib/logic_cosim.sp"]
SIM_ARGS = re.compile(r'^\+?\s*sim_args\s*=\s*\[\s*"root/([^"]+)"\s*\]', re.M)


def logic_images(root=ROOT, libraries=COSIM_LIBRARIES):
    """Icarus images that the loop decks load through d_cosim, each checked before any run.

    ngspice only prints "Unable to open input file" for a missing image and
    runs on with the logic silent, so the bench would later blame the divider.
    """
    images = []
    for library in libraries:
        try:
            text = (root / library).read_text()
        except OSError as error:
            raise BenchError(f"co-simulation library {library}: {error}") from error
        found = SIM_ARGS.findall(text)
        if not found:
            raise BenchError(f"{library} names no Icarus image in sim_args")
        images += [root / name for name in found]
    for image in images:
        if not image.is_file() or image.stat().st_size == 0:
            raise BenchError(f"the co-simulated logic is not built: {image} is missing or empty (run make rtl)")
    return images


def first_edge(time, fb, vdd, after):
    edges = rising_crossings(time, fb, vdd / 2)
    edges = edges[edges > after]
    if edges.size == 0:
        raise BenchError(f"the divider gave no edge after {after * 1e9:.0f} ns")
    return edges[0]


# ----------------------------------------------------------------------------
# Oscillator at the corner, loaded as in the loop
# ----------------------------------------------------------------------------

def vco_run(setup, name, band, levels, port=False):
    """Frequency of one band at each level after the first, from one stepped transient.

    The first level holds while the tank starts, and is not measured. With port set, the
    charge drawn by the step from 0.5 to 0.6 V gives the control-port capacitance.
    """
    settle, span = 2e-9, 8e-9
    values = {"band": band, "steps": len(levels), "span": span, "tmax": STEP_FIT}
    values.update({f"l{index}": level for index, level in enumerate(levels + [levels[-1]] * (9 - len(levels)))})
    folder = run_deck(setup, name, "vco.sp", values)
    table = read_named(folder / "vco.txt")
    time, (diff, current) = table["time"], list(table.values())[1:]
    freqs = [mean_frequency(time, diff, index * span + settle, (index + 1) * span) for index in range(1, len(levels))]
    if not port:
        return freqs
    steps = [index for index in range(1, len(levels)) if (levels[index - 1], levels[index]) == (0.5, 0.6)]
    if not steps:
        raise BenchError("the levels hold no step from 0.5 to 0.6 V for the control port")
    edge = steps[0] * span
    inside = (time >= edge - 0.1e-9) & (time <= edge + settle)
    capacitance = abs(np.trapezoid(current[inside], time[inside])) / 0.1
    if not 0 < capacitance < 2e-12:
        raise BenchError(f"{name}: control-port capacitance of {capacitance:.3g} F")
    return freqs, capacitance


def table_run(setup, band):
    return vco_run(setup, f"vco_b{band}_table", band, [FIT_VOLTS[0]] + FIT_VOLTS, port=True)


def fit_oscillator(setup, log, workers=2):
    """Band nearest the channel at the lock centre, the band step, and that band's curve and control port.

    Two runs go at a time: the first two bands together, then each further
    band beside its own curve, which is kept if that band is chosen. The
    choice is the one that the bands taken one at a time would give.
    """
    runs, logged = {}, set()
    pool = ThreadPoolExecutor(max_workers=workers)

    def start(band):
        if band not in runs:
            runs[band] = pool.submit(vco_run, setup, f"vco_b{band}", band, [LOCK_CENTRE, LOCK_CENTRE])

    def sweep(band):
        start(band)
        frequency = runs[band].result()[0]
        if band not in logged:
            logged.add(band)
            log(f"band {band}: {frequency / 1e9:.4f} GHz at {LOCK_CENTRE} V")
        return frequency

    try:
        band, other = BAND_GUESS, BAND_GUESS + 1
        start(band)
        start(other)
        step = (sweep(other) - sweep(band)) / (other - band)
        if step <= 0:
            raise BenchError("the frequency does not rise with the band code")
        table = None
        for _ in range(4):
            new = band not in runs
            start(band)
            ahead = pool.submit(table_run, setup, band) if new else None
            move = int(round((F_TARGET - sweep(band)) / step))
            if move == 0:
                table = ahead
                break
            band = min(31, max(0, band + move))
        freqs, cport = (table or pool.submit(table_run, setup, band)).result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return band, step, freqs, cport


def preset(volts, freqs, target=F_TARGET):
    """Control voltage for the channel on the band's piecewise-linear curve, and its slope there."""
    for index in range(len(volts) - 1):
        low, high = freqs[index], freqs[index + 1]
        if min(low, high) <= target <= max(low, high) and high != low:
            slope = (high - low) / (volts[index + 1] - volts[index])
            return volts[index] + (target - low) / slope, slope
    raise BenchError(f"the band does not reach {target / 1e9:.4f} GHz between {volts[0]} and {volts[-1]} V")


def channel_frequency(nint, frac):
    return F_REF * (nint + frac / MODULUS)


def channel_at(volts, freqs, level):
    """Channel word whose frequency lies nearest the band's curve at level, and that frequency."""
    order = np.argsort(volts)
    volts, freqs = np.asarray(volts, dtype=float)[order], np.asarray(freqs, dtype=float)[order]
    if not volts[0] <= level <= volts[-1]:
        raise BenchError(f"the band's curve spans {volts[0]} to {volts[-1]} V and does not reach {level:.4f} V")
    ratio = np.interp(level, volts, freqs) / F_REF
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * MODULUS))
    if frac == MODULUS:
        nint, frac = nint + 1, 0
    return nint, frac, channel_frequency(nint, frac)


def pump_trim(kvco):
    """Six-bit code that sets Icp times Kvco to LOOP_GAIN of the filter's nominal product."""
    current = LOOP_GAIN * 100e-6 * KVCO_NOM / kvco
    return int(min(63, max(0, round(64 * current / 100e-6 - 32))))


def fitted_oscillator(volts, freqs):
    order = np.argsort(volts)
    control = " ".join(f"{volts[i]:.4f}" for i in order)
    frequency = " ".join(f"{freqs[i]:.6e}" for i in order)
    return f"""* fit.sp  oscillator fitted at this corner by scripts/loop_bench.py
.subckt vco_fit vctrl clk
aosc vctrl clk vco_fit_table
.model vco_fit_table d_osc(cntl_array = [{control}]
+ freq_array = [{frequency}]
+ duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.ends vco_fit
"""


# ----------------------------------------------------------------------------
# Settling run: oscillator and divider behavioural, fitted at this corner
# ----------------------------------------------------------------------------

def settle_run(setup, codes, vctrl, volts, freqs, cport, channel=(NINT, X_WORD)):
    """Lock from the preset with a phase error, judged on the fitted curve at vctrl."""
    nint, frac = channel
    target = channel_frequency(nint, frac)
    files = {"fit.sp": fitted_oscillator(volts, freqs)}
    values = dict(codes, vpreset=vctrl, cport=cport, n_int=nint, x_frac=frac, tdiv=DIVIDER_DELAY, tmax=STEP_SETTLE)
    folder = run_deck(setup, "settle_dry", "settle.sp", dict(values, tref=1.0, thold=1.0, tstop=20e-9), files)
    dry = read_named(folder / "settle.txt")
    tref = first_edge(dry["time"], dry["v(fb)"], setup["vdd"], 2e-9) - STATIC_PHASE + PHASE_ERROR
    stop = tref + RUN_TIME
    before = cpu()
    folder = run_deck(setup, "settle", "settle.sp", dict(values, tref=tref, thold=tref - 1e-9, tstop=stop), files)
    run_cpu = cpu() - before
    table = read_named(folder / "settle.txt")
    # ngspice may write its last point a few ps past tstop (4 ps at slow)
    if table["time"][-1] < stop - 0.1e-9:
        raise BenchError(f"the settling run ended at {table['time'][-1]:.4g} s, not {stop:.4g} s")
    settled = lock_figures(table, "v(xloop.cpout)", volts, freqs, table["time"][-1], setup["vdd"], target)
    if not settled["inner"]:
        raise BenchError("the settling run wrote no inner pump nodes")
    settled["response"] = transistor_response(table, setup["vdd"])
    settled.update(slips_and_spur(table, volts, freqs, settled["vctrl"], setup["vdd"]))
    settled["run_cpu"] = run_cpu
    return settled


# vctrl_low and vctrl_high after the logic's synchronizer
WATCH_VECTORS = ("v(watch_low)", "v(watch_high)")


def lock_figures(table, pump_vector, volts, freqs, stop, vdd, target=F_TARGET):
    """Window errors, tone, phase error and pump extremes of a settling run."""
    time, vc, pump = table["time"], table["v(vctrl)"], table[pump_vector]
    begin = stop - WINDOWS * WINDOW
    fb_edges = rising_crossings(time, table["v(fb)"], vdd / 2)
    phase = phase_errors(rising_crossings(time, table["v(ref)"], vdd / 2), fb_edges[fb_edges >= begin], 1 / F_REF)
    order = np.argsort(volts)
    frequency = np.interp(vc, np.asarray(volts)[order], np.asarray(freqs)[order])
    errors = window_errors(time, frequency, target, stop, WINDOW, WINDOWS)
    tone, tone_frequency = phase_tone(time, frequency, begin, stop, TONE_FLOOR)
    last = time >= stop - WINDOW
    inner = {name: (values.min(), values.max()) for name, values in table.items()
             if name not in ("time", "v(vctrl)", pump_vector, "v(fb)", "v(ref)", "v(slip)", *WATCH_VECTORS)}
    return {
        "errors": errors,
        "vctrl": window_mean(time, vc, stop - WINDOW, stop),
        "pump_low": pump[last].min(),
        "pump_high": pump[last].max(),
        "tone_dbc": tone,
        "tone_hz": tone_frequency,
        "phase_low": phase.min(),
        "phase_high": phase.max(),
        "phase_mean": phase.mean(),
        "inner": inner,
        "points": time.size,
    }


def slips_and_spur(table, volts, freqs, vctrl, vdd):
    """Slips and watch inputs read by the logic over the last SLIP_CYCLES and over the whole run, and the reference
    spur.

    The phase step at the start can take vctrl past a watch tap for a few cycles while the loop acquires. The
    sequencer counts the watch only once lock is declared, so the last SLIP_CYCLES are the ones that must be quiet.
    """
    time, ref = table["time"], table["v(ref)"]
    missing = [name for name in ("v(slip)", *WATCH_VECTORS) if name not in table]
    if missing:
        raise BenchError("the settling run wrote no " + ", ".join(missing))
    cycles = rising_crossings(time, ref, vdd / 2).size
    ripple = ripple_amplitude(time, table["v(vctrl)"], F_REF, SPUR_SPAN)
    gain = local_gain(volts, freqs, vctrl)
    flags = [table[name] for name in WATCH_VECTORS]
    watch = [slips_read(time, ref, flag, vdd / 2, cycles) for flag in flags]
    return {"slips": slips_read(time, ref, table["v(slip)"], vdd / 2, SLIP_CYCLES),
            "slips_run": slips_read(time, ref, table["v(slip)"], vdd / 2, cycles), "ref_cycles": cycles,
            "watch": slips_read(time, ref, np.maximum(*flags), vdd / 2, SLIP_CYCLES),
            "watch_low_run": watch[0], "watch_high_run": watch[1],
            "ripple": ripple, "lock_gain": gain, "ref_spur": sideband_dbc(ripple, gain, F_REF)}


# ----------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# ----------------------------------------------------------------------------

def start_state(setup, codes, vctrl):
    """Operating point of the loop without its divider at vctrl.

    Newton starts from a guess made by a power-up run, because it fails from
    a flat guess in the oscillator core.
    """
    values = dict(codes, vpreset=vctrl, n_int=NINT, x_frac=X_WORD, tref=1.0)
    power = run_deck(setup, "power", "start.sp", dict(values, power=1), {"guess.ns": ""})
    guess = nodesets((power / "power.ic").read_text())
    folder = run_deck(setup, "start", "start.sp", dict(values, power=0), {"guess.ns": guess})
    state = (folder / "start.ic").read_text()
    voltages = {node.lower(): float(value) for node, value in read_state(state).items()}
    bases = {node: voltages[node] for node in ("xtop.xvco.base_p", "xtop.vctrl") if node in voltages}
    if len(bases) != 2 or abs(bases["xtop.vctrl"] - vctrl) > 1e-3:
        raise BenchError("the start state lacks the tank base or the preset control voltage")
    return state, bases["xtop.xvco.base_p"] + BASE_KICK


def words(table, edges, half):
    """P word on p3 to p0 just before each divider edge."""
    bits = [table[f"v(p{index})"] for index in (3, 2, 1, 0)]
    return [sum(int(np.interp(edge - 20e-12, table["time"], bit) > half) << (3 - index) for index, bit in enumerate(bits))
            for edge in edges]


def transistor_cycles(setup, codes, vctrl, phase):
    """Ten reference cycles from a control voltage and a mean phase error in lock."""
    state, vbase = start_state(setup, codes, vctrl)
    files = {"start.ic": state}
    values = dict(codes, vbase=vbase, n_int=NINT, x_frac=X_WORD, tmax=STEP_CYCLES)
    folder = run_deck(setup, "cycles_dry", "cycles.sp", dict(values, tref=1.0, thold=1.0, tstop=22e-9), files)
    dry = read_named(folder / "cycles.txt")
    half = setup["vdd"] / 2
    fb_edges = rising_crossings(dry["time"], dry["v(fb)"], half)
    tref = first_regular_edge(rising_crossings(dry["time"], dry["osc"]), fb_edges,
                              words(dry, fb_edges, half), 2e-9) - phase
    stop = tref + 10 / F_REF + 1e-9
    start_cpu = cpu()
    folder = run_deck(setup, "cycles", "cycles.sp", dict(values, tref=tref, thold=tref - 1e-9, tstop=stop), files)
    table = read_named(folder / "cycles.txt")
    time = table["time"]
    half = setup["vdd"] / 2
    vco_edges = rising_crossings(time, table["osc"])
    fb_edges = rising_crossings(time, table["v(fb)"], half)
    fb_edges = fb_edges[fb_edges > tref - 1e-9]
    ref_edges = rising_crossings(time, table["v(ref)"], half)
    if fb_edges.size < 8 or ref_edges.size < 8:
        raise BenchError(f"only {fb_edges.size} divider and {ref_edges.size} reference edges in ten cycles")
    misses, latency, compared = count_check(vco_edges, fb_edges, words(table, fb_edges, half))
    wrong, checked = correction_check(time, table["v(xtop.xloop.cpout)"], ref_edges, fb_edges)
    begin = stop - 5 / F_REF
    vdd_power = window_mean(time, table["pdd"], begin, stop)
    vcc_power = window_mean(time, table["pcc"], begin, stop)
    return {
        "count_errors": misses, "count_latency": latency, "counts_compared": compared,
        "correction_errors": wrong, "corrections_checked": checked,
        "power_mw": 1e3 * (vdd_power + vcc_power), "vdd_power_mw": 1e3 * vdd_power, "vcc_power_mw": 1e3 * vcc_power,
        "vctrl_low": table["v(xtop.vctrl)"][time >= tref].min(),
        "vctrl_end": table["v(xtop.vctrl)"][-1],
        "points": time.size,
        "start_cpu": start_cpu,
    }


# ----------------------------------------------------------------------------
# Model against the settling run on the same phase step
# ----------------------------------------------------------------------------

# The step response is the mean of vctrl over each reference cycle, from the
# first reference edge at the PFD to the next, for every cycle of the run. The
# transistor means come from the settling run's samples, the model's from the
# exact area of vctrl that its filter keeps. agreement_pct is the largest
# difference of the two over the step's peak, the largest excursion of the
# transistor means from their final value (the mean over the last lock window).
RESPONSE_CYCLES = int(round(RUN_TIME * F_REF)) - 1
FINAL_CYCLES  = 64
BIAS_READY    = 1e-12                     # s, the settling run starts from the bias operating point
ALIGN_TRIES   = 4
ALIGN_LIMIT   = 0.1e-12                   # s, model divider edge against the settling run's
MODEL_SOURCES = ["rtl/hk_mash.sv", "rtl/pword.sv", "model/step_tb.sv"]


def agreement(model, transistor, final_cycles=FINAL_CYCLES):
    """Largest difference of two step responses in percent of the transistor run's peak.

    Both are mean vctrl over the same reference cycles. The peak is the largest
    excursion of transistor from its final value, the mean of its last
    final_cycles entries. Returns the percentage, the peak in V and the index
    of the cycle with the largest difference.
    """
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape:
        raise MeasureError(f"step responses of {model.size} and {transistor.size} cycles")
    if transistor.size <= final_cycles or not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError(f"step responses need more than {final_cycles} finite cycles")
    final = transistor[-final_cycles:].mean()
    peak = np.max(np.abs(transistor - final))
    if not peak > 0:
        raise MeasureError("the transistor run shows no step")
    difference = np.abs(model - transistor)
    index = int(np.argmax(difference))
    return 100 * difference[index] / peak, peak, index


def transistor_response(table, vdd, cycles=RESPONSE_CYCLES):
    """First reference edge, the divider edge after it, and mean vctrl over each reference cycle."""
    time = table["time"]
    ref_edges = rising_crossings(time, table["v(ref)"], vdd / 2)
    fb_edges = rising_crossings(time, table["v(fb)"], vdd / 2)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"the settling run holds {ref_edges.size} reference edges, not {cycles + 1}")
    after = fb_edges[fb_edges > ref_edges[0]]
    if after.size == 0:
        raise MeasureError("no divider edge after the first reference edge")
    edges = ref_edges[:cycles + 1]
    means = np.diff(pump_pulse.area_at(time, table["v(vctrl)"], edges)) / np.diff(edges)
    return {"ref": ref_edges[0], "fb": after[0], "means": means}


def read_record(path, cycles=None):
    """Reference edges with vctrl area, and divider edges, from a step_tb record (times in s)."""
    refs, fbs = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    for line in lines:
        words = line.split()
        try:
            if words[0] == "ref" and len(words) == 4:
                refs.append([float(words[1]) * 1e-9, float(words[2])])
            elif words[0] == "fb" and len(words) == 2:
                fbs.append(float(words[1]) * 1e-9)
            else:
                raise ValueError(line)
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}: unreadable line {line!r}") from error
    refs = np.array(refs).reshape(-1, 2)
    if cycles is not None and refs.shape[0] < cycles + 1:
        raise MeasureError(f"{path}: {refs.shape[0]} reference edges, not {cycles + 1}")
    return refs, np.array(fbs)


def model_response(refs, cycles=RESPONSE_CYCLES):
    """Mean vctrl over each reference cycle from the area at each edge."""
    edges, area = refs[:cycles + 1, 0], refs[:cycles + 1, 1]
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the model's reference edges do not rise")
    return np.diff(area) / np.diff(edges)


def block_trims(trim):
    return [trim, trim + 1] if trim < 63 else [trim - 1, trim]


def measure_blocks(setup, trim, offset, level, ctrim, cport):
    """Pump curves at the trim in use, its output capacitance and pulsed zero-charge lead, filter elements and
    PFD reset at this corner."""
    pump = model_bench.pump(setup, block_trims(trim))
    elements = model_bench.filter_values(setup)
    width, _ = model_bench.pfd_reset(setup)
    measured = model_bench.pulsed(setup, trim, offset, level, pump_pulse.LOOP_LEADS, ctrim, cport)
    lead, slope = pump_pulse.zero_lead(measured)
    cp = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in pump["cp"].items()}
    # The DC step keeps the DC curves alone; pulsed_pump adds the pulse run's
    # offset share and switching charge.
    cp["switching"] = model_fit.NO_SWITCHING
    return {"vfrc": pump["vfrc"], "cp": cp, "r_force": pump["r_force"], "elements": elements, "pfd_reset": width,
            "trim": trim, "pump_port": model_bench.pump_port(setup, trim, level), "zero_lead": lead,
            "pulse_slope": slope, "pulse_points": measured.tolist(),
            "lockwin_window": model_bench.lockwin_window(setup)}


def start_beside(setup, codes, level, cport):
    """Block runs, then the ten transistor cycles from the preset, as one process beside the settling run."""
    folder = setup["dir"] / "model_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--beside", str(folder), str(codes["trim"]),
               str(codes["offset"]), f"{level:.6f}", str(codes["band"]), str(codes["ctrim"]), f"{cport:.6e}"]
    with open(folder / "blocks.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
    return process, folder


def write_json(path, value):
    """Write through a temporary name, so a reader never sees half a file."""
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(value))
    partial.rename(path)


def beside_entry(folder, trim, offset, level, band, ctrim, cport):
    folder = Path(folder)
    started = cpu()
    blocks_entry(folder, trim, offset, level, ctrim, cport)
    blocks_cpu = cpu() - started

    # The cycles start in the lock that the fit and the offset code predict:
    # the preset, where the fitted curve gives the channel, and STATIC_PHASE.
    # The settling run's lock lies within its own window errors of the same
    # point on the same fit, and the cycles are judged on divisions, signs
    # and power, none of which turns on that difference.
    setup = dict(corner(), dir=folder / "preset")
    codes = {"band": int(band), "trim": int(trim), "ctrim": int(ctrim), "offset": int(offset)}
    before = cpu()
    cycles = transistor_cycles(setup, codes, float(level), STATIC_PHASE)
    cycles["start_cpu"], cycles["cycles_cpu"] = cycles["start_cpu"] - before, cpu() - cycles["start_cpu"]
    cycles["blocks_cpu"] = blocks_cpu
    write_json(folder / "cycles.json", {key: (value.item() if isinstance(value, np.generic) else value)
                                        for key, value in cycles.items()})


def beside_failed(process, folder, part):
    tail = (folder / "blocks.log").read_text().strip().splitlines()
    return BenchError(f"{part} beside the settling run failed: " + (tail[-1] if tail else f"exit {process.returncode}"))


def finish_blocks(process, folder):
    """Block runs of the beside process, as soon as they are written."""
    path = folder / "blocks.json"
    while not path.exists():
        if process.poll() is not None:
            raise beside_failed(process, folder, "model block runs")
        sleep(1)
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"model block runs: {error}") from error


def finish_cycles(process, folder):
    if process.wait() != 0:
        raise beside_failed(process, folder, "ten transistor cycles")
    try:
        return json.loads((folder / "cycles.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"ten transistor cycles: {error}") from error


def blocks_entry(folder, trim, offset, level, ctrim, cport):
    setup = dict(corner(), dir=Path(folder))
    blocks = measure_blocks(setup, int(trim), int(offset), float(level), int(ctrim), float(cport))
    write_json(Path(folder) / "blocks.json", blocks)


def pulsed_pump(blocks, offset, level):
    """Blocks with the pump's output on the filter's input node, and its offset share and switching charge
    from the pulse run.

    The DC share misses the charge that the PFD and pump move at each pulse,
    so the share is set where the model's pump, with its DC currents and the
    PFD's reset overlap, carries no net charge at the pulse run's zero lead.
    """
    cp = dict(blocks["cp"])
    share = pump_pulse.offset_share(cp, blocks["trim"], level, blocks["pfd_reset"], blocks["zero_lead"])
    cp["switching"] = pump_pulse.switching(np.asarray(blocks["pulse_points"]), cp, blocks["trim"], level,
                                           blocks["pfd_reset"], share)
    scale = share / cp["offset_share"][offset]
    cp["offset_share"] = [value * scale for value in cp["offset_share"]]
    elements = dict(blocks["elements"], C2=blocks["elements"]["C2"] + blocks["pump_port"])
    return dict(blocks, cp=cp, elements=elements)


def step_fit(setup, blocks, band, step, volts, freqs, cport, vco_start):
    """Model fit of this corner, with the loop bench's own oscillator curve and divider."""
    curve = np.asarray(freqs, dtype=float)
    fit = {
        "corner": setup["name"], "source": f"scripts/loop_bench.py (bench loop, corner {setup['name']})",
        "vdd": setup["vdd"], "vfrc": blocks["vfrc"], "bias_start": BIAS_READY, "pfd_reset": blocks["pfd_reset"],
        "lockwin_window": blocks["lockwin_window"], "cp": blocks["cp"], "elements": blocks["elements"], "cport": cport,
        "r_force": blocks["r_force"],
        "vco": {"volts": list(volts), "measured": {band: list(curve)},
                "table": [curve + (code - band) * step for code in range(model_fit.VCO_BANDS)]},
        "vco_start": vco_start, "mmd_delay": DIVIDER_DELAY, **model_fit.NO_RAMP,
    }
    return model_fit.render(fit)


def run_step(folder, name, fit_text, settings):
    """Build step_tb on a fit with Icarus and run it; the record and the run's CPU time."""
    (folder / f"{name}.svh").write_text(fit_text)
    image = folder / f"{name}.vvp"
    sources = [str(ROOT / line) for line in (ROOT / "model/files.f").read_text().split()]
    sources += [str(ROOT / line) for line in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'model'}", f'-DSTIQUAD_FIT="{folder / name}.svh"',
                            "-s", "step_tb", "-o", str(image), *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("step_tb build failed: " + (build.stderr.strip().splitlines() or ["?"])[-1])
    record = folder / f"{name}.txt"
    before = cpu()
    result = subprocess.run(["vvp", "-n", str(image), f"+record={record}"]
                            + [f"+{key}={value}" for key, value in settings.items()], capture_output=True, text=True)
    used = cpu() - before
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"step_tb {name} failed: {(result.stdout + result.stderr).strip()[-200:]}")
    return record, used


def model_step(setup, blocks, band, step, volts, freqs, cport, codes, vctrl, response, name="model_step"):
    """Model response from the settling run's preset, its first reference edge and its divider edge there.

    The oscillator start of the fit is moved until the model's divider edge
    falls on the settling run's, so that the filter has drooped for the same
    time under the offset sink when the step begins.
    """
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    base = {"band": band, "trim": codes["trim"], "ctrim": codes["ctrim"], "offset": codes["offset"],
            "x": X_WORD, "nint": NINT, "lpf_preset": f"{vctrl:.6f}", "reset_until": 1.0,
            "hold_until": f"{(response['ref'] - 1e-9) * 1e9:.6f}"}
    target = response["fb"]
    period = 1 / np.interp(vctrl, volts, freqs)
    vco_start, first_p = BIAS_READY, 0
    for attempt in range(ALIGN_TRIES):
        fit_text = step_fit(setup, blocks, band, step, volts, freqs, cport, vco_start)
        settings = dict(base, ref_start=-1, first_p=first_p, stop=f"{(target + 1e-9) * 1e9:.6f}")
        record, _ = run_step(folder, f"align{attempt}", fit_text, settings)
        _, fb_edges = read_record(record)
        if fb_edges.size == 0:
            raise BenchError("the model's divider gave no edge before the settling run's")
        if attempt == 0:
            # lengthen the shortest first division by whole cycles, then move the start
            miss = target - fb_edges[0]
            first_p = int(min(15, max(0, np.floor(miss / period))))
            if not 0 <= miss - first_p * period < 2 * period:
                raise BenchError(f"the settling run's divider edge at {target * 1e9:.3f} ns is beyond the model's")
            miss -= first_p * period
        else:
            miss = target - fb_edges[np.argmin(np.abs(fb_edges - target))]
        if abs(miss) <= ALIGN_LIMIT:
            break
        vco_start += miss
    else:
        raise BenchError(f"the model's divider edge stays {miss * 1e12:.2f} ps off the settling run's")
    settings = dict(base, first_p=first_p, ref_start=f"{response['ref'] * 1e9:.6f}",
                    stop=f"{(response['ref'] + RUN_TIME + 1e-9) * 1e9:.6f}")
    record, used = run_step(folder, "step", fit_text, settings)
    refs, fb_edges = read_record(record, RESPONSE_CYCLES)
    starting = fb_edges[(fb_edges > response["ref"] - 1e-9) & (fb_edges <= target + ALIGN_LIMIT)]
    if starting.size != 1 or abs(starting[0] - target) > ALIGN_LIMIT:
        raise BenchError("the model's first divider edge of the step is not the settling run's")
    return model_response(refs), used



def step_agreement(setup, blocks, band, step, volts, freqs, cport, codes, vctrl, response):
    """Model steps with the pulsed and the DC offset share against the settling run's response."""
    settings = (band, step, volts, freqs, cport, codes, vctrl, response)
    means, model_cpu = model_step(setup, pulsed_pump(blocks, codes["offset"], vctrl), *settings)
    percent, peak, worst_cycle = agreement(means, response["means"])
    dc_means, _ = model_step(setup, blocks, *settings, "model_step_dc")
    return {"means": means, "dc_means": dc_means, "percent": percent, "peak": peak, "worst_cycle": worst_cycle,
            "dc_percent": agreement(dc_means, response["means"])[0], "model_cpu": model_cpu}


def print_agreement(compared, blocks):
    print(f"agreement_pct = {compared['percent']:.2f}")
    print(f"step_peak_mv = {compared['peak'] * 1e3:.2f}")
    print(f"agreement_worst_ns = {compared['worst_cycle'] / F_REF * 1e9:.0f}")
    print(f"agreement_dc_pct = {compared['dc_percent']:.2f}")
    print(f"pump_zero_lead_ns = {blocks['zero_lead'] * 1e9:.4f}")
    print(f"pump_port_pf = {blocks['pump_port'] * 1e12:.4f}")
    print(f"model_cpu_s = {compared['model_cpu']:.2f}")

# ----------------------------------------------------------------------------
# Development decks, outside sign-off
# ----------------------------------------------------------------------------

# transistor PFD, transistor pump and frozen compensators for each stage
STAGES = {"behavioural": (0, 0, 0), "pfd": (1, 0, 0), "pump": (1, 1, 0), "frozen": (1, 1, 1)}

# compensator outputs of the pump, each with the rail its hold capacitor returns to
FROZEN = {"vcp": "vdd", "vcn": "vss"}

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.M)


def frozen_pump():
    """analog/cp.sp with its compensator outputs held by 1 uF, as a debugging copy."""
    lines = (ROOT / "analog/cp.sp").read_text().split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends cp"]
    if len(ends) != 1:
        raise BenchError("analog/cp.sp has no single .ends cp line")
    holds = [f"cfreeze_{node} {node} {rail} 1u" for node, rail in FROZEN.items()]
    return "\n".join(["* cp_frozen.sp  analog/cp.sp with its compensator outputs held"]
                      + lines[:ends[0]] + holds + lines[ends[0]:])


def develop(stage):
    """Replay the newest typical settling run on swap.sp with the stage's blocks."""
    logic_images()
    runs = sorted(ROOT.glob("build/**/spec/loop/typical/settle/settle.sp"), key=lambda path: path.stat().st_mtime)
    if not runs:
        raise BenchError("no typical loop run under build/: run make loop first")
    source = runs[-1].parent
    corner_dir = source.parent
    params = dict(PARAM.findall(source.joinpath("settle.sp").read_text()))
    volts, freqs = [], []
    for line in source.joinpath("fit.sp").read_text().splitlines():
        if "cntl_array" in line:
            volts = [float(value) for value in line.split("[")[1].split("]")[0].split()]
        if "freq_array" in line:
            freqs = [float(value) for value in line.split("[")[1].split("]")[0].split()]
    if len(volts) < 2 or len(volts) != len(freqs):
        raise BenchError(f"{source / 'fit.sp'}: no fitted curve")
    os.environ["SPICE_USERINIT_DIR"] = str(corner_dir.parent.parent.parent / "spice")
    setup = {"header": corner_dir / "header.spice", "netlist": corner_dir / "cells.spice",
             "dir": ROOT / "build/loop/develop", "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2"))}
    use_pfd, use_pump, frozen = STAGES[stage]
    values = {name: params[name] for name in ("trim", "ctrim", "offset", "vpreset", "cport", "tref", "thold", "tstop",
                                              "n_int", "x_frac")}
    values.update(use_pfd=use_pfd, use_pump=use_pump)
    files = {"fit.sp": source.joinpath("fit.sp").read_text(),
             "cp_frozen.sp": frozen_pump() if frozen else "* cp_frozen.sp  empty, the pump is not frozen\n"}
    print(f"# {stage}: replaying {source}", flush=True)
    started = cpu()
    folder = run_deck(setup, stage, "swap.sp", values, files)
    table = read_named(folder / "settle.txt")
    target = channel_frequency(int(params["n_int"]), int(params["x_frac"]))
    settled = lock_figures(table, "v(cpout)", volts, freqs, table["time"][-1], setup["vdd"], target)
    print("window_errors_ppm = " + " ".join(f"{error:.2f}" for error in settled["errors"]))
    print(f"freq_error_ppm = {abs(worst(settled['errors'])):.3f}")
    print(f"vctrl_v = {settled['vctrl']:.4f}")
    print(f"tone_dbc = {settled['tone_dbc']:.2f}")
    print(f"tone_mhz = {settled['tone_hz'] / 1e6:.3f}")
    print(f"phase_error_low_ns = {settled['phase_low'] * 1e9:.3f}")
    print(f"phase_error_high_ns = {settled['phase_high'] * 1e9:.3f}")
    print(f"cpu_s = {cpu() - started:.0f}")


def develop_agreement(run, out):
    """Model step against the settling run of a finished loop run's corner folder, working in out."""
    run, out = Path(run).resolve(), Path(out).resolve()
    source = run / "settle"
    try:
        params = dict(PARAM.findall((source / "settle.sp").read_text()))
        fitted = (source / "fit.sp").read_text()
        record = (run / "command.log").read_text()
        header = (run / "header.spice").read_text()
    except OSError as error:
        raise BenchError(f"{run} holds no finished settling run: {error}") from error
    arrays = [re.search(rf"{name} = \[([^\]]*)\]", fitted) for name in ("cntl_array", "freq_array")]
    band = re.search(r"^# band (\d+), preset vctrl", record, re.M)
    step = re.search(r"band step ([\d.]+) MHz", record)
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    if not (all(arrays) and band and step and vdd):
        raise BenchError(f"{run}: no band code, band step, vdd or fitted curve")
    if (int(params.get("n_int", -1)), int(params.get("x_frac", -1))) != (NINT, X_WORD):
        raise BenchError(f"{run}: the model step takes the 3.30 GHz channel only (N {NINT}, X {X_WORD})")
    volts, freqs = ([float(value) for value in array.group(1).split()] for array in arrays)
    if len(volts) != len(freqs):
        raise BenchError(f"{run}: the fitted curve has {len(volts)} voltages and {len(freqs)} frequencies")
    os.environ["SPICE_USERINIT_DIR"] = str(run.parent.parent.parent / "spice")
    setup = {"header": run / "header.spice", "netlist": run / "cells.spice", "dir": out,
             "vdd": float(vdd.group(1)), "name": run.name}
    codes = {name: int(params[name]) for name in ("trim", "ctrim", "offset")}
    print(f"# replaying {source}", flush=True)
    started = cpu()
    blocks = measure_blocks(dict(setup, dir=out / "model_blocks"), codes["trim"], codes["offset"],
                            float(params["vpreset"]), codes["ctrim"], float(params["cport"]))
    response = transistor_response(read_named(source / "settle.txt"), setup["vdd"])
    blocks_cpu = cpu() - started
    compared = step_agreement(setup, blocks, int(band.group(1)), float(step.group(1)) * 1e6, volts, freqs,
                              float(params["cport"]), codes, float(params["vpreset"]), response)
    np.savetxt(out / "step_response.txt",
               np.column_stack([np.arange(compared["means"].size) / F_REF, response["means"], compared["means"],
                                compared["dc_means"]]),
               fmt="%.9e", header="cycle_start_s transistor_v model_v model_dc_v")
    print_agreement(compared, blocks)
    print(f"model_blocks_cpu_s = {blocks_cpu:.0f}")


# ----------------------------------------------------------------------------
# Lock at a vctrl watch tap, outside sign-off
# ----------------------------------------------------------------------------

# vwatch's ladder, in shares of vdd
WATCH_TAPS = {"low": 5 / 16, "high": 11 / 16}
TRIM_MAX   = 63


def watch_tap(name):
    """Share of vdd at the tap that LOOP_WATCH_TAP names, or None where it is unset or empty."""
    name = name.strip().lower()
    if not name:
        return None
    if name not in WATCH_TAPS:
        raise BenchError(f"LOOP_WATCH_TAP={name!r}: not one of " + ", ".join(WATCH_TAPS))
    return WATCH_TAPS[name]


def watch_main(setup, log, tap, started):
    """Settling run alone, on the 3.30 GHz band, for the channel whose lock point lies at the watch tap."""
    # One oscillator run at a time, so that three corners can run side by side on three cores
    band, step, freqs, cport = fit_oscillator(setup, log, workers=1)
    level = tap * setup["vdd"]
    nint, frac, target = channel_at(FIT_VOLTS, freqs, level)
    vctrl, kvco = preset(FIT_VOLTS, freqs, target)
    ctrim, rc_error = model_bench.ctrim_code(model_bench.filter_values(setup), cport)

    # The pump node's saw about vctrl grows with trim, so the largest trim is
    # the worst case for the pump_node rows.
    codes = {"trim": TRIM_MAX, "ctrim": ctrim, "offset": OFFSET}
    fit_cpu = cpu() - started
    log(f"ctrim {ctrim}, filter RC within {rc_error * 100:.1f} % of nominal")
    log(f"band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz at 0.3 to 0.9 V")
    log(f"watch tap {level:.4f} V ({tap * 16:.0f}/16 of vdd): channel N {nint}, X {frac} "
        f"({target / 1e9:.6f} GHz), preset vctrl {vctrl:.4f} V, local Kvco {kvco / 1e6:.1f} MHz/V, "
        f"trim {codes['trim']}, ctrim {codes['ctrim']}, offset {codes['offset']}")

    settled = settle_run(setup, codes, vctrl, FIT_VOLTS, freqs, cport, (nint, frac))
    log_settled(log, settled)

    print(f"watch_tap_v = {level:.4f}")
    print(f"channel_nint = {nint}")
    print(f"channel_frac = {frac}")
    print(f"channel_ghz = {target / 1e9:.6f}")
    print(f"preset_v = {vctrl:.4f}")
    print_settled(settled)
    print(f"settle_run_cpu_s = {settled['run_cpu']:.0f}")
    print_codes(band, codes, kvco, cport, settled)
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"settle_cpu_s = {cpu() - started - fit_cpu:.0f}")
    print(f"total_cpu_s = {cpu() - started:.0f}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def inner_name(vector):
    """Figure stem of an inner pump node: v(xloop.xcp.vcp) gives pump_vcp."""
    return "pump_" + re.sub(r"\W+", "_", vector.split(".")[-1].rstrip(")")).strip("_")


def log_settled(log, settled):
    log("settling run (transistor pump, PFD, lock window, filter, comparators, bias and logic; fitted oscillator "
        "and divider): "
        "last four 64-cycle windows " + ", ".join(f"{error:.2f}" for error in settled["errors"]) + " ppm, "
        f"vctrl {settled['vctrl']:.4f} V, tone {settled['tone_dbc']:.1f} dBc at {settled['tone_hz'] / 1e6:.2f} MHz, "
        f"{settled['slips']} slips in the last {SLIP_CYCLES} of {settled['ref_cycles']} reference cycles "
        f"({settled['slips_run']} in all), watch inputs high in {settled['watch']} of the last {SLIP_CYCLES} "
        f"(low in {settled['watch_low_run']} and high in {settled['watch_high_run']} in all), "
        f"{settled['ripple'] * 1e3:.2f} mV at {F_REF / 1e6:.0f} MHz on vctrl, "
        f"{settled['lock_gain'] / 1e6:.1f} MHz/V at the lock point, reference spur {settled['ref_spur']:.1f} dBc")


def print_codes(band, codes, kvco, cport, settled):
    print(f"band_code = {band}")
    print(f"trim_code = {codes['trim']}")
    print(f"ctrim_code = {codes['ctrim']}")
    print(f"offset_code = {codes['offset']}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"cport_pf = {cport * 1e12:.4f}")
    print(f"settle_points = {settled['points']}")


def print_settled(settled):
    error = worst(settled["errors"])
    print(f"freq_error_ppm = {abs(error):.3f}")
    print(f"freq_error_signed_ppm = {error:.3f}")
    for index, value in enumerate(settled["errors"]):
        print(f"freq_window{index + 1}_ppm = {value:.3f}")
    print(f"vctrl_v = {settled['vctrl']:.4f}")
    print(f"pump_node_low_v = {settled['pump_low']:.4f}")
    print(f"pump_node_high_v = {settled['pump_high']:.4f}")
    print(f"tone_dbc = {settled['tone_dbc']:.2f}")
    print(f"tone_mhz = {settled['tone_hz'] / 1e6:.3f}")
    print(f"phase_error_low_ns = {settled['phase_low'] * 1e9:.3f}")
    print(f"phase_error_high_ns = {settled['phase_high'] * 1e9:.3f}")
    print(f"phase_error_mean_ns = {settled['phase_mean'] * 1e9:.3f}")
    print(f"slips = {settled['slips']}")
    print(f"slips_run = {settled['slips_run']}")
    print(f"ref_cycles = {settled['ref_cycles']}")
    print(f"watch_cycles = {settled['watch']}")
    print(f"watch_low_run = {settled['watch_low_run']}")
    print(f"watch_high_run = {settled['watch_high_run']}")
    print(f"ref_ripple_mv = {settled['ripple'] * 1e3:.3f}")
    print(f"lock_kvco_mhz_v = {settled['lock_gain'] / 1e6:.2f}")
    print(f"ref_spur_dbc = {settled['ref_spur']:.2f}")
    for vector, (low, high) in settled["inner"].items():
        print(f"{inner_name(vector)}_low_v = {low:.4f}")
        print(f"{inner_name(vector)}_high_v = {high:.4f}")


def main():
    setup = corner()
    tap = watch_tap(os.environ.get("LOOP_WATCH_TAP", ""))

    def log(text):
        print(f"# {text}", flush=True)

    logic_images()
    started = cpu()
    if tap is not None:
        watch_main(setup, log, tap, started)
        return
    band, step, freqs, cport = fit_oscillator(setup, log)
    vctrl, kvco = preset(FIT_VOLTS, freqs)
    ctrim, rc_error = model_bench.ctrim_code(model_bench.filter_values(setup), cport)
    codes = {"trim": pump_trim(kvco), "ctrim": ctrim, "offset": OFFSET}
    fit_cpu = cpu() - started
    log(f"ctrim {ctrim}, filter RC within {rc_error * 100:.1f} % of nominal")
    log(f"band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz at 0.3 to 0.9 V")
    log(f"band {band}, preset vctrl {vctrl:.4f} V, local Kvco {kvco / 1e6:.1f} MHz/V, band step {step / 1e6:.2f} MHz, "
        f"control port {cport * 1e12:.3f} pF, trim {codes['trim']}, ctrim {codes['ctrim']}, offset {codes['offset']}")

    beside, beside_folder = start_beside(setup, dict(codes, band=band), vctrl, cport)
    settled = settle_run(setup, codes, vctrl, FIT_VOLTS, freqs, cport)
    settle_cpu = cpu() - started - fit_cpu
    log_settled(log, settled)

    blocks = finish_blocks(beside, beside_folder)
    before = cpu()
    compared = step_agreement(setup, blocks, band, step, FIT_VOLTS, freqs, cport, codes, vctrl, settled["response"])
    step_cpu = cpu() - before
    log(f"model from the same phase step: largest difference {compared['percent']:.1f} % of the "
        f"{compared['peak'] * 1e3:.1f} mV peak, {compared['worst_cycle']} reference cycles after the step; model "
        f"{compared['model_cpu']:.2f} s against the settling run's {settled['run_cpu']:.0f} s of CPU for the same "
        f"{RUN_TIME * 1e6:.0f} us")

    cycles = finish_cycles(beside, beside_folder)
    log(f"ten reference cycles on transistors from the preset {vctrl:.4f} V and {STATIC_PHASE * 1e9:.3f} ns "
        f"(settled {settled['vctrl']:.4f} V and {settled['phase_mean'] * 1e9:.3f} ns): "
        f"{cycles['count_errors']} count errors in {cycles['counts_compared']} divisions (word latency "
        f"{cycles['count_latency']}), {cycles['correction_errors']} wrong corrections in {cycles['corrections_checked']}, "
        f"vctrl {cycles['vctrl_low']:.4f} V at its lowest")

    print_settled(settled)
    print_agreement(compared, blocks)
    print(f"settle_run_cpu_s = {settled['run_cpu']:.0f}")
    print(f"count_errors = {cycles['count_errors']}")
    print(f"counts_compared = {cycles['counts_compared']}")
    print(f"correction_errors = {cycles['correction_errors']}")
    print(f"corrections_checked = {cycles['corrections_checked']}")
    print(f"cycles_vctrl_low_v = {cycles['vctrl_low']:.4f}")
    print(f"power_mw = {cycles['power_mw']:.2f}")
    print(f"vdd_power_mw = {cycles['vdd_power_mw']:.3f}")
    print(f"vcc_power_mw = {cycles['vcc_power_mw']:.2f}")
    print_codes(band, codes, kvco, cport, settled)
    print(f"cycles_points = {cycles['points']}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"settle_cpu_s = {settle_cpu:.0f}")
    print(f"model_blocks_cpu_s = {cycles['blocks_cpu']:.0f}")
    print(f"model_step_cpu_s = {step_cpu:.0f}")
    print(f"start_cpu_s = {cycles['start_cpu']:.0f}")
    print(f"cycles_cpu_s = {cycles['cycles_cpu']:.0f}")
    print(f"cycles_vctrl_start_v = {vctrl:.4f}")
    print(f"cycles_phase_ns = {STATIC_PHASE * 1e9:.3f}")
    print(f"total_cpu_s = {cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--develop" and sys.argv[2] in STAGES:
            develop(sys.argv[2])
        elif len(sys.argv) == 4 and sys.argv[1] == "--agreement":
            develop_agreement(sys.argv[2], sys.argv[3])
        elif len(sys.argv) == 9 and sys.argv[1] == "--beside":
            beside_entry(*sys.argv[2:])
        elif len(sys.argv) == 1:
            main()
        else:
            raise BenchError("usage: loop_bench.py [--develop " + "|".join(STAGES) + " | --agreement RUN OUT]")
    except (BenchError, MeasureError, model_fit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
