# ----------------------------------------------------------------------------
# test_loop_agreement.py  model against settling run, on known answers
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

import loop_bench as lb
import pump_pulse as pp
from measure import MeasureError, rising_crossings

PERIOD = 1 / lb.F_REF


def step(depth, cycles=200, final=0.5, length=20):
    """Cycle means that dip by depth for length cycles and then sit at final."""
    response = np.full(cycles, final)
    response[:length] = final - depth
    return response


# ----------------------------------------------------------------------------
# Agreement figure
# ----------------------------------------------------------------------------

def test_known_answer():
    transistor = step(0.1)
    model = transistor.copy()
    model[5] += 0.02
    percent, peak, index = lb.agreement(model, transistor)
    assert percent == pytest.approx(20.0, abs=1e-9)
    assert peak == pytest.approx(0.1, abs=1e-12)
    assert index == 5


def test_twice_the_step_is_a_full_peak_off():
    transistor = step(0.1)
    percent, _, _ = lb.agreement(step(0.2), transistor)
    assert percent == pytest.approx(100.0, abs=1e-9)


def test_peak_is_the_second_run():
    small, large = step(0.1), step(0.2)
    assert lb.agreement(large, small)[0] == pytest.approx(100.0, abs=1e-9)
    assert lb.agreement(small, large)[0] == pytest.approx(50.0, abs=1e-9)
    assert lb.agreement(small, large)[1] == pytest.approx(0.2, abs=1e-12)


def test_peak_from_the_final_value_not_the_start():
    transistor = step(0.1, final=0.5)
    transistor[0] = 0.56
    transistor[-lb.FINAL_CYCLES:] = 0.52
    _, peak, _ = lb.agreement(transistor, transistor)
    assert peak == pytest.approx(0.12, abs=1e-12)


@pytest.mark.parametrize("early, late, worst", [(0.01, -0.03, 150), (-0.03, 0.01, 3)])
def test_largest_difference_in_both_orders(early, late, worst):
    transistor = step(0.1)
    model = transistor.copy()
    model[3] += early
    model[150] += late
    percent, _, index = lb.agreement(model, transistor)
    assert index == worst
    assert percent == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [
    (step(0.1, cycles=199), step(0.1)),
    (step(0.1, cycles=lb.FINAL_CYCLES), step(0.1, cycles=lb.FINAL_CYCLES)),
    (np.where(np.arange(200) == 7, np.nan, step(0.1)), step(0.1)),
    (step(0.1), np.full(200, 0.5)),
    (step(0.1).reshape(2, 100), step(0.1).reshape(2, 100)),
])
def test_unusable_responses_fail(model, transistor):
    with pytest.raises(MeasureError):
        lb.agreement(model, transistor)


# ----------------------------------------------------------------------------
# Cycle means of the settling run
# ----------------------------------------------------------------------------

def settling_table(cycles=12, start=3.3e-9, lead=0.7e-9):
    """Reference and divider square waves through 10 ps edges, and a vctrl ramp."""
    time = np.arange(0, start + (cycles + 1) * PERIOD, 10e-12)
    phase_ref = ((time - start) % PERIOD) < PERIOD / 2
    phase_fb = ((time - start - lead) % PERIOD) < 0.6e-9
    ref = np.where((time >= start) & phase_ref, 1.2, 0.0)
    fb = np.where((time >= start + lead) & phase_fb, 1.2, 0.0)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(vctrl)": 0.5 + 2e6 * time}


def test_cycle_means_of_a_ramp():
    table = settling_table()
    response = lb.transistor_response(table, 1.2, cycles=10)
    edges = rising_crossings(table["time"], table["v(ref)"], 0.6)[:11]
    assert np.diff(edges) == pytest.approx(PERIOD, abs=15e-12)
    assert response["ref"] == edges[0]
    assert response["means"] == pytest.approx(0.5 + 2e6 * (edges[:-1] + edges[1:]) / 2, abs=1e-12)
    assert response["fb"] - response["ref"] == pytest.approx(0.7e-9, abs=10e-12)


def test_area_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert pp.area_at(time, value, [0.5, 1.0, 1.5]) == pytest.approx([0.25, 1.0, 2.0])
    with pytest.raises(MeasureError):
        pp.area_at(time, value, [2.5])


