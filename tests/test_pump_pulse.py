# ----------------------------------------------------------------------------
# test_pump_pulse.py  offset share and switching charge from a pulse run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import pump_pulse as pp
from measure import MeasureError
from signoff_corner import BenchError

PERIOD = 1 / pp.F_REF
LEADS  = [0.1e-9 + 0.2e-9 * k for k in range(9)]


def flat_pump(source=100e-6, sink=100e-6, trims=(0, 32, 63)):
    volts = np.round(np.arange(0.30, 0.905, 0.01), 6)
    up = [np.full(volts.size, source * (32 + code) / 64) for code in trims]
    dn = [np.full(volts.size, sink * (32 + code) / 64) for code in trims]
    return {"volts": volts, "trims": list(trims), "up": up, "dn": dn, "offset_share": [0.0, 0.04, 0.08, 0.12]}


def pulse_points(slope, zero, leads=LEADS):
    leads = np.asarray(leads)
    return np.column_stack([leads, slope * (leads - zero)])


# ----------------------------------------------------------------------------
# Mirror currents
# ----------------------------------------------------------------------------

def test_mirrors_between_and_at_measured_trims():
    pump = flat_pump(source=100e-6, sink=80e-6)
    assert pp.mirrors(pump, 32, 0.6) == pytest.approx([100e-6, 80e-6])
    assert pp.mirrors(pump, 16, 0.6) == pytest.approx([75e-6, 60e-6])
    assert pp.mirrors(pump, 48, 0.6) == pytest.approx([125e-6, 100e-6])


def test_mirrors_of_the_wrong_sign_fail():
    pump = flat_pump(sink=-100e-6)
    with pytest.raises(BenchError):
        pp.mirrors(pump, 32, 0.6)


# ----------------------------------------------------------------------------
# Offset share and switching charge
# ----------------------------------------------------------------------------

def test_offset_share_known_answer():
    # (100 uA x 1.0 ns - 80 uA x 0.2 ns) / (80 uA x 8 ns)
    share = pp.offset_share(flat_pump(sink=80e-6), 32, 0.6, 0.2e-9, 0.8e-9)
    assert share == pytest.approx((100e-15 - 16e-15) / 640e-15, rel=1e-9)


@pytest.mark.parametrize("lead", [-0.5e-9, 9e-9])
def test_offset_share_out_of_range_fails(lead):
    with pytest.raises(BenchError):
        pp.offset_share(flat_pump(), 32, 0.6, 0.2e-9, lead)


def test_model_charge_of_both_signs():
    pump = flat_pump(source=100e-6, sink=80e-6)
    up_first = pp.model_charge(pump, 32, 0.6, 0.2e-9, 0.1, 0.5e-9)
    dn_first = pp.model_charge(pump, 32, 0.6, 0.2e-9, 0.1, -0.5e-9)
    assert up_first == pytest.approx(100e-6 * 0.7e-9 - 80e-6 * 0.2e-9 - 0.1 * 80e-6 * PERIOD)
    assert dn_first == pytest.approx(100e-6 * 0.2e-9 - 80e-6 * 0.7e-9 - 0.1 * 80e-6 * PERIOD)


def test_switching_of_a_shallower_pump():
    # pulsed slope 90 uA against 100 uA in DC, both zero at 0.8 ns
    pump = flat_pump()
    measured = pulse_points(90e-6, 0.8e-9)
    share = pp.offset_share(pump, 32, 0.6, 0.2e-9, pp.zero_lead(measured)[0])
    table = pp.switching(measured, pump, 32, 0.6, 0.2e-9, share)
    assert share == pytest.approx(0.1, rel=1e-9)
    assert table["first"] == pytest.approx(0.1e-9)
    assert table["step"] == pytest.approx(0.2e-9)
    assert table["seconds"] == pytest.approx(list(-0.1 * (np.array(LEADS) - 0.8e-9)), abs=1e-15)


