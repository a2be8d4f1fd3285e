# ----------------------------------------------------------------------------
# test_model_sv.py  closed loop of the SystemVerilog model
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build" / "model" / "tests"
RTL     = [ROOT / "rtl" / "hk_mash.sv", ROOT / "rtl" / "pword.sv"]
BENCH   = ROOT / "model" / "loop_tb.sv"
FIT     = ROOT / "model" / "fit" / "typical.svh"
FIGURE  = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)

MODULUS = 8191
F_REF   = 125e6


def sources(model):
    return [model.parent / line for line in (model / "files.f").read_text().split()] + RTL + [BENCH]


def build_icarus(model, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-I", str(model), "-o", str(target),
                    *map(str, sources(model))], check=True)
    return ["vvp", "-n", str(target)]


def build_verilator(model, folder):
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    f"-I{model}", "--top-module", "loop_tb", "--Mdir", str(folder), "-o", "loop_tb",
                    *map(str, sources(model))], check=True, capture_output=True)
    return [str(folder / "loop_tb")]


def run(command, **settings):
    args = [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(command + args, check=True, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for name in ("freq_error_ppm", "vctrl_v", "divisions", "count_errors"):
        assert name in figures, f"the bench printed no {name}:\n{result.stdout}"
    return figures


# ----------------------------------------------------------------------------
# Channel presets from the typical fit
# ----------------------------------------------------------------------------

def tuning_at_centre():
    """Band code to frequency at the centre point of the fitted table."""
    text = FIT.read_text()
    points = int(re.search(r"VCO_POINTS\s*=\s*(\d+);", text).group(1))
    body = text[text.index("function automatic real vco_table"):]
    body = body[:body.index("endfunction")]
    table = {int(key): float(value) for key, value in re.findall(r"^\s*(\d+)\s*: return ([-+0-9.eE]+);", body, re.M)}
    centre = points // 2
    return {band: table[band * 100 + centre] for band in range(32)}


def channel(frequency):
    ratio = frequency / F_REF
    nint = int(ratio)
    x = round((ratio - nint) * MODULUS)
    centre = tuning_at_centre()
    band = min(centre, key=lambda code: abs(centre[code] - frequency))
    return {"nint": nint, "x": x, "band": band}


LOCK = {"cycles": 1500, "window": 64, "force_until": 20, "lpf_preset": 0.6, "trim": 32, "ctrim": 3, "offset": 1}


@pytest.fixture(scope="session")
def icarus():
    return build_icarus(ROOT / "model", BUILD / "loop_tb.vvp")


# ----------------------------------------------------------------------------
# Lock from a preset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [3.30e9, 3.2475e9])
def test_channel_locks_within_20_ppm(icarus, frequency):
    figures = run(icarus, **LOCK, **channel(frequency))
    assert figures["count_errors"] == 0
    assert figures["divisions"] >= LOCK["cycles"] - 3
    assert abs(figures["freq_error_ppm"]) < 20
    assert 0.3 < figures["vctrl_v"] < 0.9


def test_verilator_build_agrees_with_icarus(icarus):
    verilator = build_verilator(ROOT / "model", BUILD / "verilator")
    settings = {**LOCK, **channel(3.30e9), "cycles": 600}
    first, second = run(icarus, **settings), run(verilator, **settings)
    assert second["count_errors"] == 0
    assert second["vctrl_v"] == pytest.approx(first["vctrl_v"], abs=1e-3)
    assert second["freq_error_ppm"] == pytest.approx(first["freq_error_ppm"], abs=1.0)


def test_wrong_division_is_counted(icarus):
    # a preset word far from the channel still divides by 16 + p every time
    figures = run(icarus, **{**LOCK, "cycles": 200, "nint": 22, "x": 0, "band": channel(3.30e9)["band"]})
    assert figures["count_errors"] == 0
    assert abs(figures["freq_error_ppm"]) > 1000


# ----------------------------------------------------------------------------
# Planted fault: up and dn swapped in the pump
# ----------------------------------------------------------------------------

def test_swapped_pump_sign_fails(tmp_path):
    copy = tmp_path / "model"
    shutil.copytree(ROOT / "model", copy, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "model_cp_swapped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    command = build_icarus(copy, tmp_path / "swapped.vvp")
    figures = run(command, **LOCK, **channel(3.30e9))
    assert abs(figures["freq_error_ppm"]) > 20
