# ----------------------------------------------------------------------------
# test_model_bench.py  model bench helpers on known answers
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

import filter_design as fd
import model_bench as mb
import pump_pulse as pp

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Filter elements from the netlist
# ----------------------------------------------------------------------------

def test_filter_elements_of_the_drawn_filter():
    ports, lines = mb.subcircuit((ROOT / "analog/lpf.sp").read_text(), "lpf")
    r1, r2, caps = mb.filter_elements(lines, ports)
    assert r1[0] == "xr1" and r2[0] == "xr2"
    fixed = {name for node, bit, name, _ in caps if bit is None and node == "C1"}
    assert fixed == {"xc1a", "xc1b", "xc1c", "xc1d"}
    segments = {(node, bit) for node, bit, _, _ in caps if bit is not None}
    assert segments == {(node, bit) for node in ("C1", "C2", "C3") for bit in range(3)}
    # the ctrim0 segment of C1 is the smallest plate
    assert [name for node, bit, name, _ in caps if (node, bit) == ("C1", 0)] == ["xc1s0"]


def test_floating_capacitor_fails():
    text = """.subckt lpf in vctrl ctrim2 ctrim1 ctrim0 vss
xr1 in nz vss rppd w=1u l=190u b=0
xr2 in vctrl vss rppd w=1u l=74u b=0
xc1 nz other cap_cmim w=10u l=10u
.ends lpf
"""
    ports, lines = mb.subcircuit(text, "lpf")
    with pytest.raises(mb.BenchError):
        mb.filter_elements(lines, ports)


def test_missing_subcircuit_fails():
    with pytest.raises(mb.BenchError):
        mb.subcircuit("* nothing here\n", "lpf")


# ----------------------------------------------------------------------------
# Settings the logic chooses
# ----------------------------------------------------------------------------

def test_lock_point_and_local_gain():
    volts = [0.3, 0.4, 0.5, 0.6]
    curve = [3.20e9, 3.21e9, 3.23e9, 3.24e9]
    vlock, gain = mb.lock_point(curve, volts, 3.22e9)
    assert vlock == pytest.approx(0.45) and gain == pytest.approx(200e6)
    vlock, gain = mb.lock_point(curve, volts, 3.235e9)
    assert vlock == pytest.approx(0.55) and gain == pytest.approx(100e6)


def test_pump_trim_sets_the_nominal_product():
    assert mb.pump_trim(80e6) == 32
    assert mb.pump_trim(160e6) == 0
    assert mb.pump_trim(40e6) == 63
    assert mb.pump_trim(100e6) == round(64 * 0.8 - 32)


def test_pump_current_between_trims():
    volts = np.array([0.3, 0.6, 0.9])
    cp = {"volts": volts, "trims": [0, 32, 63],
          "up": np.array([[50e-6] * 3, [100e-6] * 3, [150e-6] * 3]),
          "dn": np.array([[52e-6] * 3, [102e-6] * 3, [152e-6] * 3])}
    assert mb.pump_current(cp, 16, 0.45) == pytest.approx(76e-6)
    assert mb.pump_current(cp, 63, 0.6) == pytest.approx(151e-6)


# ----------------------------------------------------------------------------
# Loop gain in lock
# ----------------------------------------------------------------------------

def halved_pump():
    """Flat pump of 100 uA at trim 32 whose charge table rises by 50 uA per ns about 1.0 ns."""
    volts = np.round(np.arange(0.10, 1.105, 0.01), 6)
    cp = {"volts": volts, "trims": [0, 32, 63],
          "up": [np.full(volts.size, 100e-6 * (32 + code) / 64) for code in (0, 32, 63)],
          "dn": [np.full(volts.size, 100e-6 * (32 + code) / 64) for code in (0, 32, 63)]}
    leads = 0.2e-9 + 0.2e-9 * np.arange(9)
    share = pp.offset_share(cp, 32, 0.6, 0.2e-9, 1.0e-9)
    cp["offset_share"] = [0.0, 0.04, 0.08, share]
    cp["switching"] = pp.switching(np.column_stack([leads, 50e-6 * (leads - 1.0e-9)]), cp, 32, 0.6, 0.2e-9, share)
    return cp


