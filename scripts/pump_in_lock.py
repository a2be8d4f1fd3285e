# ----------------------------------------------------------------------------
# pump_in_lock.py  pump charge against lead in the settling run
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_bench
import pump_pulse
from measure import MeasureError, read_named, rising_crossings
from pump_pulse import F_REF, area_at
from signoff_corner import BenchError

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 256
HELD_LEADS = [0.1e-9 + 0.2e-9 * k for k in range(9)]
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", re.M)
SENSE = "i(v.xloop.vsense)"
INNER = "v(xloop.xlpf.nz)"
LOOP_LINE = "ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd 0 stiquad_loop\n"

TOP_LEVEL = ROOT / "analog/stiquad.sp"
FILTER_LINE = "xlpf     cpout "


def sensed_loop(netlist):
    """The loop core of the top level again, with a 0 V source between the pump's output and the filter.

    It is made from the top level's own stiquad_loop, which the settling run
    includes, so the two never differ in anything but the source.
    """
    start = netlist.find(".subckt stiquad_loop ")
    end = netlist.find(".ends stiquad_loop\n", start)
    if start < 0 or end < 0:
        raise MeasureError("the top level holds no stiquad_loop")
    core = netlist[start:end + len(".ends stiquad_loop\n")]
    if core.count(FILTER_LINE) != 1:
        raise MeasureError("stiquad_loop does not feed the filter from cpout")
    core = core.replace(".subckt stiquad_loop ", ".subckt stiquad_loop_sensed ", 1)
    core = core.replace(".ends stiquad_loop\n", ".ends stiquad_loop_sensed\n", 1)
    return "\n* loop core with the pump's output current sensed into the filter\n" + core.replace(
        FILTER_LINE, "vsense   cpout in 0\nxlpf     in ", 1)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sensed_deck(text, netlist=None):
    """The settling run's deck with the pump's output current and the filter's inner node written out."""
    loop = sensed_loop(TOP_LEVEL.read_text() if netlist is None else netlist)
    saved = re.findall(r"^(save|wrdata settle\.txt) (.*)$", text, re.M)
    if (text.count(".include fit.sp\n") != 1 or text.count(LOOP_LINE) != 1 or len(saved) != 2
            or "v(xloop.cpout)={vpreset}" not in text):
        raise MeasureError("the deck is not a settling run of the loop bench")
    text = text.replace(".include fit.sp\n", ".include fit.sp\n" + loop, 1)
    text = text.replace(LOOP_LINE, LOOP_LINE.replace("stiquad_loop", "stiquad_loop_sensed"))
    text = text.replace("v(xloop.cpout)={vpreset}", "v(xloop.cpout)={vpreset} v(xloop.in)={vpreset}")
    for command, vectors in saved:
        text = text.replace(f"{command} {vectors}\n", f"{command} {vectors} {INNER} {SENSE}\n")
    return text


def rerun(run, out):
    """Run a loop run's settling deck again in out with the pump's current sensed; return the record."""
    source = run / "settle"
    try:
        deck = (source / "settle.sp").read_text()
        fitted = (source / "fit.sp").read_text()
    except OSError as error:
        raise MeasureError(f"{run} holds no settling run: {error}") from error
    out.mkdir(parents=True, exist_ok=True)
    (out / "settle.sp").write_text(sensed_deck(deck))
    (out / "fit.sp").write_text(fitted)
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise MeasureError(f"{run} holds no {name}")
        shutil.copyfile(run / name, out / name)
    links = {"stdcells.spice": (source / "stdcells.spice").resolve(), "root": ROOT}
    for link, target in links.items():
        path = out / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target)
    os.environ["SPICE_USERINIT_DIR"] = str(run.parent.parent.parent / "spice")
    os.environ["PDK"] = "ihp-sg13g2"
    result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=out, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (out / "settle.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|simulation interrupted|timestep too small|aborted|unable to open", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"the settling run failed: {(errors or ['exit %d' % result.returncode])[0]}")
    return out / "settle.txt"


# ----------------------------------------------------------------------------
# Lead and charge of each cycle
# ----------------------------------------------------------------------------

