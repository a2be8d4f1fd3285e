# ----------------------------------------------------------------------------
# test_bench_measures.py  known answers for the bench deck measures
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
LIBRARY = ROOT / "benches" / "lib"
FIGURE = re.compile(r"^(\w+) = (\S+(?: \S+)*)$")


@dataclass
class Run:
    returncode: int
    output: str
    errors: list
    values: dict

    @property
    def clean(self):
        return self.returncode == 0 and not self.errors

    def failed_without(self, *names):
        return (self.returncode != 0 or bool(self.errors)) and not any(name in self.values for name in names)


def simulate(tmp_path, case, params=None, edits=()):
    """Runs a case deck on the measure files of the benches, with .param overrides and text edits."""
    text = (CASES / f"{case}.sp").read_text()
    text = text.replace("../../../benches/lib/", f"{LIBRARY}/")
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    if params:
        # the last .param of a name wins
        overrides = "".join(f".param {name} = {value}\n" for name, value in params.items())
        assert text.endswith("\n.end\n")
        text = text[: -len(".end\n")] + overrides + ".end\n"
    deck = tmp_path / f"{case}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    values = {}
    for line in output.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                values[match[1]] = [float(word) for word in match[2].split()]
            except ValueError:
                continue
    return Run(done.returncode, output, errors, values)


def figure(run, name):
    assert run.clean, run.output[-3000:]
    assert name in run.values, f"{name} not printed"
    return run.values[name][0]


# ============================================================================
# Harness
# ============================================================================


def test_figure_lines():
    assert FIGURE.match("quad_error_deg = 1.5")[2] == "1.5"
    assert FIGURE.match("spacing_deg = 91.5 89.0")[2] == "91.5 89.0"
    assert not FIGURE.match("hi                  =  1.6e+00 at=  4.4e-09")


def test_missing_include_fails(tmp_path):
    run = simulate(tmp_path, "cp", edits=[("measure_cp.inc", "measure_nothing.inc")])
    assert run.failed_without("mismatch_ua")


# ============================================================================
# Pump
# ============================================================================


def test_cp_known_currents(tmp_path):
    run = simulate(tmp_path, "cp")
    assert figure(run, "mismatch_ua_trim0") == pytest.approx(4.0, abs=1e-6)
    assert figure(run, "mismatch_ua") == pytest.approx(3.5, abs=1e-6)
    assert figure(run, "mismatch_ua_trim63") == pytest.approx(2.8, abs=1e-6)
    assert figure(run, "icp_ua_trim0") == pytest.approx(48.5, abs=1e-6)
    assert figure(run, "icp_ua") == pytest.approx(95.25, abs=1e-6)
    assert figure(run, "icp_ua_trim63") == pytest.approx(140.5, abs=1e-6)


def test_cp_missing_sweep_fails(tmp_path):
    last = "alter vslope dc = 0\ndc vout 0.3 0.9 0.01\n\n.include"
    run = simulate(tmp_path, "cp", edits=[(last, "alter vslope dc = 0\n\n.include")])
    assert run.failed_without("mismatch_ua", "mismatch_ua_trim63")


@pytest.mark.parametrize("sweep", ["dc vout 0.3 0.8 0.01", "dc vout 0.35 0.95 0.01"])
def test_cp_other_sweep_fails(tmp_path, sweep):
    run = simulate(tmp_path, "cp", edits=[("dc vout 0.3 0.9 0.01", sweep)])
    assert run.failed_without("mismatch_ua")


# ============================================================================
# Pump output noise
# ============================================================================

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def held_resistor_noise_pa(r1, hertz):
    """Current noise of the case deck: r1 alone, and 1 kohm through a 100 kHz high-pass."""
    ratio = (hertz / 1e5) ** 2
    return math.sqrt(4 * BOLTZMANN * KELVIN * (1 / r1 + ratio / (1 + ratio) / 1e3)) * 1e12


