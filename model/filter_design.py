#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter_design.py  third-order passive loop filter values
# ----------------------------------------------------------------------------
# The pump output `in` sees C2 to vss and R1 + C1 to vss, R2 runs from in to
# vctrl and C3 loads vctrl. C2 includes the pump's output and C3 the
# oscillator's control port, so the drawn capacitors are smaller by them.
#
#   Z(s) = (1 + s Tz) / (s (A0 + A1 s + A2 s^2)),  Tz = R1 C1
#   A0 = C1 + C2 + C3
#   A1 = (C2 + C3) Tz + (C1 + C2) R2 C3
#   A2 = C2 C3 R2 Tz
#
# The open loop is Icp Kvco Z(s) / (s N) with Kvco in Hz/V. The pump current
# is vfrc_mid / Rref in rppd, so Icp R holds and an RC error r scales every
# time constant: L(s; g, r) = g r L0(r s).

import sys

import numpy as np

# ----------------------------------------------------------------------------
# Loop targets
# ----------------------------------------------------------------------------
FC         = 2.0e6      # Hz, open-loop unity gain
PM         = 53.5       # deg, lowest nominal that keeps PM_MIN
PM_MIN     = 50.5       # deg, over the gain and RC spread
ICP        = 100e-6     # A
KVCO       = 80e6       # Hz/V
N          = 26.4
FREF       = 125e6      # Hz
C_PORT     = 0.23e-12   # F, oscillator control port at 0.6 V, part of C3
C_PUMP     = 0.18e-12   # F, drawn pump's output at 0.6 V, part of C2
C2_OWN_MIN = 0.15e-12   # F, least cmim in C2
C3_TRIM    = 0.05e-12   # F, least cmim in C3
C_TOTAL    = 37.8e-12   # F, most C1 + C2 + C3, the total that the calibration's nominal ramp of 705 cycles holds
GAIN_SPAN  = (0.95, 1.05)
RC_SPAN    = (0.92, 1.08)
JITTER_MAX = 1.20e-12   # s rms, modulator share of the jitter budget
MASH_ORDER = 3

# ----------------------------------------------------------------------------
# Pulses for the step figures
# ----------------------------------------------------------------------------
PHASE_STEP   = 0.6e-9   # s, one reference cycle at ICP
OFFSET       = 12e-6    # A, pump offset sink
OFFSET_PULSE = 1.2e-9   # s, up pulse in lock with the offset on

# ----------------------------------------------------------------------------
# Pole placement
# ----------------------------------------------------------------------------
# Rounded from `filter_design.py --search`, the placement with the least
# reference ripple on vctrl that keeps PM_MIN, JITTER_MAX and C_TOTAL.
# C_TOTAL binds, not the margin.
POLE1  = 1.88        # first pole, multiple of fc
POLE3  = 9.65        # third pole, multiple of fc
C3     = 0.28e-12    # F, port plus least cmim
BRANCH = 0           # root with the larger C2

# ----------------------------------------------------------------------------
# Capacitor trim
# ----------------------------------------------------------------------------
# Every capacitor is TRIM_BASE of nominal plus binary segments of TRIM_STEP,
# so code 3 is nominal and the codes cover the untrimmed RC spread
TRIM_BASE = 0.835
TRIM_STEP = 0.055
RC_RAW    = (0.80, 1.235)   # untrimmed RC, fast and slow corners with temperature

NAMES = ("R1", "C1", "C2", "R2", "C3")


def check_inputs(fc, pm, icp, kvco, n):
    if not (fc > 0 and icp > 0 and kvco > 0 and n > 0):
        raise ValueError("fc, Icp, Kvco and N must be positive")
    if not 0 < pm < 90:
        raise ValueError(f"phase margin {pm} deg is outside 0 to 90")


def check_parts(parts):
    for name in NAMES:
        if not parts[name] > 0:
            raise ValueError(f"{name} = {parts[name]} is not a positive value")