def cycles(time, ref, fb, current, vdd, count=CYCLES):
    """Lead and net charge (positive raises vctrl) of the last count + 1 whole reference cycles.

    A cycle runs from half a period before its reference edge to half a
    period after, and its lead is the divider edge inside it less the
    reference edge.
    """
    time = np.asarray(time, dtype=float)
    period = 1 / F_REF
    edges = rising_crossings(time, ref, vdd / 2)
    edges = edges[(edges - period / 2 >= time[0]) & (edges + period / 2 <= time[-1])]
    if edges.size < count + 1:
        raise MeasureError(f"the run holds {edges.size} whole reference cycles, not {count + 1}")
    edges = edges[-(count + 1):]
    fb_edges = rising_crossings(time, fb, vdd / 2)
    leads = []
    for edge in edges:
        inside = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} divider edges in the reference cycle at {edge:.6g} s")
        leads.append(inside[0] - edge)
    charge = area_at(time, current, np.concatenate([edges - period / 2, edges[-1:] + period / 2]))
    return np.array(leads), np.diff(charge)


# ----------------------------------------------------------------------------
# Charge against lead
# ----------------------------------------------------------------------------

def fit(leads, charges):
    """Charge of each cycle against its lead and the previous cycle's lead, both about the mean lead.

    Slopes are in A (charge per unit of lead). The first cycle only lends its
    lead. The zero lead is where a lead held cycle after cycle carries no
    net charge.
    """
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if leads.ndim != 1 or leads.shape != charges.shape or leads.size < 17:
        raise MeasureError("the fit needs one lead and one charge for each of 17 or more cycles")
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges))):
        raise MeasureError("leads or charges that are not finite")
    mean = leads[1:].mean()
    now, before, charge = leads[1:] - mean, leads[:-1] - mean, charges[1:]
    both = np.column_stack([np.ones(now.size), now, before])
    alone = both[:, :2]
    if np.linalg.matrix_rank(both) < 3:
        raise MeasureError("the leads do not vary enough to part the two slopes")
    (offset, slope, memory), *_ = np.linalg.lstsq(both, charge, rcond=None)
    (offset_alone, slope_alone), *_ = np.linalg.lstsq(alone, charge, rcond=None)
    residual = charge - both @ [offset, slope, memory]
    spread = np.sqrt(residual @ residual / (now.size - 3))
    errors = spread * np.sqrt(np.diag(np.linalg.inv(both.T @ both)))
    if not slope + memory > 0:
        raise MeasureError("the net charge does not rise with a held lead")
    return {
        "cycles": int(now.size),
        "lead_mean": float(mean),
        "lead_rms": float(now.std()),
        "lead_correlation": float(np.corrcoef(now, before)[0, 1]),
        "slope": float(slope),
        "slope_error": float(errors[1]),
        "memory": float(memory),
        "memory_error": float(errors[2]),
        "slope_alone": float(slope_alone),
        "charge_mean": float(offset),
        "zero_lead": float(mean - offset / (slope + memory)),
        "residual": float(spread),
    }


def measure(record, vdd, count=CYCLES):
    table = read_named(record)
    missing = [name for name in ("v(ref)", "v(fb)", "v(vctrl)", SENSE) if name not in table]
    if missing:
        raise MeasureError(f"{record} holds no " + ", ".join(missing))
    leads, charges = cycles(table["time"], table["v(ref)"], table["v(fb)"], table[SENSE], vdd, count)
    figures = fit(leads, charges)
    figures["lead_low"], figures["lead_high"] = float(leads[1:].min()), float(leads[1:].max())
    lock = table["time"] >= table["time"][-1] - count * 1 / F_REF
    figures["vctrl"] = float(table["v(vctrl)"][lock].mean())
    return figures


# ----------------------------------------------------------------------------
# Pulse runs of the model bench at the run's trim and lock voltage
# ----------------------------------------------------------------------------

def bench_setup(out, vdd):
    return {"dir": out, "header": out / "header.spice", "netlist": out / "cells.spice", "vdd": vdd}


def held(out, trim, offset, level, vdd):
    """Lead and net charge of the pulse run with out held at level."""
    return model_bench.pulsed(bench_setup(out, vdd), trim, offset, level, HELD_LEADS, name="held")


def swung(out, trim, level, ctrim, cport, centre, vdd):
    """Lead and net charge of the pulse run into the filter swung about centre, and the pump node's drift."""
    measured, means = model_bench.swung(bench_setup(out, vdd), trim, level, ctrim, cport, centre, "swung")
    return measured, float(np.max(np.abs(means - level)))