def garbled_noise_include(tmp_path, old, new):
    text = (LIBRARY / "measure_cp_noise.inc").read_text()
    assert old in text, old
    path = tmp_path / "garbled_noise.inc"
    path.write_text(text.replace(old, new))
    return path


def test_cp_noise_known_resistors(tmp_path):
    run = simulate(tmp_path, "cp_noise")
    for state, r1 in (("low", 1e3), ("high", 250)):
        for suffix, hertz in (("_10k", 1e4), ("", 1e5), ("_1m", 1e6)):
            expected = held_resistor_noise_pa(r1, hertz)
            assert figure(run, f"noise_{state}{suffix}_pa") == pytest.approx(expected, rel=0.01)
    assert figure(run, "noise_low_pa") == pytest.approx(4.986, abs=0.01)


@pytest.mark.parametrize("edits", [
    [("hsense sense 0    vout 1\n", "")],
    [("vout   out", "vhold  out"), ("sense 0    vout 1", "sense 0    vhold 1")],
], ids=["no-sense", "no-source"])
def test_cp_noise_missing_input_fails(tmp_path, edits):
    run = simulate(tmp_path, "cp_noise", edits=edits)
    assert run.failed_without("noise_low_pa", "noise_high_pa")


def test_cp_noise_stale_plot_fails(tmp_path):
    # a second run that makes no plot must not read the first run's spectrum
    silent = garbled_noise_include(tmp_path, "noise v(sense)", "* noise v(sense)")
    second = f"set noise_state = high\n.include {LIBRARY}/measure_cp_noise.inc"
    run = simulate(tmp_path, "cp_noise", edits=[(second, f"set noise_state = high\n.include {silent}")])
    assert "noise_low_pa" in run.values
    assert run.failed_without("noise_high_pa")


def test_cp_noise_sweep_without_point_fails(tmp_path):
    shifted = garbled_noise_include(tmp_path, "dec 10 1k 10meg", "dec 10 1.5k 10meg")
    run = simulate(tmp_path, "cp_noise", edits=[(f"{LIBRARY}/measure_cp_noise.inc", str(shifted))])
    assert run.failed_without("noise_low_pa", "noise_high_pa")


# ============================================================================
# Clock buffers
# ============================================================================


def test_buf_known_duty(tmp_path):
    run = simulate(tmp_path, "buf")
    assert figure(run, "duty_oip") == pytest.approx(53.0, abs=0.01)
    assert figure(run, "duty_oqp") == pytest.approx(48.5, abs=0.01)
    assert figure(run, "duty_oin") == pytest.approx(51.0, abs=0.01)
    assert figure(run, "duty_oqn") == pytest.approx(50.4, abs=0.01)
    assert figure(run, "duty_error_pct") == pytest.approx(3.0, abs=0.01)
    assert figure(run, "edge_ps") == pytest.approx(36.0, abs=0.1)
    assert figure(run, "icc_ma") == pytest.approx(10.0, abs=1e-6)


def test_buf_worst_duty_last(tmp_path):
    run = simulate(tmp_path, "buf", params={"duty_oip": 50.5, "duty_oqn": 45.5})
    assert figure(run, "duty_error_pct") == pytest.approx(4.5, abs=0.01)


@pytest.mark.parametrize("edits", [
    [("voqn  oqn  0  pulse", "voqn  oqn  0  1.4 $ pulse")],
    [(".param period = {2/fin}", ".param period = {1/fin}")],
    [("voqn  oqn  0", "voqn  spare 0"), ("rqn   oqn", "rqn   spare")],
], ids=["flat", "clock", "missing"])
def test_buf_garbled_output_fails(tmp_path, edits):
    run = simulate(tmp_path, "buf", edits=edits)
    assert run.failed_without("duty_error_pct")


# ============================================================================
# Quadrature divider
# ============================================================================


