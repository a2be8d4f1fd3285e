# ----------------------------------------------------------------------------
# test_cal_bench.py  calibration bench helpers and testbench on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import cal_bench as cb
from measure import MeasureError
from signoff_corner import BenchError

TAPS = (0.45, 0.60, 0.75)


# ----------------------------------------------------------------------------
# Frequency of each point
# ----------------------------------------------------------------------------

def stepped_sine(frequencies, step=6e-12):
    """A sine whose frequency changes at each point's start, phase continuous."""
    span = cb.SETTLE + cb.WINDOW
    starts = cb.LEAD + span * np.arange(len(frequencies))
    time_axis = np.arange(0.0, starts[-1] + span, step)
    rate = np.full(time_axis.shape, frequencies[0])
    for start, frequency in zip(starts, frequencies):
        rate[time_axis >= start] = frequency
    phase = 2 * np.pi * np.cumsum(rate) * step
    return time_axis, np.sin(phase), starts


@pytest.mark.parametrize("frequencies", [(3.30e9, 3.31e9), (3.31e9, 3.30e9)])
def test_point_frequencies_in_either_order(frequencies):
    time_axis, value, starts = stepped_sine(frequencies)
    measured = cb.point_frequencies(time_axis, value, starts)
    assert measured == pytest.approx(frequencies, rel=2e-5)


def test_point_frequencies_without_oscillation_fail():
    time_axis, _, starts = stepped_sine((3.3e9,))
    with pytest.raises(MeasureError):
        cb.point_frequencies(time_axis, np.zeros_like(time_axis), starts)


# ----------------------------------------------------------------------------
# Bands, lock point and summary
# ----------------------------------------------------------------------------

def test_candidate_bands_are_the_nearest_and_their_neighbours():
    at_mid = 3.0e9 + 15e6 * np.arange(32)
    assert cb.candidate_bands(at_mid, [3.2e9, 3.26e9]) == [12, 13, 14, 16, 17, 18]
    assert cb.candidate_bands(at_mid, [2.9e9]) == [0, 1]


@pytest.mark.parametrize("x", [0.4, -0.6])
def test_lock_point_on_a_parabola(x):
    # f = mid + b x + a x^2 through the taps at x = -1, 0 and 1
    mid, b, a = 3.3e9, 9e6, 3e6
    table = np.zeros((32, 3))
    table[5] = [mid - b + a, mid, mid + b + a]
    vlock = cb.lock_point(table, 5, TAPS, mid + b * x + a * x * x)
    assert vlock == pytest.approx(0.60 + 0.15 * x, abs=1e-9)


def test_lock_point_of_an_unmeasured_band_is_nan():
    table = np.zeros((32, 3))
    table[5, 1] = 3.3e9
    assert np.isnan(cb.lock_point(table, 5, TAPS, 3.3e9))


def calibration(trim=32, cause=0, state=cb.STATE_TRIMMED, valid=1):
    return {"state": state, "cal_fail": int(cause != 0), "fail_cause": cause, "band": 9, "trim": trim,
            "trim_valid": valid, "band_count": 850, "chord_low": 60, "chord_high": 61, "cycles": 150000}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_refusals_and_spreads(order):
    results = [(calibration(trim=20), 0.50), (calibration(cause=5, state=13, valid=0), 0.47),
               (calibration(trim=41), 0.71)][::order]
    figures = cb.summary(results)
    assert figures == {"refused_channels": 1, "trim_min": 20, "trim_max": 41,
                       "lock_point_min_v": 0.50, "lock_point_max_v": 0.71}


@pytest.mark.parametrize("x, kvco", [(0.4, 76e6), (-0.6, 36e6)])
@pytest.mark.parametrize("trim, vdd", [(32, 1.2), (63, 1.26)])
def test_loop_gain_from_the_parabola_slope(x, kvco, trim, vdd):
    # f = mid + b x + a x^2 with b = 9 MHz and a = 3 MHz a tap step of 0.15 V
    mid, b, a = 3.3e9, 9e6, 3e6
    table = np.zeros((32, 3))
    table[5] = [mid - b + a, mid, mid + b + a]
    gain = cb.loop_gain(table, 5, TAPS, 0.60 + 0.15 * x, trim, vdd)
    assert gain == pytest.approx((32 + trim) / 64 * vdd / 1.2 * kvco / 80e6, rel=1e-9)


