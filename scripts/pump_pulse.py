# ----------------------------------------------------------------------------
# pump_pulse.py  PFD and pump pulsed at one lead a cycle
# ----------------------------------------------------------------------------
import numpy as np

from measure import MeasureError, rising_crossings
from signoff_corner import BenchError

F_REF = 125e6

# Each lead holds for REPEAT cycles and the last one is measured, so the
# pump's inner nodes have settled to it. LOOP_LEADS lie around the locked
# lead at every corner.
LOOP_LEADS  = [0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9]
WARM        = 2
REPEAT      = 2
FIRST       = 2e-9
EDGE        = 40e-12                      # s, the divider output's dac_bridge edge
HIGH        = 2 / 3.3e9                   # s, divider output high time, two oscillator cycles

# The model's leads span the modulator's excursions of about 0.6 ns either
# side of the zero lead. Into the filter they go either side of it in turn,
# so the mean current stays near zero and the pump node near the lock
# voltage.
SWING_STEP  = 0.2e-9
SWING_STEPS = 4

# The loop crosses over near 2 MHz, 60 to 70 reference cycles a period, so
# the pump's gain there is taken from a lead swept sinusoidally at fref/64,
# which also catches the charge that one cycle's lead leaves for the next.
TONE_CYCLES    = 64
TONE_AMPLITUDE = 0.2e-9
TONE_WARM      = 4
TONE_PERIODS   = 1

# Step limit and solver. The runs about the zero lead keep 50 ps and the
# default solver, because their charge near zero moves with both (KLU moved
# the swung run's slope by 1 %). The tone's gain moved by under 0.1 % and
# its lag by under 0.01 deg with KLU and 200 ps, for two fifths less CPU
# (tone deck of the typical model bench run).
STEP_MAX      = 50e-12
TONE_STEP_MAX = 200e-12
TONE_SOLVER   = "klu"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sequence(leads):
    return [leads[0]] * WARM + [lead for lead in leads for _ in range(REPEAT)]


def swing(centre, step=SWING_STEP, steps=SWING_STEPS):
    """Leads of every cycle, swinging about centre by a step more each group, and the cycles measured.

    Each group runs centre, centre + k step, centre, centre - k step, so every
    measured cycle follows one at the centre, whose charge is near zero, and
    the group's mean lead is the centre. The leads centre + j step, j = -steps
    to steps, are measured in rising order.
    """
    cycles = [centre] * WARM
    measured = {0: WARM}
    for k in range(1, steps + 1):
        cycles += [centre, centre + k * step, centre, centre - k * step]
        measured[k] = len(cycles) - 3
        measured[-k] = len(cycles) - 1
    return cycles, [measured[j] for j in range(-steps, steps + 1)]


def tone(centre, amplitude=TONE_AMPLITUDE, period=TONE_CYCLES, warm=TONE_WARM, periods=TONE_PERIODS):
    """Leads of every cycle, centre plus a sine of amplitude and period cycles, and the cycles measured,
    whole periods after warm cycles."""
    count = warm + period * periods
    cycles = [centre + amplitude * np.sin(2 * np.pi * k / period) for k in range(count)]
    return cycles, list(range(warm, count))