def test_div_known_phases(tmp_path):
    run = simulate(tmp_path, "div")
    assert run.values["spacing_deg"] == pytest.approx([91.5, 89.0, 89.7, 89.8], abs=0.01)
    assert figure(run, "quad_error_deg") == pytest.approx(1.5, abs=0.01)
    assert figure(run, "freq_ghz") == pytest.approx(1.65, abs=1e-4)
    assert figure(run, "swing_v") == pytest.approx(0.34, abs=1e-3)
    assert figure(run, "icc_ma") == pytest.approx(5.0, abs=1e-6)


def test_div_worst_spacing_late(tmp_path):
    run = simulate(tmp_path, "div", params={"lag_oqp": 90.3, "lag_oin": 179.9, "lag_oqn": 271.8})
    assert run.values["spacing_deg"] == pytest.approx([90.3, 89.6, 91.9, 88.2], abs=0.01)
    assert figure(run, "quad_error_deg") == pytest.approx(1.9, abs=0.01)


@pytest.mark.parametrize("edits", [
    [("voqn  oqn  0  sin", "voqn  oqn  0  1.4 $ sin")],
    [(".param fout    = {fin/2}", ".param fout    = {fin/2.1}")],
    [("vclkp clkp 0  sin(1.6 0.3", "vclkp clkp 0  sin(1.6 0")],
    [("voqn  oqn  0", "voqn  spare 0"), ("rqn   oqn", "rqn   spare")],
], ids=["flat", "unlocked", "clock", "missing"])
def test_div_garbled_output_fails(tmp_path, edits):
    run = simulate(tmp_path, "div", edits=edits)
    assert run.failed_without("quad_error_deg")


# ============================================================================
# Multi-modulus divider
# ============================================================================


def test_mmd_known_moduli(tmp_path):
    run = simulate(tmp_path, "mmd")
    for modulus in (16, 22, 26, 30, 31):
        assert figure(run, f"modulus_{modulus}") == pytest.approx(modulus, abs=1e-3)
    assert figure(run, "modulus_errors") == 0


@pytest.mark.parametrize("params", [
    {"mod0": 16.6, "mod4": 30.6},
    {"mod0": 15.6, "mod4": 30.4},
], ids=["first", "last"])
def test_mmd_one_error(tmp_path, params):
    run = simulate(tmp_path, "mmd", params=params)
    assert figure(run, "modulus_16") == pytest.approx(params["mod0"], abs=1e-3)
    assert figure(run, "modulus_31") == pytest.approx(params["mod4"], abs=1e-3)
    assert figure(run, "modulus_errors") == 1


def test_mmd_two_errors(tmp_path):
    run = simulate(tmp_path, "mmd", params={"mod1": 21, "mod3": 32})
    assert figure(run, "modulus_errors") == 2


@pytest.mark.parametrize("edits", [
    [("vs2   s2   0  pulse", "vs2   s2   0  0 $ pulse")],
    [("bout  out  0  v = time", "bout  out  0  v = 0.3 $ time")],
    [("bout  out  0", "bout  spare 0"), ("rout  out", "rout  spare")],
], ids=["segment", "flat", "missing"])
def test_mmd_garbled_output_fails(tmp_path, edits):
    run = simulate(tmp_path, "mmd", edits=edits)
    assert run.failed_without("modulus_errors")


# ============================================================================
# Oscillator
# ============================================================================

# ngspice keeps a meas result to 7 digits, which rounds an edge time after
# 100 ns to 0.1 ps and a gain of the case deck by about 1 %. The deck times
# its edges from the start of each window, so the gains are held to 0.3 %.


