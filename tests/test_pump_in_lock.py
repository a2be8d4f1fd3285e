# ----------------------------------------------------------------------------
# test_pump_in_lock.py  pump charge against lead in the settling run
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import pump_in_lock as pl
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / pl.F_REF
VDD = 1.2
EDGE = 10e-12


def leads_of(count, seed=7):
    return 1.2e-9 + 0.3e-9 * np.random.default_rng(seed).standard_normal(count)


def record(leads, gain=100e-6, memory=-30e-6, offset=12e-6, centre=1.2e-9):
    """Reference and divider edges a lead apart, and a pump current that carries gain times the lead in its
    up pulse, memory times the previous lead's excursion 3 ns after the edge, and a steady offset sink."""
    ref, fb, current = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, -offset)]
    for cycle, lead in enumerate(leads):
        edge = PERIOD * (cycle + 1)
        extra = memory * (leads[cycle - 1] - centre if cycle else 0.0) / 1e-9
        ref += [(edge - EDGE, 0.0), (edge, VDD), (edge + PERIOD / 2 - EDGE, VDD), (edge + PERIOD / 2, 0.0)]
        fb += [(edge + lead - EDGE, 0.0), (edge + lead, VDD), (edge + lead + 1e-9, VDD),
               (edge + lead + 1e-9 + EDGE, 0.0)]
        current += [(edge - EDGE / 2, -offset), (edge + EDGE / 2, gain - offset),
                    (edge + lead - EDGE / 2, gain - offset), (edge + lead + EDGE / 2, -offset),
                    (edge + 3e-9 - EDGE / 2, -offset), (edge + 3e-9 + EDGE / 2, extra - offset),
                    (edge + 4e-9 - EDGE / 2, extra - offset), (edge + 4e-9 + EDGE / 2, -offset)]
    stop = PERIOD * (len(leads) + 1) + 2e-9
    time = np.unique(np.concatenate([[moment for moment, _ in column] for column in (ref, fb, current)] + [[stop]]))
    return (time,) + tuple(np.interp(time, *zip(*column)) for column in (ref, fb, current))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cycles_read_leads_and_charges():
    leads = leads_of(40)
    time, ref, fb, current = record(leads, memory=0.0)
    found, charges = pl.cycles(time, ref, fb, current, VDD, count=30)
    assert found == pytest.approx(leads[-31:], abs=1e-13)
    assert charges == pytest.approx(100e-6 * leads[-31:] - 12e-6 * PERIOD, abs=2e-17)


def test_fit_parts_slope_and_memory():
    leads = leads_of(300)
    time, ref, fb, current = record(leads, gain=100e-6, memory=-30e-6)
    figures = pl.fit(*pl.cycles(time, ref, fb, current, VDD))
    assert figures["cycles"] == 256
    assert figures["slope"] == pytest.approx(100e-6, rel=0.01)
    assert figures["memory"] == pytest.approx(-30e-6, rel=0.02)
    assert figures["lead_mean"] == pytest.approx(leads[-256:].mean(), abs=1e-13)
    # a held lead L carries 100 uA x L - 30 uA x (L - 1.2 ns) less the offset's 96 fC
    held = 12e-6 * PERIOD - 30e-6 * 1.2e-9
    assert figures["zero_lead"] == pytest.approx(held / 70e-6, rel=0.01)


def test_fit_of_a_halved_pump():
    leads = leads_of(300)
    time, ref, fb, current = record(leads, gain=50e-6, memory=0.0, offset=6e-6)
    figures = pl.fit(*pl.cycles(time, ref, fb, current, VDD))
    assert figures["slope"] == pytest.approx(50e-6, rel=0.01)
    assert abs(figures["memory"]) < 1e-6
    assert figures["slope_alone"] == pytest.approx(50e-6, rel=0.01)


def test_fit_of_a_falling_charge_fails():
    leads = leads_of(300)
    time, ref, fb, current = record(leads)
    with pytest.raises(MeasureError):
        pl.fit(*pl.cycles(time, ref, fb, -current, VDD))


def test_swapped_edges_fail():
    leads = leads_of(300)
    time, ref, fb, current = record(leads)
    found, charges = pl.cycles(time, fb, ref, current, VDD)
    assert np.all(found < 0)
    with pytest.raises(MeasureError):
        pl.fit(found, charges)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_too_few_cycles_fail():
    time, ref, fb, current = record(leads_of(100))
    with pytest.raises(MeasureError):
        pl.cycles(time, ref, fb, current, VDD)


def test_a_cycle_without_its_divider_edge_fails():
    time, ref, fb, current = record(leads_of(300))
    fb = np.where((time > 200 * PERIOD) & (time < 203 * PERIOD), 0.0, fb)
    with pytest.raises(MeasureError):
        pl.cycles(time, ref, fb, current, VDD)


def test_leads_that_do_not_vary_fail():
    with pytest.raises(MeasureError):
        pl.fit(np.full(300, 1.2e-9), np.linspace(0, 1e-15, 300))


