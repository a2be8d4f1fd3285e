# ----------------------------------------------------------------------------
# test_loop_watch.py  channel at a vctrl watch tap in the loop bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import loop_bench as lb
from signoff_corner import BenchError

VOLTS = lb.FIT_VOLTS


def line(at_zero, slope=100e6):
    return [at_zero + slope * volt for volt in VOLTS]


class Stop(Exception):
    pass


def deck_values(monkeypatch, *channel):
    """Parameters that settle_run gives its first deck."""
    seen = {}

    def run_deck(setup, name, deck, values, files=None):
        seen.update(values)
        raise Stop

    monkeypatch.setattr(lb, "run_deck", run_deck)
    with pytest.raises(Stop):
        lb.settle_run({"vdd": 1.2}, {"trim": 63, "ctrim": 3, "offset": 3}, 0.4, VOLTS, line(3.25e9), 0.3e-12,
                      *channel)
    return seen


# ----------------------------------------------------------------------------
# Tap names
# ----------------------------------------------------------------------------

def test_taps_are_the_ladder_shares():
    assert lb.watch_tap("low") == 5 / 16
    assert lb.watch_tap(" HIGH ") == 11 / 16
    assert lb.watch_tap("") is None


def test_unknown_tap_fails():
    with pytest.raises(BenchError, match="middle"):
        lb.watch_tap("middle")


def test_default_reads_no_tap(monkeypatch):
    monkeypatch.delenv("LOOP_WATCH_TAP", raising=False)
    calls = []
    monkeypatch.setattr(lb, "corner", lambda: {"vdd": 1.2})
    monkeypatch.setattr(lb, "logic_images", lambda: None)
    monkeypatch.setattr(lb, "watch_main", lambda *args: calls.append("watch"))

    def fit(setup, log, workers=2):
        calls.append(("fit", workers))
        raise Stop

    monkeypatch.setattr(lb, "fit_oscillator", fit)
    with pytest.raises(Stop):
        lb.main()
    assert calls == [("fit", 2)]


# ----------------------------------------------------------------------------
# Channel word
# ----------------------------------------------------------------------------

def test_known_curve_gives_known_word():
    # 3.25 GHz + 100 MHz/V gives 3.2875 GHz at 0.375 V, N = 26.3
    nint, frac, frequency = lb.channel_at(VOLTS, line(3.25e9), 0.375)
    assert (nint, frac) == (26, 2457)
    assert frequency == pytest.approx(125e6 * (26 + 2457 / 8191), abs=1e-3)
    assert abs(frequency - 3.2875e9) < 125e6 / 8191 / 2


def test_falling_curve_and_high_tap():
    freqs = line(3.40e9, -100e6)
    nint, frac, frequency = lb.channel_at(VOLTS, freqs, 0.825)
    assert nint == 26
    assert frac == round((3.3175e9 / 125e6 - 26) * 8191)
    assert frequency == pytest.approx(3.3175e9, abs=125e6 / 8191)


@pytest.mark.parametrize("share, word", [(0.4, 1000), (0.6, 1001), (0.49, 1000), (0.51, 1001)])
def test_word_rounds_to_nearest(share, word):
    wanted = 125e6 * (26 + (1000 + share) / 8191)
    level = 0.5
    freqs = line(wanted - 100e6 * level)
    assert lb.channel_at(VOLTS, freqs, level)[:2] == (26, word)


def test_word_carries_into_the_integer():
    wanted = 125e6 * (26 + 8190.8 / 8191)
    freqs = line(wanted - 100e6 * 0.6)
    assert lb.channel_at(VOLTS, freqs, 0.6)[:2] == (27, 0)


@pytest.mark.parametrize("level", [0.25, 0.95, float("nan")])
def test_tap_outside_the_curve_fails(level):
    with pytest.raises(BenchError, match="does not reach"):
        lb.channel_at(VOLTS, line(3.25e9), level)


def test_preset_lands_on_the_tap():
    freqs = line(3.25e9)
    _, _, frequency = lb.channel_at(VOLTS, freqs, 0.375)
    vctrl, slope = lb.preset(VOLTS, freqs, frequency)
    assert vctrl == pytest.approx(0.375, abs=1e-4)
    assert slope == pytest.approx(100e6)


def test_preset_beyond_the_curve_fails():
    with pytest.raises(BenchError, match="3.4000 GHz"):
        lb.preset(VOLTS, line(3.25e9), 3.40e9)


# ----------------------------------------------------------------------------
# Default channel
# ----------------------------------------------------------------------------

def test_default_is_the_3g30_channel():
    assert lb.channel_frequency(lb.NINT, lb.X_WORD) == lb.F_TARGET
    assert lb.F_TARGET == pytest.approx(3.30e9, rel=1e-4)
    freqs = line(3.25e9)
    assert lb.preset(VOLTS, freqs)[0] == pytest.approx((lb.F_TARGET - 3.25e9) / 100e6, abs=1e-9)


