# ----------------------------------------------------------------------------
# test_model_figures.py  margin, spur and jitter figures on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import filter_design as fd
import loop_figures as lf

RATE = lf.F_REF


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def textbook(gain, tau):
    # type-II second order, K (1 + s tau) / s^2: margin atan(wc tau)
    return lambda f: gain * (1 + 2j * np.pi * f * tau) / (2j * np.pi * f) ** 2


@pytest.mark.parametrize("gain, tau", [(4e13, 1e-7), (1e13, 3e-7)])
def test_textbook_margin(gain, tau):
    fc, margin = lf.crossover(textbook(gain, tau))
    wc = 2 * np.pi * fc
    assert gain * np.sqrt(1 + (wc * tau) ** 2) / wc ** 2 == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(np.degrees(np.arctan(wc * tau)), abs=1e-3)


def test_designed_filter_gives_its_margin_and_factor_two_moves_it():
    parts = fd.design()
    fc, margin = lf.crossover(lambda f: fd.open_loop(parts, f))
    assert fc == pytest.approx(fd.FC, rel=0.005)
    assert margin == pytest.approx(fd.PM, abs=0.1)
    fc_double, margin_double = lf.crossover(lambda f: fd.open_loop(parts, f, icp=2 * fd.ICP))
    assert fc_double > 1.5 * fc
    assert abs(margin_double - margin) > 3


def test_sign_of_the_loop_is_caught():
    parts = fd.design()
    _, margin = lf.crossover(lambda f: -fd.open_loop(parts, f))
    assert margin < 0 or margin == pytest.approx(fd.PM - 180, abs=0.1)


def test_loop_without_crossing_fails():
    with pytest.raises(lf.FigureError):
        lf.crossover(lambda f: 0.5 + 0 * f)
    with pytest.raises(lf.FigureError):
        lf.crossover("not a loop")


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def tone(level_dbc, frequency, size=16384, noise=0.0, seed=1):
    peak = 2 * 10 ** (level_dbc / 20)
    k = np.arange(size)
    rng = np.random.default_rng(seed)
    return peak * np.sin(2 * np.pi * frequency * k / RATE + 0.3) + noise * rng.standard_normal(size) + 1e-6 * k


@pytest.mark.parametrize("level", [-40.0, -55.0, -30.0])
def test_tone_of_known_level(level):
    assert lf.tone_dbc(tone(level, 3.1e6), RATE, 3.1e6) == pytest.approx(level, abs=0.1)


def test_factor_two_reads_six_db():
    low = lf.tone_dbc(tone(-50, 7.77e6), RATE, 7.77e6)
    high = lf.tone_dbc(2 * tone(-50, 7.77e6), RATE, 7.77e6)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_worst_of_two_tones_in_both_orders():
    record = tone(-45, 2.5e6) + tone(-60, 11.0e6)
    assert lf.worst_spur(record, RATE, [2.5e6, 11.0e6])[1] == pytest.approx(2.5e6)
    assert lf.worst_spur(record, RATE, [11.0e6, 2.5e6])[1] == pytest.approx(2.5e6)
    record = tone(-60, 2.5e6) + tone(-45, 11.0e6)
    assert lf.worst_spur(record, RATE, [2.5e6, 11.0e6]) == (pytest.approx(-45, abs=0.1), pytest.approx(11.0e6))


def test_noise_alone_reads_low():
    assert lf.tone_dbc(tone(-200, 5e6, noise=1e-4), RATE, 5e6) < -80


def test_spur_offsets_of_the_grid_words():
    # 3.2475 GHz: N = 25.98, so the fractional spur sits at 0.02 of the reference
    nint, x, exact = lf.channel_word(3.2475e9)
    assert nint == 25 and exact == pytest.approx(3.2475e9, rel=2e-6)
    offsets = lf.spur_frequencies(x)
    assert min(offsets) == pytest.approx(2.5e6, abs=lf.F_REF / lf.MODULUS)
    assert lf.spur_frequencies(0) == []


def test_channel_grid():
    grid = lf.channel_grid()
    assert len(grid) == 35 and grid[0] == 3.2e9 and grid[-1] == pytest.approx(3.36e9)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(4096, np.nan)])
def test_garbled_record_fails(record):
    with pytest.raises(lf.FigureError):
        lf.tone_dbc(record, RATE, 3e6)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_white_phase_integrates_to_known_jitter():
    f = np.geomspace(lf.F_LOW, lf.F_HIGH, 2000)
    density = np.full(f.size, 1e-14)
    expected = np.sqrt(1e-14 * (lf.F_HIGH - lf.F_LOW)) / (2 * np.pi * 3.3e9)
    assert lf.jitter(f, density, 3.3e9) == pytest.approx(expected, rel=1e-3)
    assert lf.jitter(f, 4 * density, 3.3e9) == pytest.approx(2 * expected, rel=1e-3)


def test_short_or_negative_density_fails():
    f = np.geomspace(1e5, lf.F_HIGH, 100)
    with pytest.raises(lf.FigureError):
        lf.jitter(f, np.ones(f.size), 3.3e9)
    f = np.geomspace(lf.F_LOW, lf.F_HIGH, 100)
    with pytest.raises(lf.FigureError):
        lf.jitter(f, -np.ones(f.size), 3.3e9)


def test_modulator_share_matches_filter_design():
    parts = fd.design()
    f = np.geomspace(lf.F_LOW, lf.F_HIGH, 4000)
    density = lf.modulator_density(f, fd.open_loop(parts, f))
    assert lf.jitter(f, density, fd.N * fd.FREF) == pytest.approx(fd.modulator_jitter(parts), rel=0.01)


def test_record_density_of_a_tone_integrates_to_its_power():
    record = tone(-40, 5e6, size=16384)
    f, density = lf.record_density(record, RATE)
    power = np.trapezoid(density, f)
    assert power == pytest.approx((2 * 10 ** (-40 / 20)) ** 2 / 2, rel=0.05)


def test_pump_noise_in_band_is_n_over_icp():
    parts = fd.design()
    f = np.array([1e4, 2e4])
    loop = fd.open_loop(parts, f)
    density = lf.pump_density(f, np.full(2, 1e-24), 100e-6, 26.4, loop)
    assert density[0] == pytest.approx(1e-24 * (2 * np.pi / 100e-6) ** 2 * 26.4 ** 2, rel=0.01)
