# ----------------------------------------------------------------------------
# test_measure.py  known answers for the loop bench measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError, mean_frequency, rising_crossings, window_mean


def sine(frequency, stop=20e-9, points=20001, phase=0.3):
    time = np.linspace(0.0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_sine():
    time, value = sine(3.3e9)
    assert mean_frequency(time, value, 2e-9, 18e-9) == pytest.approx(3.3e9, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    time, value = sine(1.65e9)
    assert mean_frequency(time, value, 2e-9, 18e-9) == pytest.approx(1.65e9, rel=1e-5)


def test_rising_not_falling_edges():
    time = np.linspace(0.0, 10e-9, 10001)
    value = np.where((time % 4e-9) < 1e-9, 1.0, -1.0)
    edges = rising_crossings(time, value)
    # rises at 4 and 8 ns, falls at 1, 5 and 9 ns
    assert edges == pytest.approx([4e-9, 8e-9], abs=2e-12)
    assert rising_crossings(time, -value) == pytest.approx([1e-9, 5e-9, 9e-9], abs=2e-12)


def test_level_shifts_the_crossing():
    time = np.linspace(0.0, 1e-9, 1001)
    edges = rising_crossings(time, time * 1e9, level=0.25)
    assert edges == pytest.approx([0.25e-9], abs=1e-15)


def test_window_mean_of_a_ramp_both_ways():
    time = np.linspace(0.0, 1.0, 1001)
    assert window_mean(time, time, 0.5, 1.0) == pytest.approx(0.75)
    assert window_mean(time, 1.0 - time, 0.5, 1.0) == pytest.approx(0.25)


def test_too_few_edges_fail():
    time, value = sine(1e6)
    with pytest.raises(MeasureError):
        mean_frequency(time, value, 0.0, 20e-9)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        rising_crossings([0.0, 1.0, 0.5], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        rising_crossings([0.0, 1.0], [0.0])


# ----------------------------------------------------------------------------
# Divider count and pump correction
# ----------------------------------------------------------------------------

from measure import correction_check, count_check  # noqa: E402


def divider_edges(words, latency, period=0.3e-9):
    """Oscillator and divider edges of a divider that applies each word latency divisions late."""
    vco = np.arange(1, 16 * 40) * period
    fb, index = [vco[0]], 0
    for k in range(len(words) - 1):
        index += 16 + words[max(0, k - latency)]
        fb.append(vco[index])
    return vco, np.array(fb)


def test_count_of_a_right_divider():
    words = [6, 10, 14, 7, 12, 9, 6, 13, 8, 11]
    vco, fb = divider_edges(words, latency=1)
    assert count_check(vco, fb, words) == (0, 1, len(words) - 2)


def test_count_catches_a_divider_one_short():
    words = [6, 10, 14, 7, 12, 9, 6, 13, 8, 11]
    vco, fb = divider_edges(words, latency=1)
    fb[5:] -= 0.3e-9
    misses, _, _ = count_check(vco, fb, words)
    assert misses >= 1


def test_count_catches_a_doubled_clock():
    words = [6, 10, 14, 7, 12, 9, 6, 13, 8, 11]
    vco, fb = divider_edges(words, latency=0)
    doubled = np.sort(np.concatenate([vco, vco - 0.15e-9]))
    misses, _, compared = count_check(doubled, fb, words)
    assert misses == compared


def test_count_needs_edges_and_words():
    with pytest.raises(MeasureError):
        count_check([1.0, 2.0], [1.0, 2.0], [3, 4])
    with pytest.raises(MeasureError):
        count_check([1.0, 2.0], [1.0, 2.0, 3.0], [3, 4])


def pump_step(late, rises):
    time = np.linspace(0.0, 20e-9, 20001)
    ref = np.array([5e-9, 13e-9])
    fb = ref + late
    pump = np.full_like(time, 0.6)
    for edge in ref:
        pump += np.where(time > edge + 0.5e-9, 0.01 if rises else -0.01, 0.0)
    return time, pump, ref, fb


def test_correction_right_sign_both_ways():
    assert correction_check(*pump_step(0.2e-9, rises=True)) == (0, 2)
    assert correction_check(*pump_step(-0.2e-9, rises=False)) == (0, 2)


def test_correction_wrong_sign_both_ways():
    assert correction_check(*pump_step(0.2e-9, rises=False)) == (2, 2)
    assert correction_check(*pump_step(-0.2e-9, rises=True)) == (2, 2)


def test_correction_needs_edges():
    with pytest.raises(MeasureError):
        correction_check([0.0, 1.0], [0.0, 0.0], [], [0.5])


# ----------------------------------------------------------------------------
# Named tables
# ----------------------------------------------------------------------------

from measure import phase_tone, read_named, window_errors, worst  # noqa: E402


def test_named_columns(tmp_path):
    table = tmp_path / "named.txt"
    table.write_text(" time v(vctrl) v(fb)\n0 0.5 0\n1e-9 0.6 1.2\n")
    columns = read_named(table)
    assert list(columns["v(vctrl)"]) == [0.5, 0.6]
    assert list(columns["v(fb)"]) == [0.0, 1.2]


def test_named_table_garbled_fails(tmp_path):
    cases = {
        "no_header.txt": "0 0.5\n1e-9 0.6\n",
        "short_row.txt": "time v(a) v(b)\n0 1 2\n1e-9 1\n",
        "not_finite.txt": "time v(a)\n0 1\n1e-9 nan\n",
        "repeated.txt": "time v(a) v(a)\n0 1 2\n1e-9 1 2\n",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            read_named(tmp_path / name)
    with pytest.raises(MeasureError):
        read_named(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Worst 64-cycle window
# ----------------------------------------------------------------------------

WINDOW = 512e-9


def stepped_frequency(offsets_ppm, target=3.3e9):
    """Frequency that holds each offset for one window, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0.0, WINDOW * len(offsets_ppm), 4001),
                                   np.linspace(0.0, WINDOW * len(offsets_ppm), 733)[1:-1] + 1e-12]))
    index = np.minimum((time / WINDOW).astype(int), len(offsets_ppm) - 1)
    return time, target * (1 + np.asarray(offsets_ppm)[index] * 1e-6)


def test_window_errors_in_order():
    time, frequency = stepped_frequency([300.0, 5.0, -8.0, 12.0, -3.0])
    errors = window_errors(time, frequency, 3.3e9, time[-1], WINDOW, 4)
    assert errors == pytest.approx([5.0, -8.0, 12.0, -3.0], abs=0.05)


def test_worst_window_either_order():
    time, frequency = stepped_frequency([5.0, -40.0, 10.0, 2.0])
    assert worst(window_errors(time, frequency, 3.3e9, time[-1], WINDOW, 4)) == pytest.approx(-40.0, abs=0.05)
    time, frequency = stepped_frequency([2.0, 10.0, -40.0, 5.0][::-1])
    assert worst(window_errors(time, frequency, 3.3e9, time[-1], WINDOW, 4)) == pytest.approx(-40.0, abs=0.05)
    assert worst([3.0, -7.0]) == -7.0 and worst([-7.0, 3.0]) == -7.0
    assert worst([7.0, -3.0]) == 7.0 and worst([-3.0, 7.0]) == 7.0


def test_limit_cycle_windows_of_known_mean():
    # 40 ppm peak at 1.5 MHz: each window's mean is the sine's integral over it
    time = np.linspace(0.0, 4 * WINDOW, 40001)
    frequency = 3.3e9 * (1 + 40e-6 * np.sin(2 * np.pi * 1.5e6 * time))
    errors = window_errors(time, frequency, 3.3e9, time[-1], WINDOW, 4)
    starts = WINDOW * np.arange(4)
    omega = 2 * np.pi * 1.5e6
    expected = 40 * (np.cos(omega * starts) - np.cos(omega * (starts + WINDOW))) / (omega * WINDOW)
    assert errors == pytest.approx(expected, abs=0.05)
    assert worst(errors) == pytest.approx(expected[np.argmax(np.abs(expected))], abs=0.05)


def test_window_errors_catch_a_factor_of_two():
    time, frequency = stepped_frequency([20.0, 20.0, 20.0, 20.0])
    doubled = 3.3e9 + 2 * (frequency - 3.3e9)
    assert worst(window_errors(time, doubled, 3.3e9, time[-1], WINDOW, 4)) == pytest.approx(40.0, abs=0.05)


def test_window_errors_need_the_run():
    time, frequency = stepped_frequency([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        window_errors(time, frequency, 3.3e9, time[-1], WINDOW, 4)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


# ----------------------------------------------------------------------------
# Tone in the oscillator phase
# ----------------------------------------------------------------------------

def modulated(beta, tone, stop=2.048e-6, carrier=3.3e9, points=30001):
    """Frequency of a carrier whose phase is beta cos(2 pi tone t), with a small offset."""
    time = np.linspace(0.0, stop, points)
    return time, carrier * (1 + 3e-6) - beta * tone * np.sin(2 * np.pi * tone * time)


def test_tone_of_known_level():
    # beta 0.02 rad gives sidebands at -40 dBc; 2.9296875 MHz sits on a bin of 2.048 us
    time, frequency = modulated(0.02, 2.9296875e6)
    level, where = phase_tone(time, frequency, 0.0, time[-1], 2e6)
    assert level == pytest.approx(-40.0, abs=0.2)
    assert where == pytest.approx(2.93e6, abs=0.1e6)


def test_tone_between_bins_and_a_factor_of_two():
    time, frequency = modulated(0.04, 3.1e6)
    level, _ = phase_tone(time, frequency, 0.0, time[-1], 2e6)
    assert level == pytest.approx(-34.0, abs=1.3)
    time, frequency = modulated(0.02, 3.1e6)
    assert phase_tone(time, frequency, 0.0, time[-1], 2e6)[0] == pytest.approx(level - 6.0, abs=0.3)


def test_tone_below_the_bandwidth_is_left_out():
    time, low = modulated(0.5, 0.5e6)
    _, high = modulated(0.01, 5.0e6)
    level, where = phase_tone(time, low + high - 3.3e9 * (1 + 3e-6), 0.0, time[-1], 2e6)
    assert level == pytest.approx(-46.0, abs=1.5)
    assert where == pytest.approx(5.0e6, abs=0.3e6)


def test_tone_needs_a_clean_run():
    time, frequency = modulated(0.02, 3e6)
    with pytest.raises(MeasureError):
        phase_tone(time, frequency, 0.0, time[-1] + 1e-9, 2e6)
    with pytest.raises(MeasureError):
        phase_tone(time, frequency, 0.0, 0.5e-6, 5e6)
    broken = frequency.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        phase_tone(time, broken, 0.0, time[-1], 2e6)
    with pytest.raises(MeasureError):
        phase_tone(time[::-1], frequency, 0.0, time[-1], 2e6)


# ----------------------------------------------------------------------------
# Phase error at the detector
# ----------------------------------------------------------------------------

from measure import phase_errors  # noqa: E402


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 8e-9 + 1e-9
    late = np.array([0.6e-9, 0.9e-9, 1.2e-9])
    assert phase_errors(ref, ref[[2, 5, 7]] + late, 8e-9) == pytest.approx(late, abs=1e-15)
    assert phase_errors(ref, ref[[2, 5, 7]] - late, 8e-9) == pytest.approx(-late, abs=1e-15)
    assert phase_errors(ref, ref[[3]] + 2 * 0.6e-9, 8e-9) == pytest.approx([1.2e-9], abs=1e-15)


def test_phase_error_needs_edges_near_the_reference():
    ref = np.arange(10) * 8e-9
    with pytest.raises(MeasureError):
        phase_errors(ref, [20e-9], 8e-9)
    with pytest.raises(MeasureError):
        phase_errors([], [1e-9], 8e-9)
    with pytest.raises(MeasureError):
        phase_errors(ref, [], 8e-9)


# ----------------------------------------------------------------------------
# First regular division
# ----------------------------------------------------------------------------

from measure import first_regular_edge  # noqa: E402


def test_regular_edge_skips_a_short_division():
    vco = np.arange(1, 200) * 0.3e-9
    fb = vco[[9, 27, 53, 79]]
    assert first_regular_edge(vco, fb, [10, 10, 10, 10], 0.0) == pytest.approx(vco[27])
    assert first_regular_edge(vco, fb, [2, 10, 10, 10], 0.0) == pytest.approx(vco[9])


def test_regular_edge_after_a_time():
    vco = np.arange(1, 200) * 0.3e-9
    fb = vco[[0, 26, 52, 78]]
    assert first_regular_edge(vco, fb, [10, 10, 10, 10], 0.0) == pytest.approx(vco[0])
    assert first_regular_edge(vco, fb, [10, 10, 10, 10], vco[0]) == pytest.approx(vco[26])


def test_regular_edge_missing_fails():
    vco = np.arange(1, 200) * 0.3e-9
    with pytest.raises(MeasureError):
        first_regular_edge(vco, vco[[9, 27]], [10, 10], 0.0)
    with pytest.raises(MeasureError):
        first_regular_edge(vco, vco[[9, 27]], [10], 0.0)


# ----------------------------------------------------------------------------
# Start state handed on as nodesets
# ----------------------------------------------------------------------------

from measure import nodesets  # noqa: E402


def test_state_to_nodesets():
    state = ("* Intermediate Transient Solution\n* Circuit: loop\n"
             ".ic v(xtop.vctrl) = 0.514018\n.ic v(xtop.xvco.base_p) = -1.25e-03\n")
    assert nodesets(state) == ".nodeset v(xtop.vctrl)=0.514018\n.nodeset v(xtop.xvco.base_p)=-1.25e-03\n"


def test_garbled_state_fails():
    for state in ("", "* only a title\n", ".ic v(a) = nan\n", ".ic v(a) = -nan\n",
                  ".ic v(a) = 1.2\n.ic v(b) =\n", ".ic v(a) = 0.5\nv(b) 0.7\n", ".ic v(a) = 1.2x\n"):
        with pytest.raises(MeasureError):
            nodesets(state)


def test_state_values_in_file_order():
    from measure import read_state
    state = "* title\n.ic v(xtop.vctrl) = 0.514018\n.ic v(xtop.xvco.base_p) = 1.33456\n"
    assert list(read_state(state).items()) == [("xtop.vctrl", "0.514018"), ("xtop.xvco.base_p", "1.33456")]


# ----------------------------------------------------------------------------
# Slips read on the reference's rising edge
# ----------------------------------------------------------------------------

from measure import local_gain, ripple_amplitude, sideband_dbc, slips_read  # noqa: E402

PERIOD = 8e-9
VDD = 1.2


def uneven_grid(stop, step=20e-12, seed=3):
    time = np.arange(0.0, stop, step)
    time[1:-1] += np.random.default_rng(seed).uniform(-0.4, 0.4, time.size - 2) * step
    return time


def reference(time, start=5e-9, edge=30e-12):
    phase = np.where(time >= start, (time - start) % PERIOD, -1.0)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return VDD * np.where(time >= start, high, 0.0)


def flags(time, spans, edge=40e-12):
    """A flag that is high over each (rise, fall) span."""
    value = np.zeros_like(time)
    for rise, fall in spans:
        value += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return VDD * value


def held_slips(cycles, start=5e-9, after=0.3e-9):
    """Spans of a slip flop that moves after ref falls, so that rising edge k reads it."""
    return [(start + (k - 0.5) * PERIOD + after, start + (k + 0.5) * PERIOD + after) for k in cycles]


def settling_record(cycles=375, start=5e-9):
    time = uneven_grid(start + cycles * PERIOD - 1e-9)
    return time, reference(time, start)


def test_slips_in_the_last_window():
    time, ref = settling_record()
    slip = flags(time, held_slips([10, 200, 300, 374]))
    assert slips_read(time, ref, slip, VDD / 2, 256) == 3
    assert slips_read(time, ref, slip, VDD / 2, 375) == 4


def test_slips_at_the_window_edge_both_orders():
    # the last 256 of 375 edges are cycles 119 to 374
    time, ref = settling_record()
    assert slips_read(time, ref, flags(time, held_slips([118])), VDD / 2, 256) == 0
    assert slips_read(time, ref, flags(time, held_slips([119])), VDD / 2, 256) == 1
    assert slips_read(time, ref, flags(time, held_slips([119, 118])), VDD / 2, 256) == 1
    assert slips_read(time, ref, flags(time, held_slips([374, 50])), VDD / 2, 256) == 1


def test_slip_held_two_cycles_counts_twice():
    time, ref = settling_record()
    assert slips_read(time, ref, flags(time, held_slips([250, 251])), VDD / 2, 256) == 2


def test_slip_high_only_between_rise_and_fall_is_not_read():
    time, ref = settling_record()
    start = 5e-9
    spans = [(start + k * PERIOD + 0.5e-9, start + (k + 0.5) * PERIOD - 0.5e-9) for k in (200, 300)]
    assert slips_read(time, ref, flags(time, spans), VDD / 2, 256) == 0


def test_slips_need_the_cycles_and_a_clean_flag():
    time, ref = settling_record(cycles=200)
    slip = flags(time, held_slips([150]))
    with pytest.raises(MeasureError):
        slips_read(time, ref, slip, VDD / 2, 256)
    with pytest.raises(MeasureError):
        slips_read(time, ref, slip[:-1], VDD / 2, 100)
    slip[500] = np.nan
    with pytest.raises(MeasureError):
        slips_read(time, ref, slip, VDD / 2, 100)
    with pytest.raises(MeasureError):
        slips_read(time, ref, np.zeros_like(time), VDD / 2, 0)


# ----------------------------------------------------------------------------
# Reference ripple and sideband
# ----------------------------------------------------------------------------

F_REF = 125e6


def ripple_record(amplitude, phase, stop=1.3e-6, harmonic=15e-3, slope=20e-3 / 1e-6):
    """vctrl with a ripple at 125 MHz, a larger 250 MHz harmonic and a slow ramp."""
    time = uneven_grid(stop, step=37e-12)
    value = (0.55 + slope * time + amplitude * np.sin(2 * np.pi * F_REF * time + phase)
             + harmonic * np.sin(2 * np.pi * 2 * F_REF * time + 0.7))
    return time, value


@pytest.mark.parametrize("phase", [0.0, np.pi / 2, 2.2])
def test_ripple_of_known_amplitude(phase):
    time, value = ripple_record(7.3e-3, phase)
    assert ripple_amplitude(time, value, F_REF, 1e-6) == pytest.approx(7.3e-3, rel=2e-3)


def test_ripple_catches_a_factor_of_two():
    time, value = ripple_record(14.6e-3, 1.0)
    assert ripple_amplitude(time, value, F_REF, 1e-6) == pytest.approx(14.6e-3, rel=2e-3)


def test_ripple_leaves_out_the_harmonic_and_the_ramp():
    time, value = ripple_record(0.0, 0.0, slope=50e-3 / 1e-6)
    assert ripple_amplitude(time, value, F_REF, 1e-6) < 20e-6


def test_ripple_over_the_last_span_only():
    time, value = ripple_record(2e-3, 0.3)
    value = value + np.where(time < 0.25e-6, 10e-3 * np.sin(2 * np.pi * F_REF * time), 0.0)
    assert ripple_amplitude(time, value, F_REF, 1e-6) == pytest.approx(2e-3, rel=5e-3)


def test_ripple_needs_the_whole_span():
    time, value = ripple_record(7.3e-3, 0.0, stop=0.99e-6)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value, F_REF, 1e-6)
    time, value = ripple_record(7.3e-3, 0.0)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value, F_REF, 1e-6)
    with pytest.raises(MeasureError):
        ripple_amplitude(time[::-1], value[::-1], F_REF, 1e-6)
    with pytest.raises(MeasureError):
        ripple_amplitude(time, value[:-1], F_REF, 1e-6)


CURVE_VOLTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
CURVE_FREQS = [3.10e9, 3.14e9, 3.19e9, 3.27e9, 3.36e9, 3.43e9, 3.48e9]


def test_local_gain_on_its_segment():
    assert local_gain(CURVE_VOLTS, CURVE_FREQS, 0.55) == pytest.approx(800e6)
    assert local_gain(CURVE_VOLTS, CURVE_FREQS, 0.65) == pytest.approx(900e6)
    assert local_gain(CURVE_VOLTS[::-1], CURVE_FREQS[::-1], 0.65) == pytest.approx(900e6)
    assert local_gain(CURVE_VOLTS, CURVE_FREQS, 0.9) == pytest.approx(500e6)


def test_local_gain_needs_a_curve_around_the_level():
    with pytest.raises(MeasureError):
        local_gain(CURVE_VOLTS, CURVE_FREQS, 0.95)
    with pytest.raises(MeasureError):
        local_gain(CURVE_VOLTS, CURVE_FREQS[:-1], 0.5)
    with pytest.raises(MeasureError):
        local_gain([0.3, 0.3, 0.5], [3.1e9, 3.2e9, 3.3e9], 0.4)


def test_sideband_of_known_level():
    assert sideband_dbc(7.3e-3, 84.6e6, F_REF) == pytest.approx(-52.1, abs=0.05)
    assert sideband_dbc(14.6e-3, 84.6e6, F_REF) - sideband_dbc(7.3e-3, 84.6e6, F_REF) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasureError):
        sideband_dbc(0.0, 84.6e6, F_REF)
    with pytest.raises(MeasureError):
        sideband_dbc(np.nan, 84.6e6, F_REF)