def test_loop_gain_of_an_unmeasured_band_is_nan():
    table = np.zeros((32, 3))
    table[5, 1] = 3.3e9
    assert np.isnan(cb.loop_gain(table, 5, TAPS, 0.6, 32, 1.2))


def test_fine_channels_cover_the_range_in_steps():
    channels = cb.fine_channels()
    assert len(channels) == 1601
    assert (channels[0], channels[-1]) == pytest.approx(cb.RANGE)
    assert np.diff(channels) == pytest.approx(np.full(1600, cb.FINE_STEP))


@pytest.mark.parametrize("order", [1, -1])
def test_span_summary_counts_refused_steps_and_gain_spread(order):
    sweep = [calibration(), calibration(cause=4, state=13, valid=0), calibration(),
             calibration(cause=5, state=13, valid=0), calibration(state=6)][::order]
    figures = cb.span_summary([0.93, 0.76, 1.02][::order], sweep)
    assert figures == pytest.approx({"refused_span_mhz": 3 * cb.FINE_STEP / 1e6,
                                     "loop_gain_min": 0.76, "loop_gain_max": 1.02})


@pytest.mark.parametrize("gains, sweep", [([0.9], []), ([0.9, float("nan")], [calibration()])])
def test_span_summary_of_an_empty_sweep_or_a_lost_gain_fails(gains, sweep):
    with pytest.raises(MeasureError):
        cb.span_summary(gains, sweep)


def test_a_calibration_left_running_is_refused():
    assert cb.refused(calibration(state=6))
    assert cb.refused(calibration(valid=0))
    assert not cb.refused(calibration())


# ----------------------------------------------------------------------------
# Testbench output
# ----------------------------------------------------------------------------

GOOD = "\n".join(f"{name} = 1" for name in cb.CAL_FIELDS) + "\n"


def test_parse_calibration():
    assert cb.parse_calibration(GOOD)["trim"] == 1


@pytest.mark.parametrize("text", [GOOD.replace("trim = 1\n", ""), GOOD.replace("band = 1", "band = x"),
                                  GOOD + "stray line\n"])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(MeasureError):
        cb.parse_calibration(text)


# ----------------------------------------------------------------------------
# The logic on made-up bands
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return cb.build_logic(tmp_path_factory.mktemp("cal_logic"))


def write_table(path, chords):
    """Bands 15 MHz apart, 3.3 GHz at band 20, with the given lo-to-mid and mid-to-hi chords."""
    low_chord, high_chord = chords
    with open(path, "w") as out:
        for band in range(32):
            mid = 3.3e9 + 15e6 * (band - 20)
            out.write(f"{band} {mid - low_chord:.6e} {mid:.6e} {mid + high_chord:.6e}\n")
    return path


WORD_3300 = (26 << 13) | 3276
WORD_3295 = (26 << 13) | 2949


def test_nominal_gain_gives_trim_32(image, tmp_path):
    # 12 MHz a tap step of vdd/8 is 80 MHz/V at 1.2 V
    table = write_table(tmp_path / "bands.txt", (12e6, 12e6))
    figures = cb.calibrate(image, table, WORD_3300)
    assert not cb.refused(figures)
    assert (figures["band"], figures["trim"]) == (20, 32)


@pytest.mark.parametrize("chord, trim", [(7.9e6, 63), (24.8e6, 0)])
def test_gain_just_past_the_trim_takes_the_end_code(image, tmp_path, chord, trim):
    # quotients of 97 and 31, within 5 % of the trim's 95 and 32
    table = write_table(tmp_path / "bands.txt", (chord, chord))
    figures = cb.calibrate(image, table, WORD_3300)
    assert not cb.refused(figures)
    assert (figures["band"], figures["trim"]) == (20, trim)


def test_gain_too_flat_even_for_the_end_code_is_refused_on_both_bands(image, tmp_path):
    # 30 MHz/V asks for a quotient of some 170, past the flat band's 158, on
    # band 20; band 19 spans 9 MHz and holds 3.295 GHz 10 MHz over its mid
    # point, more than a quarter chord past vfrc_hi, so the second try ends
    # with the lock point outside the taps
    table = write_table(tmp_path / "bands.txt", (4.5e6, 4.5e6))
    figures = cb.calibrate(image, table, WORD_3295)
    assert cb.refused(figures)
    assert (figures["band"], figures["fail_cause"]) == (19, 4)


