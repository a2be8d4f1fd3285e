# ----------------------------------------------------------------------------
# test_pulse.py  known answers for the pulse bench measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pulse
from pulse import (PulseError, band_of, block_means, cycle_charges, dead_zone, evaluate, follower_settle, held_slope,
                   largest_mismatch, linearity_pct, lock_gain, lock_slope, pump_current, read_columns, settle_time,
                   slope_near_zero, step_time)

ICP = 100e-6
PERIOD = 8e-9


def plan():
    coarse = np.array([300, 500, 700, 1000, 1500])
    return np.concatenate((-coarse[::-1], np.arange(-200, 201, 20), coarse)) * 1e-12


def pulse_train(phases, width_up, width_dn, icp_up=ICP, icp_dn=ICP, step=1e-12, scale=None):
    """Current of ideal up and down pulses, one pair a cycle, each cycle's
    currents multiplied by scale."""
    count = len(phases)
    time = np.arange(round((count + 1) * PERIOD / step) + 1) * step
    current = np.zeros_like(time)
    half = step / 2
    scale = np.ones(count) if scale is None else scale
    for cycle, phase in enumerate(phases):
        edge = (cycle + 0.5) * PERIOD
        up_start, dn_start = edge, edge + phase
        end = max(up_start, dn_start) + 0.2e-9
        current += np.where((time > up_start - half) & (time < end - half), icp_up * scale[cycle], 0.0)
        current -= np.where((time > dn_start - half) & (time < end - half), icp_dn * scale[cycle], 0.0)
    starts = np.arange(count) * PERIOD
    return time, current, starts, starts + PERIOD


# ----------------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------------

def test_charge_of_rectangular_pulses():
    time = np.linspace(0.0, 16e-9, 16001)
    current = np.where((time >= 2e-9) & (time < 3e-9), 100e-6, 0.0)
    current -= np.where((time >= 10e-9) & (time < 10.5e-9), 100e-6, 0.0)
    charge = cycle_charges(time, current, [0.0, 8e-9], [8e-9, 16e-9])
    assert charge == pytest.approx([100e-15, -50e-15], rel=2e-3)


def test_charge_follows_phase_sign():
    phases = plan()
    time, current, starts, stops = pulse_train(phases, 0.2e-9, 0.2e-9)
    charge = cycle_charges(time, current, starts, stops)
    assert charge == pytest.approx(ICP * phases, abs=0.3e-15)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0.0, 8e-9, 101)
    with pytest.raises(PulseError):
        cycle_charges(time, np.zeros_like(time), [0.0], [9e-9])
    with pytest.raises(PulseError):
        cycle_charges(time[::-1], np.zeros_like(time), [0.0], [4e-9])


# ----------------------------------------------------------------------------
# Gain, linearity and dead zone
# ----------------------------------------------------------------------------

def test_slope_is_icp_and_catches_a_factor_of_two():
    phases = plan()
    assert slope_near_zero(phases, ICP * phases + 3e-15) == pytest.approx(ICP)
    assert slope_near_zero(phases, 2 * ICP * phases) == pytest.approx(2 * ICP)
    assert slope_near_zero(phases, -ICP * phases) == pytest.approx(-ICP)


def test_pump_current_from_large_errors_in_both_orders():
    phases = plan()
    charge = np.where(phases > 0, 104e-6, 96e-6) * phases + 2e-15
    assert pump_current(phases, charge) == pytest.approx((104e-6, 96e-6))
    charge = np.where(phases > 0, 96e-6, 104e-6) * phases
    assert pump_current(phases, charge) == pytest.approx((96e-6, 104e-6))
    with pytest.raises(PulseError):
        pump_current(phases[np.abs(phases) < 0.4e-9], charge[np.abs(phases) < 0.4e-9])


