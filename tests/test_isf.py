# ----------------------------------------------------------------------------
# test_isf.py  kick response and oscillator phase noise on known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import isf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/isf"

FREQUENCY = 3.3e9


# ----------------------------------------------------------------------------
# Kick response
# ----------------------------------------------------------------------------

def kicked_wave(kicks, response, step=1.5e-12):
    """Sine whose phase jumps by response(phase of the kick) at each kick."""
    period = 1 / FREQUENCY
    time = np.arange(0, kicks[-1] + 6 * period, step)
    phase = 2 * np.pi * FREQUENCY * time
    shift = 0.0
    for moment in kicks:
        step = response((2 * np.pi * FREQUENCY * moment + shift) % (2 * np.pi))
        phase = phase + np.where(time >= moment, step, 0.0)
        shift += step
    return time, np.sin(phase)


def test_kick_steps_follow_a_known_response():
    kicks = isf.kick_times(FREQUENCY)

    def response(x):
        return 0.01 * np.cos(x) + 0.002

    time, wave = kicked_wave(kicks, response)
    phases, steps = isf.kick_response(time, wave, kicks)
    # each kick lands 1/KICKS of a cycle later in its cycle than the one before
    assert np.diff(np.unwrap(phases)) == pytest.approx(2 * np.pi / isf.KICKS, abs=0.02)
    assert steps == pytest.approx(response(phases), abs=2e-4)


def test_a_late_edge_is_a_negative_step():
    kicks = isf.kick_times(FREQUENCY)
    time, wave = kicked_wave(kicks, lambda x: -0.005)
    _, steps = isf.kick_response(time, wave, kicks)
    assert np.all(steps < 0) and np.median(steps) == pytest.approx(-0.005, abs=2e-4)


def test_a_dead_oscillator_fails():
    time = np.arange(0, 20e-9, 1.5e-12)
    with pytest.raises(isf.BenchError):
        isf.kick_response(time, np.full(time.size, 0.3), isf.kick_times(FREQUENCY))


@pytest.mark.parametrize("change", [2e6, -0.5e6])
def test_pushing_reads_the_frequency_change_of_a_step(change):
    moment = 10e-9
    time = np.arange(0, 20e-9, 1.5e-12)
    phase = 2 * np.pi * (FREQUENCY * time + change * np.clip(time - moment, 0, None))
    assert isf.pushing(time, np.sin(phase), moment, 1 / FREQUENCY) == pytest.approx(change, rel=0.01)


@pytest.mark.parametrize("offset", [0.24, 0.26])
def test_pushing_with_the_step_midway_between_crossings(offset):
    # the oscillator runs 0.13 % above the nominal period the bench passes
    frequency = FREQUENCY * 1.0013
    moment = (30 + offset) / frequency
    time = np.arange(0, 20e-9, 1.5e-12)
    phase = 2 * np.pi * (frequency * time + 1e6 * np.clip(time - moment, 0, None))
    assert isf.pushing(time, np.sin(phase), moment, 1 / FREQUENCY) == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("offset", [0.24, 0.26])
def test_kick_midway_between_crossings(offset):
    frequency = FREQUENCY * 1.0013
    kicks = np.array([(20 + offset) / frequency, (40 + offset) / frequency])
    time = np.arange(0, 20e-9, 1.5e-12)
    phase = 2 * np.pi * frequency * time + 0.004 * (time > kicks[0]) + 0.004 * (time > kicks[1])
    _, steps = isf.kick_response(time, np.sin(phase), kicks)
    assert steps == pytest.approx([0.004, 0.004], abs=2e-4)


def test_pushing_without_crossings_after_the_step_fails():
    time = np.arange(0, 12e-9, 1.5e-12)
    with pytest.raises(isf.BenchError):
        isf.pushing(time, np.sin(2 * np.pi * FREQUENCY * time), 11.5e-9, 1 / FREQUENCY)


# ----------------------------------------------------------------------------
# Sensitivity function
# ----------------------------------------------------------------------------

def test_sinusoidal_sensitivity_gives_its_mean_and_rms():
    phases = np.sort(np.random.default_rng(7).uniform(0, 2 * np.pi, 16))
    values = 0.2 + 0.7 * np.cos(phases + 0.3) - 0.1 * np.sin(3 * phases)
    coefficients = isf.fourier_fit(phases, values)
    mean, rms = isf.dc_and_rms(coefficients)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.49 / 2 + 0.01 / 2), rel=1e-9)
    assert isf.evaluate(coefficients, [0.3]) == pytest.approx(0.2 + 0.7 * np.cos(0.6) - 0.1 * np.sin(0.9))


def test_too_few_or_garbled_samples_fail():
    with pytest.raises(isf.BenchError):
        isf.fourier_fit(np.linspace(0, 6, 8), np.zeros(8))
    values = np.cos(np.linspace(0, 6, 16))
    values[3] = np.nan
    with pytest.raises(isf.BenchError):
        isf.fourier_fit(np.linspace(0, 6, 16), values)


# ----------------------------------------------------------------------------
# Device noise into the tank
# ----------------------------------------------------------------------------

def one_device(frequency, p, n, s, instance):
    return {label: (frequency, {instance: value}) for label, value in (("p", p), ("n", n), ("s", s))}


def test_coil_noise_across_the_tank_uses_the_difference_of_sensitivities():
    # a current into tank_p and out of tank_n: equal densities, no sum
    frequency = np.array([1e5, 1e6, 1e7, FREQUENCY])
    white = 4e-24
    density = np.full(4, white)
    points = 2 * np.pi * (np.arange(8) + 0.5) / 8
    gain_p = 1e11 * np.cos(points)
    gain_n = -1e11 * np.cos(points)
    runs = [one_device(frequency, density, density, 0 * density, "xvco.xcoil") for _ in points]
    offsets, rates = isf.source_densities(runs, gain_p, gain_n)
    assert list(offsets) == [1e5, 1e6, 1e7]
    assert rates["coil"] == pytest.approx(np.full(3, 4 * 1e22 * 0.5 * white), rel=1e-9)
    assert np.all(rates["pair"] == 0)