@pytest.mark.parametrize("chords", [(6e6, 14e6), (4e6, 14e6)])
def test_flat_lower_half_goes_to_the_band_below(image, tmp_path, chords):
    # 3.295 GHz lies 5 MHz under band 20's mid point, where the curve is too
    # flat for the trim (6 MHz) or does not reach it above vfrc_lo (4 MHz);
    # band 19 holds it 10 MHz over its mid point
    table = write_table(tmp_path / "bands.txt", chords)
    figures = cb.calibrate(image, table, WORD_3295)
    assert not cb.refused(figures)
    assert figures["band"] == 19


def test_flat_band_is_taken_at_the_end_code_when_the_band_below_falls_short(image, tmp_path):
    # 7 MHz chords (47 MHz/V) ask for a quotient of 110 on band 20, and
    # band 19 would need its lock point 10 MHz over its mid point, past
    # vfrc_hi, so band 20 is taken at the largest trim
    table = write_table(tmp_path / "bands.txt", (7e6, 7e6))
    figures = cb.calibrate(image, table, WORD_3295)
    assert not cb.refused(figures)
    assert (figures["band"], figures["trim"]) == (20, 63)


@pytest.mark.parametrize("high_chord, taken", [(8.5e6, True), (7.8e6, False)])
def test_lock_point_past_the_taps_within_a_quarter_chord(image, tmp_path, high_chord, taken):
    # band 20's lower half (5.2 MHz chord) asks for a quotient of about 200
    # at 3.295 GHz, and band 19 holds the channel 10 MHz over its mid point:
    # 1.18 of an 8.5 MHz chord, within a quarter chord past vfrc_hi, where
    # its parabola gives some 72 MHz/V, or 1.28 of a 7.8 MHz chord, beyond
    table = write_table(tmp_path / "bands.txt", (5.2e6, high_chord))
    figures = cb.calibrate(image, table, WORD_3295)
    if taken:
        assert not cb.refused(figures)
        assert figures["band"] == 19 and 30 <= figures["trim"] <= 50
    else:
        assert cb.refused(figures)
        assert (figures["band"], figures["fail_cause"]) == (19, 4)


# Bands 3 and 4 at fast, 125 C, vdd 1.26 V and vcc 2.625 V from transistor
# runs of the oscillator loaded as in the top level, which the logic of
# 6aee7c9 refused from 3216.59 to 3218.40 MHz; the other bands are made up,
# 14.5 MHz apart
HOT_BANDS = {3: (3200.42e6, 3207.04e6, 3216.68e6), 4: (3215.62e6, 3222.32e6, 3232.12e6)}


def hot_table(path):
    with open(path, "w") as out:
        for band in range(32):
            mid = 3207.04e6 + 14.5e6 * (band - 3) + (0.78e6 if band > 3 else 0.0)
            low, mid, high = HOT_BANDS.get(band, (mid - 6.8e6, mid, mid + 9.8e6))
            out.write(f"{band} {low:.6e} {mid:.6e} {high:.6e}\n")
    return path


@pytest.mark.parametrize("frequency", [3216.6e6, 3217.0e6, 3217.5e6, 3218.0e6, 3218.4e6])
def test_channels_past_a_flat_band_calibrate(image, tmp_path, frequency):
    nint, x, _ = cb.lf.channel_word(frequency)
    figures = cb.calibrate(image, hot_table(tmp_path / "bands.txt"), (nint << 13) | x)
    assert not cb.refused(figures)
    assert figures["band"] in (3, 4)


@pytest.mark.parametrize("share", [0.8, 0.5])
def test_flattened_table_scales_chords_about_the_mid_point(share):
    table = np.zeros((32, 3))
    table[7] = [3.28e9, 3.29e9, 3.302e9]
    table[8, 1] = 3.305e9
    flat = cb.flattened(table, share)
    assert flat[7] == pytest.approx([3.29e9 - share * 10e6, 3.29e9, 3.29e9 + share * 12e6], abs=1.0)
    assert list(flat[8]) == [0.0, 3.305e9, 0.0]
    assert table[7, 0] == 3.28e9


@pytest.mark.parametrize("share", [0.0, 1.2, -0.8])
def test_flattened_table_with_a_share_outside_zero_to_one_fails(share):
    with pytest.raises(MeasureError):
        cb.flattened(np.zeros((32, 3)), share)


def test_missing_table_fails(image, tmp_path):
    with pytest.raises(BenchError):
        cb.calibrate(image, tmp_path / "none.txt", WORD_3300)