def test_mismatch_is_the_worst_level_in_both_orders():
    assert largest_mismatch([(100e-6, 97e-6), (95e-6, 101e-6), (99e-6, 99.5e-6)]) == pytest.approx(6e-6)
    assert largest_mismatch([(101e-6, 95e-6), (97e-6, 100e-6), (99.5e-6, 99e-6)]) == pytest.approx(6e-6)
    assert largest_mismatch([(100e-6, 100e-6)]) == 0.0


def test_mismatch_needs_finite_pairs():
    with pytest.raises(PulseError):
        largest_mismatch([])
    with pytest.raises(PulseError):
        largest_mismatch([(100e-6,)])
    with pytest.raises(PulseError):
        largest_mismatch([(100e-6, float("nan"))])


def test_slope_needs_both_sides():
    phases = plan()
    with pytest.raises(PulseError):
        slope_near_zero(phases[phases >= 0], ICP * phases[phases >= 0])


def test_linearity_of_a_straight_line_with_offset():
    phases = plan()
    assert linearity_pct(phases, ICP * phases + 5e-15, ICP) == pytest.approx(0.0, abs=1e-9)


def test_linearity_takes_the_worse_side_in_both_orders():
    phases = plan()
    steep_up = np.where(phases > 0, 1.03, 1.01) * ICP * phases
    steep_dn = np.where(phases > 0, 1.01, 1.03) * ICP * phases
    assert linearity_pct(phases, steep_up, ICP) == pytest.approx(3.0)
    assert linearity_pct(phases, steep_dn, ICP) == pytest.approx(3.0)


def test_linearity_sees_a_fixed_charge_error_at_small_errors():
    phases = plan()
    charge = ICP * phases + np.where(phases >= 0.1e-9, 0.5e-15, 0.0)
    assert linearity_pct(phases, charge, ICP) == pytest.approx(5.0)


def test_dead_zone_width():
    phases = plan()
    # flat out to +-60 ps; the slope from 60 to 80 ps is 0.75 of Icp
    charge = ICP * np.sign(phases) * np.maximum(np.abs(phases) - 65e-12, 0.0)
    assert dead_zone(phases, charge, ICP) == pytest.approx(120e-12)
    assert dead_zone(phases, ICP * phases, ICP) == 0.0


# ----------------------------------------------------------------------------
# Step settling
# ----------------------------------------------------------------------------