def tone_gain(measured, period=TONE_CYCLES):
    """Net charge per unit lead at the sine's frequency, complex (A), from (lead, charge) of consecutive
    cycles that span whole periods. A negative angle is a charge that lags the lead."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 2 or measured.shape[1] != 2 or measured.shape[0] < period:
        raise MeasureError(f"a tone run needs one or more whole periods of {period} cycles")
    if measured.shape[0] % period:
        raise MeasureError(f"{measured.shape[0]} cycles are not whole periods of {period}")
    k = np.arange(measured.shape[0])
    basis = np.column_stack([np.ones(k.size), k / k.size, np.sin(2 * np.pi * k / period),
                             np.cos(2 * np.pi * k / period)])
    lead, *_ = np.linalg.lstsq(basis, measured[:, 0], rcond=None)
    charge, *_ = np.linalg.lstsq(basis, measured[:, 1], rcond=None)
    lead_phasor = lead[2] + 1j * lead[3]
    if abs(lead_phasor) < 1e-12:
        raise MeasureError("the leads of the tone run carry no sine")
    return (charge[2] + 1j * charge[3]) / lead_phasor


# bias lines that end in diode-connected HBTs, as the HBT blocks take them
RECEIVERS = ("ib_vco", "ib_qdiv", "ib_buf0", "ib_buf1", "ib_div")


def deck(vdd, trim, offset, level, leads, control, ctrim=None, cport=None, cycles=None, step_max=STEP_MAX,
         solver=""):
    """PFD, lock window and pump, fed with one lead a group of cycles, or with the lead of each cycle where
    cycles is given, into the filter charged to level at ctrim, or with out held at level where no ctrim is
    given."""
    period = 1 / F_REF
    cycles = sequence(leads) if cycles is None else cycles
    points = ["0 0"]
    for cycle, lead in enumerate(cycles):
        rise = FIRST + cycle * period + lead
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + HIGH:.6e} {vdd}",
                   f"{rise + HIGH + EDGE:.6e} 0"]
    stop = FIRST + len(cycles) * period
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(6))
    if ctrim is None:
        load = f"vout    out 0 {level:.6f}"
    else:
        ctrims = "\n".join(f"vctrim{bit} ctrim{bit} 0 {vdd if (ctrim >> bit) & 1 else 0}" for bit in range(3))
        # Each pulse moves out by some 0.2 V, and the mirror drains that the
        # switches hang on out take part of the charge, which a held out hides.
        # A lead far from the zero lead pulls the mean off level by its net
        # current times R1, so only leads near the zero lead are meant here.
        load = f"""vout    out in 0
xlpf    in vctrl ctrim2 ctrim1 ctrim0 0 lpf
{ctrims}
cport   vctrl 0 {cport:.4e}
.ic v(in)={level:.6f} v(vctrl)={level:.6f} v(xlpf.nz)={level:.6f}
* With out on the filter the operating point at slow and cold fails on the
* HBT receivers' diodes unless they start near their bias.
.nodeset {" ".join(f"v({node})=0.8" for node in RECEIVERS)}"""
    return f"""