def test_vco_known_curves(tmp_path):
    run = simulate(tmp_path, "vco")
    assert figure(run, "f_low_ghz") == pytest.approx(2.800, abs=1e-3)
    assert figure(run, "f_high_ghz") == pytest.approx(4.933, abs=1e-3)
    assert figure(run, "overlap_pct") == pytest.approx(120 / 61.5 * 100, rel=0.001)
    assert figure(run, "kvco_min_mhz_v") == pytest.approx(300, rel=0.003)
    assert figure(run, "kvco_max_mhz_v") == pytest.approx(455, rel=0.003)
    assert figure(run, "kvco_band") == 7
    assert figure(run, "kvco_mhz_v") == pytest.approx(335, rel=0.003)
    assert figure(run, "cport_max_pf") == pytest.approx(1.8, abs=1e-6)
    assert figure(run, "cport_pf") == pytest.approx(1.5, abs=1e-6)
    assert figure(run, "swing_min_v") == pytest.approx(0.400, abs=2e-3)
    assert figure(run, "swing_v") == pytest.approx(0.555, abs=2e-3)
    assert figure(run, "varactor_v") == pytest.approx(0.45, abs=1e-6)
    assert figure(run, "icc_ma") == pytest.approx(2.5, abs=1e-6)
    table = (tmp_path / "vco_curves.txt").read_text().split("\n")
    assert table[0] == "band vctrl_v freq_ghz"
    assert [float(word) for word in table[1 + 31 * 7 + 6].split()] == pytest.approx([31, 0.9, 4.933], abs=1e-3)


def test_vco_worst_band_last(tmp_path):
    params = {"gain0": "455meg", "gainstep": "-5meg", "cap1": "1.2p", "cap3": "1.6p", "cap4": "2.1p"}
    run = simulate(tmp_path, "vco", params=params)
    assert figure(run, "f_high_ghz") == pytest.approx(4.840, abs=1e-3)
    assert figure(run, "overlap_pct") == pytest.approx(123 / 58.5 * 100, rel=0.001)
    assert figure(run, "kvco_min_mhz_v") == pytest.approx(300, rel=0.003)
    assert figure(run, "kvco_max_mhz_v") == pytest.approx(455, rel=0.003)
    assert figure(run, "cport_max_pf") == pytest.approx(2.1, abs=1e-6)
    assert figure(run, "cport_pf") == pytest.approx(1.5, abs=1e-6)


def test_vco_dead_band_fails(tmp_path):
    dead = " * u(abs(v(code) - 13) - 0.5)\n"
    edits = [("sin(2*pi*v(ph))\nboutn", "sin(2*pi*v(ph))" + dead + "boutn"),
             ("sin(2*pi*v(ph))\nbwellp", "sin(2*pi*v(ph))" + dead + "bwellp")]
    run = simulate(tmp_path, "vco", edits=edits)
    assert run.failed_without("f_low_ghz", "overlap_pct", "kvco_min_mhz_v")


# ============================================================================
# Lock window
# ============================================================================


def test_lockwin_known_window(tmp_path):
    run = simulate(tmp_path, "lockwin")
    assert figure(run, "window_up_ns") == pytest.approx(3.0, abs=1e-6)
    assert figure(run, "window_dn_ns") == pytest.approx(2.8, abs=1e-6)
    assert figure(run, "window_min_ns") == pytest.approx(2.8, abs=1e-6)
    assert figure(run, "window_max_ns") == pytest.approx(3.0, abs=1e-6)
    assert figure(run, "missed_flags") == 0
    assert figure(run, "false_flags") == 0
    assert figure(run, "held_pulses") == 0


def test_lockwin_shorter_up_window(tmp_path):
    run = simulate(tmp_path, "lockwin", params={"read3": 1})
    assert figure(run, "window_up_ns") == pytest.approx(2.6, abs=1e-6)
    assert figure(run, "window_min_ns") == pytest.approx(2.6, abs=1e-6)
    assert figure(run, "window_max_ns") == pytest.approx(2.8, abs=1e-6)


@pytest.mark.parametrize("read, window", [("read5", "window_up_ns"), ("read9", "window_dn_ns")], ids=["late", "early"])
def test_lockwin_missed_flag(tmp_path, read, window):
    run = simulate(tmp_path, "lockwin", params={read: 0})
    assert figure(run, "missed_flags") == 1
    assert figure(run, "false_flags") == 0
    assert figure(run, window) == pytest.approx(3.0 if window == "window_up_ns" else 2.8, abs=1e-6)