def settling(tau, start=10e-9, change=0.2):
    time = np.linspace(0.0, 30e-9, 30001)
    value = 0.6 + np.where(time > start, change * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, value


def test_settle_time_of_an_exponential():
    time, value = settling(1e-9)
    # a 5 % band is reached after tau times ln(20)
    band = band_of(time, value, 10e-9)
    assert band == pytest.approx(0.01, rel=1e-3)
    assert settle_time(time, value, 10e-9, band) == pytest.approx(np.log(20) * 1e-9, abs=5e-12)


def test_settle_time_worst_node_in_both_orders():
    time, fast = settling(0.5e-9)
    _, slow = settling(2e-9)
    worst = [max(settle_time(time, node, 10e-9, 0.01) for node in nodes) for nodes in ((fast, slow), (slow, fast))]
    assert worst[0] == worst[1] == pytest.approx(np.log(20) * 2e-9, abs=5e-12)


def test_unsettled_node_gives_the_whole_record():
    # still drifting 10 mV a nanosecond at the end of the record
    time = np.linspace(0.0, 30e-9, 30001)
    value = 0.6 + np.where(time > 10e-9, 1e7 * (time - 10e-9), 0.0)
    assert settle_time(time, value, 10e-9, 0.01) == pytest.approx(20e-9)


def test_step_time_of_the_held_output():
    time = np.linspace(0.0, 10e-9, 10001)
    out = np.where(time < 6e-9, 0.3, 0.5)
    assert step_time(time, out) == pytest.approx(6e-9, abs=2e-12)
    with pytest.raises(PulseError):
        step_time(time, np.full_like(time, 0.3))


def test_settle_time_to_a_target():
    time, value = settling(1e-9)
    error = value - 0.8
    assert settle_time(time, error, 10e-9, 0.01, target=0.0) == pytest.approx(np.log(20) * 1e-9, abs=5e-12)
    # a follower that ends 50 mV off its old offset never settles
    assert settle_time(time, error - 0.05, 10e-9, 0.01, target=0.0) == pytest.approx(20e-9)


def test_follower_must_return_to_its_offset():
    time = np.linspace(0.0, 30e-9, 30001)
    kick = np.where(time > 10e-9, -0.2 * np.exp(-(time - 10e-9) / 1e-9), 0.0)
    # ends 5 mV from its old offset: settles to its final value
    shifted = -0.015 + kick + np.where(time > 10e-9, 0.005, 0.0)
    assert follower_settle(time, shifted, 10e-9, 0.01) == pytest.approx(np.log(20) * 1e-9, abs=5e-12)
    # ends 50 mV from its old offset: never settles
    assert follower_settle(time, -0.015 + kick - np.where(time > 10e-9, 0.05, 0.0), 10e-9, 0.01) == pytest.approx(20e-9)


def test_short_record_after_the_step_fails():
    time = np.linspace(0.0, 11e-9, 1101)
    value = np.where(time > 10e-9, 0.8, 0.6)
    with pytest.raises(PulseError):
        settle_time(time, value, 10.5e-9, 0.01)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def charge_train(charges, step=10e-12, width=1e-9):
    """Current of one rectangular pulse a cycle carrying each given charge."""
    count = len(charges)
    time = np.arange(round(count * PERIOD / step) + 1) * step
    current = np.zeros_like(time)
    half = step / 2
    for cycle, charge in enumerate(charges):
        start = cycle * PERIOD + 3e-9
        current += np.where((time > start - half) & (time < start + width - half), charge / width, 0.0)
    return time, current


def lock_files(folder, slope=0.7 * ICP, zero=1.15e-9, leads=(0.9e-9, 1.15e-9, 1.4e-9), lengths=(8, 8, 8), warm=2,
               kick=0.0, names=None):
    """Plan and waveform of a lock run whose charge per cycle is slope times the
    lead's distance from zero. The first cycle of each block carries kick more,
    as a block that has not settled yet."""
    lead = np.concatenate([np.full(warm, leads[0])] + [np.full(n, value) for n, value in zip(lengths, leads)])
    block = np.concatenate([np.full(warm, -1)] + [np.full(n, number) for number, n in enumerate(lengths)])
    charges = slope * (lead - zero)
    firsts = np.flatnonzero(np.diff(np.concatenate(([-2], block))) != 0)
    charges[firsts] += kick
    starts = np.arange(lead.size) * PERIOD
    write_table(folder / "pulse_lock_plan.txt", ("lock_start", "lock_stop", "lock_lead", "lock_block"),
                (starts, starts + PERIOD, lead, block))
    time, current = charge_train(charges)
    out = 0.6 + np.interp(time, starts + PERIOD / 2, charges) * 1e12
    names = names or ("time", "out_node", "charge_current", "vctrl_node")
    write_table(folder / "pulse_lock_wave", names, (time, out, current, np.full_like(time, 0.6)))


def bench_folder(folder, gain=1.0):
    phases = plan()
    starts = (3 + np.arange(phases.size)) * PERIOD
    write_table(folder / "pulse_plan.txt", ("plan_start", "plan_stop", "plan_phase"),
                (starts, starts + PERIOD, phases))
    shifted = np.concatenate((np.zeros(3), phases, np.zeros(3)))
    scale = np.where(np.abs(shifted) <= 0.2e-9, gain, 1.0)
    time, current, _, _ = pulse_train(shifted, 0.2e-9, 0.2e-9, step=10e-12, scale=scale)
    tstep = (3 + phases.size) * PERIOD + PERIOD / 2
    for level in ("0.3", "0.6", "0.9"):
        out = np.where(time < tstep, float(level), float(level) + 0.2)
        x_node = out + np.where(time > tstep, -0.2 * np.exp(-(time - tstep) / 1e-9), 0.0)
        vcp = 0.7 + np.where(time > tstep, -0.05 * (1 - np.exp(-(time - tstep) / 2e-9)), 0.0)
        write_table(folder / f"pulse_wave_{level}",
                    ("time", "out_node", "charge_current", "x_node", "vcp_node", "vcn_node"),
                    (time, out, current, x_node, vcp, np.full_like(time, 0.4)))
    lock_files(folder)


def test_evaluate_known_bench(tmp_path):
    bench_folder(tmp_path)
    figures, curves = evaluate(tmp_path)
    assert figures["gain_ratio_min"] == pytest.approx(1.0, abs=0.01)
    assert figures["gain_ratio_max"] == pytest.approx(1.0, abs=0.01)
    assert figures["linearity_pct"] < 1.0
    assert figures["dead_zone_ps"] == 0.0
    assert figures["mismatch_ua"] == pytest.approx(0.0, abs=0.05)
    # x settles with 1 ns, vcp with 2 ns, each to 5 % of its own change
    assert figures["step_settle_ns"] == pytest.approx(np.log(20), abs=0.02)
    assert figures["comp_settle_ns"] == pytest.approx(2 * np.log(20), abs=0.04)
    assert figures["vcp_min_v"] == pytest.approx(0.65, abs=0.002)
    assert figures["vcp_max_v"] == pytest.approx(0.7)
    assert figures["lock_gain"] == pytest.approx(0.7, rel=0.01)
    assert figures["lock_held_slope_ua"] == pytest.approx(100.0, rel=0.01)
    assert len(curves) == 3 * plan().size


def test_evaluate_catches_a_gain_of_two_near_zero(tmp_path):
    bench_folder(tmp_path, gain=2.0)
    figures, _ = evaluate(tmp_path)
    assert figures["gain_ratio_min"] == pytest.approx(2.0, abs=0.02)
    assert figures["linearity_pct"] > 50


def test_evaluate_catches_a_weak_down_side_at_one_level(tmp_path):
    bench_folder(tmp_path)
    wave = tmp_path / "pulse_wave_0.9"
    names = wave.read_text().split("\n", 1)[0].split()
    columns = list(read_columns(wave, names))
    columns[2] = np.where(columns[2] < 0, 0.9 * columns[2], columns[2])
    write_table(wave, names, columns)
    figures, _ = evaluate(tmp_path)
    assert figures["mismatch_ua"] == pytest.approx(10.0, abs=0.3)


def test_main_writes_curves_and_figures(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse.main() == 0
    printed = capsys.readouterr().out
    assert "gain_ratio_min = " in printed
    assert "mismatch_ua = " in printed
    assert "lock_gain = " in printed
    table = (tmp_path / "pulse_curves.txt").read_text().splitlines()
    assert table[0] == "out_v phase_ns charge_fc"
    assert len(table) == 1 + 3 * plan().size


def test_missing_or_garbled_inputs_fail(tmp_path, monkeypatch):
    bench_folder(tmp_path)
    (tmp_path / "pulse_wave_0.6").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse.main() == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\n0 1\n1e-9 x\n")
    with pytest.raises(PulseError):
        read_columns(garbled, ("time", "value"))
    garbled.write_text("time value\n0 1 2\n")
    with pytest.raises(PulseError):
        read_columns(garbled, ("time", "value"))
    with pytest.raises(PulseError):
        read_columns(garbled, ("time", "current"))


# ----------------------------------------------------------------------------
# Lock run
# ----------------------------------------------------------------------------

def held_charges():
    phases = plan()
    return phases, ICP * phases + 2e-15


def test_lock_gain_of_an_ideal_pump(tmp_path):
    lock_files(tmp_path, slope=0.8 * ICP)
    figures = lock_gain(tmp_path, *held_charges())
    assert figures["lock_gain"] == pytest.approx(0.8, rel=0.01)
    assert figures["lock_slope_ua"] == pytest.approx(80.0, rel=0.01)
    assert figures["lock_held_slope_ua"] == pytest.approx(100.0, rel=0.01)
    assert figures["lock_zero_ns"] == pytest.approx(1.15, abs=0.005)


def test_lock_gain_catches_a_factor_of_two_and_a_swapped_sign(tmp_path):
    lock_files(tmp_path, slope=1.6 * ICP)
    assert lock_gain(tmp_path, *held_charges())["lock_gain"] == pytest.approx(1.6, rel=0.01)
    phases, charges = held_charges()
    assert lock_gain(tmp_path, phases, 2 * charges)["lock_gain"] == pytest.approx(0.8, rel=0.01)
    lock_files(tmp_path, slope=-0.8 * ICP)
    with pytest.raises(PulseError):
        lock_gain(tmp_path, *held_charges())
    lock_files(tmp_path, slope=0.8 * ICP)
    with pytest.raises(PulseError):
        lock_gain(tmp_path, phases, -charges)


def test_lock_blocks_of_unequal_length_in_both_orders(tmp_path):
    for leads in ((0.9e-9, 1.15e-9, 1.4e-9), (1.4e-9, 1.15e-9, 0.9e-9), (1.15e-9, 1.4e-9, 0.9e-9)):
        lock_files(tmp_path, slope=0.75 * ICP, leads=leads, lengths=(6, 11, 5), kick=30e-15)
        figures = lock_gain(tmp_path, *held_charges())
        assert figures["lock_gain"] == pytest.approx(0.75, rel=0.01)
        assert figures["lock_zero_ns"] == pytest.approx(1.15, abs=0.005)


def test_only_the_last_cycles_of_a_block_count():
    charge = np.array([9.0, 9.0, 5.0, 1.0, 1.0, 1.0, 1.0, 7.0, 3.0, 3.0, 3.0, 3.0])
    lead = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0, 2.0, 2.0])
    block = np.array([-1, -1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1])
    leads, charges, levels = block_means(charge, lead, block, measured=4, level=charge / 10)
    assert list(leads) == [1.0, 2.0]
    assert list(charges) == [1.0, 3.0]
    assert list(levels) == pytest.approx([0.1, 0.3])
    with pytest.raises(PulseError):
        block_means(charge, lead, block, measured=6)


