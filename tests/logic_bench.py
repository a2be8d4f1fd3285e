#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py  logic bench cases around the loop model
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
MODEL = ROOT / "model"
BUILD = ROOT / "build" / "logic" / "bench"
FIT   = MODEL / "fit" / "typical.svh"
SLOW  = MODEL / "fit" / "slow.svh"
COLD  = MODEL / "fit" / "cold_shift.svh"

sys.path.insert(0, str(MODEL))
import loop_figures as lf  # noqa: E402

LOGIC = ["sync_bits.sv", "reset_sync.sv", "edge_counter.sv", "divider.sv",
         "lock_detect.sv", "stiquad_seq.sv", "stiquad_regs.sv", "hk_mash.sv",
         "pword.sv", "stiquad_logic.sv"]

FIELDS = ["state", "locked", "cal_fail", "fail_cause", "band", "trim", "ctrim",
          "channel_error", "channel", "irq_status", "chord_low", "chord_high",
          "ramp_count", "irq", "frc", "pfd_hold", "lock_events", "loss_events",
          "done_events", "fail_events", "last_lock", "last_loss", "first_done",
          "last_done", "closed_at", "cycles", "vctrl_mv", "fb_edges_tail", "tail_cycles",
          "longest_lock", "railed", "step_events", "longest_gap", "vctrl_min_mv",
          "vctrl_max_mv"]
STEP_SLOTS = 4
FIELDS += [f"step{k}_{name}" for k in range(STEP_SLOTS) for name in ("band", "trim", "vctrl_mv", "cold")]

STATE_CLOSED = 12
STATE_FAIL   = 13
IRQ_CHANNEL  = 16
IRQ_STEP     = 32

# Local gains of band 17 of the first loop at typical, one a 0.1 V step
# from 0.3 to 0.9 V
R12_GAINS = [97e6, 122e6, 105e6, 69e6, 37e6, 12e6]

# Law 3: f - f(0.6 V) = SKEW_BEND (v - 0.6)^2 + SKEW_SLOPE (v - 0.6), too flat
# for the trim below vfrc_mid and steep above it
SKEW_BEND  = 150e6
SKEW_SLOPE = 60e6


def skew_gain(v):
    return SKEW_SLOPE + 2 * SKEW_BEND * (v - 0.6)


# Laws 4 and 5: f - f(0.6 V) = chord x + bend x^2 with x the distance from
# 0.6 V in tap steps of 0.15 V, rising over the whole table as the bands run
# hot with fast devices: law 4 from 33 MHz/V at vfrc_lo to 87 MHz/V at
# vfrc_hi, law 5 from 17 to 70 MHz/V
FLAT_CHORD  = 9e6
FLAT_BEND   = 2e6
FLAT5_CHORD = 6.5e6


def skewed_gain(chord, bend=FLAT_BEND):
    return lambda v: (chord + 2 * bend * (v - 0.6) / 0.15) / 0.15


flat_gain = skewed_gain(FLAT_CHORD)
flatter_gain = skewed_gain(FLAT5_CHORD)


# The loop gain is held to 5 % of Icp Kvco = 100 uA x 80 MHz/V
GAIN_TOLERANCE = 0.05

# A band too flat for the trim runs at the end code, 95 over a quotient of
# at most 158
FLAT_GAIN_LEAST = 95 / 158

# vfrc_hi at 1.2 V, and a quarter tap step past it, the reach of a lock
# point past the taps
VFRC_HI_MV = 750
REACH_MV   = 0.25 * 150


def channel_word(nint, frac):
    return (nint << 13) | frac


CHANNEL_3300 = channel_word(26, 3276)
CHANNEL_3247 = channel_word(25, 8027)
CHANNEL_3360 = channel_word(26, 7208)


# ----------------------------------------------------------------------------
# Model variants
# ----------------------------------------------------------------------------

def r12_table():
    points = [0.0]
    for gain in R12_GAINS:
        points.append(points[-1] + 0.1 * gain)
    return points