def test_too_short_a_settling_run_fails():
    with pytest.raises(MeasureError):
        lb.transistor_response(settling_table(cycles=5), 1.2, cycles=10)


def flagged(time, first, count):
    """A flag high from the middle of reference cycle first for count cycles."""
    start = 3.3e-9 + (first + 0.5) * PERIOD
    return np.where((time > start) & (time < start + count * PERIOD), 1.2, 0.0)


def test_slips_and_spur_of_a_settling_table():
    table = settling_table(cycles=300)
    time = table["time"]
    table["v(vctrl)"] = 0.55 + 4e-3 * np.sin(2 * np.pi * lb.F_REF * time)
    table["v(slip)"] = flagged(time, 250, 1)
    table["v(watch_low)"] = flagged(time, 10, 3)
    table["v(watch_high)"] = flagged(time, 200, 7)
    figures = lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)
    assert (figures["slips"], figures["slips_run"], figures["ref_cycles"]) == (1, 1, 301)
    assert (figures["watch"], figures["watch_low_run"], figures["watch_high_run"]) == (7, 3, 7)
    assert figures["ripple"] == pytest.approx(4e-3, rel=2e-3)
    assert figures["lock_gain"] == pytest.approx(80e6)
    assert figures["ref_spur"] == pytest.approx(20 * np.log10(80e6 * 4e-3 / 250e6), abs=0.02)

    table["v(watch_low)"], table["v(watch_high)"] = table["v(watch_high)"], table["v(watch_low)"]
    figures = lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)
    assert (figures["watch"], figures["watch_low_run"], figures["watch_high_run"]) == (7, 7, 3)


def test_watch_counts_either_input_once_in_lock():
    table = settling_table(cycles=300)
    time = table["time"]
    table["v(vctrl)"] = np.full(time.shape, 0.55)
    table["v(slip)"] = np.zeros(time.shape)
    table["v(watch_low)"] = flagged(time, 100, 4)
    table["v(watch_high)"] = flagged(time, 102, 4)
    figures = lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)
    assert (figures["watch"], figures["watch_low_run"], figures["watch_high_run"]) == (6, 4, 4)

    table["v(watch_low)"] = flagged(time, 20, 5)
    table["v(watch_high)"] = flagged(time, 30, 5)
    figures = lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)
    assert (figures["watch"], figures["watch_low_run"], figures["watch_high_run"]) == (0, 5, 5)


def test_quiet_watch_reads_zero():
    table = settling_table(cycles=300)
    time = table["time"]
    table["v(vctrl)"] = np.full(time.shape, 0.55)
    for name in ("v(slip)", "v(watch_low)", "v(watch_high)"):
        table[name] = np.zeros(time.shape)
    figures = lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)
    assert (figures["watch"], figures["watch_low_run"], figures["watch_high_run"]) == (0, 0, 0)


@pytest.mark.parametrize("missing", ["v(slip)", "v(watch_low)", "v(watch_high)"])
def test_settling_table_without_a_flag_fails(missing):
    table = settling_table(cycles=300)
    time = table["time"]
    table["v(vctrl)"] = np.full(time.shape, 0.55)
    for name in ("v(slip)", "v(watch_low)", "v(watch_high)"):
        table[name] = np.zeros(time.shape)
    del table[missing]
    with pytest.raises(lb.BenchError, match=re.escape(missing)):
        lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)


def test_garbled_watch_flag_fails():
    table = settling_table(cycles=300)
    time = table["time"]
    table["v(vctrl)"] = np.full(time.shape, 0.55)
    table["v(slip)"] = np.zeros(time.shape)
    table["v(watch_low)"] = np.zeros(time.shape)
    table["v(watch_high)"] = np.full(time.shape, np.nan)
    with pytest.raises(MeasureError):
        lb.slips_and_spur(table, [0.3, 0.6, 0.9], [3.2e9, 3.224e9, 3.26e9], 0.55, 1.2)


# ----------------------------------------------------------------------------
# Model record
# ----------------------------------------------------------------------------

