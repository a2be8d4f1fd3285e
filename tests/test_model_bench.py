# ----------------------------------------------------------------------------
# test_model_bench.py  model bench helpers on known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import model_bench as mb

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