def smooth_gain(gains, v):
    """Local gain at v from the gains of 0.1 V steps from 0.3 V, each taken
    at its step's centre and joined by straight lines. The oscillator's own
    curve is smooth, and the table's corners are not."""
    position = (v - 0.35) / 0.1
    if position <= 0:
        return gains[0]
    if position >= len(gains) - 1:
        return gains[-1]
    index = int(position)
    share = position - index
    return gains[index] + share * (gains[index + 1] - gains[index])


def r12_gain(v):
    return smooth_gain(R12_GAINS, v)


def variant_text(base):
    """The typical fit with the oscillator law, supply and pump open to plusargs."""
    text = base
    for name in ("VDD", "VFRC_LO", "VFRC_MID", "VFRC_HI"):
        text, count = re.subn(rf"localparam real {name}(\s*=)", rf"real {name}\1", text)
        if count != 1:
            raise ValueError(f"the model fit has no single {name}")
    for name in ("vco_table", "cp_up", "cp_dn"):
        text, count = re.subn(rf"function automatic real {name}\(",
                              f"function automatic real {name}_fit(", text)
        if count != 1:
            raise ValueError(f"the model fit has no single {name}")
    grid = [re.search(rf"localparam (?:real|int)\s+{name}\s*=\s*([-+0-9.eE]+);", text)
            for name in ("VCO_V_FIRST", "VCO_V_STEP", "VCO_POINTS")]
    if None in grid or [float(match.group(1)) for match in grid] != [0.3, 0.1, 7]:
        raise ValueError("the model's oscillator grid is not 0.3 to 0.9 V in 0.1 V steps")

    table = r12_table()
    r12_cases = "\n".join(f"                {k}: f = {value:.6e};" for k, value in enumerate(table))
    r12_base = 3.3e9 - (table[2] + 0.5 * (table[3] - table[2]))

    return text + f"""
    // ------------------------------------------------------------------------
    // Bench variants
    // ------------------------------------------------------------------------

    function automatic real bench_setting(string name, real fallback);
        real value;
        if ($value$plusargs({{name, "=%f"}}, value))
            return value;
        return fallback;
    endfunction

    // Laws: 0 the fit, 1 the fit at 0.6 V with a constant gain, 2 band 17's
    // curve of the first loop on every band, 15 MHz apart, 3 a parabola
    // whose gain rises from 15 to 105 MHz/V across the force taps, 4 one
    // from 33 to 87 MHz/V and 5 one from 17 to 70 MHz/V, each with bands
    // 15 MHz apart and 3.3 GHz at 0.6 V in band 17
    function automatic real vco_table(int band, int point);
        real law;
        real f;
        real u;
        law = bench_setting("bench_law", 0.0);
        if (law == 3.0) begin
            u = 0.1 * point - 0.3;
            f = 3.3e9 + 15e6 * (band - 17) + {SKEW_BEND:.6e} * u * u + {SKEW_SLOPE:.6e} * u;
        end else if (law == 4.0 || law == 5.0) begin
            u = (0.1 * point - 0.3) / 0.15;
            f = 3.3e9 + 15e6 * (band - 17) + {FLAT_BEND:.6e} * u * u
              + (law == 4.0 ? {FLAT_CHORD:.6e} : {FLAT5_CHORD:.6e}) * u;
        end else if (law == 1.0) begin
            f = vco_table_fit(band, 3) + bench_setting("bench_kvco", 80e6) * (0.1 * point - 0.3);
        end else if (law == 2.0) begin
            case (point)
{r12_cases}
                default: f = 0.0;
            endcase
            f = f + {r12_base:.6e} + 15e6 * (band - 17);
        end else begin
            f = vco_table_fit(band, point);
        end
        return f + bench_setting("bench_offset", 0.0);
    endfunction

    function automatic real cp_up(int row, int point);
        return bench_setting("bench_pump", 1.0) * bench_setting("bench_vdd", 1.2) / 1.2
             * cp_up_fit(row, point);
    endfunction

    function automatic real cp_dn(int row, int point);
        return bench_setting("bench_pump", 1.0) * bench_setting("bench_vdd", 1.2) / 1.2
             * cp_dn_fit(row, point);
    endfunction
"""


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def model_sources():
    listed = (MODEL / "files.f").read_text().split()
    return [str(ROOT / name) for name in listed]