def test_flicker_enters_through_the_mean_sensitivity():
    frequency = np.array([1e4, 1e5, 1e6, 1e7, FREQUENCY])
    white, corner = 1e-23, 1e6
    density = white * (1 + corner / frequency)
    points = 2 * np.pi * (np.arange(8) + 0.5) / 8
    gain_p = 0.3e11 + 1e11 * np.cos(points)
    runs = [one_device(frequency, density, 0 * density, density, "xvco.xmt") for _ in points]
    offsets, rates = isf.source_densities(runs, gain_p, np.zeros(8))
    # the excess over 1e7 Hz through the mean squared, the carrier's density
    # through the mean square 0.09e22 + 0.5e22
    expected = 0.09e22 * (density[:-1] - density[-2]) + 0.59e22 * density[-1]
    assert rates["tail"] == pytest.approx(expected, rel=1e-9)
    assert isf.flicker_corner(offsets, rates["tail"]) == pytest.approx(0.09e22 * corner / 0.59e22, rel=0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_sign_at_n_follows_the_cross_density(sign):
    # flicker into both nodes, in phase (sum 4x) or in opposition (sum 0)
    frequency = np.array([1e4, 1e6, 1e8, FREQUENCY])
    density = np.array([1e-21, 1e-23, 0.0, 0.0])
    runs = [one_device(frequency, density, density, (1 + sign) ** 2 * density, "xvco.xq1a") for _ in range(8)]
    _, rates = isf.source_densities(runs, np.full(8, 2e11), np.full(8, 1e11))
    assert rates["pair"] == pytest.approx((2e11 + sign * 1e11) ** 2 * density[:-1], rel=1e-9)


def test_a_tail_gain_replaces_the_mean_sensitivity_for_flicker():
    # flicker of the summed current through the measured gain, white as before
    frequency = np.array([1e4, 1e6, 1e8, FREQUENCY])
    density = np.array([1e-21, 1e-23, 0.0, 2e-24])
    runs = [one_device(frequency, density / 4, density / 4, density, "xvco.xmt") for _ in range(8)]
    _, rates = isf.source_densities(runs, np.full(8, 1e11), np.full(8, 1e11), {"tail": 3e12})
    assert rates["tail"] == pytest.approx(9e24 * density[:-1] + 1e22 * 2e-24, rel=1e-9)


def test_a_frequency_mismatch_between_runs_fails():
    density = np.full(3, 1e-23)
    runs = [one_device(np.array([1e5, 1e6, FREQUENCY]), density, density, density, "xvco.xmt"),
            one_device(np.array([1e5, 2e6, FREQUENCY]), density, density, density, "xvco.xmt")]
    with pytest.raises(isf.BenchError):
        isf.source_densities(runs, np.ones(2), np.ones(2))


def test_device_totals_are_not_counted_twice():
    frequency, devices = isf.device_densities(isf.read_raw(CASES / "noise_case.txt"))
    assert list(frequency) == [1e6, 1e7]
    assert devices["xvco.xcoil"] == pytest.approx([9e-24, 9e-24])
    assert devices["xvco.xq1a"] == pytest.approx([17e-24, 4e-24])
    assert isf.group("xvco.xq1a") == "pair" and isf.group("xvco.xcoil") == "coil"
    assert isf.group("xvco.xmv3n") == "varactors" and isf.group("xvco.xrv3n") == "varactor bias"
    assert isf.group("xbias.xpa") == "tail" and isf.group("xqdiv.xq1") == "other"


def test_garbled_or_missing_raw_fails(tmp_path):
    text = (CASES / "noise_case.txt").read_text()
    broken = tmp_path / "broken.raw"
    broken.write_text(text[: text.index("Values:") + 30])
    with pytest.raises(isf.BenchError):
        isf.read_raw(broken)
    with pytest.raises(isf.BenchError):
        isf.read_raw(tmp_path / "missing.raw")


# ----------------------------------------------------------------------------
# Phase noise and the loop
# ----------------------------------------------------------------------------

def test_ssb_of_a_known_rate_density():
    rate = 2e-12 * (2 * np.pi * 1e6) ** 2
    assert isf.ssb(np.array([1e6]), np.array([rate]))[0] == pytest.approx(-120.0, abs=1e-9)
    assert isf.ssb(np.array([2e6]), np.array([rate]))[0] == pytest.approx(-126.02, abs=0.01)


def test_loop_density_outside_the_loop_is_twice_the_ssb():
    offsets = np.array([1e4, 1e6, 1e8])
    levels = np.array([-80.0, -120.0, -160.0])
    density = isf.loop_density(np.array([1e5, 1e6]), offsets, levels, np.zeros(2))
    assert density == pytest.approx([2e-10, 2e-12], rel=1e-9)
    with pytest.raises(isf.BenchError):
        isf.loop_density(np.array([1e3, 1e6]), offsets, levels, np.zeros(2))


def test_varactor_shares_of_the_oscillator():
    shares = isf.varactor_shares((ROOT / "analog/vco.sp").read_text())
    assert sum(shares) == pytest.approx(1.0)
    assert shares[2] == pytest.approx(4.6 / 28.0, rel=1e-6)
    with pytest.raises(isf.BenchError):
        isf.varactor_shares("xmv1p well1p vctrl well1p well1p sg13_lv_pmos w=6.2u l=0.5u\n")