# ----------------------------------------------------------------------------
# Time constants and coefficients
# ----------------------------------------------------------------------------
def coefficients(fc, pm, icp, kvco, n, pole1, pole3):
    """Tz, A0, A1, A2 for poles at pole1 fc and pole3 fc, phase pm at fc."""
    check_inputs(fc, pm, icp, kvco, n)
    wc = 2 * np.pi * fc
    t1, t3 = 1 / (wc * pole1), 1 / (wc * pole3)
    lead = np.radians(pm) + np.arctan(wc * t1) + np.arctan(wc * t3)
    if lead >= np.radians(89):
        raise ValueError("poles too close to fc for this margin")
    tz = np.tan(lead) / wc
    a0 = icp * kvco / (n * wc ** 2) * np.sqrt((1 + (wc * tz) ** 2)
                                             / ((1 + (wc * t1) ** 2) * (1 + (wc * t3) ** 2)))
    return tz, a0, a0 * (t1 + t3), a0 * t1 * t3


# ----------------------------------------------------------------------------
# Components
# ----------------------------------------------------------------------------
def components(tz, a0, a1, a2, c3, branch=0):
    """R1 C1 C2 R2 for a chosen C3 (branch 0 has the larger C2), or None."""
    # (A0 - C3) u^2 + (C3 Tz - A1) u + A2 = 0 with u = R2 C3
    qa, qb, qc = a0 - c3, c3 * tz - a1, a2
    disc = qb * qb - 4 * qa * qc
    if qa <= 0 or disc < 0:
        return None
    u = (-qb + (1 if branch else -1) * np.sqrt(disc)) / (2 * qa)
    if u <= 0:
        return None
    c2 = a2 / (tz * u)
    c1 = a0 - c2 - c3
    if c1 <= 0 or c2 <= 0:
        return None
    return {"R1": tz / c1, "C1": c1, "C2": c2, "R2": u / c3, "C3": c3}


def design(fc=FC, pm=PM, icp=ICP, kvco=KVCO, n=N, pole1=POLE1, pole3=POLE3, c3=C3, branch=BRANCH):
    parts = components(*coefficients(fc, pm, icp, kvco, n, pole1, pole3), c3, branch)
    if parts is None:
        raise ValueError("this pole placement cannot be built with the given C3")
    check_parts(parts)
    return parts


def search(pm=PM):
    """Placement with the least vctrl ripple at FREF that keeps the margin, jitter and area limits."""
    best = None
    for pole1 in np.linspace(1.5, 2.5, 41):
        for pole3 in np.geomspace(6, 40, 61):
            try:
                coeff = coefficients(FC, pm, ICP, KVCO, N, pole1, pole3)
            except ValueError:
                continue
            builds = [(components(*coeff, c3, branch), c3, branch)
                      for c3 in np.linspace(C_PORT + C3_TRIM, 2e-12, 60) for branch in (0, 1)]
            builds = [b for b in builds if b[0] is not None and total(b[0]) <= C_TOTAL
                      and b[0]["C2"] >= C_PUMP + C2_OWN_MIN]
            if not builds:
                continue
            # every build of one placement has the same Z(s); the largest C2 saws least
            parts, c3, branch = max(builds, key=lambda b: b[0]["C2"])
            if best is not None and reference_transimpedance(parts) >= reference_transimpedance(best[0]):
                continue
            if modulator_jitter(parts) > JITTER_MAX or worst_margin(parts) < PM_MIN:
                continue
            best = parts, (pole1, pole3, c3, branch)
    return best


def total(parts):
    return parts["C1"] + parts["C2"] + parts["C3"]


def third_pole(parts):
    return 1 / (2 * np.pi * parts["R2"] * parts["C3"])


def reference_attenuation(parts, f=FREF):
    """Magnitude from the pump node to vctrl at f, the R2 C3 pole alone."""
    return 1 / abs(1 + 2j * np.pi * f * parts["R2"] * parts["C3"])


