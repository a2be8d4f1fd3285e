# ----------------------------------------------------------------------------
# test_model_lockwin.py  model lock window at known errors
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "model" / "lockwin_tb.sv"
MODEL = [ROOT / "model" / "pfd.sv", ROOT / "model" / "lockwin.sv"]
READ  = re.compile(r"^read (\d+) (before|after) ([01x])$", re.M)

# window 3.0 ns: +3.2, +4.5, -3.2 and -4.5 ns flag, +2.8 and -2.8 do not
FLAGS = {1: "0", 2: "0", 3: "1", 4: "1", 5: "0", 6: "0", 7: "1", 8: "1", 9: "0"}


def simulate(tmp_path, text=None):
    bench = BENCH
    if text is not None:
        bench = tmp_path / BENCH.name
        bench.write_text(text)
    target = tmp_path / "lockwin_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(bench), *map(str, MODEL)], check=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    reads = {}
    for index, side, level in READ.findall(output):
        reads.setdefault(int(index), {})[side] = level
    return reads


def test_flags_past_the_window(tmp_path):
    reads = simulate(tmp_path)
    assert {index: read["before"] for index, read in reads.items()} == FLAGS


def test_slip_steady_across_the_rising_edge(tmp_path):
    reads = simulate(tmp_path)
    assert len(reads) == len(FLAGS)
    for index, read in reads.items():
        assert read["before"] == read["after"], f"slip moved at reference edge {index}"


@pytest.mark.parametrize("old, new", [
    ("LOCKWIN_WINDOW = 3.0e-9", "LOCKWIN_WINDOW = 1.5e-9"),
    ("LOCKWIN_WINDOW = 3.0e-9", "LOCKWIN_WINDOW = 6.0e-9"),
    ("2.8, 3.2, 4.5, 0.0", "2.8, 2.9, 4.5, 0.0"),
], ids=["half-window", "double-window", "short-error"])
def test_other_window_gives_other_flags(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    reads = simulate(tmp_path, text.replace(old, new))
    assert {index: read["before"] for index, read in reads.items()} != FLAGS
