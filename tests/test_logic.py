# ----------------------------------------------------------------------------
# test_logic.py  sequencer, calibration and lock detection in Verilator
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import logic_bench  # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parents[1]
RTL     = pathlib.Path(os.environ.get("STIQUAD_RTL", ROOT / "rtl"))
BUILD   = ROOT / "build" / "logic" / "tests"
SOURCES = ["sync_bits.sv", "reset_sync.sv", "edge_counter.sv", "divider.sv",
           "lock_detect.sv", "stiquad_seq.sv", "stiquad_regs.sv", "hk_mash.sv",
           "pword.sv", "stiquad_logic.sv"]

FIELDS = ["state", "locked", "busy", "cal_fail", "fail_cause", "band", "trim", "ctrim",
          "rc_valid", "loss_cause", "channel_error", "channel", "irq_status", "irq",
          "band_count", "chord_low", "chord_high", "ramp_count", "table_entry",
          "irq_cleared", "bad_write_error", "bad_read_error", "lock_events",
          "loss_events", "done_events", "fail_events", "first_lock", "first_loss",
          "first_done", "last_loss_cause", "output_band", "output_trim", "output_frc",
          "output_pfd_hold"]

STATE_CLOSED = 12
STATE_FAIL   = 13

FAIL_BAND_ORDER = 1
FAIL_GAIN_RANGE = 5
FAIL_RAMP_TIME  = 6
FAIL_RC_RANGE   = 7

LOSS_SLIPS     = 1
LOSS_FREQUENCY = 2
LOSS_TIMEOUT   = 3

IRQ_LOCK, IRQ_LOSS, IRQ_DONE, IRQ_FAIL, IRQ_CHANNEL = (1 << k for k in range(5))

# One full calibration near band 4 takes about 72k reference cycles, and a
# second try on the other band adds three tap counts, some 62k more
CALIBRATED = 80000
SECOND_TRY = 62000


# ----------------------------------------------------------------------------
# Build, run and parse
# ----------------------------------------------------------------------------

def parse(text):
    return logic_bench.parse(text, FIELDS)


@pytest.fixture(scope="session")
def image():
    # Verilator, because a calibration is some 80k reference cycles and
    # Icarus runs the logic at about 12k cycles a second
    objects = BUILD / "verilator"
    objects.mkdir(parents=True, exist_ok=True)
    sources = [str(RTL / name) for name in SOURCES]
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                    "-Wno-style", "-j", "1", "--top-module", "stiquad_logic_unit_tb",
                    "--Mdir", str(objects), "-o", "unit_tb", *sources,
                    str(ROOT / "tests" / "stiquad_logic_unit_tb.sv")],
                   check=True, capture_output=True)
    return objects / "unit_tb"