def reference_transimpedance(parts, f=FREF):
    """Magnitude of vctrl over the pump current at f, in ohm."""
    return abs(impedance(parts, 2j * np.pi * f))


# ----------------------------------------------------------------------------
# Open loop from the components
# ----------------------------------------------------------------------------
def impedance(parts, s):
    r1, c1, c2, r2, c3 = (parts[k] for k in NAMES)
    y_in = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r2 + 1 / (s * c3))
    return 1 / (y_in * (1 + s * r2 * c3))


def open_loop(parts, f, icp=ICP, kvco=KVCO, n=N, gain=1.0, rc=1.0):
    s = 2j * np.pi * np.asarray(f)
    return gain * rc * icp * kvco * impedance(parts, rc * s) / (rc * s * n)


def crossover(parts, icp=ICP, kvco=KVCO, n=N, gain=1.0, rc=1.0):
    """Unity-gain frequency and phase margin in deg."""
    low, high = 1e3, 1e9
    for _ in range(60):
        mid = np.sqrt(low * high)
        if abs(open_loop(parts, mid, icp, kvco, n, gain, rc)) > 1:
            low = mid
        else:
            high = mid
    fc = np.sqrt(low * high)
    return fc, 180 + np.degrees(np.angle(open_loop(parts, fc, icp, kvco, n, gain, rc)))


def worst_margin(parts, icp=ICP, kvco=KVCO, n=N):
    return min(crossover(parts, icp, kvco, n, g, r)[1]
               for g in np.linspace(*GAIN_SPAN, 5) for r in np.linspace(*RC_SPAN, 5))


# ----------------------------------------------------------------------------
# Modulator jitter estimate
# ----------------------------------------------------------------------------
def modulator_jitter(parts, icp=ICP, kvco=KVCO, n=N, f_low=1e4, f_high=FREF / 2):
    """Seconds rms at the oscillator, HK-MASH quantization through the loop."""
    f = np.geomspace(f_low, f_high, 4000)
    loop = open_loop(parts, f, icp, kvco, n)
    shaped = (2 * np.pi) ** 2 / (12 * FREF) * (2 * np.sin(np.pi * f / FREF)) ** (2 * (MASH_ORDER - 1))
    density = shaped * np.abs(loop / (1 + loop)) ** 2
    phase_rms = np.sqrt(2 * np.trapezoid(density, f))
    return phase_rms / (2 * np.pi * n * FREF)


# ----------------------------------------------------------------------------
# Pulse response of the filter nodes
# ----------------------------------------------------------------------------
def state_matrices(parts):
    r1, c1, c2, r2, c3 = (parts[k] for k in NAMES)
    # states: v(in), v(C1), v(vctrl)
    a = np.array([[-1 / (r1 * c2) - 1 / (r2 * c2), 1 / (r1 * c2), 1 / (r2 * c2)],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [1 / (r2 * c3), 0.0, -1 / (r2 * c3)]])
    return a, np.array([1 / c2, 0.0, 0.0])


def propagate(parts, x, current, t):
    """Exact state after t seconds of constant pump current."""
    a, b = state_matrices(parts)
    lam, vec = np.linalg.eig(a)
    inv = np.linalg.inv(vec)
    grow = np.exp(lam * t)
    held = np.where(np.abs(lam * t) < 1e-12, t, (grow - 1) / np.where(lam == 0, 1, lam))
    return np.real(vec @ (grow * (inv @ x)) + vec @ (held * (inv @ b)) * current)


def trace(parts, x, current, duration, points=400):
    times = np.linspace(0, duration, points)
    return np.array([propagate(parts, x, current, t) for t in times])


def pulse_peak(parts, width, current=ICP, settle=200e-9):
    """Largest excursion of in and vctrl after one pump pulse."""
    during = trace(parts, np.zeros(3), current, width, 60)
    after = trace(parts, during[-1], 0.0, settle)
    both = np.vstack([during, after])
    return np.max(np.abs(both[:, 0])), np.max(np.abs(both[:, 2]))


