#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block fit and loop model at one corner
# ----------------------------------------------------------------------------
import collections
import csv
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import filter_design as fd  # noqa: E402
import fit as model_fit  # noqa: E402
import isf  # noqa: E402
import loop_figures as lf  # noqa: E402
import pump_pulse  # noqa: E402
from measure import MeasureError, read_named, rising_crossings  # noqa: E402
from signoff_corner import BenchError, corner  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------

KVCO_NOM      = fd.KVCO                 # Hz/V, gain the filter was placed for
OFFSET_CODE   = 3                       # 12 % of Icp, the filter design's 12 uA offset
PUMP_VOLTS    = (0.10, 1.10, 0.01)
VCO_VOLTS     = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
VCO_STEP      = 6e-12                   # s, 50 steps a cycle at 3.3 GHz
VCO_LEAD      = 6e-9                    # s, tank start and varactor bias, once a run
VCO_FIRST     = 3e-9                    # s, first step of a band, the bank settles with it
VCO_POINT     = 1.5e-9                  # s, each control step
VCO_SETTLE    = 0.5e-9                  # s, left out at the start of each step
PROBE_BANDS   = (0, 16, 31)
DIVIDER_CLOCK = 3.3e9
DIVIDER_P     = 10
SETTLE_CYCLES = 400                     # reference cycles before the phase record
RECORD_CYCLES = 16384
NOISE_POINTS  = 20                      # a decade


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*([-+0-9.eE]+)\s*$")


def ngspice(setup, name, body, options=""):
    """Run one deck in its own folder; return its printed figures and the folder."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"stiquad model bench {name}\n"
        f".include {setup['header']}\n"
        f".include {setup['netlist']}\n"
        f".include {STDCELLS}\n"
        f"{options}\n{body}\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|simulation interrupted|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit %d' % result.returncode])[0]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, folder


# Trap stops on the core pair's HBT at fast, 125 C and 1.14 V (band 31 of
# the probe, 9.1 ns in). The run is then repeated with trap's damping factor
# at TANK_DAMPING, which moved the frequency by 0.25 MHz in the 2 ns before
# the stop.
TANK_DAMPING = 0.45


def tank_run(setup, name, body):
    """ngspice on an oscillator deck, once more with trap damped if the first stops on its time step."""
    try:
        return ngspice(setup, name, body)
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return ngspice(setup, f"{name}_damped", body, options=f".options xmu={TANK_DAMPING}")


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def columns(path, count):
    """The value columns of a wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count + 1} finite columns")
    return data[:, 0], [data[:, k + 1] for k in range(count)]


def bits(value, width, high="vdd"):
    return " ".join(high if (value >> index) & 1 else "0" for index in reversed(range(width)))


CONTROL = """
.control
set wr_singlescale
set wr_vecnames
set noaskquit
"""

# ----------------------------------------------------------------------------
# Bias levels, pump curves and force switch
# ----------------------------------------------------------------------------

BIAS_CIRCUIT = """
vdd     vdd 0 {vdd}
ven     en 0 {vdd}
xbias   en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xq_vco  ib_vco ib_vco 0 0 npn13G2 Nx=1
xq_qdiv ib_qdiv ib_qdiv 0 0 npn13G2 Nx=1
xq_buf0 ib_buf0 ib_buf0 0 0 npn13G2 Nx=1
xq_buf1 ib_buf1 ib_buf1 0 0 npn13G2 Nx=1
xq_div  ib_div ib_div 0 0 npn13G2 Nx=1
"""

PUMP_CIRCUIT = BIAS_CIRCUIT.replace("{", "{{").replace("}", "}}") + """vup_in  up_in 0 0
vdn_in  dn_in 0 0
xi_upb  upb up_in vdd 0 sg13g2_inv_1
xi_up   up upb vdd 0 sg13g2_inv_1
xi_dnb  dnb dn_in vdd 0 sg13g2_inv_1
xi_dn   dn dnb vdd 0 sg13g2_inv_1
{trim_sources}
voff1   offset1 0 0
voff0   offset0 0 {offset0}
vcal    cal_up 0 0
vfrc    frc 0 0
vsel1   frc_sel1 0 0
vsel0   frc_sel0 0 0
xcp     up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+       cal_up frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp out vdd 0 cp
vout    out 0 dc {vout} ac 1
"""


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(6))


def set_trim(code):
    return "\n".join(f"alter vtrim{bit} dc = {'$vhi' if (code >> bit) & 1 else 0}" for bit in range(6))


def pump(setup, trims):
    """Bias taps, up and down curves at each trim, offset and cal_up shares, force resistance."""
    vdd = setup["vdd"]
    first, last, step = PUMP_VOLTS
    body = PUMP_CIRCUIT.format(trim_sources=trim_sources(32, vdd), offset0=0, vout=0.6) + CONTROL + """
op
let hi = v(vdd)
set vhi = $&hi
let vfrc_lo = v(vfrc_lo)
let vfrc_mid = v(vfrc_mid)
let vfrc_hi = v(vfrc_hi)
print vfrc_lo vfrc_mid vfrc_hi
print all
"""
    for code in trims:
        body += f"""
{set_trim(code)}
alter vup_in dc = $vhi
alter vdn_in dc = 0
dc vout {first} {last} {step}
let iup = i(vout)
wrdata up_t{code}.txt iup
alter vup_in dc = 0
alter vdn_in dc = $vhi
dc vout {first} {last} {step}
let idn = -i(vout)
wrdata dn_t{code}.txt idn
alter vdn_in dc = 0
"""
    body += f"""
{set_trim(32)}
alter vup_in dc = $vhi
op
let up_mid = i(vout)
print up_mid
alter vup_in dc = 0
alter vdn_in dc = $vhi
op
let dn_mid = -i(vout)
print dn_mid
alter vdn_in dc = 0
alter voff0 dc = $vhi
op
let off1_mid = -i(vout)
print off1_mid
alter voff0 dc = 0
alter voff1 dc = $vhi
op
let off2_mid = -i(vout)
print off2_mid
alter voff0 dc = $vhi
op
let off3_mid = -i(vout)
print off3_mid
alter voff0 dc = 0
alter voff1 dc = 0
alter vcal dc = $vhi
op
let cal_mid = i(vout)
print cal_mid
alter vcal dc = 0
alter vfrc dc = $vhi
alter vsel0 dc = $vhi
alter vout dc = {{0.5 * {vdd} + 0.05}}
op
let force_above = i(vout)
print force_above
alter vout dc = {{0.5 * {vdd} - 0.05}}
op
let force_below = i(vout)
print force_below
.endc
"""
    figures, folder = ngspice(setup, "pump", body)
    vfrc = need(figures, ["vfrc_lo", "vfrc_mid", "vfrc_hi"], "pump")
    up_mid, dn_mid, off1, off2, off3, cal, above, below = need(
        figures, ["up_mid", "dn_mid", "off1_mid", "off2_mid", "off3_mid", "cal_mid", "force_above", "force_below"], "pump")
    if not (up_mid > 0 and dn_mid > 0 and below > above):
        raise BenchError("pump: up, down or force current of the wrong sign")
    shares = [off1 / dn_mid, off2 / dn_mid, off3 / dn_mid, cal / up_mid, 0.1 / (below - above)]
    up, dn = [], []
    for code in trims:
        volts, (current,) = columns(folder / f"up_t{code}.txt", 1)
        up.append(current)
        _, (current,) = columns(folder / f"dn_t{code}.txt", 1)
        dn.append(current)
    hints = {name.split(".", 1)[1]: value for name, value in figures.items()
             if name.startswith("xbias.") and "#" not in name}
    return {
        "vfrc": vfrc,
        "cp": {"volts": np.round(volts, 6), "trims": list(trims), "up": np.array(up), "dn": np.array(dn),
               "offset_share": [0.0] + shares[:3], "cal_share": shares[3]},
        "r_force": shares[4],
        "hints": hints,
    }


def nodeset(hints, prefix):
    if not hints:
        raise BenchError("the pump deck printed no bias nodes")
    return ".nodeset " + " ".join(f"v({prefix}.{name})={value:.4f}" for name, value in sorted(hints.items()))


def pump_port(setup, trim, level):
    """Capacitance of the idle pump's output at level, which loads the filter's input node."""
    body = PUMP_CIRCUIT.format(trim_sources=trim_sources(trim, setup["vdd"]), offset0=0, vout=f"{level:.6f}")
    return ac_capacitance(setup, "pump_port", body, "vout", 2e-12)


def ac_capacitance(setup, name, body, source, largest):
    """Capacitance (F) that the voltage source named source drives in body, from its current at 1 MHz."""
    body += CONTROL + f"""
ac lin 1 1meg 1meg
let cap = abs(imag(i({source}))) / (2 * pi * 1e6)
print cap
.endc
"""
    figures, _ = ngspice(setup, name, body)
    capacitance = need(figures, ["cap"], name)[0]
    if not 0 < capacitance < largest:
        raise BenchError(f"{name}: capacitance of {capacitance:.3g} F")
    return capacitance


def pulsed(setup, trim, offset, level, leads, ctrim=None, cport=None, name="pulse"):
    """Lead and net charge per cycle of the PFD and pump pulsed through kit buffers, into the filter at level
    where ctrim is given, else with out held at level."""
    body = pump_pulse.deck(setup["vdd"], trim, offset, level, leads, CONTROL, ctrim, cport)
    _, folder = ngspice(setup, name, body)
    table = read_named(folder / "pulse.txt")
    return pump_pulse.charges(table["time"], table["v(ref)"], table["v(fb)"], table["charge"], setup["vdd"], leads)


def pulse_centre(setup, cp, width, level):
    """Zero lead of a short run into the filter at trim 32, vfrc_mid, ctrim 3 and the planned port
    capacitance, swung by two steps about the DC pump's zero lead, from a line through its charges.

    It sets the centre of the run at the trim in use, since the zero lead
    moves little with the trim and the level.
    """
    source, sink = pump_pulse.mirrors(cp, 32, level)
    share = cp["offset_share"][OFFSET_CODE]
    guess = (share * sink / pump_pulse.F_REF + sink * width) / source - width
    measured, _ = swung(setup, 32, level, 3, fd.C_PORT, guess, "pulse_centre", steps=2)
    return pump_pulse.line_zero(measured)


