# ----------------------------------------------------------------------------
# test_filter_design.py  loop filter values against an open loop
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import filter_design as fd  # noqa: E402


def loop_gain(parts, f, icp=100e-6, kvco=80e6, n=26.4):
    # node equations of the ladder solved directly, current into `in`
    w = 2 * np.pi * f
    y_c1, y_c2, y_c3 = (1j * w * parts[k] for k in ("C1", "C2", "C3"))
    g1, g2 = 1 / parts["R1"], 1 / parts["R2"]
    matrix = np.array([[y_c2 + g1 + g2, -g1, -g2],
                       [-g1, g1 + y_c1, 0],
                       [-g2, 0, g2 + y_c3]])
    v_in, v_c1, v_ctrl = np.linalg.solve(matrix, [1.0, 0, 0])
    return icp * 2 * np.pi * kvco * v_ctrl / (2 * np.pi * 1j * w * n)


def unity_and_margin(parts, **loop):
    f = np.geomspace(1e5, 1e8, 20001)
    mag = np.array([abs(loop_gain(parts, x, **loop)) for x in f])
    k = np.argmax(mag < 1)
    crossing = np.exp(np.interp(0, -np.log(mag[k - 1:k + 1]), np.log(f[k - 1:k + 1])))
    return crossing, 180 + np.degrees(np.angle(loop_gain(parts, crossing, **loop)))


@pytest.mark.parametrize("fc, pm", [(2.0e6, 53.5), (1.0e6, 50.0), (1.5e6, 52.0)])
def test_filter_gives_back_fc_and_margin(fc, pm):
    parts = fd.design(fc=fc, pm=pm)
    crossing, margin = unity_and_margin(parts)
    assert crossing == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.5)


def test_nominal_filter_keeps_worst_margin():
    assert fd.worst_margin(fd.design()) >= fd.PM_MIN


def test_double_pump_current_moves_fc():
    parts = fd.design()
    crossing, _ = unity_and_margin(parts, icp=200e-6)
    assert crossing > 1.5 * fd.FC
    crossing, _ = unity_and_margin(parts, icp=50e-6)
    assert crossing < fd.FC / 1.5


def test_step_is_charge_over_c2_at_first():
    parts = fd.design()
    step_in, step_vctrl = fd.pulse_peak(parts, 0.6e-9)
    assert step_in == pytest.approx(60e-15 / parts["C2"], rel=0.2)
    assert step_vctrl < step_in


@pytest.mark.parametrize("fc, pm", [(2e6, 95.0), (2e6, -10.0), (-2e6, 55.0)])
def test_garbled_loop_raises(fc, pm):
    with pytest.raises(ValueError):
        fd.design(fc=fc, pm=pm)


def test_negative_capacitance_raises():
    with pytest.raises(ValueError):
        fd.design(c3=-0.3e-12)
    with pytest.raises(ValueError):
        fd.check_parts({"R1": 1e3, "C1": 1e-12, "C2": -1e-13, "R2": 1e3, "C3": 1e-13})


def test_trim_covers_raw_spread_in_both_directions():
    assert fd.trim_residual(1.0) == (3, pytest.approx(0.0, abs=1e-9))
    slow_code, slow_error = fd.trim_residual(1.235)
    fast_code, fast_error = fd.trim_residual(0.80)
    assert slow_code < 3 < fast_code
    assert max(slow_error, fast_error) < 0.04


def test_designed_c2_holds_the_pump_output():
    parts = fd.design()
    assert parts["C2"] >= fd.C_PUMP + fd.C2_OWN_MIN
    # the pump's part left out moves the loop, as a separate C2 would
    bare = dict(parts, C2=parts["C2"] - fd.C_PUMP)
    crossing, margin = unity_and_margin(bare)
    assert crossing > 1.02 * fd.FC or abs(margin - fd.PM) > 1.0


def test_reference_attenuation_known_answer():
    parts = {"R1": 50e3, "C1": 40e-12, "C2": 0.4e-12, "R2": 1 / (2 * np.pi * 10e6 * 0.5e-12), "C3": 0.5e-12}
    assert fd.third_pole(parts) == pytest.approx(10e6, rel=1e-9)
    assert fd.reference_attenuation(parts, 10e6) == pytest.approx(2 ** -0.5, rel=1e-9)
    assert fd.reference_attenuation(parts, 125e6) == pytest.approx(1 / np.hypot(1, 12.5), rel=1e-9)


def test_reference_transimpedance_matches_the_ladder():
    parts = fd.design()
    w = 2 * np.pi * 125e6
    y_c1, y_c2, y_c3 = (1j * w * parts[k] for k in ("C1", "C2", "C3"))
    g1, g2 = 1 / parts["R1"], 1 / parts["R2"]
    matrix = np.array([[y_c2 + g1 + g2, -g1, -g2], [-g1, g1 + y_c1, 0], [-g2, 0, g2 + y_c3]])
    v_ctrl = np.linalg.solve(matrix, [1.0, 0, 0])[2]
    assert fd.reference_transimpedance(parts) == pytest.approx(abs(v_ctrl), rel=1e-9)


def test_design_keeps_margin_and_modulator_line():
    parts = fd.design()
    assert fd.worst_margin(parts) >= fd.PM_MIN
    assert fd.modulator_jitter(parts) <= fd.JITTER_MAX
    assert fd.total(parts) <= fd.C_TOTAL