def test_settling_deck_takes_the_default_word(monkeypatch):
    values = deck_values(monkeypatch)
    assert (values["n_int"], values["x_frac"]) == (26, 3276)


def test_settling_deck_takes_the_tap_word(monkeypatch):
    values = deck_values(monkeypatch, (26, 2457))
    assert (values["n_int"], values["x_frac"]) == (26, 2457)


# ----------------------------------------------------------------------------
# Lock figures against the channel
# ----------------------------------------------------------------------------

def locked_table(frequency, step=0.1e-9, stop=2.2e-6):
    """Reference and divider square waves, with vctrl held where the curve gives frequency."""
    time = np.arange(0, stop + step / 2, step)
    phase = (time * lb.F_REF) % 1
    ref = np.where(phase < 0.5, 1.2, 0.0)
    fb = np.where((phase - 0.1) % 1 < 0.5, 1.2, 0.0)
    level = (frequency - 3.25e9) / 100e6
    vctrl = np.full(time.size, level)
    return {"time": time, "v(vctrl)": vctrl, "v(xloop.cpout)": vctrl + 0.05 * np.sin(2 * np.pi * lb.F_REF * time),
            "v(fb)": fb, "v(ref)": ref, "v(xloop.xcp.vcp)": np.full(time.size, 0.7)}


def test_errors_are_against_the_given_channel():
    target = lb.channel_frequency(26, 2457)
    table = locked_table(target * (1 + 20e-6))
    settled = lb.lock_figures(table, "v(xloop.cpout)", VOLTS, line(3.25e9), table["time"][-1], 1.2, target)
    assert settled["errors"] == pytest.approx([20.0] * lb.WINDOWS, abs=0.01)
    assert settled["pump_low"] == pytest.approx(table["v(vctrl)"][0] - 0.05, abs=1e-3)
    default = lb.lock_figures(table, "v(xloop.cpout)", VOLTS, line(3.25e9), table["time"][-1], 1.2)
    assert default["errors"][0] == pytest.approx((target * (1 + 20e-6) / lb.F_TARGET - 1) * 1e6, abs=0.01)


# ----------------------------------------------------------------------------
# Watch run
# ----------------------------------------------------------------------------

def test_watch_run_locks_at_the_tap_with_the_largest_trim(monkeypatch, capsys):
    freqs = line(3.25e9)
    taken = {}
    monkeypatch.setattr(lb, "fit_oscillator", lambda setup, log, workers=2: (17, 15e6, freqs, 0.3e-12))
    monkeypatch.setattr(lb.model_bench, "filter_values", lambda setup: {})
    monkeypatch.setattr(lb.model_bench, "ctrim_code", lambda elements, cport: (3, 0.01))
    monkeypatch.setattr(lb, "start_beside", lambda *args: pytest.fail("the watch run starts the beside runs"))

    def settle(setup, codes, vctrl, volts, freqs, cport, channel):
        taken.update(codes=codes, vctrl=vctrl, channel=channel)
        return {"errors": [1.0, -2.0, 0.5, 0.25], "vctrl": vctrl, "pump_low": 0.25, "pump_high": 0.49,
                "tone_dbc": -50.0, "tone_hz": 3e6, "phase_low": 0.5e-9, "phase_high": 1.5e-9, "phase_mean": 1e-9,
                "inner": {"v(xloop.xcp.vcp)": (0.7, 0.8)}, "points": 100, "slips": 0, "slips_run": 0,
                "ref_cycles": 375, "watch": 12, "watch_low_run": 40, "watch_high_run": 0, "ripple": 1e-3,
                "lock_gain": 100e6, "ref_spur": -60.0, "run_cpu": 1200.0}

    monkeypatch.setattr(lb, "settle_run", settle)
    lb.watch_main({"vdd": 1.2}, lambda text: None, lb.watch_tap("low"), 0.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert taken["codes"]["trim"] == 63
    assert taken["channel"] == (26, 2457)
    assert taken["vctrl"] == pytest.approx(0.375, abs=1e-4)
    assert printed["watch_tap_v"] == "0.3750"
    assert (printed["channel_nint"], printed["channel_frac"]) == ("26", "2457")
    assert printed["pump_node_low_v"] == "0.2500"
    assert printed["freq_error_ppm"] == "2.000"
    assert printed["ref_spur_dbc"] == "-60.00"
    assert "agreement_pct" not in printed and "count_errors" not in printed


def test_serial_fit_chooses_the_same_band(monkeypatch):
    def run(setup, name, band, levels, port=False):
        frequency = lb.F_TARGET + (band - 19) * 15.7e6 + 2e6
        if port:
            return [frequency] * (len(levels) - 1), 1e-15
        return [frequency] * (len(levels) - 1)

    monkeypatch.setattr(lb, "vco_run", run)
    assert lb.fit_oscillator({}, lambda text: None, workers=1)[0] == 19