def run(image, **settings):
    args = [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run([str(image), *args], check=True, capture_output=True, text=True)
    return parse(result.stdout)


def word(nint, frac):
    return (nint << 13) | frac


def expected_trim(kvco):
    # Icp Kvco = 100 uA x 80 MHz/V at 1.2 V with Icp = (32 + trim)/64 of 100 uA
    return round(64 * 80 / kvco) - 32


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_parse_rejects_garbled_line():
    text = "\n".join(f"{name} = 1" for name in FIELDS) + "\nband 4\n"
    with pytest.raises(ValueError):
        parse(text)


def test_parse_rejects_missing_field():
    text = "\n".join(f"{name} = 1" for name in FIELDS[1:])
    with pytest.raises(ValueError):
        parse(text)


def test_parse_rejects_non_number():
    text = "\n".join(f"{name} = 1" for name in FIELDS).replace("band = 1", "band = x")
    with pytest.raises(ValueError):
        parse(text)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

# The 3.30 GHz channel lies between bands 3 and 4 at vfrc_mid. Band 3 is
# 4 MHz below and band 4 10 MHz above, then the other way round.
@pytest.mark.parametrize("band_zero, chosen", [(3254.0, 3), (3248.0, 4)])
def test_band_nearest_both_orders(image, band_zero, chosen):
    figures = run(image, cycles=30000, f_band0=band_zero, f_step=14.0)
    assert figures["band"] == chosen
    assert figures["output_band"] == chosen
    expected = 4096 * (band_zero + 14.0 * chosen) / 26 / 125
    assert abs(figures["band_count"] - expected) <= 1


def test_counts_must_rise_with_band(image):
    figures = run(image, cycles=30000, f_band0=3250.0, order_break=2)
    assert figures["state"] == STATE_FAIL
    assert figures["cal_fail"] == 1
    assert figures["fail_cause"] == FAIL_BAND_ORDER
    assert figures["output_frc"] == 1 and figures["output_pfd_hold"] == 1
    assert figures["irq_status"] & IRQ_FAIL
    assert figures["irq"] == 1


# ----------------------------------------------------------------------------
# Gain measurement and trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kvco", [60.0, 80.0, 120.0, 140.0])
def test_trim_from_linear_gain(image, kvco):
    step = kvco * 0.15
    figures = run(image, cycles=CALIBRATED, f_band0=3250.0, f_down=step, f_up=step)
    assert figures["cal_fail"] == 0
    chord = step / 26 * 16384 / 125
    # each window count is within one edge, so a difference is within two
    assert abs(figures["chord_low"] - chord) < 2
    assert abs(figures["chord_high"] - chord) < 2
    assert abs(figures["trim"] - expected_trim(kvco)) <= 2
    assert figures["table_entry"] == 256 + figures["trim"]


# 140 MHz/V asks for trim 5, inside the trim's reach; 30 and 180 MHz/V ask
# for quotients of 171 and 28, past the flat band's 158 and past the 5 %
# beyond the low end, on both bands that bracket the channel, which lie
# 8 MHz apart with the channel half way, so that each holds it between its
# taps
@pytest.mark.parametrize("kvco", [30.0, 180.0])
def test_gain_out_of_range_fails(image, kvco):
    step = kvco * 0.15
    figures = run(image, cycles=CALIBRATED + SECOND_TRY, f_band0=3248.0, f_step=8.0, f_down=step, f_up=step)
    assert figures["state"] == STATE_FAIL
    assert figures["fail_cause"] == FAIL_GAIN_RANGE
    assert figures["output_frc"] == 1


# 45 and 33 MHz/V ask for quotients of 114 and 155 on both bands, too flat
# for the trim but within 158, so the second band is taken at the end code
@pytest.mark.parametrize("kvco", [45.0, 33.0])
def test_flat_gain_on_both_bands_takes_the_end_code(image, kvco):
    step = kvco * 0.15
    figures = run(image, cycles=CALIBRATED + SECOND_TRY, f_band0=3246.0, f_step=10.0, f_down=step, f_up=step)
    assert figures["cal_fail"] == 0
    assert figures["trim"] == 63
    assert figures["table_entry"] == 256 + 63


# Band 17 of the first loop at typical: 16.15 MHz from 0.45 to 0.60 V and
# 9.20 MHz from 0.60 to 0.75 V, with the 3.30 GHz channel at 0.503 V where
# the local gain is about 114 MHz/V (trim 13). The half chord alone gives
# 108 MHz/V (trim 15 or 16). The mirror image locks above vfrc_mid.
@pytest.mark.parametrize("band_zero, down, up", [(3209.9, 16.15, 9.20), (3190.1, 9.20, 16.15)])
def test_trim_from_curved_gain_both_sides(image, band_zero, down, up):
    figures = run(image, cycles=CALIBRATED, f_band0=band_zero, f_step=25.0,
                  f_down=down, f_up=up)
    assert figures["band"] == 4
    assert figures["cal_fail"] == 0
    assert abs(figures["trim"] - 13) <= 1


# ----------------------------------------------------------------------------
# RC measurement
# ----------------------------------------------------------------------------

# C = 0.835 + 0.055 ctrim of nominal, so a ramp r times nominal wants the code
# nearest (1/r - 0.835)/0.055
@pytest.mark.parametrize("ramp, code", [(680, 3), (548, 7), (816, 0), (748, 1)])
def test_ctrim_from_ramp(image, ramp, code):
    figures = run(image, cycles=CALIBRATED, f_band0=3250.0, ramp_nominal=680, ramp_cycles=ramp)
    assert figures["cal_fail"] == 0
    assert abs(figures["ramp_count"] - ramp) <= 2
    assert figures["ctrim"] == code


@pytest.mark.parametrize("ramp, cause", [(480, FAIL_RC_RANGE), (3000, FAIL_RAMP_TIME)])
def test_ramp_out_of_range_fails(image, ramp, cause):
    figures = run(image, cycles=CALIBRATED, f_band0=3250.0, ramp_nominal=680, ramp_cycles=ramp)
    assert figures["state"] == STATE_FAIL
    assert figures["fail_cause"] == cause
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Lock and loss
# ----------------------------------------------------------------------------

def test_lock_after_256_clean_cycles(image):
    figures = run(image, cycles=CALIBRATED, f_band0=3250.0)
    assert figures["state"] == STATE_CLOSED
    assert figures["locked"] == 1
    assert figures["lock_events"] == 1
    assert 256 <= figures["first_lock"] - figures["first_done"] <= 262
    assert figures["irq_status"] & IRQ_LOCK and figures["irq_status"] & IRQ_DONE
    assert figures["irq_cleared"] == 0


# Four slips 85 cycles apart span 256 cycles and are a loss; 86 apart are not
@pytest.mark.parametrize("every, lost", [(85, True), (86, False)])
def test_slip_rate_boundary(image, every, lost):
    figures = run(image, cycles=CALIBRATED + 2000, f_band0=3250.0,
                  slip_from=400, slip_to=400 + 8 * every, slip_every=every)
    assert figures["lock_events"] >= 1
    assert figures["first_lock"] < figures["first_done"] + 400
    assert (figures["loss_events"] == 1) == lost
    if lost:
        assert figures["last_loss_cause"] == LOSS_SLIPS
        assert figures["irq_status"] & IRQ_LOSS


@pytest.mark.parametrize("ppm, lost", [(40.0, True), (10.0, False)])
def test_frequency_loss(image, ppm, lost):
    figures = run(image, cycles=CALIBRATED + 67000, f_band0=3250.0, lock_ppm=ppm)
    assert figures["lock_events"] >= 1
    assert (figures["loss_events"] == 1) == lost
    if lost:
        assert figures["last_loss_cause"] == LOSS_FREQUENCY


def test_no_lock_times_out(image):
    figures = run(image, cycles=CALIBRATED + 67000, f_band0=3250.0,
                  slip_from=0, slip_to=10 ** 6, slip_every=200)
    assert figures["lock_events"] == 0
    assert figures["loss_events"] == 1
    assert figures["last_loss_cause"] == LOSS_TIMEOUT


@pytest.mark.parametrize("relock", [1, 0])
def test_relock_after_loss(image, relock):
    figures = run(image, cycles=160000, f_band0=3250.0, auto_relock=relock,
                  slip_from=400, slip_to=440, slip_every=10)
    assert figures["loss_events"] >= 1
    if relock:
        assert figures["done_events"] >= 2
        assert figures["rc_valid"] == 1
    else:
        assert figures["done_events"] == 1
        assert figures["state"] == STATE_CLOSED


# ----------------------------------------------------------------------------
# Channel words
# ----------------------------------------------------------------------------

def test_channel_change_moves_band(image):
    figures = run(image, cycles=CALIBRATED + 40000, f_band0=3250.0, f_step=14.0,
                  second_word=word(26, 4915), second_at=CALIBRATED)
    # 3.325 GHz lies 5 MHz above band 5 and 9 MHz below band 6
    assert figures["channel"] == word(26, 4915)
    assert figures["band"] == 5
    assert figures["done_events"] == 1
    assert figures["busy"] == 1


@pytest.mark.parametrize("bad", [word(25, 4913), word(26, 7209), word(27, 0), word(26, 8191)])
def test_bad_channel_keeps_loop(image, bad):
    figures = run(image, cycles=CALIBRATED + 1000, f_band0=3250.0,
                  second_word=bad, second_at=CALIBRATED)
    assert figures["channel_error"] == 1
    assert figures["channel"] == word(26, 3276)
    assert figures["irq_status"] & IRQ_CHANNEL
    assert figures["state"] == STATE_CLOSED and figures["locked"] == 1
    assert figures["done_events"] == 1


@pytest.mark.parametrize("edge", [word(25, 4914), word(26, 7208)])
def test_channel_range_ends_accepted(image, edge):
    figures = run(image, cycles=2000, second_word=edge, second_at=500)
    assert figures["channel_error"] == 0
    assert figures["channel"] == edge


def test_apb_errors(image):
    figures = run(image, cycles=2000)
    assert figures["bad_write_error"] == 1
    assert figures["bad_read_error"] == 1