def test_switching_of_a_matching_pump_is_zero():
    pump = flat_pump()
    measured = pulse_points(100e-6, 0.8e-9)
    table = pp.switching(measured, pump, 32, 0.6, 0.2e-9, 0.1)
    assert table["seconds"] == pytest.approx([0.0] * len(LEADS), abs=1e-16)


def test_switching_on_uneven_leads_fails():
    measured = pulse_points(90e-6, 0.8e-9, [0.1e-9, 0.3e-9, 0.6e-9, 0.7e-9])
    with pytest.raises(BenchError):
        pp.switching(measured, flat_pump(), 32, 0.6, 0.2e-9, 0.1)


def test_deck_holds_out_without_a_filter_trim():
    body = pp.deck(1.2, 37, 3, 0.55, LEADS, "\n.control\n")
    assert "vout    out 0 0.550000" in body
    assert "xlpf" not in body and "vctrim" not in body


def test_deck_holds_every_lead_group():
    body = pp.deck(1.2, 37, 3, 0.55, LEADS, "\n.control\n", 5, 0.23e-12)
    assert "vtrim5 trim5 0 1.2" in body and "vtrim1 trim1 0 0" in body
    assert "voff1   offset1 0 1.2" in body and "voff0   offset0 0 1.2" in body
    assert "vctrim2 ctrim2 0 1.2" in body and "vctrim1 ctrim1 0 0" in body and "vctrim0 ctrim0 0 1.2" in body
    assert "vout    out in 0" in body and "cport   vctrl 0 2.3000e-13" in body
    assert ".ic v(in)=0.550000 v(vctrl)=0.550000 v(xlpf.nz)=0.550000" in body
    stop = pp.FIRST + len(pp.sequence(LEADS)) * PERIOD
    assert f"tran 20p {stop:.4e}" in body


# ----------------------------------------------------------------------------
# Leads that swing about the zero lead
# ----------------------------------------------------------------------------

def test_swing_measures_every_lead_in_rising_order():
    cycles, measured = pp.swing(1.2e-9)
    leads = np.array([cycles[k] for k in measured])
    assert leads == pytest.approx(1.2e-9 + 0.2e-9 * np.arange(-4, 5), abs=1e-18)
    assert cycles[:pp.WARM] == [1.2e-9] * pp.WARM
    assert len(cycles) == pp.WARM + 4 * pp.SWING_STEPS
    # every measured cycle follows one at the centre
    assert all(cycles[k - 1] == 1.2e-9 for k in measured)
    assert measured[0] == len(cycles) - 1 and measured[-1] == len(cycles) - 3


def test_swing_mean_lead_is_the_centre():
    cycles, _ = pp.swing(0.9e-9, 0.1e-9, 3)
    assert np.mean(cycles) == pytest.approx(0.9e-9)
    assert min(cycles) == pytest.approx(0.6e-9) and max(cycles) == pytest.approx(1.2e-9)


def test_deck_takes_the_lead_of_every_cycle():
    cycles, _ = pp.swing(1.2e-9)
    body = pp.deck(1.2, 37, 3, 0.55, None, "\n.control\n", 5, 0.23e-12, cycles)
    stop = pp.FIRST + len(cycles) * PERIOD
    assert f"tran 20p {stop:.4e}" in body
    # the sixth cycle leads by 1.0 ns, the eighth by 1.6 ns
    for cycle in (5, 7):
        rise = pp.FIRST + cycle * PERIOD + cycles[cycle]
        assert f"{rise:.6e} 0 {rise + pp.EDGE:.6e} 1.2" in body
    assert "wrdata pulse.txt v(ref) v(fb) charge v(out)" in body


