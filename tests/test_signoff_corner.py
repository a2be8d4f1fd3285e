# ----------------------------------------------------------------------------
# test_signoff_corner.py  the benches' ngspice run and its failure check
# ----------------------------------------------------------------------------
import pytest

from signoff_corner import BenchError, run_ngspice

GOOD = """run check
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_a_clean_run_returns_its_output_and_keeps_its_log(tmp_path):
    (tmp_path / "good.sp").write_text(GOOD)
    output = run_ngspice(tmp_path, "good.sp", "good")
    assert "7.500000e-01" in output
    assert (tmp_path / "good.log").read_text() == output


def test_an_error_line_voids_the_run(tmp_path):
    (tmp_path / "bad.sp").write_text(GOOD.replace("r2 b 0 3k", "x2 b 0 nosuchcell"))
    with pytest.raises(BenchError, match="bad: ngspice failed"):
        run_ngspice(tmp_path, "bad.sp", "bad")
    assert (tmp_path / "bad.log").exists()


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        run_ngspice(tmp_path, "absent.sp", "absent")