vdd     vdd 0 {{vdd}}
ven     en 0 {{vdd}}
xbias   en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xq_vco  ib_vco ib_vco 0 0 npn13G2 Nx=1
xq_qdiv ib_qdiv ib_qdiv 0 0 npn13G2 Nx=1
xq_buf0 ib_buf0 ib_buf0 0 0 npn13G2 Nx=1
xq_buf1 ib_buf1 ib_buf1 0 0 npn13G2 Nx=1
xq_div  ib_div ib_div 0 0 npn13G2 Nx=1
* clocks through the kit buffers of the settling run
vref_in ref_in 0 pulse(0 {{vdd}} {FIRST:.4e} 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
vfb_in  fb_in 0 pwl({" ".join(points)})
xbref   ref ref_in vdd 0 sg13g2_buf_4
xbfb    fb fb_in vdd 0 sg13g2_buf_2
* PFD held from power-up until 1 ns before the first reference edge
vhold   hold_in 0 pwl(0 {{vdd}} {FIRST - 1e-9:.4e} {{vdd}} {FIRST - 1e-9 + EDGE:.4e} 0)
xbhold  hold hold_in vdd 0 sg13g2_buf_1
{trims}
voff1   offset1 0 {vdd if offset & 2 else 0}
voff0   offset0 0 {vdd if offset & 1 else 0}
vcal    cal_up 0 0
vfrc    frc 0 0
vsel1   frc_sel1 0 0
vsel0   frc_sel0 0 0
xpfd    ref fb hold up upb dn dnb vdd 0 pfd
xlock   ref up dn slip vdd 0 lockwin
cslip   slip 0 5f
xcp     up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+       cal_up frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp out vdd 0 cp
{load}
.options method=trap {solver}
.save v(ref) v(fb) i(vout) v(out)
""" + control + f"""
tran 20p {stop:.4e} 0 {step_max * 1e12:.0f}p
let charge = i(vout)
wrdata pulse.txt v(ref) v(fb) charge v(out)
.endc
"""


# ----------------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------------

def area_at(time, value, moments):
    """Integral of a piecewise-linear waveform from its first sample to each moment."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise MeasureError("a reference edge lies outside the run")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, moments, side="right") - 1, 0, time.size - 2)
    at = np.interp(moments, time, value)
    return area[index] + (moments - time[index]) * (value[index] + at) / 2


def charges(time, ref, fb, current, vdd, leads, cycles=None):
    """Lead at the PFD inputs and net charge of the last cycle of each lead group, or of the cycles given
    (positive raises vctrl)."""
    ref_edges = rising_crossings(time, ref, vdd / 2)
    fb_edges = rising_crossings(time, fb, vdd / 2)
    period = 1 / F_REF
    if cycles is None:
        cycles = [WARM + (group + 1) * REPEAT - 1 for group in range(len(leads))]
    measured = []
    for cycle in cycles:
        if cycle >= ref_edges.size:
            raise MeasureError(f"the pulse run holds {ref_edges.size} reference edges, not {cycle + 1}")
        edge = ref_edges[cycle]
        after = fb_edges[(fb_edges > edge - period / 2) & (fb_edges < edge + period / 2)]
        if after.size != 1:
            raise MeasureError(f"{after.size} divider edges in reference cycle {cycle} of the pulse run")
        start, stop = edge - period / 2, edge + period / 2
        charge = area_at(time, current, [start, stop])
        measured.append((after[0] - edge, charge[1] - charge[0]))
    return np.array(measured)


def cycle_means(time, ref, value, vdd, cycles):
    """Mean of value over each of the given reference cycles, from half a period before its edge to half after."""
    ref_edges = rising_crossings(time, ref, vdd / 2)
    period = 1 / F_REF
    if max(cycles) >= ref_edges.size:
        raise MeasureError(f"the pulse run holds {ref_edges.size} reference edges, not {max(cycles) + 1}")
    edges = ref_edges[list(cycles)]
    before = area_at(time, value, edges - period / 2)
    after = area_at(time, value, edges + period / 2)
    return (after - before) / period


def line_zero(measured):
    """Lead where a straight line through every measured charge crosses zero, inside the leads or not."""
    leads, charges = measured[:, 0], measured[:, 1]
    if leads.size < 2 or np.ptp(leads) <= 0:
        raise MeasureError("a line through the pulse run needs two distinct leads")
    slope, intercept = np.polyfit(leads, charges, 1)
    if not slope > 0:
        raise MeasureError("the net charge does not rise with the lead")
    return -intercept / slope


def zero_lead(measured):
    """Lead where the net charge crosses zero, and the charge's slope there (A), between two measured leads."""
    leads, charges = measured[:, 0], measured[:, 1]
    if np.any(np.diff(leads) <= 0):
        raise MeasureError("the pulse run's leads do not rise")
    crossing = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if crossing.size != 1:
        raise MeasureError("the net charge does not cross zero once over the pulse run's leads")
    k = crossing[0]
    slope = (charges[k + 1] - charges[k]) / (leads[k + 1] - leads[k])
    return leads[k] - charges[k] / slope, slope


# ----------------------------------------------------------------------------
# Model pump from the pulse run
# ----------------------------------------------------------------------------

def mirrors(cp, trim, level):
    """Source and sink DC currents at a trim and output voltage, read as the model reads its curves."""
    trims = list(cp["trims"])
    row = 0
    while row < len(trims) - 2 and trim > trims[row + 1]:
        row += 1
    share = (trim - trims[row]) / (trims[row + 1] - trims[row])
    result = []
    for side in ("up", "dn"):
        low = float(np.interp(level, cp["volts"], cp[side][row]))
        high = float(np.interp(level, cp["volts"], cp[side][row + 1]))
        result.append(low + share * (high - low))
    if not (result[0] > 0 and result[1] > 0):
        raise BenchError(f"pump currents {result[0]:.3g} and {result[1]:.3g} A at trim {trim}, {level:.3f} V")
    return result


def offset_share(cp, trim, level, width, lead):
    """Offset share at which the model's pump, with its DC currents and the PFD's reset overlap, carries no
    net charge at the pulse run's zero lead."""
    source, sink = mirrors(cp, trim, level)
    share = (source * (lead + width) - sink * width) / (sink / F_REF)
    if not 0 < share < 1:
        raise BenchError(f"an offset share of {share:.3f} from the pulse run")
    return share


def model_charge(cp, trim, level, width, share, lead):
    """Net charge of one cycle of the model's pump at a lead, at a held output voltage."""
    source, sink = mirrors(cp, trim, level)
    up_time, down_time = width + max(lead, 0.0), width + max(-lead, 0.0)
    return source * up_time - sink * down_time - share * sink / F_REF


def switching(measured, cp, trim, level, width, share):
    """Charge per cycle that the pulse run adds to the model's DC pump, in seconds of the mean mirror current.

    The leads must be evenly spaced, because the model reads the table by index.
    """
    leads = measured[:, 0]
    steps = np.diff(leads)
    if leads.size < 3 or np.any(steps <= 0) or np.ptp(steps) > 0.05 * np.mean(steps):
        raise BenchError("the pulse run's leads are not evenly spaced")
    source, sink = mirrors(cp, trim, level)
    extra = [charge - model_charge(cp, trim, level, width, share, lead) for lead, charge in measured]
    return {"first": float(leads[0]), "step": float(np.mean(steps)),
            "seconds": [float(value / ((source + sink) / 2)) for value in extra]}


def scaled_switching(cp, trim, level, width, share, factor):
    """Switching charge whose slope at a trim and output voltage is factor times the table's, about the same
    zero lead. Only a straight line through the zero lead is added, because the charge that a lead leaves
    for later cycles grows with the lead, so the table's own bend stays as measured."""
    table = cp.get("switching")
    if table is None:
        raise BenchError("the pump fit holds no switching charge")
    if not factor > 0:
        raise BenchError(f"a gain factor of {factor:.3g}")
    zero, slope = table_gain(cp, trim, level, width, share)
    seconds = np.asarray(table["seconds"], dtype=float)
    leads = table["first"] + table["step"] * np.arange(seconds.size)
    source, sink = mirrors(cp, trim, level)
    mean = (source + sink) / 2
    extra = (factor - 1) * slope * (leads - zero) / mean
    return dict(table, seconds=[float(value) for value in seconds + extra])


def table_gain(cp, trim, level, width, share):
    """Zero lead and slope (A) of the model's pump at a trim and output voltage, its DC curves with the
    switching charge as the model reads its table, between the two table leads either side of zero."""
    table = cp.get("switching")
    if table is None:
        raise BenchError("the pump fit holds no switching charge")
    seconds = np.asarray(table["seconds"], dtype=float)
    if seconds.size < 2 or not table["step"] > 0 or not np.all(np.isfinite(seconds)):
        raise BenchError("the switching charge needs two or more finite points on a rising lead grid")
    leads = table["first"] + table["step"] * np.arange(seconds.size)
    source, sink = mirrors(cp, trim, level)
    charges = [model_charge(cp, trim, level, width, share, lead) + value * (source + sink) / 2
               for lead, value in zip(leads, seconds)]
    return zero_lead(np.column_stack([leads, charges]))