def slopes(measured, low, high):
    """Slope at the zero lead, as the model bench takes it, and of a line through the leads from low to high."""
    _, slope = pump_pulse.zero_lead(measured)
    inside = (measured[:, 0] >= low) & (measured[:, 0] <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two pulsed leads within the leads of the lock")
    line = np.polyfit(measured[inside, 0], measured[inside, 1], 1)[0]
    return slope, line


def settings(folder):
    """Pump trim, offset, filter trim and port capacitance of a settling run."""
    params = dict(PARAM.findall((folder / "settle.sp").read_text()))
    try:
        return int(params["trim"]), int(params["offset"]), int(params["ctrim"]), float(params["cport"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{folder / 'settle.sp'} sets no trim, offset, ctrim or cport") from error


def header_vdd(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no header: {error}") from error
    match = re.search(r"^\.param vdd=(\S+)", text, re.M)
    if not match:
        raise MeasureError(f"{path} sets no vdd")
    return float(match.group(1))


def report(figures, pulsed):
    print(f"cycles = {figures['cycles']}")
    print(f"vctrl_v = {figures['vctrl']:.4f}")
    print(f"lead_mean_ns = {figures['lead_mean'] * 1e9:.4f}")
    print(f"lead_rms_ns = {figures['lead_rms'] * 1e9:.4f}")
    print(f"lead_low_ns = {figures['lead_low'] * 1e9:.4f}")
    print(f"lead_high_ns = {figures['lead_high'] * 1e9:.4f}")
    print(f"lead_correlation = {figures['lead_correlation']:.3f}")
    print(f"slope_ua = {figures['slope'] * 1e6:.2f}")
    print(f"slope_error_ua = {figures['slope_error'] * 1e6:.2f}")
    print(f"memory_ua = {figures['memory'] * 1e6:.2f}")
    print(f"memory_error_ua = {figures['memory_error'] * 1e6:.2f}")
    print(f"slope_alone_ua = {figures['slope_alone'] * 1e6:.2f}")
    print(f"charge_mean_fc = {figures['charge_mean'] * 1e15:.3f}")
    print(f"zero_lead_ns = {figures['zero_lead'] * 1e9:.4f}")
    print(f"residual_fc = {figures['residual'] * 1e15:.3f}")
    for name, measured in pulsed.items():
        slope, line = slopes(measured, figures["lead_low"], figures["lead_high"])
        print(f"{name}_zero_lead_ns = {pump_pulse.zero_lead(measured)[0] * 1e9:.4f}")
        print(f"{name}_slope_ua = {slope * 1e6:.2f}")
        print(f"{name}_line_ua = {line * 1e6:.2f}")


def pulse_record(folder, vdd, leads=None, cycles=None):
    table = read_named(folder / "pulse.txt")
    return pump_pulse.charges(table["time"], table["v(ref)"], table["v(fb)"], table["charge"], vdd, leads, cycles)


def evaluate(out):
    """Figures of the sensed settling run and of both pulse runs in out."""
    vdd = header_vdd(out / "header.spice")
    figures = measure(out / "settle.txt", vdd)
    try:
        centre = float((out / "swung" / "centre.txt").read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{out} holds no swung run's centre: {error}") from error
    pulsed = {"held": pulse_record(out / "held", vdd, HELD_LEADS),
              "swung": pulse_record(out / "swung", vdd, None, pump_pulse.swing(centre)[1])}
    report(figures, pulsed)


def pulse_runs(out):
    """Held and swung pulse runs at the sensed run's trim and lock voltage, swung about its zero lead."""
    vdd = header_vdd(out / "header.spice")
    figures = measure(out / "settle.txt", vdd)
    trim, offset, ctrim, cport = settings(out)
    level, centre = figures["vctrl"], figures["zero_lead"]
    print(f"# pulse runs at trim {trim}, {level:.4f} V, swung about {centre * 1e9:.4f} ns", flush=True)
    held(out, trim, offset, level, vdd)
    _, drift = swung(out, trim, level, ctrim, cport, centre, vdd)
    (out / "swung" / "centre.txt").write_text(f"{centre:.6e}\n")
    print(f"# swung run: pump node's group means within {drift * 1e3:.1f} mV of {level:.4f} V", flush=True)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--measure":
        evaluate(Path(arguments[1]))
        return
    if len(arguments) == 2 and arguments[0] == "--pulse":
        if "SPICE_USERINIT_DIR" not in os.environ:
            raise MeasureError("SPICE_USERINIT_DIR names no folder with the kit's .spiceinit")
        pulse_runs(Path(arguments[1]).resolve())
        evaluate(Path(arguments[1]).resolve())
        return
    if len(arguments) != 2:
        raise MeasureError("usage: pump_in_lock.py RUN OUT | --pulse OUT | --measure OUT")
    run, out = Path(arguments[0]).resolve(), Path(arguments[1]).resolve()
    print(f"# rerunning {run / 'settle'} in {out}", flush=True)
    rerun(run, out)
    pulse_runs(out)
    evaluate(out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, BenchError) as error:
        print(f"pump in lock failed: {error}", file=sys.stderr)
        sys.exit(1)