def test_deck_step_limit_and_solver():
    held = pp.deck(1.2, 37, 3, 0.55, LEADS, "\n.control\n")
    cycles, _ = pp.swing(1.2e-9)
    tone = pp.deck(1.2, 37, 3, 0.55, None, "\n.control\n", 5, 0.23e-12, cycles, pp.TONE_STEP_MAX, pp.TONE_SOLVER)
    assert " 0 50p\n" in held and " 0 200p\n" not in held and "klu" not in held
    assert " 0 200p\n" in tone and " 0 50p\n" not in tone and ".options method=trap klu\n" in tone


def square(time, period=PERIOD, first=pp.FIRST):
    return np.where(((time - first) % period) < period / 2, 1.2, 0.0) * (time >= first)


def test_cycle_means_of_a_known_node():
    time = np.arange(0, pp.FIRST + 6 * PERIOD, 5e-12)
    ref = square(time)
    # out steps from 0.5 to 0.7 V at the third reference edge; a cycle spans half a period either side
    out = np.where(time < pp.FIRST + 2 * PERIOD, 0.5, 0.7)
    means = pp.cycle_means(time, ref, out, 1.2, [1, 2, 4])
    assert means == pytest.approx([0.5, 0.6, 0.7], abs=2e-3)


def test_cycle_means_past_the_run_fail():
    time = np.arange(0, pp.FIRST + 3 * PERIOD, 5e-12)
    with pytest.raises(MeasureError):
        pp.cycle_means(time, square(time), np.zeros_like(time), 1.2, [5])


def test_line_zero_beyond_the_measured_leads():
    measured = pulse_points(95e-6, 1.5e-9, pp.LOOP_LEADS)
    assert pp.line_zero(measured) == pytest.approx(1.5e-9, rel=1e-9)
    assert pp.line_zero(measured[::-1]) == pytest.approx(1.5e-9, rel=1e-9)


@pytest.mark.parametrize("measured", [pulse_points(-95e-6, 1.0e-9, pp.LOOP_LEADS),
                                      pulse_points(95e-6, 1.0e-9, [1e-9, 1e-9])])
def test_line_zero_of_a_falling_or_single_lead_fails(measured):
    with pytest.raises(MeasureError):
        pp.line_zero(measured)


# ----------------------------------------------------------------------------
# Gain of the model's charge table
# ----------------------------------------------------------------------------

def halved_pump(zero=1.0e-9):
    """Flat pump whose pulse run rises by 50 uA per ns about zero, half its 100 uA in DC."""
    pump = flat_pump()
    measured = pulse_points(50e-6, zero)
    share = pp.offset_share(pump, 32, 0.6, 0.2e-9, zero)
    pump["offset_share"] = [0.0, 0.0, 0.0, share]
    pump["switching"] = pp.switching(measured, pump, 32, 0.6, 0.2e-9, share)
    return pump, share


def test_table_gain_at_the_run_trim_is_the_pulsed_slope():
    pump, share = halved_pump()
    lead, gain = pp.table_gain(pump, 32, 0.6, 0.2e-9, share)
    assert lead == pytest.approx(1.0e-9, rel=1e-6)
    assert gain == pytest.approx(50e-6, rel=1e-6)


def test_table_gain_follows_the_trim():
    # trim 63 carries 95/64 of the current; source plus mean times the table's slope of -0.5
    pump, share = halved_pump()
    _, gain = pp.table_gain(pump, 63, 0.6, 0.2e-9, share)
    assert gain == pytest.approx(0.5 * 100e-6 * 95 / 64, rel=1e-6)
    _, lower = pp.table_gain(pump, 0, 0.6, 0.2e-9, share)
    assert lower == pytest.approx(0.5 * 100e-6 * 32 / 64, rel=1e-6)


def test_table_gain_without_a_switching_charge_fails():
    with pytest.raises(BenchError):
        pp.table_gain(flat_pump(), 32, 0.6, 0.2e-9, 0.1)


def test_table_gain_of_a_garbled_table_fails():
    pump, share = halved_pump()
    pump["switching"]["seconds"][3] = float("nan")
    with pytest.raises(BenchError):
        pp.table_gain(pump, 32, 0.6, 0.2e-9, share)