def test_unequal_or_short_vectors_fail():
    with pytest.raises(MeasureError):
        pl.fit(leads_of(300), np.zeros(299))
    with pytest.raises(MeasureError):
        pl.fit(leads_of(10), np.zeros(10))
    leads = leads_of(300)
    leads[5] = np.nan
    with pytest.raises(MeasureError):
        pl.fit(leads, np.zeros(300))


def write_record(path, names, columns):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                      for row in zip(*columns)) + "\n")


def test_measure_of_a_written_record(tmp_path):
    leads = leads_of(300)
    time, ref, fb, current = record(leads)
    vctrl = np.where(time > time[-1] - 200 * PERIOD, 0.6, 0.2)
    write_record(tmp_path / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)", pl.SENSE],
                 [time, ref, fb, vctrl, current])
    figures = pl.measure(tmp_path / "settle.txt", VDD, count=200)
    assert figures["slope"] == pytest.approx(100e-6, rel=0.01)
    assert figures["lead_low"] == pytest.approx(leads[-200:].min(), abs=1e-13)
    assert figures["lead_high"] == pytest.approx(leads[-200:].max(), abs=1e-13)
    assert figures["vctrl"] == pytest.approx(0.6, abs=0.01)


def test_record_without_the_pump_current_fails(tmp_path):
    time, ref, fb, current = record(leads_of(300))
    write_record(tmp_path / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"], [time, ref, fb, current])
    with pytest.raises(MeasureError):
        pl.measure(tmp_path / "settle.txt", VDD)


def test_garbled_or_missing_record_fails(tmp_path):
    time, ref, fb, current = record(leads_of(300))
    path = tmp_path / "settle.txt"
    write_record(path, ["time", "v(ref)", "v(fb)", "v(vctrl)", pl.SENSE], [time, ref, fb, ref, current])
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pl.measure(path, VDD)
    with pytest.raises(MeasureError):
        pl.measure(tmp_path / "absent.txt", VDD)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_sensed_deck_of_the_settling_run():
    text = pl.sensed_deck((ROOT / "benches/loop/settle.sp").read_text())
    assert text.count("vsense   cpout in 0") == 1
    assert "vdd 0 stiquad_loop_sensed\n" in text and "vdd 0 stiquad_loop\n" not in text
    assert f"v(xloop.xcp.vcn) {pl.INNER} {pl.SENSE}\n" in text
    assert text.count(pl.SENSE) == 2
    assert "v(xloop.in)={vpreset}" in text


def test_sensed_loop_keeps_the_top_level_ports():
    top = (ROOT / "analog/stiquad.sp").read_text()
    loop = pl.sensed_loop(top)

    def ports(text, name):
        lines = text[text.index(f".subckt {name} "):].splitlines()
        header = [lines[0]]
        for line in lines[1:]:
            if not line.startswith("+"):
                break
            header.append(line[1:])
        return " ".join(header).split()[2:]

    assert ports(loop, "stiquad_loop_sensed") == ports(top, "stiquad_loop")
    assert "xwatch" in loop and loop.count("vsense   cpout in 0\nxlpf     in ") == 1


def test_sensed_loop_without_the_core_fails():
    with pytest.raises(MeasureError):
        pl.sensed_loop("* no loop core here\n")


def test_sensed_deck_of_another_deck_fails():
    with pytest.raises(MeasureError):
        pl.sensed_deck((ROOT / "benches/loop/swap.sp").read_text())


# ----------------------------------------------------------------------------
# Held pulse run
# ----------------------------------------------------------------------------

def held_points(slope, zero):
    leads = np.array(pl.HELD_LEADS)
    return np.column_stack([leads, slope * (leads - zero) + 20e-6 * np.maximum(leads - 1.2e-9, 0)])


def test_held_slopes_at_the_zero_lead_and_over_the_lock():
    slope, line = pl.slopes(held_points(90e-6, 0.8e-9), 0.55e-9, 1.05e-9)
    assert slope == pytest.approx(90e-6, rel=1e-6)
    assert line == pytest.approx(90e-6, rel=1e-6)
    slope, line = pl.slopes(held_points(90e-6, 0.8e-9), 1.25e-9, 1.75e-9)
    assert line == pytest.approx(110e-6, rel=1e-6)


def test_held_slopes_of_a_narrow_lock_fail():
    with pytest.raises(MeasureError):
        pl.slopes(held_points(90e-6, 0.8e-9), 0.95e-9, 1.05e-9)


def test_settings_of_a_deck(tmp_path):
    (tmp_path / "settle.sp").write_text(".param trim    = 28\n.param ctrim   = 3\n.param offset  = 3\n"
                                        ".param cport   = 2.28e-13\n")
    assert pl.settings(tmp_path) == (28, 3, 3, 2.28e-13)
    (tmp_path / "settle.sp").write_text(".param trim    = 28\n")
    with pytest.raises(MeasureError):
        pl.settings(tmp_path)


def test_missing_header_vdd_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* typical\n.temp 27\n")
    with pytest.raises(MeasureError):
        pl.header_vdd(tmp_path / "header.spice")
    (tmp_path / "header.spice").write_text("* typical\n.param vdd=1.2\n")
    assert pl.header_vdd(tmp_path / "header.spice") == 1.2