def channel(trim, icp, kvco=80e6, n=26.4):
    fc, margin = fd.crossover(fd.design(), icp, kvco, n)
    return {"frequency": n * 125e6, "trim": trim, "vlock": 0.6, "kvco": kvco, "n": n, "icp": icp, "fc": fc,
            "pm": margin}


def test_in_lock_crosses_over_at_the_pulsed_gain():
    parts = fd.design()
    row = mb.in_lock([channel(32, 100e-6)], parts, halved_pump(), 0.2e-9, 0.0)[0]
    assert row["gain"] == pytest.approx(50e-6, rel=1e-6)
    assert row["fc_dc"] == pytest.approx(2.0e6, rel=1e-3) and row["pm_dc"] == pytest.approx(53.5, abs=0.05)
    fc, margin = fd.crossover(parts, 50e-6, 80e6, 26.4)
    # same crossover, less the PFD's half period of delay there
    assert row["fc"] == pytest.approx(fc, rel=1e-6)
    assert row["pm"] == pytest.approx(margin - 360 * fc * 4e-9, abs=1e-3)
    assert 1.0e6 < row["fc"] < 1.2e6


def test_sample_delay_of_half_a_reference_period():
    parts = fd.design()
    plain = fd.open_loop(parts, 2e6, 100e-6, 80e6, 26.4)
    delayed = mb.locked_loop(parts, 2e6, 100e-6, 80e6, 26.4)
    assert abs(delayed) == pytest.approx(abs(plain))
    assert np.degrees(np.angle(delayed / plain)) == pytest.approx(-2.88, abs=0.01)