def offset_ripple(parts, cycles=400):
    """Peak-to-peak ripple of in and vctrl in lock with the offset sink on."""
    period = 1 / FREF
    net = OFFSET * period / ICP            # up time that cancels the sink
    overlap = OFFSET_PULSE - net           # up and dn both on, no net current
    x = np.zeros(3)
    for _ in range(cycles):
        x = propagate(parts, x, ICP - OFFSET, net)
        x = propagate(parts, x, -OFFSET, period - net)
    first = trace(parts, x, ICP - OFFSET, net, 40)
    rest = trace(parts, first[-1], -OFFSET, period - net, 200)
    both = np.vstack([first, rest])
    return np.ptp(both[:, 0]), np.ptp(both[:, 2]), overlap


# ----------------------------------------------------------------------------
# Trim coverage
# ----------------------------------------------------------------------------
def trim_scale(code):
    return TRIM_BASE + TRIM_STEP * code


def trim_residual(rc_raw):
    """Best code and its RC error for an untrimmed RC factor."""
    errors = [abs(rc_raw * trim_scale(code) - 1) for code in range(8)]
    best = int(np.argmin(errors))
    return best, errors[best]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main():
    parts = design()
    fc, pm = crossover(parts)
    step_in, step_vctrl = pulse_peak(parts, PHASE_STEP)
    ripple_in, ripple_vctrl, overlap = offset_ripple(parts)

    print(f"poles                 = {POLE1:.2f} fc, {POLE3:.2f} fc")
    for name, unit, scale in (("R1", "kohm", 1e-3), ("C1", "pF", 1e12), ("C2", "pF", 1e12),
                              ("R2", "kohm", 1e-3), ("C3", "pF", 1e12)):
        print(f"{name:<21} = {parts[name] * scale:.3f} {unit}")
    print(f"C2 cmim               = {(parts['C2'] - C_PUMP) * 1e12:.3f} pF")
    print(f"C3 cmim               = {(parts['C3'] - C_PORT) * 1e12:.3f} pF")
    print(f"zero                  = {1 / (2 * np.pi * parts['R1'] * parts['C1']) / 1e6:.3f} MHz")
    print(f"third pole            = {third_pole(parts) / 1e6:.3f} MHz")
    print(f"fc                    = {fc / 1e6:.3f} MHz")
    print(f"pm_nominal            = {pm:.2f} deg")
    print(f"pm_worst              = {worst_margin(parts):.2f} deg")
    print(f"modulator jitter      = {modulator_jitter(parts) * 1e12:.3f} ps (estimate)")
    print(f"step in, 0.6 ns       = {step_in * 1e3:.1f} mV")
    print(f"step vctrl, 0.6 ns    = {step_vctrl * 1e3:.1f} mV")
    print(f"ripple in, offset     = {ripple_in * 1e3:.1f} mV p-p")
    print(f"ripple vctrl, offset  = {ripple_vctrl * 1e3:.1f} mV p-p")
    print(f"reset overlap assumed = {overlap * 1e9:.2f} ns")
    print(f"in to vctrl, 125 MHz  = {20 * np.log10(reference_attenuation(parts)):.2f} dB")
    print(f"vctrl / Icp, 125 MHz  = {reference_transimpedance(parts):.1f} ohm")
    worst = max(trim_residual(r)[1] for r in np.linspace(*RC_RAW, 200))
    print("trim scale per code   = " + " ".join(f"{trim_scale(c):.3f}" for c in range(8)))
    print(f"trim residual         = {worst * 100:.1f} % worst over RC {RC_RAW[0]} to {RC_RAW[1]}")


if __name__ == "__main__":
    if "--search" in sys.argv:
        parts, placement = search()
        print("pole1, pole3, C3, branch =", placement, "C2 =", parts["C2"])
    else:
        main()