def test_lockwin_false_flags(tmp_path):
    run = simulate(tmp_path, "lockwin", params={"read2": 1, "read6": 1})
    assert figure(run, "false_flags") == 2
    assert figure(run, "window_up_ns") == pytest.approx(1.0, abs=1e-6)
    assert figure(run, "window_dn_ns") == pytest.approx(2.8, abs=1e-6)


@pytest.mark.parametrize("params, count", [({"uph": 1}, 1), ({"dnh": 1}, 1), ({"uph": 1, "dnh": 1}, 2)],
                         ids=["up", "dn", "both"])
def test_lockwin_held_pulses(tmp_path, params, count):
    run = simulate(tmp_path, "lockwin", params=params)
    assert figure(run, "held_pulses") == count


@pytest.mark.parametrize("params, edits", [
    ({"e7": "-2.4n"}, []),
    ({"e3": "-3.0n"}, []),
    ({}, [("(-2.8) (-4.5)", "(-2.8) (-4.4)"), ("e9 = -4.5n", "e9 = -4.4n")]),
    ({"e5": "1.5n"}, [("4.5 0 (-1.0)", "4.5 1.5 (-1.0)")]),
    ({"read8": 0, "read9": 0}, []),
    ({}, [("33n {1.2*read3} 33.05n {1.2*read4}", "33n {1.2*read3} 33.05n 0.6")]),
    ({}, [("vslip slip 0", "vslip spare 0"), ("rslip slip 0", "rslip spare 0")]),
], ids=["off-edge", "swapped-sign", "no-long-case", "shared-read", "no-flag", "mid-level", "missing"])
def test_lockwin_garbled_input_fails(tmp_path, params, edits):
    run = simulate(tmp_path, "lockwin", params=params, edits=edits)
    assert run.failed_without("window_min_ns", "window_max_ns")


# ============================================================================
# Filter zero at each trim code
# ============================================================================


def test_lpf_known_zero(tmp_path):
    run = simulate(tmp_path, "lpf")
    assert figure(run, "rc_error_pct") == pytest.approx(1.0, abs=1e-4)
    assert figure(run, "rc_code") == 3
    assert figure(run, "rc_low") == pytest.approx(0.90, abs=1e-6)
    assert figure(run, "rc_high") == pytest.approx(1.11, abs=1e-6)


def test_lpf_doubled_resistor(tmp_path):
    run = simulate(tmp_path, "lpf", params={"r1": "20k"})
    assert figure(run, "rc_error_pct") == pytest.approx(80.0, abs=1e-3)
    assert figure(run, "rc_code") == 0


@pytest.mark.parametrize("params, code, error", [({}, 3, 1.0), ({"c3": "98p", "c4": "101p"}, 4, 1.0)],
                         ids=["below", "above"])
def test_lpf_nearest_code_either_side(tmp_path, params, code, error):
    run = simulate(tmp_path, "lpf", params=params)
    assert figure(run, "rc_code") == code
    assert figure(run, "rc_error_pct") == pytest.approx(error, abs=1e-4)


def test_lpf_falling_trim_fails(tmp_path):
    run = simulate(tmp_path, "lpf", params={"c5": "101p"})
    assert run.failed_without("rc_error_pct")


def test_lpf_missing_code_fails(tmp_path):
    run = simulate(tmp_path, "lpf", edits=[("xcode7 in zero r={r1} c={c7}\n", "")])
    assert run.failed_without("rc_error_pct")


def test_lpf_bench_plan_matches_filter_design():
    import sys

    sys.path.insert(0, str(ROOT / "model"))
    import filter_design

    parts = filter_design.design()
    deck = (ROOT / "benches" / "lpf.sp").read_text()
    match = re.search(r"^\.param rc_nominal = ([\d.]+)u$", deck, re.M)
    assert match, "benches/lpf.sp sets no rc_nominal"
    assert float(match[1]) * 1e-6 == pytest.approx(parts["R1"] * parts["C1"], rel=1e-4)