@pytest.mark.parametrize("lag", [-0.1, 0.05])
def test_in_lock_margin_moves_by_the_pumps_angle(lag):
    parts = fd.design()
    base = mb.in_lock([channel(32, 100e-6)], parts, halved_pump(), 0.2e-9, 0.0)[0]
    moved = mb.in_lock([channel(32, 100e-6)], parts, halved_pump(), 0.2e-9, lag)[0]
    assert moved["fc"] == pytest.approx(base["fc"], rel=1e-9)
    assert moved["pm"] - base["pm"] == pytest.approx(np.degrees(lag), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_lock_is_the_highest_gain(order):
    rows = mb.in_lock([channel(32, 100e-6), channel(63, 148.4e-6)][::order], fd.design(), halved_pump(), 0.2e-9,
                      0.0)
    least = mb.worst_margin(rows)
    assert least["trim"] == 63 and least["gain"] == pytest.approx(50e-6 * 95 / 64, rel=1e-6)
    assert least["pm"] < min(row["pm"] for row in rows if row["trim"] == 32)


def test_in_lock_without_a_switching_charge_fails():
    cp = halved_pump()
    del cp["switching"]
    with pytest.raises(mb.BenchError):
        mb.in_lock([channel(32, 100e-6)], fd.design(), cp, 0.2e-9, 0.0)


def flat_fit(step=15e6, kvco=80e6):
    """Bands step apart, 3.3 GHz at 0.6 V in band 20, each with a constant gain over the model's grid."""
    volts = mb.VCO_VOLTS
    table = [[3.3e9 + step * (band - 20) + kvco * (v - 0.6) for v in volts] for band in range(32)]
    return {"vdd": 1.2, "vco": {"volts": volts, "table": table, "measured": list(range(32))}}


def cold(band, trim, vctrl_mv):
    return {"band": band, "trim": trim, "vctrl_min_mv": vctrl_mv - 5, "vctrl_max_mv": vctrl_mv + 5}


def two_channel_margins(order):
    """Band 20 at trim 32 and 0.60 V, band 21 at trim 63 and 0.55 V, as the logic set them."""
    rows = [dict(channel(32, 100e-6), band=20), dict(channel(32, 100e-6), frequency=3.31e9, band=21)]
    results = [(cold(20, 32, 600), False), (cold(21, 63, 550), False)]
    return mb.logic_margins(rows[::order], results[::order], flat_fit(), fd.design(), halved_pump(), 0.2e-9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_logic_margins_take_the_logics_settings(order):
    margins = two_channel_margins(order)
    by_band = {item["band"]: item for item in margins}
    assert by_band[20]["trim"] == 32 and by_band[20]["gain"] == pytest.approx(50e-6, rel=1e-6)
    assert by_band[21]["trim"] == 63 and by_band[21]["gain"] == pytest.approx(50e-6 * 95 / 64, rel=1e-6)
    assert by_band[21]["vlock"] == pytest.approx(0.55) and by_band[21]["kvco"] == pytest.approx(80e6, rel=1e-9)
    assert mb.worst_margin(margins)["band"] == 21


@pytest.mark.parametrize("order", [1, -1])
def test_exact_trims_undo_each_channels_gain_error(order):
    exact = {item["band"]: item for item in mb.exact_trims(two_channel_margins(order), fd.design(), 0.0, 1.2)}
    assert exact[20]["trim_error"] == pytest.approx(1.0, rel=1e-9)
    assert exact[21]["trim_error"] == pytest.approx(95 / 64, rel=1e-9)
    # at exactly nominal both channels have the trim-32 channel's margin
    assert exact[20]["pm_exact"] == pytest.approx(exact[20]["pm"], abs=1e-9)
    assert exact[21]["pm_exact"] == pytest.approx(exact[20]["pm"], abs=1e-3)
    assert exact[21]["pm"] < exact[21]["pm_exact"] - 1


def test_exact_trims_follow_the_supply():
    parts = fd.design()
    row = dict(mb.in_lock([channel(32, 100e-6)], parts, halved_pump(), 0.2e-9, 0.0)[0], trim=32)
    assert mb.exact_trims([row], parts, 0.0, 1.14)[0]["trim_error"] == pytest.approx(0.95, rel=1e-9)


def test_exact_trims_of_a_falling_curve_fail():
    parts = fd.design()
    row = dict(mb.in_lock([channel(32, 100e-6)], parts, halved_pump(), 0.2e-9, 0.0)[0], kvco=-80e6)
    with pytest.raises(mb.BenchError):
        mb.exact_trims([row], parts, 0.0, 1.2)


def test_logic_margins_take_the_plan_where_the_cold_start_failed():
    results = [(cold(21, 63, 550), True)]
    plan_row = dict(channel(32, 100e-6), band=20)
    margins = mb.logic_margins([plan_row], results, flat_fit(), fd.design(), halved_pump(), 0.2e-9, 0.0)
    assert margins[0]["settings"] == "plan"
    assert (margins[0]["band"], margins[0]["trim"], margins[0]["vlock"]) == (20, 32, 0.6)


def test_logic_margins_in_an_unmeasured_band_fail():
    fit = flat_fit()
    fit["vco"]["measured"] = [19]
    with pytest.raises(mb.BenchError):
        mb.logic_margins([dict(channel(32, 100e-6), band=20)], [(cold(20, 32, 600), False)], fit, fd.design(),
                         halved_pump(),
                         0.2e-9, 0.0)


def test_logic_margins_without_a_locked_span_fail():
    results = [({"band": 20, "trim": 32, "vctrl_min_mv": 0, "vctrl_max_mv": 0}, False)]
    with pytest.raises(mb.BenchError):
        mb.logic_margins([channel(32, 100e-6)], results, flat_fit(), fd.design(), halved_pump(), 0.2e-9, 0.0)


@pytest.mark.parametrize("vlock", [0.33, 0.47, 0.58, 0.86])
def test_local_gain_of_a_parabola(vlock):
    # f = 3.3 GHz + 80 MHz/V (v - 0.6) - 100 MHz/V^2 (v - 0.6)^2, read at the model's points
    volts = np.array(mb.VCO_VOLTS)
    curve = 3.3e9 + 80e6 * (volts - 0.6) - 100e6 * (volts - 0.6) ** 2
    assert mb.local_gain(curve, volts, vlock) == pytest.approx(80e6 - 200e6 * (vlock - 0.6), rel=1e-9)


def test_budget_refers_the_pump_noise_through_the_gain_in_lock():
    parts = fd.design()
    row = dict(channel(32, 100e-6), gain=50e-6, lag=0.0)
    del row["icp"]
    grid = np.geomspace(1e3, 1e9, 61)
    runs = {"pump_both": (grid, np.full(grid.size, 1e-24)), "pump_idle": (grid, np.zeros(grid.size)),
            "filter_v": (grid, np.zeros(grid.size))}
    f, sources, _, _ = mb.budget(row, parts, runs, 1.2e-9, 0.0, 0.0, (grid, np.full(grid.size, -200.0)),
                                 np.zeros(1024))
    # deep in band the pump's current is referred to phase through 2 pi over the gain, times N
    expected = 0.15 * 1e-24 * (2 * np.pi / 50e-6) ** 2 * 26.4 ** 2
    assert f[0] == pytest.approx(1e4)
    assert sources["pump"][0] == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Noise estimates
# ----------------------------------------------------------------------------

def test_edge_jitter_is_kt_over_c_over_slew():
    sigma = mb.edge_jitter(1e10)
    assert sigma == pytest.approx(np.sqrt(mb.BOLTZMANN * mb.kelvin() / mb.EDGE_LOAD) / 1e10)
    assert mb.edge_jitter(2e10) == pytest.approx(sigma / 2)


def test_oscillator_noise_falls_6_db_with_double_amplitude():
    first, _ = mb.oscillator_ssb(0.97e-9, 1.67, 0.3, 3.3e9)
    second, _ = mb.oscillator_ssb(0.97e-9, 1.67, 0.6, 3.3e9)
    assert first - second == pytest.approx(6.02, abs=0.01)
    assert -135 < first < -100


@pytest.mark.parametrize("text, value", [("0.485n", 0.485e-9), ("6.1k", 6.1e3), ("1meg", 1e6), ("10f", 10e-15)])
def test_spice_values(text, value):
    assert mb.parse_value(text) == pytest.approx(value)


def test_unreadable_value_fails():
    with pytest.raises(mb.BenchError):
        mb.parse_value("1.2.3x")


# ----------------------------------------------------------------------------
# Tables from ngspice
# ----------------------------------------------------------------------------

def test_columns_read_and_garbled_fail(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time a b\n0 1 2\n1e-9 3 4\n")
    time, (a, b) = mb.columns(path, 2)
    assert list(b) == [2, 4]
    with pytest.raises(mb.BenchError):
        mb.columns(path, 3)
    path.write_text("time a b\n0 1 nan\n1e-9 3 4\n")
    with pytest.raises(mb.BenchError):
        mb.columns(path, 2)
    with pytest.raises(mb.BenchError):
        mb.columns(tmp_path / "missing.txt", 2)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def divider_waves(delays, period=1 / 3.3e9, stop=24e-9, step=1e-12):
    """Clock, first cell, converter and output with known stage delays."""
    time = np.arange(0, stop, step)
    clock = np.sin(2 * np.pi * time / period)
    first = np.sin(2 * np.pi * (time - delays[0]) / (2 * period))
    converted = 0.6 + 0.6 * np.sin(2 * np.pi * (time - delays[0] - delays[1]) / (2 * period))
    out_period = 26 * period
    out = np.where(((time - sum(delays)) % out_period) < 2 * period, 1.2, 0.0)
    out = np.convolve(out, np.ones(20) / 20, mode="same")
    return time, clock, first, converted, out


def test_divider_delay_adds_its_stages():
    delays = (40e-12, 110e-12, 90e-12)
    time, clock, first, converted, out = divider_waves(delays)
    delay, slew = mb.divider_stages(time, clock, first, converted, out, 1.2)
    assert delay == pytest.approx(sum(delays), abs=2e-12)
    assert slew > 1e10


def test_divider_delay_tracks_a_slower_converter():
    time, clock, first, converted, out = divider_waves((40e-12, 250e-12, 90e-12))
    assert mb.divider_stages(time, clock, first, converted, out, 1.2)[0] == pytest.approx(380e-12, abs=2e-12)


def test_divider_without_output_edges_fails():
    time, clock, first, converted, out = divider_waves((40e-12, 110e-12, 90e-12))
    with pytest.raises(mb.BenchError):
        mb.divider_stages(time, clock, first, converted, np.zeros_like(out), 1.2)


# ----------------------------------------------------------------------------
# Oscillator steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lead", [0.0, 6e-9])
def test_band_frequencies_of_known_steps(lead):
    edges = lead + np.array([0.0, 3e-9, 4.5e-9, 6e-9])
    frequencies = [3.25e9, 3.30e9, 3.20e9, 3.10e9, 3.15e9, 3.12e9]
    length = edges[-1] - edges[0]
    time = np.arange(0, edges[-1] + length, 2e-12)
    phase = np.zeros_like(time)
    starts = [0.0] + list(edges[1:-1]) + list(length + edges[:-1])
    stops = list(edges[1:]) + list(length + edges[1:])
    for f, start, stop in zip(frequencies, starts, stops):
        inside = time >= start
        phase[inside] += 2 * np.pi * f * (np.minimum(time[inside], stop) - start)
    table = (time, (np.sin(phase - 0.4), np.zeros_like(time)))
    first, _, amplitude = mb.band_frequencies(table, 0, edges, 0.3e-9)
    second, _, _ = mb.band_frequencies(table, 1, edges, 0.3e-9)
    assert first == pytest.approx(frequencies[:3], rel=2e-4)
    assert second == pytest.approx(frequencies[3:], rel=2e-4)
    assert amplitude == pytest.approx(1.0, rel=0.01)


def test_band_without_oscillation_fails():
    time = np.arange(0, 6e-9, 2e-12)
    table = (time, (np.full(time.size, 0.1), np.zeros(time.size)))
    with pytest.raises(mb.BenchError):
        mb.band_frequencies(table, 0, np.array([0.0, 3e-9, 6e-9]), 0.3e-9)


# ----------------------------------------------------------------------------
# Jitter lines and the pulse run's operating point
# ----------------------------------------------------------------------------

def sources(pump=0.3e-12, pfd=0.4e-12):
    return {"modulator": 1.0e-12, "folding": 0.2e-12, "pump": pump, "pfd": pfd, "filter": 0.1e-12,
            "divider": 0.05e-12, "oscillator": 0.06e-12, "reference": 0.07e-12}


def test_pump_line_holds_the_pfd():
    lines = mb.budget_lines(sources())
    assert list(lines) == list(mb.BUDGET)
    assert lines["pump"] == pytest.approx(0.5e-12)
    assert lines["modulator"] == 1.0e-12
    assert mb.budget_lines(sources(0.4e-12, 0.3e-12))["pump"] == pytest.approx(0.5e-12)


def test_missing_jitter_source_fails():
    broken = sources()
    del broken["reference"]
    with pytest.raises((mb.BenchError, KeyError)):
        mb.budget_lines(broken)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_point_takes_the_most_used_trim(order):
    rows = [{"trim": 30, "vlock": 0.50}, {"trim": 41, "vlock": 0.55}, {"trim": 41, "vlock": 0.65},
            {"trim": 41, "vlock": 0.60}, {"trim": 30, "vlock": 0.70}][::order]
    assert mb.pulse_point(rows) == (41, pytest.approx(0.60))


# ----------------------------------------------------------------------------
# Ramp comparator
# ----------------------------------------------------------------------------

def ramp_waves(slopes, offset, delay, step=0.1e-9):
    """Input above vfrc_hi and comparator output for ramps of the given slopes, each tripping delay after the
    input passes offset."""
    time = np.arange(0, 3.2e-6, step)
    above = np.full(time.size, -0.02)
    out = np.zeros(time.size)
    start = 0.2e-6
    for slope in slopes:
        stop = start + 0.04 / slope
        rising = (time >= start) & (time < stop)
        above[rising] = -0.02 + slope * (time[rising] - start)
        trip = start + (0.02 + offset) / slope + delay
        out = np.where((time >= trip) & (time < stop + 30e-9), 1.2, out)
        start = stop + 0.2e-6
    return time, above, out


@pytest.mark.parametrize("slopes", [(55e3, 27.5e3), (27.5e3, 55e3)])
def test_ramp_fit_separates_offset_and_delay(slopes):
    time, above, out = ramp_waves(slopes, -0.5e-3, 30e-9)
    fitted = mb.ramp_fit(time, above, out, 1.2)
    assert fitted["offset"] == pytest.approx(-0.5e-3, abs=0.02e-3)
    assert fitted["delay"] == pytest.approx(30e-9, abs=0.3e-9)
    # the first ramp's figures, as the rampcmp bench would print them
    assert fitted["bench_delay"] == pytest.approx(30e-9 - 0.5e-3 / slopes[0], abs=0.6e-9)
    assert fitted["threshold_error"] == pytest.approx(slopes[0] * 30e-9 - 0.5e-3, abs=0.05e-3)


def test_ramp_trip_before_the_crossing():
    # an offset of -1.5 mV trips 27 ns before the crossing on the slower ramp
    time, above, out = ramp_waves((55e3, 27.5e3), -1.5e-3, 27e-9)
    fitted = mb.ramp_fit(time, above, out, 1.2)
    assert fitted["offset"] == pytest.approx(-1.5e-3, abs=0.02e-3)
    assert fitted["delay"] == pytest.approx(27e-9, abs=0.3e-9)


def test_ramp_without_a_trip_fails():
    time, above, out = ramp_waves((55e3, 27.5e3), 0.0, 20e-9)
    out[time > 1.2e-6] = 0.0
    with pytest.raises(mb.BenchError):
        mb.ramp_fit(time, above, out, 1.2)


def test_ramps_of_one_slope_fail():
    time, above, out = ramp_waves((55e3, 55e3), 0.0, 20e-9)
    with pytest.raises(mb.BenchError):
        mb.ramp_fit(time, above, out, 1.2)


def test_ramp_deck_passes_vfrc_hi_at_each_slope():
    body = mb.ramp_deck(0.75)
    assert "xdut       en vctrl vfrc_hi ramp_hi vdd 0 rampcmp" in body
    points = re.search(r"vramp\s+ramp 0 pwl\(([^)]*)\)", body).group(1).split()
    times, levels = np.array(points[0::2], dtype=float), np.array(points[1::2], dtype=float)
    rising = np.nonzero(np.diff(levels) > 0)[0]
    slopes = np.diff(levels)[rising] / np.diff(times)[rising]
    assert slopes == pytest.approx(list(mb.RAMP_SLOPES), rel=1e-4)
    assert levels.min() == pytest.approx(0.73) and levels.max() == pytest.approx(0.77)


# ----------------------------------------------------------------------------
# Start-up times
# ----------------------------------------------------------------------------

def approach(time, edge, tau, final):
    return np.where(time > edge, final * (1 - np.exp(-(time - edge) / tau)), 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_is_the_slowest_output(order):
    time = np.arange(0, 2e-6, 1e-9)
    slow, fast = approach(time, 10e-9, 60e-9, 20e-6), approach(time, 10e-9, 5e-9, 0.75)
    moment = mb.settle_time(time, [slow, fast][::order], 10e-9)
    assert moment == pytest.approx(60e-9 * np.log(100), abs=2e-9)


@pytest.mark.parametrize("tau", [600e-9, 0.0])
def test_bias_still_moving_or_dead_fails(tau):
    time = np.arange(0, 2e-6, 1e-9)
    values = approach(time, 10e-9, tau, 20e-6) if tau else np.zeros(time.size)
    with pytest.raises(mb.BenchError):
        mb.settle_time(time, [approach(time, 10e-9, 5e-9, 0.75), values], 10e-9)


def test_swing_time_of_a_growing_oscillation():
    time = np.arange(0, 80e-9, 2e-12)
    envelope = approach(time, 10e-9, 8e-9, 0.6)
    values = envelope * np.sin(2 * np.pi * 3.3e9 * time)
    # the first peak past the share, so up to one period late
    period = 1 / 3.3e9
    assert mb.swing_time(time, values, 10e-9) == pytest.approx(8e-9 * np.log(10) + period / 2, abs=period / 2)
    assert mb.swing_time(time, values, 10e-9, share=0.5) == pytest.approx(8e-9 * np.log(2) + period / 2,
                                                                           abs=period / 2)


@pytest.mark.parametrize("tau", [None, 40e-9])
def test_swing_time_without_a_settled_oscillation_fails(tau):
    time = np.arange(0, 80e-9, 2e-12)
    values = np.full(time.size, 1e-4) if tau is None else approach(time, 10e-9, tau, 0.6) * np.sin(2e10 * time)
    with pytest.raises(mb.BenchError):
        mb.swing_time(time, values, 10e-9)


def test_creeping_amplitude_is_its_own_failure():
    time = np.arange(0, 80e-9, 2e-12)
    values = approach(time, 10e-9, 40e-9, 0.6) * np.sin(2e10 * time)
    with pytest.raises(mb.StartUnsettled):
        mb.swing_time(time, values, 10e-9)


def start_runs(monkeypatch, envelope):
    """vco_start on envelope(time), with the run length of each call recorded."""
    lengths = []

    def fake_ngspice(setup, name, body):
        length = float(re.search(r"^tran \S+ (\S+)", body, re.M).group(1))
        lengths.append(length)
        return None, Path(f"{length:.6e}")

    def fake_columns(path, count):
        time = np.arange(0, float(path.parent.name), 2e-12)
        return time, [envelope(time) * np.sin(2 * np.pi * 3.3e9 * time)]

    monkeypatch.setattr(mb, "coil", lambda setup: (1e-9, None))
    monkeypatch.setattr(mb, "kelvin", lambda: 300.0)
    monkeypatch.setattr(mb, "ngspice", fake_ngspice)
    monkeypatch.setattr(mb, "columns", lambda folder, count: fake_columns(folder, count))
    return lengths, fake_columns


def test_start_settled_at_once_runs_once(monkeypatch):
    lengths, _ = start_runs(monkeypatch, lambda time: approach(time, 10e-9, 8e-9, 0.6))
    assert mb.vco_start({"vdd": 1.2}) == pytest.approx(8e-9 * np.log(10), abs=0.5 / 3.3e9)
    assert lengths == pytest.approx([mb.START_VCO])


def test_slow_start_is_run_again_longer(monkeypatch):
    # 40 ns still creeps by 5 % in the first run's tail and holds in the second
    lengths, waveform = start_runs(monkeypatch, lambda time: approach(time, 10e-9, 40e-9, 0.6))
    time, (values,) = waveform(Path(f"{2 * mb.START_VCO:.6e}") / "vco_start.txt", 1)
    assert mb.vco_start({"vdd": 1.2}) == pytest.approx(mb.swing_time(time, values, mb.START_EDGE))
    assert lengths == pytest.approx([mb.START_VCO, 2 * mb.START_VCO])


def test_start_that_never_settles_fails(monkeypatch):
    lengths, _ = start_runs(monkeypatch, lambda time: 0.6 + 0.1 * np.sin(2 * np.pi * time / 7e-9))
    with pytest.raises(mb.StartUnsettled):
        mb.vco_start({"vdd": 1.2})
    assert lengths == pytest.approx([mb.START_VCO * 2 ** k for k in range(mb.START_RUNS)])


def tank_calls(monkeypatch, failures):
    """tank_run on a fake ngspice that fails with each message of failures in turn, then succeeds."""
    calls = []

    def fake_ngspice(setup, name, body, options=""):
        calls.append((name, options))
        if len(calls) <= len(failures):
            raise mb.BenchError(f"{name}: ngspice failed: {failures[len(calls) - 1]}")
        return {}, name

    monkeypatch.setattr(mb, "ngspice", fake_ngspice)
    return calls


def test_tank_run_passes_at_once(monkeypatch):
    calls = tank_calls(monkeypatch, [])
    assert mb.tank_run({}, "vco_probe", "") == ({}, "vco_probe")
    assert calls == [("vco_probe", "")]


def test_tank_run_damps_trap_after_a_time_step_stop(monkeypatch):
    calls = tank_calls(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 9.089e-09"])
    assert mb.tank_run({}, "vco_probe", "") == ({}, "vco_probe_damped")
    assert calls[1] == ("vco_probe_damped", f".options xmu={mb.TANK_DAMPING}")


@pytest.mark.parametrize("failures", [["Error: no such vector v(vp)"],
                                      ["Timestep too small", "Timestep too small"]])
def test_tank_run_other_failures_stand(monkeypatch, failures):
    tank_calls(monkeypatch, failures)
    with pytest.raises(mb.BenchError):
        mb.tank_run({}, "vco_probe", "")


# ----------------------------------------------------------------------------
# Two runs at a time
# ----------------------------------------------------------------------------

def test_share_keeps_the_order_of_the_tasks():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=1) as beside:
        results = mb.share([lambda k=k: k * k for k in range(20)], beside)
    assert results == [k * k for k in range(20)]


def test_share_passes_an_error_on():
    from concurrent.futures import ThreadPoolExecutor

    def broken():
        raise mb.BenchError("run failed")

    with ThreadPoolExecutor(max_workers=1) as beside:
        with pytest.raises(mb.BenchError):
            mb.share([lambda: 1, broken, lambda: 3, lambda: 4], beside)