def test_record_gives_cycle_means(tmp_path):
    record = tmp_path / "step.txt"
    record.write_text("fb 8.066\nref 7.000000 1.0e-9 0.5\nref 15.000000 5.0e-9 0.5\nref 23.000000 8.2e-9 0.4\n")
    refs, fb = lb.read_record(record, cycles=2)
    assert fb == pytest.approx([8.066e-9])
    assert lb.model_response(refs, cycles=2) == pytest.approx([0.5, 0.4])


@pytest.mark.parametrize("text", ["ref 7.0 1e-9\n", "ref 7.0 x 0.5\n", "edge 7.0\n", "\n"])
def test_garbled_record_fails(tmp_path, text):
    record = tmp_path / "step.txt"
    record.write_text("ref 0.0 0.0 0.5\n" + text)
    with pytest.raises(MeasureError):
        lb.read_record(record)


def test_missing_or_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        lb.read_record(tmp_path / "none.txt")
    record = tmp_path / "step.txt"
    record.write_text("ref 7.0 1e-9 0.5\n")
    with pytest.raises(MeasureError):
        lb.read_record(record, cycles=2)


# ----------------------------------------------------------------------------
# Zero-charge lead of the PFD and pump
# ----------------------------------------------------------------------------

def test_zero_lead_known_answer():
    leads = np.array([0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9])
    measured = np.column_stack([leads, 90e-6 * (leads - 0.855e-9)])
    lead, slope = pp.zero_lead(measured)
    assert lead == pytest.approx(0.855e-9, abs=1e-15)
    assert slope == pytest.approx(90e-6, rel=1e-9)


@pytest.mark.parametrize("charges", [
    -90e-6 * (np.array([0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9]) - 0.855e-9),
    90e-6 * (np.array([0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9]) - 2e-9),
])
def test_zero_lead_without_a_rising_crossing_fails(charges):
    measured = np.column_stack([[0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9], charges])
    with pytest.raises(MeasureError):
        pp.zero_lead(measured)