def build(text, name="typical"):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    fit = folder / "fit_bench.svh"
    fit.write_text(text)
    objects = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-j", "1", "--top-module", "stiquad_logic_tb", f"-I{MODEL}",
               f'-DSTIQUAD_FIT="{fit}"', "--Mdir", str(objects), "-o", "logic_tb",
               *model_sources(), *[str(RTL / name) for name in LOGIC],
               str(ROOT / "tests" / "stiquad_logic_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return objects / "logic_tb"


def parse(text, fields=FIELDS):
    figures = {}
    for line in text.splitlines():
        if "$finish" in line or line.startswith("- ") or not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name not in fields:
            raise ValueError(f"unparsed line from the testbench: {line!r}")
        figures[name] = int(value)
    missing = [name for name in fields if name not in figures]
    if missing:
        raise ValueError(f"testbench printed no {', '.join(missing)}")
    return figures


def run(image, **settings):
    args = [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run([str(image), *args], check=True, capture_output=True, text=True)
    return parse(result.stdout)


# ----------------------------------------------------------------------------
# Judgements
# ----------------------------------------------------------------------------

def loop_gain(figures, kvco_at, vdd=1.2):
    return lf.trim_loop_gain(figures["trim"], vdd, kvco_at(figures["vctrl_mv"] * 1e-3))


def settled_in_lock(figures):
    """Locked at the end, with the divider at the reference over the tail."""
    return (figures["state"] == STATE_CLOSED and figures["locked"] == 1
            and abs(figures["fb_edges_tail"] - figures["tail_cycles"]) <= 1)


# A lock held this long has outlived a whole frequency window with the fault
LOCK_HELD = 70000

# Lock lost for a band step, in reference cycles: three tap counts of 16384
# each after the settling time at its reset value (4096), then the preset's
# settling, acquisition and the 256 clean cycles of lock within 5000
STEP_GAP = 3 * (4096 + 16384) + 5000

# Pump's matched range, mV
VCTRL_LOW  = 300
VCTRL_HIGH = 900


def lock_never_wrong(figures):
    """No lock, or every lock ended within a frequency window, by a loss or
    by a band step whose gain measurement the fault then spoils."""
    if figures["lock_events"] == 0:
        return True
    ended = figures["loss_events"] + figures["step_events"] >= 1
    return ended and figures["longest_lock"] < LOCK_HELD


def temperature_failures(figures):
    """Reasons a temperature ramp broke what the datasheet states."""
    failures = []
    if figures["cal_fail"] or figures["done_events"] != 1 or figures["loss_events"]:
        failures.append(f"{figures['done_events']} calibrations, {figures['loss_events']} losses, "
                        f"cal_fail {figures['cal_fail']}")
    if figures["step_events"] > 0 and not figures["irq_status"] & IRQ_STEP:
        failures.append(f"{figures['step_events']} band steps without the interrupt")
    if figures["step_events"] == 0 and figures["irq_status"] & IRQ_STEP:
        failures.append("band step interrupt without a step")
    if figures["lock_events"] != figures["step_events"] + 1:
        failures.append(f"{figures['lock_events']} locks for {figures['step_events']} band steps")
    if figures["longest_gap"] > STEP_GAP:
        failures.append(f"lock lost for {figures['longest_gap']} cycles")
    if figures["vctrl_min_mv"] < VCTRL_LOW or figures["vctrl_max_mv"] > VCTRL_HIGH:
        failures.append(f"vctrl {figures['vctrl_min_mv']} to {figures['vctrl_max_mv']} mV in lock")
    if not settled_in_lock(figures):
        failures.append("not in lock at the end")
    return failures


def step_gains(figures, kvco_at):
    """Loop gains in the locks that follow band steps, with kvco_at(band, v,
    cold) the local gain of the model with the cold share cold, and the steps
    that have no lock to judge. The gains are judged by their own row, not by
    the case."""
    failures = []
    gains = []
    expected = min(figures["step_events"], STEP_SLOTS)
    for k in range(STEP_SLOTS):
        band = figures[f"step{k}_band"]
        if k >= expected:
            if band >= 0:
                failures.append(f"step {k} sampled with only {figures['step_events']} steps")
            continue
        if band < 0:
            failures.append(f"no lock sampled after step {k}")
            continue
        step = dict(trim=figures[f"step{k}_trim"], vctrl_mv=figures[f"step{k}_vctrl_mv"])
        cold = figures[f"step{k}_cold"] / 1000
        gains.append(loop_gain(step, lambda v: kvco_at(band, v, cold)))
    return gains, failures


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.runs = 0
        self.step_gains = []

    def check(self, condition, what):
        if not condition:
            self.failures.append(what)


def cal_fail_case(image):
    # every band 300 MHz low, so no band reaches the channel
    case = Case("cal_fail")
    figures = run(image, cycles=260000, stop_after=300, bench_offset=-300e6)
    case.runs += 1
    case.check(figures["cal_fail"] == 1 and figures["state"] == STATE_FAIL,
               f"state {figures['state']} cal_fail {figures['cal_fail']}")
    case.check(figures["frc"] == 1 and figures["pfd_hold"] == 1, "loop not left open")
    case.check(figures["lock_events"] == 0, "lock asserted")
    case.check(figures["irq_status"] & 8, "no cal_fail interrupt")
    return case, f"fail cause {figures['fail_cause']}"


def window_phase_case(image, phases):
    case = Case("window_phase")
    worst = 0.0
    for kvco in (60e6, 80e6, 120e6):
        for vdd in (1.14, 1.2, 1.26):
            for delay in phases:
                figures = run(image, cycles=240000, stop_after=300, en_delay=delay,
                              bench_law=1, bench_kvco=kvco, bench_vdd=vdd)
                case.runs += 1
                gain = loop_gain(figures, lambda v: kvco, vdd)
                worst = max(worst, abs(gain - 1))
                where = f"Kvco {kvco / 1e6:.0f} MHz/V, vdd {vdd} V, enable delay {delay} ns"
                case.check(figures["cal_fail"] == 0, f"{where}: cal_fail")
                case.check(abs(gain - 1) <= GAIN_TOLERANCE,
                           f"{where}: loop gain {gain:.3f} (trim {figures['trim']})")
    return case, f"worst loop gain error {100 * worst:.1f} %"


def curve_case(image):
    case = Case("band17_curve")
    figures = run(image, cycles=240000, bench_law=2)
    case.runs += 1
    gain = loop_gain(figures, r12_gain)
    case.check(figures["band"] == 17, f"band {figures['band']}")
    case.check(settled_in_lock(figures), "not in lock at the end")
    case.check(abs(gain - 1) <= GAIN_TOLERANCE,
               f"loop gain {gain:.3f} at {figures['vctrl_mv']} mV (trim {figures['trim']})")
    return case, f"trim {figures['trim']}, lock at {figures['vctrl_mv']} mV, loop gain {gain:.3f}"


def channel_under_3300(offset):
    ratio = (3.3e9 - offset) / 125e6
    return channel_word(int(ratio), round((ratio - int(ratio)) * 8191))


def other_band_case(image):
    # 3 MHz under band 17's mid point the gain asks for more than the trim
    # has, and 6 MHz under it the channel lies below vfrc_lo; each lies 12
    # or 9 MHz over band 16's mid point, where the curve is steep
    case = Case("other_band")
    details = []
    for offset in (3e6, 6e6):
        figures = run(image, cycles=260000, channel=channel_under_3300(offset), bench_law=3)
        case.runs += 1
        gain = loop_gain(figures, skew_gain)
        where = f"{offset / 1e6:.0f} MHz under band 17"
        case.check(figures["cal_fail"] == 0, f"{where}: cal_fail, cause {figures['fail_cause']}")
        case.check(figures["band"] == 16, f"{where}: band {figures['band']}")
        case.check(settled_in_lock(figures), f"{where}: not in lock at the end")
        case.check(abs(gain - 1) <= GAIN_TOLERANCE,
                   f"{where}: loop gain {gain:.3f} at {figures['vctrl_mv']} mV (trim {figures['trim']})")
        details.append(f"{where}: band {figures['band']}, trim {figures['trim']}, lock at "
                       f"{figures['vctrl_mv']} mV, loop gain {gain:.3f}")
    return case, "; ".join(details)


def channel_under_band_17(image, name, offset, law, gain_law):
    """One calibration offset under band 17's mid point on a bench law, with the checks that every such
    case shares; the case, the figures and the loop gain."""
    case = Case(name)
    figures = run(image, cycles=260000, channel=channel_under_3300(offset), bench_law=law)
    case.runs += 1
    gain = loop_gain(figures, gain_law)
    case.check(figures["cal_fail"] == 0, f"cal_fail, cause {figures['fail_cause']}")
    case.check(settled_in_lock(figures), "not in lock at the end")
    return case, figures, gain


def lock_summary(figures, gain):
    return (f"band {figures['band']}, trim {figures['trim']}, lock at {figures['vctrl_mv']} mV, "
            f"loop gain {gain:.3f}")


def reach_band_case(image):
    # 3.3 MHz under band 17's mid point on law 4 the gain (49 MHz/V) asks
    # for more than the trim has, and band 16 holds the channel 0.7 MHz past
    # vfrc_hi, within a quarter of its 11 MHz chord, where its gain is some
    # 89 MHz/V, so band 16 is taken with its trim
    case, figures, gain = channel_under_band_17(image, "reach_band", 3.3e6, 4, flat_gain)
    case.check(figures["band"] == 16 and figures["trim"] < 63,
               f"band {figures['band']}, trim {figures['trim']}")
    case.check(VFRC_HI_MV < figures["vctrl_mv"] <= VFRC_HI_MV + REACH_MV,
               f"lock at {figures['vctrl_mv']} mV, not within the quarter step past vfrc_hi")
    case.check(abs(gain - 1) <= GAIN_TOLERANCE,
               f"loop gain {gain:.3f} at {figures['vctrl_mv']} mV (trim {figures['trim']})")
    return case, lock_summary(figures, gain)


def flat_band_case(image):
    # 1 MHz under band 17's mid point on law 5 the gain (37 MHz/V) asks for
    # a quotient of about 137 as the logic reads it, past 127, and band 16
    # would need its lock point 5.5 MHz past vfrc_hi, beyond a quarter of
    # its 8.5 MHz chord, so band 17 is taken at the largest trim
    case, figures, gain = channel_under_band_17(image, "flat_band", 1.0e6, 5, flatter_gain)
    case.check((figures["band"], figures["trim"]) == (17, 63),
               f"band {figures['band']}, trim {figures['trim']}")
    case.check(FLAT_GAIN_LEAST <= gain <= 1, f"loop gain {gain:.3f} at {figures['vctrl_mv']} mV")
    return case, lock_summary(figures, gain)


def ramp_case(image, nominal):
    case = Case("rc_ramp")
    figures = run(image, cycles=240000)
    case.runs += 1
    case.check(figures["cal_fail"] == 0, f"cal_fail, cause {figures['fail_cause']}")
    case.check(abs(figures["ramp_count"] - nominal) <= 0.03 * nominal,
               f"ramp {figures['ramp_count']} cycles against {nominal}")
    case.check(figures["ctrim"] == 3, f"ctrim {figures['ctrim']} at the typical filter")
    case.check(settled_in_lock(figures), "not in lock at the end")
    return case, f"ramp {figures['ramp_count']} cycles, ctrim {figures['ctrim']}"


def dr4_case(image, name, **settings):
    case = Case(name)
    figures = run(image, auto_relock=1, **settings)
    case.runs += 1
    if "clamp_short" in settings:
        case.check(figures["railed"] == 1, "the clamp left the top of the band free")
    case.check(lock_never_wrong(figures),
               f"lock held {figures['longest_lock']} cycles ({figures['lock_events']} locks, "
               f"{figures['loss_events']} losses, {figures['step_events']} band steps)")
    return case, (f"{figures['lock_events']} locks, {figures['loss_events']} losses, "
                  f"{figures['step_events']} band steps, cal_fail {figures['cal_fail']}")


def divider_case(image, fit_text):
    case = Case("dropping_divider")
    details = []
    for above in (3.40e9, 3.37e9):
        figures = run(image, cycles=260000, channel=CHANNEL_3360, drop_every=8, drop_above=above)
        case.runs += 1
        if figures["cal_fail"] == 0:
            kvco = kvco_of_fit(fit_text, figures["band"], figures["vctrl_mv"] * 1e-3)
            gain = loop_gain(figures, lambda v: kvco)
            case.check(abs(gain - 1) <= GAIN_TOLERANCE,
                       f"drops above {above / 1e9:.2f} GHz: trim {figures['trim']}, loop gain {gain:.3f}")
            details.append(f"above {above / 1e9:.2f} GHz: trim {figures['trim']}, gain {gain:.3f}")
        else:
            details.append(f"above {above / 1e9:.2f} GHz: cal_fail cause {figures['fail_cause']}")
    return case, "; ".join(details)


def channel_change_case(image):
    case = Case("channel_change")
    figures = run(image, cycles=420000, second_word=CHANNEL_3247, second_after=20000)
    case.runs += 1
    case.check(figures["done_events"] == 2, f"{figures['done_events']} calibrations")
    case.check(figures["channel"] == CHANNEL_3247, "channel register not moved")
    case.check(settled_in_lock(figures), "not in lock on the new channel")
    return case, f"band {figures['band']}, trim {figures['trim']}"


def relock_case(image):
    case = Case("relock")
    figures = run(image, cycles=420000, auto_relock=1, jump=-40e6, jump_after=20000)
    case.runs += 1
    case.check(figures["loss_events"] >= 1, "no loss after the jump")
    case.check(figures["done_events"] >= 2, "no recalibration")
    case.check(settled_in_lock(figures), "not in lock after relock")
    return case, f"{figures['loss_events']} losses, {figures['done_events']} calibrations"


def bad_channel_case(image):
    case = Case("bad_channel")
    figures = run(image, cycles=200000, second_word=channel_word(27, 100), second_after=5000)
    case.runs += 1
    case.check(figures["channel_error"] == 1, "no channel error")
    case.check(figures["irq_status"] & IRQ_CHANNEL, "no channel interrupt")
    case.check(figures["channel"] == CHANNEL_3300, "channel register moved")
    case.check(figures["done_events"] == 1, "recalibrated on a bad word")
    case.check(settled_in_lock(figures), "left lock on a bad word")
    return case, "channel error flagged"


# channels that step down as they cool, and on the slow fit up again as they
# warm
CHANNELS_TEMPERATURE = [CHANNEL_3300, channel_word(26, 1000), channel_word(25, 7000)]


def temperature_case(image, fit_text, cold_gains, channels, name):
    # hot to cold in 1.2 ms, held, and back
    case = Case(name)
    details = []
    steps = 0
    for word in channels:
        figures = run(image, cycles=700000, channel=word, cool_after=20000,
                      cool_cycles=150000, cold_cycles=20000)
        case.runs += 1
        steps += figures["step_events"]
        where = f"{125e6 * ((word >> 13) + (word & 8191) / 8191) / 1e9:.4f} GHz"
        gains, failures = step_gains(figures, lambda band, v, cold: kvco_of_fit(fit_text, band, v)
                                     + cold * smooth_gain(cold_gains, v))
        for failure in temperature_failures(figures) + failures:
            case.check(False, f"{where}: {failure}")
        case.step_gains += gains
        details.append(f"{where} band {figures['band']}, {figures['step_events']} steps, "
                       f"gain after them {', '.join(f'{gain:.3f}' for gain in gains) or 'none'}, "
                       f"gap {figures['longest_gap']} cycles, vctrl {figures['vctrl_min_mv']} to "
                       f"{figures['vctrl_max_mv']} mV")
    case.check(steps > 0, "no channel needed a band step, so the watch was not exercised")
    return case, "; ".join(details)


def table_gains(text, keys, what):
    """Gains of the 0.1 V steps from 0.3 V between the table entries keys of a fit's text."""
    values = []
    for key in keys:
        match = re.search(rf"^\s*{key}\s*:\s*return\s*([-+0-9.eE]+);", text, re.M)
        if not match:
            raise ValueError(f"{what} has no entry {key}")
        values.append(float(match.group(1)))
    return [(values[k + 1] - values[k]) / 0.1 for k in range(len(values) - 1)]


def cold_gains_of(text):
    """Gains of the cold shift's 0.1 V steps from 0.3 V."""
    return table_gains(text, range(7), "the cold shift")


def kvco_of_fit(text, band, v):
    """Local gain of a fit's band at v, from its table."""
    return smooth_gain(table_gains(text, [band * 100 + point for point in range(7)], "the model fit's vco_table"), v)


def step_gain_error_pct(results):
    """Largest departure from nominal of the loop gain after a band step,
    over every case that stepped."""
    gains = [gain for case, _ in results for gain in case.step_gains]
    if not gains:
        raise ValueError("no band step was sampled, so the gain after a step has no figure")
    return 100 * max(abs(gain - 1) for gain in gains)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    base = FIT.read_text()
    logic_top = (RTL / "stiquad_logic.sv").read_text()
    nominal = int(re.search(r"RAMP_NOMINAL_RESET = 16'd(\d+)", logic_top).group(1))
    fit_text = base[base.index("function automatic real vco_table("):]
    slow_text = SLOW.read_text()
    cold_gains = cold_gains_of(COLD.read_text())
    image = build(variant_text(base))
    slow_image = build(variant_text(slow_text), "slow")

    phases = [float(x) for x in os.environ.get("LOGIC_PHASES", "0 2 4 6").split()]
    results = [
        cal_fail_case(image),
        window_phase_case(image, phases),
        curve_case(image),
        other_band_case(image),
        reach_band_case(image),
        flat_band_case(image),
        ramp_case(image, nominal),
        dr4_case(image, "force_stuck", cycles=400000, stuck_force=1),
        dr4_case(image, "pump_dead", cycles=260000, bench_pump=0.0),
        dr4_case(image, "clamped_short", cycles=400000, clamp_short=5e6),
        dr4_case(image, "slow_drift", cycles=400000, clamp_short=-2e6, drift_rate=40e9),
        divider_case(image, fit_text),
        channel_change_case(image),
        relock_case(image),
        bad_channel_case(image),
        temperature_case(slow_image, slow_text, cold_gains, CHANNELS_TEMPERATURE, "temperature_slow"),
        temperature_case(image, base, cold_gains, CHANNELS_TEMPERATURE, "temperature_typical"),
    ]

    failures = 0
    for case, details in results:
        verdict = "pass" if not case.failures else "FAIL"
        print(f"case {case.name}: {verdict} in {case.runs} runs, {details}")
        for failure in case.failures:
            print(f"    {failure}")
        failures += len(case.failures)
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"step_gain_error_pct = {step_gain_error_pct(results):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, AttributeError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"logic bench could not run: {error}\n{detail}", file=sys.stderr)
        sys.exit(1)