def test_lock_blocks_must_hold_their_lead():
    charge = np.ones(8)
    block = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    with pytest.raises(PulseError):
        block_means(charge, np.array([1, 1, 1, 1.1, 2, 2, 2, 2]) * 1e-9, block, measured=2)
    with pytest.raises(PulseError):
        block_means(charge, np.ones(8), np.array([0, 0, 1, 1, 0, 0, 1, 1]), measured=2)
    with pytest.raises(PulseError):
        lock_slope([1e-9, 1e-9], [1e-15, 2e-15])


def test_held_slope_spans_the_lock_leads():
    phases = plan()
    # steeper beyond 1 ns, so the chosen points set the answer
    charge = ICP * phases + np.where(phases > 1e-9, ICP * (phases - 1e-9), 0.0)
    assert held_slope(phases, charge, 0.75e-9, 0.95e-9) == pytest.approx(ICP)
    assert held_slope(phases, charge, 0.9e-9, 1.4e-9) == pytest.approx(np.polyfit([0.7, 1.0, 1.5], [0.7, 1.0, 2.0], 1)[0] * ICP)
    with pytest.raises(PulseError):
        held_slope(phases, charge, 0.9e-9, 1.6e-9)


def test_missing_or_garbled_lock_run_fails(tmp_path):
    lock_files(tmp_path, names=("time", "out_node", "current", "vctrl_node"))
    with pytest.raises(PulseError):
        lock_gain(tmp_path, *held_charges())
    lock_files(tmp_path)
    (tmp_path / "pulse_lock_wave").unlink()
    with pytest.raises(PulseError):
        lock_gain(tmp_path, *held_charges())
    lock_files(tmp_path)
    (tmp_path / "pulse_lock_plan.txt").unlink()
    with pytest.raises(PulseError):
        lock_gain(tmp_path, *held_charges())