def pulse_waves(leads, source=90e-6, offset=12e-6, start=2e-9):
    """Reference, divider and output current of a pump that sources from each reference edge to the divider's."""
    time = np.arange(0, start + (len(leads) + 0.5) * PERIOD, 5e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    current = np.full_like(time, -offset)
    for cycle, lead in enumerate(leads):
        edge = start + cycle * PERIOD
        ref[(time >= edge) & (time < edge + PERIOD / 2)] = 1.2
        fb[(time >= edge + lead) & (time < edge + lead + 0.6e-9)] = 1.2
        current[(time >= edge) & (time < edge + lead)] += source
    return time, ref, fb, current


def test_pulse_charges_per_lead():
    measured = pp.charges(*pulse_waves(pp.sequence(pp.LOOP_LEADS)), 1.2, pp.LOOP_LEADS)
    assert measured[:, 0] == pytest.approx(pp.LOOP_LEADS, abs=6e-12)
    expected = 90e-6 * np.array(pp.LOOP_LEADS) - 12e-6 * PERIOD
    assert measured[:, 1] == pytest.approx(expected, abs=90e-6 * 6e-12)
    lead, _ = pp.zero_lead(measured)
    assert lead == pytest.approx(12e-6 * PERIOD / 90e-6, abs=6e-12)


def test_pulse_run_without_divider_edges_fails():
    time, ref, _, current = pulse_waves(pp.sequence(pp.LOOP_LEADS))
    with pytest.raises(MeasureError):
        pp.charges(time, ref, np.zeros_like(time), current, 1.2, pp.LOOP_LEADS)


# ----------------------------------------------------------------------------
# Pump of the model from the pulse run
# ----------------------------------------------------------------------------

def blocks(zero_lead=0.8e-9):
    volts = np.round(np.arange(0.30, 0.905, 0.01), 6).tolist()
    flat = [[100e-6] * len(volts)] * 2
    # the pulse run gives 5 fC less than the model's DC pump at every lead
    points = [[lead, 100e-6 * lead - 80e-15 - 5e-15] for lead in pp.LOOP_LEADS]
    return {"trim": 28, "zero_lead": zero_lead, "pfd_reset": 0.2e-9, "pump_port": 0.2e-12, "pulse_points": points,
            "cp": {"volts": volts, "trims": [28, 29], "up": flat, "dn": flat, "offset_share": [0.0, 0.04, 0.08, 0.12],
                   "cal_share": 0.016},
            "elements": {"C2": 0.5e-12, "C1": 30e-12}}


def test_pulsed_share_known_answer():
    pump = lb.pulsed_pump(blocks(), 3, 0.6)
    # (100 uA x 1.0 ns - 100 uA x 0.2 ns) / (100 uA x 8 ns)
    assert pump["cp"]["offset_share"] == pytest.approx([0.0, 0.1 / 3, 0.2 / 3, 0.1], rel=1e-9)
    assert pump["elements"]["C2"] == pytest.approx(0.7e-12)
    assert pump["elements"]["C1"] == 30e-12
    switching = pump["cp"]["switching"]
    assert switching["first"] == pytest.approx(pp.LOOP_LEADS[0])
    assert switching["seconds"] == pytest.approx([-5e-15 / 100e-6] * len(pp.LOOP_LEADS), rel=1e-6)


def test_pulsed_share_leaves_the_measured_blocks_alone():
    measured = blocks()
    lb.pulsed_pump(measured, 3, 0.6)
    assert measured["cp"]["offset_share"] == [0.0, 0.04, 0.08, 0.12]
    assert measured["elements"]["C2"] == 0.5e-12
    assert "switching" not in measured["cp"]


@pytest.mark.parametrize("zero_lead", [-0.5e-9, 9e-9])
def test_pulsed_share_out_of_range_fails(zero_lead):
    with pytest.raises(lb.BenchError):
        lb.pulsed_pump(blocks(zero_lead), 3, 0.6)


# ----------------------------------------------------------------------------
# Model step testbench
# ----------------------------------------------------------------------------

def flat_fit(vco_start):
    volts = np.round(np.arange(0.30, 0.905, 0.01), 6).tolist()
    flat = [[100e-6] * len(volts)] * 2
    blocks = {"vfrc": [0.45, 0.6, 0.75], "r_force": 35e3, "pfd_reset": 0.2e-9, "lockwin_window": 3.0e-9,
              "elements": lb.model_fit.design_elements(),
              "cp": {"volts": volts, "trims": [28, 29], "up": flat, "dn": flat, "offset_share": [0.0, 0.04, 0.08, 0.12],
                     "cal_share": 0.016, "switching": lb.model_fit.NO_SWITCHING}}
    setup = {"name": "typical", "vdd": 1.2}
    return lb.step_fit(setup, blocks, 19, 15e6, lb.FIT_VOLTS, CURVE, 0.25e-12, vco_start)


CURVE = [3.28e9, 3.29e9, 3.30e9, 3.31e9, 3.32e9, 3.33e9, 3.34e9]
SETTINGS = {"band": 19, "trim": 28, "ctrim": 3, "offset": 0, "x": lb.X_WORD, "nint": lb.NINT, "lpf_preset": 0.55}


def test_step_bench_divider_edges(tmp_path):
    settings = dict(SETTINGS, ref_start=-1, hold_until=100, first_p=0, stop=30)
    record, _ = lb.run_step(tmp_path, "dry", flat_fit(1e-9), settings)
    refs, fb = lb.read_record(record)
    period = 1 / 3.305e9
    assert refs.size == 0
    assert fb[0] == pytest.approx(lb.BIAS_READY + 1e-9 + 16 * period + lb.DIVIDER_DELAY, abs=0.1e-12)
    assert fb[1] - fb[0] == pytest.approx(lb.NINT * period, abs=0.1e-12)


def test_step_bench_held_filter_means(tmp_path):
    settings = dict(SETTINGS, ref_start=10, hold_until=100, stop=60)
    record, _ = lb.run_step(tmp_path, "held", flat_fit(1e-9), settings)
    refs, _ = lb.read_record(record, cycles=5)
    assert refs[:, 0] == pytest.approx(10e-9 + 8e-9 * np.arange(refs.shape[0]), abs=1e-15)
    assert lb.model_response(refs, cycles=5) == pytest.approx([0.55] * 5, abs=1e-9)


def test_step_bench_on_a_garbled_fit_fails(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.run_step(tmp_path, "bad", "localparam real VDD = ;\n", dict(SETTINGS, stop=30))
