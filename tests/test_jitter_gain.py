# ----------------------------------------------------------------------------
# test_jitter_gain.py  jitter lines of a model run at another loop gain
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import jitter_gain as jg
from measure import MeasureError

LOG = """# 3.2850 GHz band 18 vlock 0.607 V Kvco  92.4 MHz/V trim 23 fc 1.92 MHz pm 54.4 deg lock +1.12 ppm
# 3.2900 GHz band 18 vlock 0.661 V Kvco  80.0 MHz/V trim 23 fc 1.91 MHz pm 54.5 deg lock +2.80 ppm
# 3.2100 GHz band  2 vlock 0.654 V Kvco  83.7 MHz/V trim 29 fc 2.07 MHz pm 53.2 deg lock +1.58 ppm
# jitter budget at 3.2850 GHz, an estimate; model phase record alone 0.584 ps
"""


def flat(size=3, value=1e-12):
    return {name: np.full(size, value) for name in jg.SOURCES}


# ----------------------------------------------------------------------------
# Rescaled densities
# ----------------------------------------------------------------------------

def test_unit_ratio_keeps_every_density():
    loop = np.array([1e3, 1.0 + 1j, 1e-3])
    result = jg.rescaled(flat(), loop, 1.0)
    for name in jg.SOURCES:
        assert result[name] == pytest.approx(np.full(3, 1e-12))


def test_half_gain_in_band_and_beyond():
    # loop gain 1e4 in band, 1e-4 beyond: low pass 1 and r^2, high pass 1/r^2 and 1
    loop = np.array([1e4, 1e-4])
    result = jg.rescaled(flat(2), loop, 0.5)
    assert result["pump"] == pytest.approx([4e-12, 1e-12], rel=1e-3)
    assert result["modulator"] == pytest.approx([1e-12, 0.25e-12], rel=1e-3)
    assert result["filter"] == pytest.approx([4e-12, 1e-12], rel=1e-3)
    assert result["oscillator"] == pytest.approx([4e-12, 1e-12], rel=1e-3)
    assert result["reference"] == pytest.approx([1e-12, 0.25e-12], rel=1e-3)


@pytest.mark.parametrize("ratio", [0.0, -0.5])
def test_ratio_that_is_not_positive_fails(ratio):
    with pytest.raises(MeasureError):
        jg.rescaled(flat(1), np.array([1.0]), ratio)


def test_folding_from_the_record():
    f = np.geomspace(1e4, 62.5e6, 400)
    run = {"frequency": 3.3e9, "record": 0.5e-12, "f": f,
           "densities": {name: np.zeros(f.size) for name in jg.SOURCES}}
    lines, total = jg.lines_at(run, lambda x: np.ones_like(x) * 1e3, 1.0)
    assert lines["folding"] == pytest.approx(0.5e-12)
    assert total == pytest.approx(0.5e-12)


def test_fitted_loop_crosses_at_the_row():
    loop = jg.fitted_loop(80e6, 26.4, 1.5e6)
    assert abs(loop(1.5e6)) == pytest.approx(1.0, rel=1e-3)
    assert abs(loop(1.0e6)) > 1 > abs(loop(2.0e6))


# ----------------------------------------------------------------------------
# Model bench run
# ----------------------------------------------------------------------------

def test_row_of_the_named_channel():
    assert jg.row_of(LOG, 3.285) == pytest.approx((92.4e6, 1.92e6))
    assert jg.row_of(LOG, 3.29) == pytest.approx((80.0e6, 1.91e6))
    assert jg.row_of(LOG, 3.21) == pytest.approx((83.7e6, 2.07e6))
    with pytest.raises(MeasureError):
        jg.row_of(LOG, 3.3)


def write_run(folder, log=LOG, columns=("frequency_hz",) + jg.SOURCES):
    folder.mkdir(exist_ok=True)
    (folder / "command.log").write_text(log)
    rows = [",".join(columns)] + [",".join(f"{value:.6e}" for value in [f] + [1e-12] * (len(columns) - 1))
                                  for f in (1e4, 1e5, 1e6)]
    (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")


def test_read_run(tmp_path):
    write_run(tmp_path)
    run = jg.read_run(tmp_path)
    assert run["frequency"] == pytest.approx(3.285e9)
    assert run["record"] == pytest.approx(0.584e-12)
    assert run["kvco"] == pytest.approx(92.4e6)
    assert run["f"] == pytest.approx([1e4, 1e5, 1e6])


def test_run_without_a_source_column_fails(tmp_path):
    write_run(tmp_path, columns=("frequency_hz",) + jg.SOURCES[:-1])
    with pytest.raises(MeasureError):
        jg.read_run(tmp_path)


def test_run_without_a_jitter_channel_fails(tmp_path):
    write_run(tmp_path, log=LOG.splitlines()[0] + "\n")
    with pytest.raises(MeasureError):
        jg.read_run(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        jg.read_run(tmp_path / "absent")