def test_table_gain_without_a_zero_fails():
    pump, _ = halved_pump()
    # an offset share this large keeps the net charge below zero at every lead
    with pytest.raises(MeasureError):
        pp.table_gain(pump, 32, 0.6, 0.2e-9, 0.9)


# ----------------------------------------------------------------------------
# Gain at the loop's crossover
# ----------------------------------------------------------------------------

def test_tone_sweeps_whole_periods_about_the_centre():
    cycles, measured = pp.tone(0.9e-9, 0.2e-9, period=64, warm=16, periods=1)
    assert len(cycles) == 80 and measured == list(range(16, 80))
    leads = np.array(cycles)[measured]
    assert np.mean(leads) == pytest.approx(0.9e-9, abs=1e-18)
    assert np.max(leads) == pytest.approx(1.1e-9, abs=1e-15)


@pytest.mark.parametrize("now, before", [(80e-6, 10e-6), (60e-6, -20e-6)])
def test_tone_gain_holds_the_charge_left_for_the_next_cycle(now, before):
    # each cycle's charge answers its own lead and the lead before it
    cycles, measured = pp.tone(0.9e-9)
    leads = np.array(cycles) - 0.9e-9
    charge = now * leads + before * np.concatenate([[0.0], leads[:-1]])
    gain = pp.tone_gain(np.column_stack([np.array(cycles)[measured], charge[measured]]))
    expected = now + before * np.exp(-2j * np.pi / pp.TONE_CYCLES)
    assert gain == pytest.approx(expected, rel=1e-9)


def test_tone_gain_ignores_a_drift_and_an_offset():
    cycles, measured = pp.tone(0.9e-9)
    leads = np.array(cycles)[measured]
    charge = 70e-6 * (leads - 0.9e-9) + 3e-15 + 1e-17 * np.arange(leads.size)
    assert pp.tone_gain(np.column_stack([leads, charge])) == pytest.approx(70e-6, rel=1e-9)


@pytest.mark.parametrize("count", [40, 100])
def test_tone_gain_of_broken_periods_fails(count):
    leads = 0.9e-9 + 0.2e-9 * np.sin(2 * np.pi * np.arange(count) / 64)
    with pytest.raises(MeasureError):
        pp.tone_gain(np.column_stack([leads, 70e-6 * leads]))


def test_tone_gain_without_a_sine_fails():
    with pytest.raises(MeasureError):
        pp.tone_gain(np.column_stack([np.full(64, 0.9e-9), np.zeros(64)]))


@pytest.mark.parametrize("factor", [1.6, 0.8])
def test_scaled_switching_scales_the_slope_about_the_same_zero(factor):
    cp, share = halved_pump()
    lead, slope = pp.table_gain(cp, 32, 0.6, 0.2e-9, share)
    scaled = dict(cp, switching=pp.scaled_switching(cp, 32, 0.6, 0.2e-9, share, factor))
    new_lead, new_slope = pp.table_gain(scaled, 32, 0.6, 0.2e-9, share)
    assert new_lead == pytest.approx(lead, abs=1e-15)
    assert new_slope == pytest.approx(factor * slope, rel=1e-9)


def test_scaled_switching_keeps_the_tables_bend():
    cp, share = halved_pump()
    seconds = np.array(cp["switching"]["seconds"])
    seconds += 1e-12 * ((np.arange(seconds.size) - 4) / 4) ** 2
    cp["switching"]["seconds"] = list(seconds)
    scaled = pp.scaled_switching(cp, 32, 0.6, 0.2e-9, share, 1.5)
    bend = np.diff(seconds, 2)
    assert np.diff(np.array(scaled["seconds"]), 2) == pytest.approx(bend, abs=1e-21)


def test_scaled_switching_of_no_gain_fails():
    cp, share = halved_pump()
    with pytest.raises(BenchError):
        pp.scaled_switching(cp, 32, 0.6, 0.2e-9, share, 0.0)
