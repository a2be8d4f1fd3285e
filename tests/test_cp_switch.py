# ----------------------------------------------------------------------------
# test_cp_switch.py  switching charge of the pump model
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

import fit
import test_model_fit

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "model" / "cp_switch_tb.sv"


def charges(tmp_path, switching):
    sample = test_model_fit.sample_fit()
    sample["cp"]["switching"] = switching
    (tmp_path / "fit.svh").write_text(fit.render(sample))
    image = tmp_path / "cp_switch.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'model'}", f'-DSTIQUAD_FIT="{tmp_path / "fit.svh"}"',
                    "-s", "cp_switch_tb", "-o", str(image), str(ROOT / "model/stiquad_fit_pkg.sv"),
                    str(ROOT / "model/cp.sv"), str(BENCH)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = {int(k): float(v) for k, v in re.findall(r"^charge_(\d) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    assert sorted(found) == [0, 1, 2, 3], result.stdout
    return [found[k] for k in range(4)]


def test_switching_charge_by_lead_of_either_sign(tmp_path):
    # 100 uA mirrors at trim 32; table from 0.1 to 0.7 ns, held beyond it
    switching = {"first": 0.1e-9, "step": 0.2e-9, "seconds": [8e-11, 4e-11, 0.0, -4e-11]}
    late, early, dn_first, forced = charges(tmp_path, switching)
    assert late == pytest.approx(100e-6 * 1.0e-9 - 100e-6 * 0.2e-9 - 4e-15, abs=0.05e-15)
    assert early == pytest.approx(100e-6 * 0.4e-9 - 100e-6 * 0.2e-9 + 6e-15, abs=0.05e-15)
    assert dn_first == pytest.approx(100e-6 * 0.2e-9 - 100e-6 * 0.4e-9 + 8e-15, abs=0.05e-15)
    assert forced == 0.0


def test_without_switching_charge_the_dc_curves_alone(tmp_path):
    late, early, dn_first, _ = charges(tmp_path, fit.NO_SWITCHING)
    assert late == pytest.approx(80e-15, abs=0.05e-15)
    assert early == pytest.approx(20e-15, abs=0.05e-15)
    assert dn_first == pytest.approx(-20e-15, abs=0.05e-15)
