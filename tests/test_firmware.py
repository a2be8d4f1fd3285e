# ----------------------------------------------------------------------------
# test_firmware.py  bring-up code on the model, plain and with a planted bug
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
SIM   = ROOT / "firmware" / "sim"
BUILD = ROOT / "build" / "firmware" / "test"
FAULT = ROOT / "tests" / "faults" / "firmware-band-field.patch"

# ----------------------------------------------------------------------------
# Error codes on the scripted register block
# ----------------------------------------------------------------------------

OK, ARGUMENT, BUS, READBACK, STATE, CAL_TIMEOUT, CAL_FAIL, CAL_RESULT, LOCK_TIMEOUT = range(9)
NOT_LOCKED, LOSS, CHANNEL_RANGE, CHANNEL_REJECTED = range(9, 13)

CHANNEL_3247 = (25 << 13) | 8027

# At the default timing the calibration bound is 268418 reference cycles and
# a quarter, 136 delays of 20 us, and the lock bound is 81920 cycles, 34
# delays, after the three that a calibration takes here.
ERROR_CASES = {
    "power_up":              OK,
    "band":                  19,
    "trim":                  34,
    "set_channel":           OK,
    "channel":               CHANNEL_3247,
    "out_of_range":          CHANNEL_RANGE,
    "out_of_range_accesses": 0,
    "channel_kept":          CHANNEL_3247,
    "rejected":              CHANNEL_REJECTED,
    "relock":                OK,
    "power_down":            OK,
    "power_up_again":        OK,
    "power_up_while_on":     STATE,
    "bus_error":             BUS,
    "stuck_ramp_nominal":    READBACK,
    "stuck_channel":         READBACK,
    "cal_fail":              CAL_FAIL,
    "fail_cause":            5,
    "cal_timeout":           CAL_TIMEOUT,
    "cal_timeout_us":        2720,
    "lock_timeout":          LOCK_TIMEOUT,
    "lock_timeout_us":       740,
    "band_off":              CAL_RESULT,
    "table_empty":           CAL_RESULT,
    "loss_power_up":         OK,
    "loss":                  LOSS,
    "loss_cause":            1,
    "loss_cleared":          0,
    "power_up_out_of_range": CHANNEL_RANGE,
    "bad_offset":            ARGUMENT,
    "no_bus":                ARGUMENT,
    "accesses_refused":      0,
}


@pytest.fixture(scope="session")
def error_cases():
    cases = BUILD / "error_cases"
    subprocess.run(["make", "-s", "-C", str(SIM), f"BUILD={BUILD}", f"CASES={cases}", str(cases)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([str(cases)], check=True, capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"unparsed line from the error cases: {line!r}")
        found[name] = int(value)
    return found


def test_error_cases_complete(error_cases):
    assert set(error_cases) == set(ERROR_CASES)


@pytest.mark.parametrize("name", list(ERROR_CASES))
def test_error_case(error_cases, name):
    assert error_cases.get(name) == ERROR_CASES[name]


# ----------------------------------------------------------------------------
# Bring-up on the model
# ----------------------------------------------------------------------------

# Both images link one Verilator build of the logic and model (about 30 s
# on 2 cores), and each run here is the power-up step alone (about 7 s).


def build(firmware, name):
    image = BUILD / name / "bringup"
    subprocess.run(["make", "-s", "-C", str(SIM), f"FIRMWARE={firmware}", f"BUILD={BUILD}",
                    f"IMAGE={image}", "JOBS=2", str(image)],
                   check=True, capture_output=True, text=True)
    return image


def run(image, *args):
    return subprocess.run([str(image), *args], capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = int(value)
        elif not line.startswith(("step ", "    ")):
            raise ValueError(f"unparsed line from the run: {line!r}")
    if set(found) != {"steps", "failures"}:
        raise ValueError(f"the run printed {sorted(found)}")
    return found


@pytest.fixture(scope="session")
def plain_image():
    return build(ROOT / "firmware", "plain")


@pytest.fixture(scope="session")
def fault_image(tmp_path_factory):
    copy = tmp_path_factory.mktemp("firmware")
    shutil.copytree(ROOT / "firmware", copy / "firmware")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True)
    return build(copy / "firmware", "band_field")


def test_power_up_passes(plain_image):
    result = run(plain_image, "--steps", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"steps": 1, "failures": 0}
    assert "step power_up: pass" in result.stdout


def test_wrong_band_readback_is_caught(fault_image):
    result = run(fault_image, "--steps", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"steps": 1, "failures": 1}
    assert "stiquad_power_up returned calibration result out of range" in result.stdout


@pytest.mark.parametrize("args", [["--steps", "x"], ["--steps", "0"], ["--steps", "9"],
                                  ["--steps"], ["--cycles", "1"]])
def test_bad_arguments_fail(plain_image, args):
    result = run(plain_image, *args)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_figures_reject_garbled_and_missing_lines():
    with pytest.raises(ValueError):
        figures("steps = 1\nfailures = 0\nband 4\n")
    with pytest.raises(ValueError):
        figures("step power_up: pass\nsteps = 1\n")
    with pytest.raises(ValueError):
        figures("steps = 1\nfailures = none\n")