def swung(setup, trim, level, ctrim, cport, centre, name, steps=pump_pulse.SWING_STEPS):
    """Lead and net charge of each measured cycle of a run into the filter that swings about centre, and the
    pump node's mean over each group of four cycles."""
    cycles, measured_cycles = pump_pulse.swing(centre, steps=steps)
    body = pump_pulse.deck(setup["vdd"], trim, OFFSET_CODE, level, None, CONTROL, ctrim, cport, cycles)
    _, folder = ngspice(setup, name, body)
    table = read_named(folder / "pulse.txt")
    measured = pump_pulse.charges(table["time"], table["v(ref)"], table["v(fb)"], table["charge"], setup["vdd"],
                                  None, measured_cycles)
    groups = [range(cycle - 1, cycle + 3) for cycle in measured_cycles[len(measured_cycles) // 2 + 1:]]
    means = [np.mean(pump_pulse.cycle_means(table["time"], table["v(ref)"], table["v(out)"], setup["vdd"], group))
             for group in groups]
    return measured, np.array(means)


SWING_CENTRED = 0.1e-9                  # s, zero lead from the run's centre before it is run again
SWING_LEVEL   = 0.1                     # V, largest group mean of the pump node from the lock voltage


def pulsed_pump(setup, cp, trim, level, width, ctrim, cport, centre):
    """Pump curves with the offset share and switching charge of a run into the filter at the trim in use.

    The leads swing about centre, which is run once more about the run's own
    zero lead if they lie too far apart, since the mean current then pulls
    the pump node off level by that current times R1.
    """
    measured, means = swung(setup, trim, level, ctrim, cport, centre, "pulse")
    lead, slope = pump_pulse.zero_lead(measured)
    if abs(lead - centre) > SWING_CENTRED:
        centre = lead
        measured, means = swung(setup, trim, level, ctrim, cport, centre, "pulse_again")
        lead, slope = pump_pulse.zero_lead(measured)
    drift = float(np.max(np.abs(means - level)))
    if drift > SWING_LEVEL:
        raise BenchError(f"pulse run: the pump node's mean moved {drift * 1e3:.0f} mV from {level:.3f} V")
    share = pump_pulse.offset_share(cp, trim, level, width, lead)
    scale = share / cp["offset_share"][OFFSET_CODE]
    switching = pump_pulse.switching(measured, cp, trim, level, width, share)
    pulsed_cp = dict(cp, offset_share=[value * scale for value in cp["offset_share"]], switching=switching)
    return pulsed_cp, {"lead": lead, "slope": slope, "share": share, "measured": measured, "centre": centre,
                       "drift": drift}


def tone_run(setup, trim, level, ctrim, cport, centre):
    """Charge per unit lead at fref/64 (complex, A) of the PFD and pump into the filter, the lead swept by a
    sine about centre, and the pump node's mean over the measured cycles less level."""
    cycles, measured_cycles = pump_pulse.tone(centre)
    body = pump_pulse.deck(setup["vdd"], trim, OFFSET_CODE, level, None, CONTROL, ctrim, cport, cycles,
                           pump_pulse.TONE_STEP_MAX, pump_pulse.TONE_SOLVER)
    _, folder = ngspice(setup, "tone", body)
    table = read_named(folder / "pulse.txt")
    measured = pump_pulse.charges(table["time"], table["v(ref)"], table["v(fb)"], table["charge"], setup["vdd"],
                                  None, measured_cycles)
    means = pump_pulse.cycle_means(table["time"], table["v(ref)"], table["v(out)"], setup["vdd"], measured_cycles)
    return pump_pulse.tone_gain(measured), float(np.mean(means) - level)


HELD_LEADS = 0.1e-9 * np.arange(-1, 2)   # s, about the zero lead


def held_slope(setup, trim, level, centre):
    """Slope (A) of charge per cycle against lead with out held at level, through leads about centre."""
    measured = pulsed(setup, trim, OFFSET_CODE, level, list(centre + HELD_LEADS), name="held")
    slope = np.polyfit(measured[:, 0], measured[:, 1], 1)[0]
    if not slope > 0:
        raise BenchError("held run: the net charge does not rise with the lead")
    return slope


def vctrl_load(setup, hints, level):
    """Input capacitance of the ramp and window comparators on vctrl at level (ac at 1 MHz)."""
    body = BIAS_CIRCUIT + f"""
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=2u ng=2
vctl vctrl 0 dc {level:.4f} ac 1
xramp en vctrl vfrc_hi ramp_hi vdd 0 rampcmp
xwatch en vctrl vctrl_low vctrl_high vdd 0 vwatch
* synchronizer inputs of the logic
cramp ramp_hi 0 5f
clow vctrl_low 0 5f
chigh vctrl_high 0 5f
{nodeset(hints, "xbias")}
"""
    return ac_capacitance(setup, "vctrl_load", body, "vctl", 1e-12)


# ----------------------------------------------------------------------------
# Filter elements from the netlist at this corner
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line.split("$")[0].split() for line in match.group(2).splitlines()]
    return ports, [line for line in lines if line and not line[0].startswith("*")]


def filter_elements(lines, ports):
    """Resistors and capacitors of the filter, each capacitor placed on its node and trim bit."""
    node_in, node_vctrl, vss = ports[0].lower(), ports[1].lower(), ports[-1].lower()
    trim_bit = {ports[2 + k].lower(): 2 - k for k in range(3)}
    switched = {}
    for words in lines:
        if words[0].lower().startswith("xm") and len(words) > 2 and words[2].lower() in trim_bit:
            switched[words[1].lower()] = trim_bit[words[2].lower()]
    resistors, capacitors = [], []
    for words in lines:
        kind = words[0].lower()
        if kind.startswith("xr"):
            resistors.append((words[0], words[1].lower(), words[2].lower(), " ".join(words[4:])))
        elif kind.startswith("xc") or kind.startswith("c"):
            a, b = words[1].lower(), words[2].lower()
            model = " ".join(words[3:])
            if b == vss:
                capacitors.append((words[0], a, None, model))
            elif b in switched:
                capacitors.append((words[0], a, switched[b], model))
            elif a in switched:
                capacitors.append((words[0], b, switched[a], model))
            else:
                raise BenchError(f"lpf: capacitor {words[0]} is neither grounded nor switched")
    r2 = [r for r in resistors if {r[1], r[2]} == {node_in, node_vctrl}]
    r1 = [r for r in resistors if node_in in (r[1], r[2]) and node_vctrl not in (r[1], r[2])]
    if len(r1) != 1 or len(r2) != 1:
        raise BenchError("lpf: R1 (in to C1) and R2 (in to vctrl) not found once each")
    node_c1 = r1[0][2] if r1[0][1] == node_in else r1[0][1]
    names = {node_c1: "C1", node_in: "C2", node_vctrl: "C3"}
    for cap in capacitors:
        if cap[1] not in names:
            raise BenchError(f"lpf: capacitor {cap[0]} sits on {cap[1]}, not on a filter node")
    return r1[0], r2[0], [(names[c[1]], c[2], c[0], c[3]) for c in capacitors]


def filter_values(setup):
    ports, lines = subcircuit(setup["netlist"].read_text(), "lpf")
    r1, r2, caps = filter_elements(lines, ports)
    body = []
    for label, element in (("r1", r1), ("r2", r2)):
        body.append(f"v{label} n{label} 0 0.5\n{element[0]}_{label} n{label} 0 0 {element[3]}")
    for index, (_, _, name, model) in enumerate(caps):
        element = f"{name}_{index}" if name.lower().startswith("x") else f"c{index}"
        body.append(f"vc{index} nc{index} 0 dc 0 ac 1\n{element} nc{index} 0 {model}")
    control = CONTROL + "op\n" + "".join(f"let res_{label} = 0.5 / abs(i(v{label}))\nprint res_{label}\n"
                                          for label in ("r1", "r2"))
    control += "ac lin 1 1meg 1meg\n" + "".join(f"let cap_{index} = abs(imag(i(vc{index}))) / (2 * pi * 1e6)\n"
                                                 f"print cap_{index}\n" for index in range(len(caps)))
    figures, _ = ngspice(setup, "filter", "\n".join(body) + control + ".endc\n")
    elements = {"R1": need(figures, ["res_r1"], "filter")[0], "R2": need(figures, ["res_r2"], "filter")[0]}
    for node in ("C1", "C2", "C3"):
        elements[node] = 0.0
        elements[node + "_segments"] = [0.0, 0.0, 0.0]
    for index, (node, bit, _, _) in enumerate(caps):
        value = need(figures, [f"cap_{index}"], "filter")[0]
        if bit is None:
            elements[node] += value
        else:
            elements[node + "_segments"][bit] += value
    return elements


# ----------------------------------------------------------------------------
# Phase detector reset
# ----------------------------------------------------------------------------

def pfd_reset(setup):
    period = 8e-9
    body = f"""
vdd vdd 0 {{vdd}}
vrs rs 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
vfs fs 0 pulse(0 {{vdd}} 1n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
xbr ref rs vdd 0 sg13g2_buf_4
xbf fb fs vdd 0 sg13g2_buf_4
xpfd ref fb 0 up upb dn dnb vdd 0 pfd
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f
.options method=trap
.save v(up) v(dn)
""" + CONTROL + f"""
tran 2p {3 * period:.4e}
meas tran up_rise when v(up)={setup['vdd'] / 2} rise=2
meas tran up_fall when v(up)={setup['vdd'] / 2} fall=2
meas tran up_low when v(up)={setup['vdd'] * 0.2} rise=2
meas tran up_high when v(up)={setup['vdd'] * 0.8} rise=2
let pfd_reset = up_fall - up_rise
let up_slew = {setup['vdd'] * 0.6} / (up_high - up_low)
print pfd_reset up_slew
.endc
"""
    figures, _ = ngspice(setup, "pfd", body)
    width, slew = need(figures, ["pfd_reset", "up_slew"], "pfd")
    if not 50e-12 < width < 1e-9:
        raise BenchError(f"pfd: reset pulse of {width:.3g} s")
    if not slew > 1e9:
        raise BenchError(f"pfd: up edge of {slew:.3g} V/s")
    return width, slew


# ----------------------------------------------------------------------------
# Ramp comparator
# ----------------------------------------------------------------------------

RAMP_SLOPES = (55e3, 27.5e3)            # V/s, the rampcmp bench's ramp, then half of it
RAMP_SPAN   = 20e-3                     # V, either side of vfrc_hi
RAMP_REST   = 0.2e-6                    # s, below the threshold before each ramp


def ramp_deck(vfrc_hi, slopes=RAMP_SLOPES):
    """The rampcmp bench's circuit, ramped through vfrc_hi once at each slope.

    The step is held to 0.2 ns, because with the bench's 1 ns ngspice
    stopped on a step of 1e-21 s at the trip of some ramps.
    """
    low, high = vfrc_hi - RAMP_SPAN, vfrc_hi + RAMP_SPAN
    points, moment = [f"0 {low:.6f}"], 0.0
    for slope in slopes:
        moment += RAMP_REST
        points.append(f"{moment:.6e} {low:.6f}")
        moment += (high - low) / slope
        points.append(f"{moment:.6e} {high:.6f}")
        moment += 20e-9
        points.append(f"{moment:.6e} {low:.6f}")
    stop = moment + 0.1e-6
    return f"""
vdd        vdd 0 {{vdd}}
ven        en 0 {{vdd}}
xbias      en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xq_cp      ib_cp ib_cp 0 0               sg13_lv_nmos w=10u l=2u
xq_vco     ib_vco ib_vco 0 0             npn13G2 Nx=1
xq_qdiv    ib_qdiv ib_qdiv 0 0           npn13G2 Nx=1
xq_buf0    ib_buf0 ib_buf0 0 0           npn13G2 Nx=1
xq_buf1    ib_buf1 ib_buf1 0 0           npn13G2 Nx=1
xq_div     ib_div ib_div 0 0             npn13G2 Nx=1
vramp      ramp 0 pwl({" ".join(points)})
xr2        ramp vctrl 0                  rppd w=1u l=74u b=0
xc3        vctrl 0                       cap_cmim w=5.22u l=5.22u
xport      vctrl 0                       cparasitic c=300f
xdut       en vctrl vfrc_hi ramp_hi vdd 0 rampcmp
vclk       clk 0 0
vrstb      rstb 0 {{vdd}}
xsync      q qn clk ramp_hi rstb vdd 0   sg13g2_dfrbp_1
.options method=trap
.save v(vctrl) v(vfrc_hi) v(ramp_hi)
""" + CONTROL + f"""
tran 0.2n {stop:.4e} 0 0.2n
let above = v(vctrl) - v(vfrc_hi)
wrdata ramp.txt above v(ramp_hi)
.endc
"""


def ramp_fit(time_axis, above, out, vdd, count=len(RAMP_SLOPES)):
    """Static offset and delay of the comparator from its trip on ramps of different slopes.

    Each trip comes (delay + offset / slope) after the input crosses vfrc_hi,
    so two slopes give both. The first ramp's delay and the input above
    vfrc_hi at the trip are the rampcmp bench's two figures.
    """
    rises = rising_crossings(time_axis, above, 0.0)
    trips = rising_crossings(time_axis, out, vdd / 2)
    if rises.size != count or trips.size != count:
        raise BenchError(f"ramp comparator: {rises.size} crossings and {trips.size} trips on {count} ramps")
    slopes, delays = [], []
    for rise, trip in zip(rises, trips):
        if not abs(trip - rise) < 0.5e-6:
            raise BenchError(f"ramp comparator: trip {(trip - rise) * 1e9:.1f} ns from the crossing")
        inside = (time_axis > rise - 50e-9) & (time_axis < rise + 50e-9)
        slopes.append(np.polyfit(time_axis[inside], above[inside], 1)[0])
        delays.append(trip - rise)
    if slopes[0] <= 0 or abs(slopes[1] / slopes[0] - 1) < 0.2:
        raise BenchError("ramp comparator: the ramps need distinct rising slopes")
    offset = (delays[0] - delays[1]) / (1 / slopes[0] - 1 / slopes[1])
    return {"offset": offset, "delay": delays[0] - offset / slopes[0],
            "threshold_error": float(np.interp(trips[0], time_axis, above)), "bench_delay": delays[0]}


def ramp_comparator(setup, vfrc_hi):
    _, folder = ngspice(setup, "rampcmp", ramp_deck(vfrc_hi))
    time_axis, (above, out) = columns(folder / "ramp.txt", 2)
    return ramp_fit(time_axis, above, out, setup["vdd"])


# ----------------------------------------------------------------------------
# Start-up of the bias and the oscillator
# ----------------------------------------------------------------------------

START_EDGE   = 10e-9                    # s, en rises
START_BIAS   = 2e-6                     # s, run length of the bias start
START_VCO    = 80e-9                    # s, run length of the oscillator start
START_RUNS   = 3                        # runs of the start, each twice as long, while the amplitude creeps
START_SHARE  = 0.01                     # of the final value, where the bias counts as ready
START_SWING  = 0.9                      # of the final amplitude, where the oscillator counts as running


def bias_start_deck(vdd):
    """Bias block enabled at START_EDGE, feeding the pump, the HBT blocks' receivers and the comparator."""
    return f"""
vdd     vdd 0 {{vdd}}
ven     en 0 pwl(0 0 {START_EDGE:.4e} 0 {START_EDGE + 50e-12:.4e} {{vdd}})
xbias   en ib_source ib_hbt ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
vsense  ib_source ib_cp 0
vhbt    ib_hbt ib_vco 0
xq_vco  ib_vco ib_vco 0 0 npn13G2 Nx=1
xq_qdiv ib_qdiv ib_qdiv 0 0 npn13G2 Nx=1
xq_buf0 ib_buf0 ib_buf0 0 0 npn13G2 Nx=1
xq_buf1 ib_buf1 ib_buf1 0 0 npn13G2 Nx=1
xq_div  ib_div ib_div 0 0 npn13G2 Nx=1
{trim_sources(32, vdd)}
vzero   zero 0 0
xcp     zero vdd zero vdd trim5 trim4 trim3 trim2 trim1 trim0 zero zero
+       zero zero zero zero vfrc_lo vfrc_mid vfrc_hi ib_cp out vdd 0 cp
vout    out 0 {0.5 * vdd:.4f}
vhold   vctrl 0 {0.5 * vdd:.4f}
xramp   en vctrl vfrc_hi ramp_hi vdd 0 rampcmp
.options method=trap
.save i(vsense) i(vhbt) v(vfrc_lo) v(vfrc_mid) v(vfrc_hi)
""" + CONTROL + f"""
tran 1n {START_BIAS:.4e} 0 2n
let ib_cp = i(vsense)
let ib_vco = i(vhbt)
wrdata bias_start.txt ib_cp ib_vco v(vfrc_lo) v(vfrc_mid) v(vfrc_hi)
.endc
"""


def settle_time(time_axis, signals, edge, share=START_SHARE, tail=0.1):
    """Time after edge from which every signal stays within share of its final value.

    The final value is the mean of the last tail of the run. A signal that
    enters its band only in the second half of the run may still be
    creeping towards another value, so that counts as not settled.
    """
    last = time_axis >= time_axis[-1] - tail * (time_axis[-1] - time_axis[0])
    moment = edge
    for values in signals:
        final = np.mean(values[last])
        outside = np.nonzero(np.abs(values - final) > share * abs(final))[0]
        if final == 0:
            raise BenchError("a bias output stays at zero in the start-up run")
        if outside.size:
            moment = max(moment, time_axis[outside[-1] + 1])
    if moment > (edge + time_axis[-1]) / 2:
        raise BenchError(f"a bias output settles only {(moment - edge) * 1e9:.0f} ns after en, late in the run")
    return moment - edge


def bias_start(setup):
    """Time from en until the pump's reference current, an HBT receiver and the force taps are within 1 %."""
    _, folder = ngspice(setup, "bias_start", bias_start_deck(setup["vdd"]))
    time_axis, signals = columns(folder / "bias_start.txt", 5)
    return settle_time(time_axis, signals, START_EDGE)


def vco_start_deck(vdd, kick, length=START_VCO):
    """Oscillator enabled at START_EDGE with the bias already running, loaded as in the vco bench.

    The tank gets one kick of kick coulombs at the edge, since a transient
    without noise would never start a balanced pair.
    """
    return f"""
vdd     vdd 0 {{vdd}}
vcc     vcc 0 {{vcc}}
ven     en 0 {{vdd}}
venv    en_vco 0 pwl(0 0 {START_EDGE:.4e} 0 {START_EDGE + 50e-12:.4e} {{vdd}})
xbias   en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xq_cp   ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=2u
xq_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=10u l=2u
xq_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=10u l=2u
rtune   vfrc_mid vctrl 500
xvco    vctrl 0 vdd vdd vdd vdd en_vco ib_vco vp vn vcc vdd 0 vco
xqdiv   vp vn ib_qdiv ip in qp qn vcc 0 qdiv
xcml    vp vn pdiv modin modout dp dn ib_div vcc vdd 0 div23_cml
rpdiv   pdiv 0 10k
rmodin  modin 0 10k
cip     ip 0 20f
cin     in 0 20f
cqp     qp 0 20f
cqn     qn 0 20f
cdp     dp 0 15f
cdn     dn 0 15f
ikick   xvco.tank_p xvco.tank_n pulse(0 {kick / 100e-12:.4e} {START_EDGE:.4e} 10p 10p 90p 1)
.options method=trap
.save v(xvco.tank_p) v(xvco.tank_n)
""" + CONTROL + f"""
tran {VCO_STEP:.4e} {length:.4e} 0 {VCO_STEP:.4e}
let tank = v(xvco.tank_p) - v(xvco.tank_n)
wrdata vco_start.txt tank
.endc
"""


class StartUnsettled(BenchError):
    pass


def swing_time(time_axis, values, edge, share=START_SWING, tail=10e-9):
    """Time after edge at which the peaks of an oscillation first reach share of their final height.

    The final height is the median peak of the last tail of the run, and
    peaks there that still differ by over 5 % mean the run ended too soon.
    At slow the peaks still creep by some 3 % in that tail, as the core's
    bias settles, long after the start itself.
    """
    values = np.asarray(values, dtype=float)
    peaks = np.nonzero((values[1:-1] > values[:-2]) & (values[1:-1] >= values[2:]) & (values[1:-1] > 0))[0] + 1
    late = peaks[time_axis[peaks] >= time_axis[-1] - tail]
    if late.size < 5:
        raise BenchError(f"the oscillator gave {late.size} peaks in the last {tail * 1e9:.0f} ns of its start")
    final = np.median(values[late])
    if np.ptp(values[late]) > 0.05 * final:
        raise StartUnsettled("the oscillator's amplitude has not settled by the end of its start-up run")
    reached = peaks[values[peaks] >= share * final]
    return time_axis[reached[0]] - edge


def vco_start(setup):
    """Time from the oscillator's enable, with the bias running, to 90 % of its amplitude.

    At slow and cold the core's bias still raises the amplitude by some 3 %
    every 5 ns at the end of the first run, so the run is repeated at twice
    its length until the amplitude holds.
    """
    inductance, _ = coil(setup)
    tank = 1 / ((2 * np.pi * 3.3e9) ** 2 * inductance)
    kick = np.sqrt(BOLTZMANN * kelvin() * tank)
    for run in range(START_RUNS):
        name = "vco_start" if run == 0 else f"vco_start_{run + 1}"
        _, folder = ngspice(setup, name, vco_start_deck(setup["vdd"], kick, START_VCO * 2 ** run))
        time_axis, (values,) = columns(folder / "vco_start.txt", 1)
        try:
            return swing_time(time_axis, values, START_EDGE)
        except StartUnsettled:
            if run == START_RUNS - 1:
                raise


# ----------------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------------

def lockwin_window(setup, first=2.1, step=0.2, count=13):
    """Window at the corner from a shorter sweep of the lockwin bench's deck, as a threshold in s."""
    period = 8.0
    late = [round(first + k * step, 3) for k in range(count)]
    # the zero and the short early edge between the signs share one read
    errors = [0.0] + late + [0.0, -0.3] + [-e for e in late]
    edges = [(k, 4.0 + k * period + e) for k, e in enumerate(errors)]
    fb = " ".join(f"{t:.3f}n 0 {t + 0.03:.3f}n {{vdd}} {t + 1.47:.3f}n {{vdd}} {t + 1.5:.3f}n 0" for _, t in edges)
    stop = 4.0 + (len(errors) - 1) * period + 1.0
    body = f"""
vdd vdd 0 {{vdd}}
vrs rs 0 pulse(0 {{vdd}} 4n 30p 30p {period / 2 - 0.03:.2f}n {period:.1f}n)
vfs fs 0 pwl(0 0 {fb})
xbr ref rs vdd 0 sg13g2_buf_4
xbf fb fs vdd 0 sg13g2_buf_4
xpfd ref fb 0 up upb dn dnb vdd 0 pfd
xwin ref up dn slip vdd 0 lockwin
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
xload slipb slip vdd 0 sg13g2_inv_1
.options method=trap
""" + CONTROL + f"""
tran 10p {stop:.1f}n 0 400p
compose errors values {" ".join(f"({e})" for e in errors)}
let tfirst = 4n
let tref = {period:.1f}n
let theld = 0
.include {ROOT / "benches" / "lib" / "measure_lockwin.inc"}
.endc
"""
    figures, _ = ngspice(setup, "lockwin", body)
    window, = need(figures, ["window_min_ns"], "lockwin")
    # The shortest error that flags is up to a step past the threshold.
    if not first < window <= late[-1]:
        raise BenchError(f"lockwin: window of {window} ns, outside the sweep")
    return (window - step / 2) * 1e-9


# ----------------------------------------------------------------------------
# Oscillator bands
# ----------------------------------------------------------------------------

def vco_deck(setup, bands, volts, first, point):
    """One transient through the bands in the order given, each stepped through volts.

    The oscillator runs on from band to band, as in the vco bench, because a new
    operating point for each band failed at the slow corner. The first step of
    a band is longer, since the bank settles with it.
    """
    span = [first] + [point] * (len(volts) - 1)
    edges = VCO_LEAD + np.concatenate([[0.0], np.cumsum(span)])
    length = edges[-1] - VCO_LEAD
    tune = [f"0 {volts[0]}"]
    levels = {bit: [f"0 {setup['vdd'] if (bands[0] >> bit) & 1 else 0}"] for bit in range(5)}
    for index, band in enumerate(bands):
        start = index * length
        tune += [f"{start + edges[k] + 20e-12:.4e} {v} {start + edges[k + 1]:.4e} {v}" for k, v in enumerate(volts)]
        for bit in range(5):
            level = setup["vdd"] if (band >> bit) & 1 else 0
            levels[bit].append(f"{start + VCO_LEAD + 30e-12:.4e} {level} {start + edges[-1]:.4e} {level}")
    body = f"""
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
vtune tune 0 pwl({" ".join(tune)})
rtune tune vctrl 500
{chr(10).join(f"vb{bit} b{bit} 0 pwl({' '.join(levels[bit])})" for bit in range(5))}
* bias block, with the receivers' diodes on the outputs that feed no block here
xbias vdd ibcp ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vlo vmid vhi vdd 0 bias
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=10u l=2u ng=2
xdbuf0 ibbuf0 ibbuf0 0 0 sg13_lv_nmos w=2u l=1u
xdbuf1 ibbuf1 ibbuf1 0 0 sg13_lv_nmos w=2u l=1u
.nodeset v(xbias.pg)=0.76 v(xbias.ng)=0.36 v(xbias.ns)=0.12
xvco vctrl b4 b3 b2 b1 b0 vdd ibvco vp vn vcc vdd 0 vco
xqdiv vp vn ibqdiv ip in qp qn vcc 0 qdiv
xcml vp vn pdiv modin modout dp dn ibdiv vcc vdd 0 div23_cml
rpdiv pdiv 0 10k
rmodin modin 0 10k
* buffer inputs, as the vco bench loads them
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f
cdp dp 0 15f
cdn dn 0 15f
.ic v(xvco.base_p)=1.60 v(xvco.base_n)=1.50
.options method=trap
.save v(vp) v(vn) i(vtune)
""" + CONTROL + f"""
tran {VCO_STEP:.4e} {VCO_LEAD + len(bands) * length:.4e} 0 {VCO_STEP:.4e}
let d = v(vp) - v(vn)
let itune = i(vtune)
wrdata bands.txt d itune
.endc
"""
    return body, edges


def band_frequencies(table, index, edges, settle):
    """Frequency at each step of the index-th band of a run, its control current and its amplitude."""
    time_axis, (diff, current) = table
    offset = index * (edges[-1] - edges[0])
    result = []
    for k in range(len(edges) - 1):
        start = offset + (edges[k] + settle if k else edges[1] - 1.5e-9)
        stop = offset + edges[k + 1] - 20e-12
        inside = (time_axis >= start) & (time_axis <= stop)
        t, v = time_axis[inside], diff[inside]
        rise = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        if rise.size < 3:
            raise BenchError(f"band {index} of the run: the oscillator gave {rise.size} edges in step {k}")
        crossings = t[rise] - v[rise] * (t[rise + 1] - t[rise]) / (v[rise + 1] - v[rise])
        result.append((crossings.size - 1) / (crossings[-1] - crossings[0]))
        amplitude = (v.max() - v.min()) / 2
    return result, current, amplitude


def oscillator(setup, vmid, channels):
    """Tuning curves of the bands that the grid needs, and the control-port capacitance."""
    probe_bands = sorted(PROBE_BANDS, reverse=True)
    body, edges = vco_deck(setup, probe_bands, [vmid, vmid], VCO_FIRST, 1.5e-9)
    _, folder = tank_run(setup, "vco_probe", body)
    table = columns(folder / "bands.txt", 2)
    probe = {band: band_frequencies(table, index, edges, 0.2e-9)[0][-1] for index, band in enumerate(probe_bands)}
    codes = np.array(probe_bands, dtype=float)
    shape = np.polyfit(codes, [probe[b] for b in probe_bands], 2)
    estimate = np.polyval(shape, np.arange(32))
    if np.any(np.diff(estimate) <= 0):
        raise BenchError("the probe frequencies do not rise with the band code")
    bands = sorted({int(np.argmin(np.abs(estimate - frequency))) for frequency in channels}, reverse=True)
    volts = [0.6] + VCO_VOLTS
    step = volts.index(0.6, 2)
    measured, cport, amplitudes = {}, None, []

    # A band that the measured curves choose at vfrc_mid but that the probe
    # missed is measured in a second run.
    for run in range(2):
        body, edges = vco_deck(setup, bands, volts, VCO_FIRST, VCO_POINT)
        _, folder = tank_run(setup, f"vco_bands{run}", body)
        table = columns(folder / "bands.txt", 2)
        for index, band in enumerate(bands):
            freqs, current, amplitude = band_frequencies(table, index, edges, VCO_SETTLE)
            measured[band] = freqs[1:]
            amplitudes.append(amplitude)
            if cport is None:
                moment = index * (edges[-1] - edges[0]) + edges[step]
                inside = (table[0] >= moment - 0.1e-9) & (table[0] <= moment + VCO_SETTLE)
                cport = abs(np.trapezoid(current[inside], table[0][inside])) / 0.1
        curves = model_fit.full_table(measured, VCO_VOLTS)
        at_mid = np.array([np.interp(vmid, VCO_VOLTS, row) for row in curves])
        chosen = {int(np.argmin(np.abs(at_mid - lf.channel_word(f)[2]))) for f in channels}
        bands = sorted(chosen - set(measured), reverse=True)
        if not bands:
            break
    if bands:
        raise BenchError("bands " + " ".join(map(str, bands)) + " are chosen but were not measured")
    if not 0 < cport < 2e-12:
        raise BenchError(f"control-port capacitance of {cport:.3g} F")
    return measured, cport, probe, float(np.median(amplitudes))


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def divider_delay(setup):
    """Oscillator edge to divider output edge, stage by stage, each under one period of its clock."""
    period = 1 / DIVIDER_CLOCK
    body = f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vclkp gp 0 pulse({{vcc-0.2}} {{vcc}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
vclkn gn 0 pulse({{vcc}} {{vcc-0.2}} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rsp gp bp 50
rsn gn bn 50
xqfp vcc bp clkp 0 npn13G2 Nx=4
xqfn vcc bn clkn 0 npn13G2 Nx=4
xrfp clkp 0 0 rppd w=2u l=11u b=0
xrfn clkn 0 0 rppd w=2u l=11u b=0
xmb1 ibr ibr vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmb2 ib ibr vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrb ibr 0 0 rppd w=0.5u l=55u b=0
xdiv0 clkp clkn {'vdd' if DIVIDER_P & 1 else '0'} mod1 mod0 c0p c0n ib vcc vdd 0 div23_cml
xconv c0p c0n clk1 vcc vdd 0 cml2cmos
xdiv1 clk1 {'vdd' if DIVIDER_P & 2 else '0'} mod2 mod1 clk2 vdd 0 div23_tspc
xdiv2 clk2 {'vdd' if DIVIDER_P & 4 else '0'} mod3 mod2 clk3 vdd 0 div23_tspc
xdiv3 clk3 {'vdd' if DIVIDER_P & 8 else '0'} vdd mod3 clk4 vdd 0 div23_tspc
xret clk1 mod1 out vdd 0 retime
cw1 clk1 0 5f
cw2 mod1 0 5f
cout out 0 20f
.options method=trap
.save v(clkp) v(clkn) v(c0p) v(c0n) v(clk1) v(out)
""" + CONTROL + """
tran 2p 21n 0 2p uic
let clk = v(clkp) - v(clkn)
let c0 = v(c0p) - v(c0n)
wrdata divider.txt clk c0 v(clk1) v(out)
.endc
"""
    _, folder = ngspice(setup, "divider", body)
    time_axis, (clock, first, converted, out) = columns(folder / "divider.txt", 4)
    return divider_stages(time_axis, clock, first, converted, out, setup["vdd"])


def divider_stages(time_axis, clock, first, converted, out, vdd, after=12e-9):
    """Mean delay from the oscillator edge to the output edge, and the output edge rate.

    Each output edge is traced back through the converter edge, the first cell's
    edge of either sign and the clock edge that precede it.
    """
    half = vdd / 2

    def rising(values, level):
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
        return time_axis[index] + (level - values[index]) * (time_axis[index + 1] - time_axis[index]) \
            / (values[index + 1] - values[index])

    def before(edges, moment):
        earlier = edges[edges < moment]
        if earlier.size == 0:
            raise BenchError("divider: no earlier edge to time a stage from")
        return earlier[-1]

    clock_edges = rising(clock, 0.0)
    first_edges = np.sort(np.concatenate([rising(first, 0.0), rising(-first, 0.0)]))
    converted_edges = rising(converted, half)
    out_edges = rising(out, half)
    out_edges = out_edges[out_edges > after]
    if out_edges.size < 1 or clock_edges.size < 10:
        raise BenchError(f"divider: {out_edges.size} output edges after {after * 1e9:.0f} ns")
    index = np.searchsorted(time_axis, out_edges[-1])
    slew = (out[index] - out[index - 1]) / (time_axis[index] - time_axis[index - 1])
    delays = [edge - before(clock_edges, before(first_edges, before(converted_edges, edge))) for edge in out_edges]
    if not slew > 1e9:
        raise BenchError(f"divider: output edge of {slew:.3g} V/s")
    return float(np.mean(delays)), slew


# ----------------------------------------------------------------------------
# Noise of the pump and the filter
# ----------------------------------------------------------------------------

def noise(setup, hints, trim, vlock, port, cport):
    """Pump output current noise (both mirrors on, and idle with the offset) and vctrl noise of the filter."""
    vdd = setup["vdd"]
    body = PUMP_CIRCUIT.format(trim_sources=trim_sources(trim, vdd), offset0=0, vout=f"{vlock:.4f}")
    body += f"""
hsense sense 0 vout 1
* filter alone, its input held through a resistor too large to add noise
vfin fin_src 0 dc {vlock:.4f} ac 1
rfin fin_src fin 1e12
xlpf fin fvc 0 0 0 0 lpf
cpump fin 0 {port:.4e}
cport fvc 0 {cport:.4e}
{nodeset(hints, "xbias")}
""" + CONTROL + f"""
alter voff1 dc = {vdd if OFFSET_CODE & 2 else 0}
alter voff0 dc = {vdd if OFFSET_CODE & 1 else 0}
alter vup_in dc = {vdd}
alter vdn_in dc = {vdd}
noise v(sense) vout dec {NOISE_POINTS} {lf.F_LOW:.4e} {lf.F_HIGH * 1.01:.4e}
setplot noise1
let pump_both = onoise_spectrum * onoise_spectrum
wrdata pump_both.txt pump_both
alter vup_in dc = 0
alter vdn_in dc = 0
noise v(sense) vout dec {NOISE_POINTS} {lf.F_LOW:.4e} {lf.F_HIGH * 1.01:.4e}
setplot noise3
let pump_idle = onoise_spectrum * onoise_spectrum
wrdata pump_idle.txt pump_idle
noise v(fvc) vfin dec {NOISE_POINTS} {lf.F_LOW:.4e} {lf.F_HIGH * 1.01:.4e}
setplot noise5
let filter_v = onoise_spectrum * onoise_spectrum
wrdata filter_v.txt filter_v
.endc
"""
    _, folder = ngspice(setup, "noise", body, options=".options sparse")
    result = {}
    for name in ("pump_both", "pump_idle", "filter_v"):
        freq, (density,) = columns(folder / f"{name}.txt", 1)
        result[name] = (freq, density)
    return result


# ----------------------------------------------------------------------------
# Settings that the logic would choose
# ----------------------------------------------------------------------------

def ctrim_code(elements, cport):
    """Code whose R1 times total capacitance lies nearest the filter's nominal product."""
    nominal = fd.design()
    target = nominal["R1"] * (nominal["C1"] + nominal["C2"] + nominal["C3"])
    errors = []
    for code in range(8):
        parts = model_fit.filter_parts(elements, code, cport)
        errors.append(abs(parts["R1"] * (parts["C1"] + parts["C2"] + parts["C3"]) / target - 1))
    return int(np.argmin(errors)), min(errors)


def lock_point(curve, volts, frequency):
    """Control voltage for frequency on a piecewise-linear curve, and the local gain there."""
    curve = np.asarray(curve)
    volts = np.asarray(volts)
    if frequency <= curve[0]:
        index = 0
    elif frequency >= curve[-1]:
        index = len(volts) - 2
    else:
        index = int(np.searchsorted(curve, frequency) - 1)
    slope = (curve[index + 1] - curve[index]) / (volts[index + 1] - volts[index])
    return volts[index] + (frequency - curve[index]) / slope, slope


SAMPLE_DELAY = 0.5 / lf.F_REF           # s, the PFD samples the phase once a reference cycle


def locked_loop(parts, f, gain, kvco, n):
    """Open loop with the pump's complex gain and the PFD's sample delay of half a reference period."""
    return fd.open_loop(parts, f, gain, kvco, n) * np.exp(-2j * np.pi * np.asarray(f) * SAMPLE_DELAY)


def local_gain(curve, volts, vlock):
    """Slope at vlock of the parabola through the three measured points nearest it.

    The model interpolates its table in straight lines, whose slope jumps at
    each point, while the oscillator's curve is smooth; a chord of 0.1 V reads
    up to a tenth off the local gain where the curve bends.
    """
    volts = np.asarray(volts, dtype=float)
    curve = np.asarray(curve, dtype=float)
    centre = int(np.clip(np.argmin(np.abs(volts - vlock)), 1, len(volts) - 2))
    shape = np.polyfit(volts[centre - 1:centre + 2], curve[centre - 1:centre + 2], 2)
    return float(np.polyval(np.polyder(shape), vlock))


def pump_trim(kvco):
    return int(min(63, max(0, round(64 * KVCO_NOM / kvco - 32))))


def pump_current(cp, trim, volt):
    """Mean of the up and down currents at a trim and voltage, as the model reads its curves."""
    trims = np.asarray(cp["trims"])
    row = int(np.clip(np.searchsorted(trims, trim) - 1, 0, len(trims) - 2))
    share = (trim - trims[row]) / (trims[row + 1] - trims[row])
    values = []
    for side in ("up", "dn"):
        low = np.interp(volt, cp["volts"], cp[side][row])
        high = np.interp(volt, cp["volts"], cp[side][row + 1])
        values.append(low + share * (high - low))
    return float(np.mean(values))


def plan(fit, elements, cport, channels):
    """Band, lock voltage, gain, trims and margin for every channel."""
    table = np.asarray(fit["vco"]["table"])
    volts = fit["vco"]["volts"]
    vmid = fit["vfrc"][1]
    ctrim, rc_error = ctrim_code(elements, cport)
    parts = model_fit.filter_parts(elements, ctrim, cport)
    rows = []
    for frequency in channels:
        nint, x, exact = lf.channel_word(frequency)
        at_mid = [np.interp(vmid, volts, table[band]) for band in range(32)]
        band = int(np.argmin(np.abs(np.asarray(at_mid) - exact)))
        if band not in fit["vco"]["measured"]:
            raise BenchError(f"channel {exact / 1e9:.4f} GHz falls in band {band}, which was not measured")
        vlock, kvco = lock_point(table[band], volts, exact)
        if kvco <= 0:
            raise BenchError(f"band {band} has no positive gain at {vlock:.3f} V")
        trim = pump_trim(kvco)
        icp = pump_current(fit["cp"], trim, min(max(vlock, volts[0]), volts[-1]))
        n = exact / lf.F_REF
        fc, margin = lf.crossover(lambda f: fd.open_loop(parts, f, icp, kvco, n))
        rows.append({"frequency": exact, "nint": nint, "x": x, "band": band, "vlock": vlock, "kvco": kvco,
                     "trim": trim, "icp": icp, "ctrim": ctrim, "n": n, "fc": fc, "pm": margin})
    return rows, parts, rc_error


def in_lock(rows, parts, cp, width, lag):
    """Each channel with the pump's gain in lock, and the crossover and margin of the loop at that gain.

    The gain is the slope of the model's own charge table at the channel's
    trim and lock voltage, which the tone run has scaled to the pump's gain at
    the loop's crossover, and lag is that gain's angle there.
    """
    share = cp["offset_share"][OFFSET_CODE]
    result = []
    for row in rows:
        level = min(max(row["vlock"], VCO_VOLTS[0]), VCO_VOLTS[-1])
        try:
            _, gain = pump_pulse.table_gain(cp, row["trim"], level, width, share)
        except MeasureError as error:
            raise BenchError(f"channel {row['frequency'] / 1e9:.4f} GHz: {error}") from error
        fc, margin = lf.crossover(lambda f: locked_loop(parts, f, gain * np.exp(1j * lag), row["kvco"], row["n"]))
        result.append(dict(row, gain=gain, lag=lag, fc=fc, pm=margin, fc_dc=row["fc"], pm_dc=row["pm"]))
    return result


def logic_margins(rows, cold_results, fit, parts, cp, width, lag):
    """Crossover and margin of every channel at the band, trim and lock point that the logic's cold start
    sets, with the pump's gain at crossover and the PFD's sample delay. A channel whose cold start failed
    takes the plan's own settings, and says so."""
    table = np.asarray(fit["vco"]["table"])
    volts = fit["vco"]["volts"]
    share = cp["offset_share"][OFFSET_CODE]
    result = []
    for row, (figures, failed) in zip(rows, cold_results):
        if failed:
            band, trim, vlock, source = row["band"], row["trim"], row["vlock"], "plan"
        else:
            # the middle of vctrl's span while locked, since the run stops soon after lock
            band, trim, source = int(figures["band"]), int(figures["trim"]), "logic"
            vlock = (figures["vctrl_min_mv"] + figures["vctrl_max_mv"]) * 0.5e-3
            if not 0 < figures["vctrl_min_mv"] <= figures["vctrl_max_mv"] < 1e3 * fit["vdd"]:
                raise BenchError(f"the logic's run at {row['frequency'] / 1e9:.4f} GHz gives vctrl "
                                 f"{figures['vctrl_min_mv']} to {figures['vctrl_max_mv']} mV in lock")
        if band not in fit["vco"]["measured"]:
            raise BenchError(f"{row['frequency'] / 1e9:.4f} GHz is set in band {band}, which was not measured")
        kvco = local_gain(table[band], volts, vlock)
        level = min(max(vlock, VCO_VOLTS[0]), VCO_VOLTS[-1])
        try:
            _, gain = pump_pulse.table_gain(cp, trim, level, width, share)
        except MeasureError as error:
            raise BenchError(f"channel {row['frequency'] / 1e9:.4f} GHz: {error}") from error
        fc, margin = lf.crossover(lambda f: locked_loop(parts, f, gain * np.exp(1j * lag), kvco, row["n"]))
        result.append({"frequency": row["frequency"], "band": band, "trim": trim, "vlock": vlock, "kvco": kvco,
                       "n": row["n"], "gain": gain, "fc": fc, "pm": margin, "settings": source})
    return result


def exact_trims(margins, parts, lag, vdd):
    """Each channel's DC loop gain at its trim over the nominal product, and its margin with that gain exactly
    nominal, the pump's gain at crossover scaled by the same factor."""
    result = []
    for row in margins:
        error = lf.trim_loop_gain(row["trim"], vdd, row["kvco"])
        if not error > 0:
            raise BenchError(f"channel {row['frequency'] / 1e9:.4f} GHz: loop gain {error} of nominal")
        gain = row["gain"] / error * np.exp(1j * lag)
        _, margin = lf.crossover(lambda f: locked_loop(parts, f, gain, row["kvco"], row["n"]))
        result.append(dict(row, trim_error=error, pm_exact=margin))
    return result


def worst_margin(rows):
    return min(rows, key=lambda row: row["pm"])


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build_model(setup):
    folder = setup["dir"] / "verilator"
    if folder.exists():
        shutil.rmtree(folder)
    sources = [ROOT / line for line in (ROOT / "model/files.f").read_text().split()]
    sources += [ROOT / "rtl/hk_mash.sv", ROOT / "rtl/pword.sv", ROOT / "model/loop_tb.sv"]
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{ROOT / 'model'}",
               f'-DSTIQUAD_FIT="{setup["dir"] / "fit.svh"}"', "--top-module", "loop_tb", "--Mdir", str(folder),
               "-o", "loop_tb", *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("verilator build failed: " + (result.stderr.strip().splitlines() or ["?"])[-1])
    return folder / "loop_tb"


def run_channel(setup, image, row, name):
    record = setup["dir"] / "records" / f"{name}.txt"
    record.parent.mkdir(parents=True, exist_ok=True)
    settings = {"cycles": SETTLE_CYCLES + RECORD_CYCLES + 1, "window": 64, "force_until": 20,
                "lpf_preset": f"{row['vlock']:.4f}", "band": row["band"], "trim": row["trim"], "ctrim": row["ctrim"],
                "offset": OFFSET_CODE, "x": row["x"], "nint": row["nint"], "record": record,
                "record_from": SETTLE_CYCLES}
    command = [str(image)] + [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {result.stderr.strip()[-200:]}")
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    need(figures, ["freq_error_ppm", "count_errors", "vctrl_v"], f"model run {name}")
    try:
        cycles = np.loadtxt(record, ndmin=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{record}: {error}") from error
    if cycles.size < RECORD_CYCLES:
        raise BenchError(f"{record}: {cycles.size} samples of {RECORD_CYCLES}")
    return figures, 2 * np.pi * cycles


# ----------------------------------------------------------------------------
# Cold start of the logic around the model
# ----------------------------------------------------------------------------

COLD_CYCLES = 400000                    # reference cycles, the cap of one run
COLD_AFTER  = 3000                      # cycles after calibration ends, for lock detection


def build_logic(setup, fit_text):
    """The logic's own testbench around this corner's fit, built with Verilator."""
    sys.path.insert(0, str(ROOT / "tests"))
    import logic_bench
    folder = setup["dir"] / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    fit = folder / "fit_bench.svh"
    fit.write_text(logic_bench.variant_text(fit_text))
    # -O2 in place of Verilator's -Os takes about a quarter off each run, with the same records
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2",
               "--top-module", "stiquad_logic_tb", f"-I{ROOT / 'model'}", f'-DSTIQUAD_FIT="{fit}"',
               "--Mdir", str(folder / "verilator"), "-o", "logic_tb",
               *[str(ROOT / name) for name in (ROOT / "model/files.f").read_text().split()],
               *[str(ROOT / "rtl" / name) for name in logic_bench.LOGIC], str(ROOT / "tests/stiquad_logic_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("logic testbench build failed: " + (result.stderr.strip().splitlines() or ["?"])[-1])
    return folder / "verilator" / "logic_tb"


def cold_start(image, row):
    """Figures of one channel's calibration and lock from power-up, and whether it failed."""
    import logic_bench
    word = (row["nint"] << 13) | row["x"]
    run = subprocess.run([str(image), f"+cycles={COLD_CYCLES}", f"+channel={word}", f"+stop_after={COLD_AFTER}"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"cold start at {row['frequency'] / 1e9:.4f} GHz: testbench exit {run.returncode}")
    try:
        figures = logic_bench.parse(run.stdout)
    except ValueError as error:
        raise BenchError(f"cold start at {row['frequency'] / 1e9:.4f} GHz: {error}") from error
    failed = figures["locked"] != 1 or figures["cal_fail"] != 0 or figures["channel_error"] != 0
    return figures, failed


# ----------------------------------------------------------------------------
# Jitter budget
# ----------------------------------------------------------------------------

BOLTZMANN   = 1.380649e-23
EDGE_LOAD   = 20e-15       # F, the divider output and PFD loads of the benches above
NOISE_FACTOR = 2.0         # active pair over the tank loss
ISF_RMS     = 2 ** -0.5    # sinusoidal tank


def kelvin():
    return 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))


def edge_jitter(slew):
    """kT/C noise on a CMOS edge over its slew, in s rms."""
    return np.sqrt(BOLTZMANN * kelvin() / EDGE_LOAD) / slew


def coil(setup):
    """Series inductance and resistance of the coil at this temperature."""
    _, lines = subcircuit(setup["netlist"].read_text(), "coil")
    inductance = resistance = 0.0
    for words in lines:
        kind = words[0].lower()
        if kind[0] == "l":
            inductance += parse_value(words[3])
        elif kind[0] == "r" and not kind.startswith("rsi"):
            coefficient = next((parse_value(w.split("=")[1]) for w in words if w.lower().startswith("tc1=")), 0.0)
            resistance += parse_value(words[3]) * (1 + coefficient * (kelvin() - 300.15))
    if not inductance > 0 or not resistance > 0:
        raise BenchError("the coil has no series inductance or resistance")
    return inductance, resistance


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"unreadable value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    unit = match.group(2).lower()
    unit = "meg" if unit.startswith("meg") else unit[:1]
    if unit not in scale:
        raise BenchError(f"unknown unit in {text}")
    return float(match.group(1)) * scale[unit]


ISF_CHANNEL = 3.3e9        # Hz, channel whose band and lock voltage the kick run takes


def oscillator_ssb(inductance, resistance, amplitude, frequency, offset=1e6):
    """Phase noise in dBc/Hz at offset from the tank loss, by the impulse sensitivity expression."""
    omega = 2 * np.pi * frequency
    parallel = (omega * inductance) ** 2 / resistance
    charge = amplitude / (omega ** 2 * inductance)
    current = 4 * BOLTZMANN * kelvin() / parallel * NOISE_FACTOR
    return 10 * np.log10(ISF_RMS ** 2 * current / (2 * charge ** 2 * (2 * np.pi * offset) ** 2)), offset


def oscillator_noise(result, inductance, offset=1e6):
    """Phase noise curve of the kick run, its sources and sensitivities at offset, for the log and figures."""
    ssb = isf.ssb(result["offsets"], result["total"])
    at = {name: float(np.interp(np.log10(offset), np.log10(result["offsets"]), isf.ssb(result["offsets"], rate)))
          for name, rate in result["rates"].items()}
    charge = result["amplitude"] * result["period"] ** 2 / ((2 * np.pi) ** 2 * inductance)
    gamma = {node: [value * charge for value in isf.dc_and_rms(result["sensitivity"][node])] for node in ("p", "n")}
    level = float(np.interp(np.log10(offset), np.log10(result["offsets"]), ssb))
    return (result["offsets"], ssb), level, at, gamma


def budget(row, parts, noise_runs, pulse, sigma_pfd, sigma_divider, vco_ssb, phase_record):
    """Phase density of each source at the oscillator for one channel, and its jitter in s.

    pulse is the up pulse in lock, the pulse run's zero lead plus the PFD's reset.
    The loop and the pump's noise take the pump's gain in lock (row gain).
    """
    f = np.geomspace(lf.F_LOW, lf.F_HIGH, 600)
    loop = locked_loop(parts, f, row["gain"] * np.exp(1j * row["lag"]), row["kvco"], row["n"])
    both_f, both = noise_runs["pump_both"]
    idle_f, idle = noise_runs["pump_idle"]
    filter_f, filter_v = noise_runs["filter_v"]
    # Gated noise: the wideband part scales with the duty, the slow (flicker)
    # part with its square, because the pulse then samples a near-constant current.
    duty = pulse * lf.F_REF
    white = both[-1]
    gated = duty * white + duty ** 2 * np.clip(np.interp(f, both_f, both) - white, 0, None)
    current = gated + np.interp(f, idle_f, idle)
    sources = {
        "modulator": lf.modulator_density(f, loop),
        "pump": lf.pump_density(f, current, row["gain"], row["n"], loop),
        "pfd": lf.edge_density(f, sigma_pfd, row["n"], loop),
        "filter": lf.control_density(f, np.interp(f, filter_f, filter_v), row["kvco"], loop),
        "divider": lf.edge_density(f, sigma_divider, row["n"], loop),
        "oscillator": isf.loop_density(f, vco_ssb[0], vco_ssb[1], loop),
        "reference": lf.reference_density(f, row["n"], loop),
    }
    jitters = {name: lf.jitter(f, density, row["frequency"]) for name, density in sources.items()}
    record_f, record = lf.record_density(phase_record, lf.F_REF)
    inside = (record_f >= lf.F_LOW) & (record_f <= lf.F_HIGH)
    model_jitter = np.sqrt(np.trapezoid(record[inside], record_f[inside])) / (2 * np.pi * row["frequency"])
    jitters["folding"] = np.sqrt(max(model_jitter ** 2 - jitters["modulator"] ** 2, 0.0))
    return f, sources, jitters, model_jitter


# Lines of the jitter budget in ps rms; the pump's line holds the PFD's edge noise
BUDGET = {"modulator": 1.20, "folding": 0.30, "pump": 0.40, "filter": 0.30, "divider": 0.15, "oscillator": 0.15,
          "reference": 0.15}


def budget_lines(jitters):
    """The estimate's sources gathered into the lines of the budget, in s."""
    lines = {name: jitters[name] for name in BUDGET if name != "pump"}
    lines["pump"] = np.hypot(jitters["pump"], jitters["pfd"])
    if set(jitters) != set(BUDGET) | {"pfd"}:
        raise BenchError("the jitter sources do not match the budget's lines")
    return {name: lines[name] for name in BUDGET}


def pulse_point(rows):
    """Trim used by the most channels, and the median lock voltage of those channels."""
    trims = [row["trim"] for row in rows]
    trim = max(sorted(set(trims)), key=trims.count)
    return trim, float(np.median([row["vlock"] for row in rows if row["trim"] == trim]))


# ----------------------------------------------------------------------------
# Two runs at a time
# ----------------------------------------------------------------------------

def share(tasks, beside):
    """Results of the tasks in order, each run on this thread or on the one worker beside it, whichever is free.

    An error empties the queue, so the other thread stops after its task.
    """
    pending = collections.deque(enumerate(tasks))
    results = [None] * len(tasks)

    def work():
        while True:
            try:
                index, task = pending.popleft()
            except IndexError:
                return
            try:
                results[index] = task()
            except BaseException:
                pending.clear()
                raise

    helper = beside.submit(work)
    try:
        work()
    finally:
        error = helper.exception()
    if error is not None:
        raise error
    return results


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    setup = corner()
    started = time.monotonic()

    def log(text):
        print(f"# {text}", flush=True)

    def cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    channels = lf.channel_grid()
    with ThreadPoolExecutor(max_workers=1) as beside:

        # Block runs, one beside the oscillator and the pulse run
        filter_job = beside.submit(filter_values, setup)
        pfd_job = beside.submit(pfd_reset, setup)
        measured_pump = pump(setup, [0, 32, 63])
        hints = measured_pump["hints"]
        vfrc = measured_pump["vfrc"]
        centre_job = beside.submit(lambda: pulse_centre(setup, measured_pump["cp"], pfd_job.result()[0], vfrc[1]))
        # The comparators' load joins C3 before the plan, which the tone run waits for
        load_job = beside.submit(vctrl_load, setup, hints, vfrc[1])
        port_job = beside.submit(pump_port, setup, 32, vfrc[1])
        ramp_job = beside.submit(ramp_comparator, setup, vfrc[2])
        bias_job = beside.submit(bias_start, setup)
        vco_job = beside.submit(vco_start, setup)
        divider_job = beside.submit(divider_delay, setup)
        lockwin_job = beside.submit(lockwin_window, setup)
        bands, cport, probe, amplitude = oscillator(setup, vfrc[1], channels)
        # The window and ramp comparators load vctrl beside the oscillator's
        # port, so the filter's C3 carries both from here on.
        load = load_job.result()
        cport_osc, cport = cport, cport + load
        port = port_job.result()
        elements = filter_job.result()
        elements["C2"] += port
        width, pfd_slew = pfd_job.result()
        log("bias taps " + ", ".join(f"{v:.4f}" for v in vfrc) + f" V, pfd reset {width * 1e12:.0f} ps, "
            f"control port {cport_osc * 1e12:.3f} pF and comparators {load * 1e12:.3f} pF, pump port "
            f"{port * 1e12:.3f} pF, "
            f"force {measured_pump['r_force'] / 1e3:.1f} kohm")
        log("bands measured " + " ".join(str(b) for b in sorted(bands)) + "; probe "
            + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in probe.items()))

        # Settings of every channel
        fit = {
            "corner": setup["name"], "source": f"scripts/model_bench.py (bench model, corner {setup['name']})",
            "vdd": setup["vdd"], "vfrc": vfrc, "pfd_reset": width,
            "cp": measured_pump["cp"], "elements": elements, "cport": cport, "r_force": measured_pump["r_force"],
            "vco": {"volts": VCO_VOLTS, "measured": bands, "table": model_fit.full_table(bands, VCO_VOLTS)},
        }
        rows, parts, rc_error = plan(fit, elements, cport, channels)
        log(f"ctrim {rows[0]['ctrim']} (RC within {rc_error * 100:.1f} % of nominal)")
        pulse_trim, pulse_level = pulse_point(rows)
        # The tone run is the longest of the pump's runs, so it takes a thread
        # of its own beside the two.
        toner = ThreadPoolExecutor(max_workers=1)
        tone_job = toner.submit(lambda ctrim=rows[0]["ctrim"]: tone_run(setup, pulse_trim, pulse_level, ctrim, cport,
                                                                       centre_job.result()))
        toner.shutdown(wait=False)
        held_job = beside.submit(lambda: held_slope(setup, pulse_trim, pulse_level, centre_job.result()))
        # The pump noise is run before the pulse run gives the gain in lock, so
        # its bias point is the channel of least margin at the DC current.
        noise_row = worst_margin(rows)
        noise_job = beside.submit(noise, setup, hints, noise_row["trim"], noise_row["vlock"], port, cport)

        # Kick and noise runs of the oscillator, beside the pulse run
        isf_row = min(rows, key=lambda r: abs(r["frequency"] - ISF_CHANNEL))
        isf_job = beside.submit(isf.measure, setup, ngspice, columns, CONTROL, nodeset(hints, "xbias"),
                                isf_row["band"], isf_row["vlock"], isf_row["frequency"], isf_row["kvco"],
                                setup["netlist"].read_text())

        # The offset share and the switching charge come from one pulse run of
        # the PFD and pump into the filter, at the trim and lock voltage of
        # most channels.
        try:
            fit["cp"], pulse = pulsed_pump(setup, measured_pump["cp"], pulse_trim, pulse_level, width, rows[0]["ctrim"],
                                           cport, centre_job.result())
        except MeasureError as error:
            raise BenchError(f"pulse run: {error}") from error
        log(f"pulse run at trim {pulse_trim}, {pulse_level:.3f} V about {pulse['centre'] * 1e9:.4f} ns: zero lead "
            f"{pulse['lead'] * 1e9:.4f} ns, slope {pulse['slope'] * 1e6:.1f} uA, offset share {pulse['share']:.4f} "
            f"(DC {measured_pump['cp']['offset_share'][OFFSET_CODE]:.4f}), pump node within "
            f"{pulse['drift'] * 1e3:.1f} mV of level")
        log("switching charge " + ", ".join(f"{lead * 1e9:.2f} ns {value * 1e12:+.1f} ps" for lead, value in
                                            zip(pulse["measured"][:, 0], fit["cp"]["switching"]["seconds"])))

        # The swung run gives each cycle's charge against its own lead, but a
        # lead also adds charge to the next few cycles, which the loop sees
        # at its crossover. The tone run's gain there scales the table.
        try:
            tone, tone_offset = tone_job.result()
        except MeasureError as error:
            raise BenchError(f"tone run: {error}") from error
        offset_part = fit["cp"]["offset_share"][OFFSET_CODE]
        _, table_slope = pump_pulse.table_gain(fit["cp"], pulse_trim, pulse_level, width, offset_part)
        factor = abs(tone) / table_slope
        fit["cp"]["switching"] = pump_pulse.scaled_switching(fit["cp"], pulse_trim, pulse_level, width, offset_part,
                                                             factor)
        lag = float(np.angle(tone))
        icp_pulse = pump_current(measured_pump["cp"], pulse_trim, pulse_level)
        held = held_job.result()
        log(f"tone run at trim {pulse_trim}, {pulse_level:.3f} V: {abs(tone) * 1e6:.1f} uA at {np.degrees(lag):+.1f} deg, "
            f"{abs(tone) / icp_pulse:.3f} of the DC current, {abs(tone) / held:.3f} of the slope with out held "
            f"({held * 1e6:.1f} uA), {factor:.3f} times the swung run's slope; pump node "
            f"{tone_offset * 1e3:+.1f} mV from level")

        # Loop gain in lock
        rows = in_lock(rows, parts, fit["cp"], width, lag)
        ratios = [row["gain"] / row["icp"] for row in rows]
        log(f"pump gain in lock {min(r['gain'] for r in rows) * 1e6:.1f} to {max(r['gain'] for r in rows) * 1e6:.1f} uA, "
            f"{min(ratios):.3f} to {max(ratios):.3f} of the DC current; at the DC current fc "
            f"{min(r['fc_dc'] for r in rows) / 1e6:.2f} to {max(r['fc_dc'] for r in rows) / 1e6:.2f} MHz, "
            f"pm {min(r['pm_dc'] for r in rows):.2f} deg at the least")

        # Fit
        delay, divider_slew = divider_job.result()
        ramp = ramp_job.result()
        fit.update({"bias_start": bias_job.result(), "vco_start": vco_job.result(), "mmd_delay": delay,
                    "lockwin_window": lockwin_job.result(), "ramp_offset": ramp["offset"],
                    "ramp_delay": ramp["delay"]})
        sigma_pfd, sigma_divider = edge_jitter(pfd_slew), edge_jitter(divider_slew)
        expression = oscillator_ssb(*coil(setup), amplitude, 3.3e9)
        log(f"divider delay {delay * 1e12:.0f} ps, bias start {fit['bias_start'] * 1e9:.0f} ns, oscillator start "
            f"{fit['vco_start'] * 1e9:.1f} ns, lock window {fit['lockwin_window'] * 1e9:.2f} ns")
        log(f"ramp comparator offset {ramp['offset'] * 1e3:+.3f} mV, delay {ramp['delay'] * 1e9:.2f} ns; on the "
            f"rampcmp bench's ramp {abs(ramp['threshold_error']) * 1e3:.3f} mV and {ramp['bench_delay'] * 1e9:.2f} ns")
        log(f"edge jitter pfd {sigma_pfd * 1e15:.1f} fs, divider {sigma_divider * 1e15:.1f} fs; oscillator "
            f"{expression[0]:.1f} dBc/Hz at 1 MHz by the expression from amplitude {amplitude:.3f} V")
        fit_text = model_fit.render(fit)
        # The fit stays in the run folder, so a run never rewrites the committed
        # typical fit that the logic bench and the bring-up run read.
        (setup["dir"] / "fit.svh").write_text(fit_text)
        fit_cpu = cpu()

        # Model on every channel, then the cold start of each. The cold start
        # needs the calibration logic; without it the figure is left out.
        # The logic builds on a thread of its own, since the worker beside is
        # still busy with the kick run and the cold starts would wait for it.
        logic = (ROOT / "rtl/stiquad_logic.sv").exists()
        builder = ThreadPoolExecutor(max_workers=1)
        logic_job = builder.submit(build_logic, setup, fit_text) if logic else None
        builder.shutdown(wait=False)
        image = build_model(setup)
        tasks = [partial(run_channel, setup, image, row, f"channel{index:02d}") for index, row in enumerate(rows)]
        if logic:
            tasks += [partial(lambda row: cold_start(logic_job.result(), row), row) for row in rows]
        results = share(tasks, beside)
        noise_runs = noise_job.result()
        try:
            isf_run = isf_job.result()
            vco_ssb, vco_level, vco_sources, gamma = oscillator_noise(isf_run, coil(setup)[0])
        except isf.BenchError as error:
            raise BenchError(f"kick run: {error}") from error
        log(f"oscillator {vco_level:.1f} dBc/Hz at 1 MHz from the kick run (band {isf_row['band']}, "
            f"{isf_row['vlock']:.3f} V), {expression[0]:.1f} by the expression; flicker corner "
            f"{isf_run['corner'] / 1e3:.0f} kHz")
        log("oscillator sources at 1 MHz " + ", ".join(f"{name} {value:.1f}" for name, value in vco_sources.items()))
        log("sensitivity over q_max, mean and rms: " + ", ".join(
            f"tank_{node} {gamma[node][0]:+.3f} {gamma[node][1]:.3f}" for node in ("p", "n")))
        log(f"tail pushing {isf_run['tail_push'] * 1e-3 / 1e6:+.2f} MHz/mA")

    spurs, worst_budget = [], None
    for row, (figures, phase) in zip(rows, results):
        if figures["count_errors"] != 0:
            raise BenchError(f"channel {row['frequency'] / 1e9:.4f} GHz: {figures['count_errors']:.0f} division errors")
        tones = lf.spur_frequencies(row["x"])
        level, at = lf.worst_spur(phase, lf.F_REF, tones) if tones else (-np.inf, 0.0)
        spurs.append((level, at, row))
        result = budget(row, parts, noise_runs, pulse["lead"] + width, sigma_pfd, sigma_divider, vco_ssb, phase)
        total = np.sqrt(sum(value ** 2 for value in result[2].values()))
        if worst_budget is None or total > worst_budget[0]:
            worst_budget = (total, row, result)
        log(f"{row['frequency'] / 1e9:.4f} GHz band {row['band']:2d} vlock {row['vlock']:.3f} V Kvco "
            f"{row['kvco'] / 1e6:5.1f} MHz/V trim {row['trim']:2d} fc {row['fc'] / 1e6:.2f} MHz pm {row['pm']:.1f} deg "
            f"lock {figures['freq_error_ppm']:+.2f} ppm spur {level:.1f} dBc at {at / 1e6:.2f} MHz; pump "
            f"{row['gain'] * 1e6:.1f} uA in lock, {row['icp'] * 1e6:.1f} uA DC (fc {row['fc_dc'] / 1e6:.2f} MHz, "
            f"pm {row['pm_dc']:.1f} deg)")

    cold = None
    margins = rows
    if logic:
        cold = [(row["frequency"], figures) for row, (figures, failed) in zip(rows, results[len(rows):]) if failed]
        margins = logic_margins(rows, results[len(rows):], fit, parts, fit["cp"], width, lag)
        (setup["dir"] / "margins.json").write_text(json.dumps(
            {"parts": parts, "lag": lag, "margins": margins}, indent=1))
        for item in margins:
            log(f"{item['settings']} at {item['frequency'] / 1e9:.4f} GHz: band {item['band']:2d} trim {item['trim']:2d} vlock "
                f"{item['vlock']:.3f} V Kvco {item['kvco'] / 1e6:5.1f} MHz/V pump {item['gain'] * 1e6:.1f} uA fc "
                f"{item['fc'] / 1e6:.2f} MHz pm {item['pm']:.1f} deg")
        for frequency, figures in cold:
            log(f"cold start failed at {frequency / 1e9:.4f} GHz: state {figures['state']}, locked "
                f"{figures['locked']}, cal_fail {figures['cal_fail']} (cause {figures['fail_cause']}), band {figures['band']}")
    else:
        log("no calibration logic (rtl/stiquad_logic.sv), so lock_failures is not measured")

    total, row, (f, sources, jitters, model_jitter) = worst_budget
    with open(setup["dir"] / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(sources))
        for k in range(f.size):
            writer.writerow([f"{f[k]:.6e}"] + [f"{sources[name][k]:.6e}" for name in sources])
    worst_spur = max(spurs, key=lambda item: item[0])
    least = worst_margin(margins)
    log(f"jitter budget at {row['frequency'] / 1e9:.4f} GHz, an estimate; model phase record alone "
        f"{model_jitter * 1e12:.3f} ps")
    lines = budget_lines(jitters)
    log("jitter line     estimate (ps)  budget (ps)")
    for name, value in lines.items():
        log(f"{name:<15} {value * 1e12:13.3f}  {BUDGET[name]:11.2f}")
    for name, value in lines.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_pfd_ps = {jitters['pfd'] * 1e12:.4f}")
    print(f"oscillator_ssb_dbc = {vco_level:.2f}")
    print(f"oscillator_expression_dbc = {expression[0]:.2f}")
    print(f"oscillator_flicker_corner_khz = {isf_run['corner'] / 1e3:.1f}")
    print(f"isf_gamma_rms = {gamma['p'][1]:.4f}")
    print(f"isf_gamma_dc = {gamma['p'][0]:.4f}")
    # root sum of squares of the sources above: an estimate, not a simulation of random jitter
    print(f"jitter_ps = {total * 1e12:.4f}")
    print(f"pm_deg = {least['pm']:.2f}")
    exact = exact_trims(margins, parts, lag, fit["vdd"])
    print(f"trim_gain_error_pct = {100 * max(abs(row['trim_error'] - 1) for row in exact):.2f}")
    print(f"pm_exact_trim_deg = {min(row['pm_exact'] for row in exact):.2f}")
    print(f"pm_channel_ghz = {least['frequency'] / 1e9:.4f}")
    print(f"fc_min_mhz = {min(r['fc'] for r in margins) / 1e6:.3f}")
    print(f"fc_max_mhz = {max(r['fc'] for r in margins) / 1e6:.3f}")
    print(f"pump_tone_ratio = {abs(tone) / icp_pulse:.4f}")
    print(f"pump_lock_gain = {abs(tone) / held:.4f}")
    print(f"pump_tone_lag_deg = {-np.degrees(lag):.3f}")
    print(f"pump_tone_factor = {factor:.4f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    print(f"pm_dc_deg = {min(r['pm_dc'] for r in rows):.2f}")
    print(f"fc_dc_min_mhz = {min(r['fc_dc'] for r in rows) / 1e6:.3f}")
    print(f"fc_dc_max_mhz = {max(r['fc_dc'] for r in rows) / 1e6:.3f}")
    print(f"pump_gain_min_ua = {min(r['gain'] for r in rows) * 1e6:.2f}")
    print(f"pump_gain_max_ua = {max(r['gain'] for r in rows) * 1e6:.2f}")
    print(f"pump_port_pf = {port * 1e12:.4f}")
    print(f"pump_zero_lead_ns = {pulse['lead'] * 1e9:.4f}")
    print(f"pump_slope_ua = {pulse['slope'] * 1e6:.2f}")
    print(f"reference_attenuation_db = {20 * np.log10(fd.reference_attenuation(parts)):.2f}")
    print(f"spur_dbc = {worst_spur[0]:.2f}")
    print(f"spur_offset_mhz = {worst_spur[1] / 1e6:.3f}")
    print(f"spur_channel_ghz = {worst_spur[2]['frequency'] / 1e9:.4f}")
    if cold is not None:
        print(f"lock_failures = {len(cold)}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"cpu_s = {cpu():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, lf.FigureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
