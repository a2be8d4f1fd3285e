# ----------------------------------------------------------------------------
# test_logic_bench.py  measurements and judgements of the logic bench
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import logic_bench as bench  # noqa: E402


def figures(**values):
    base = {name: 0 for name in bench.FIELDS}
    base.update(values)
    return base


# ----------------------------------------------------------------------------
# Gain curves
# ----------------------------------------------------------------------------

def test_r12_table_integrates_gains():
    table = bench.r12_table()
    assert table[0] == 0.0
    assert table[2] == pytest.approx(21.9e6)
    assert table[6] == pytest.approx(44.2e6)


# 113.5 MHz/V at 0.50 V is the 3.30 GHz channel's gain in the first loop
@pytest.mark.parametrize("v, gain", [(0.35, 97e6), (0.45, 122e6), (0.50, 113.5e6),
                                     (0.55, 105e6), (0.85, 12e6), (0.2, 97e6), (1.0, 12e6)])
def test_r12_gain_at_step_centres(v, gain):
    assert bench.r12_gain(v) == pytest.approx(gain)


FIT = """
    function automatic real vco_table(int band, int point);
        case (band * 100 + point)
            500   : return 3.1000000000e+09;
            501   : return 3.1080000000e+09;
            502   : return 3.1200000000e+09;
            503   : return 3.1300000000e+09;
            504   : return 3.1350000000e+09;
            505   : return 3.1370000000e+09;
            506   : return 3.1375000000e+09;
            default: return 0.0;
        endcase
    endfunction
"""


@pytest.mark.parametrize("v, gain", [(0.35, 80e6), (0.40, 100e6), (0.45, 120e6), (0.55, 100e6),
                                     (0.60, 75e6), (0.65, 50e6), (0.95, 5e6)])
def test_fit_gain_at_step_centres(v, gain):
    assert bench.kvco_of_fit(FIT, 5, v) == pytest.approx(gain)


def test_fit_gain_missing_band_fails():
    with pytest.raises(ValueError):
        bench.kvco_of_fit(FIT, 6, 0.5)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trim, kvco, vdd, gain", [
    (32, 80e6, 1.2, 1.0),
    (32, 160e6, 1.2, 2.0),
    (0, 80e6, 1.2, 0.5),
    (53, 60e6, 1.2, 85 / 64 * 0.75),
    (32, 80e6, 1.26, 1.05),
])
def test_loop_gain_known(trim, kvco, vdd, gain):
    assert bench.loop_gain(figures(trim=trim, vctrl_mv=600), lambda v: kvco, vdd) == pytest.approx(gain)


def test_loop_gain_reads_gain_at_lock_voltage():
    seen = []
    bench.loop_gain(figures(trim=32, vctrl_mv=553), lambda v: seen.append(v) or 80e6)
    assert seen == [pytest.approx(0.553)]


# ----------------------------------------------------------------------------
# Lock judgements
# ----------------------------------------------------------------------------

def test_lock_never_wrong_without_lock():
    assert bench.lock_never_wrong(figures(lock_events=0))


@pytest.mark.parametrize("longest, right", [(69999, True), (70000, False)])
def test_lock_held_with_fault_is_wrong(longest, right):
    result = bench.lock_never_wrong(figures(lock_events=2, loss_events=2, longest_lock=longest))
    assert result == right


def test_lock_without_loss_is_wrong():
    assert not bench.lock_never_wrong(figures(lock_events=1, loss_events=0, longest_lock=300))


def test_lock_ended_by_band_step_is_not_wrong():
    assert bench.lock_never_wrong(figures(lock_events=1, loss_events=0, step_events=1,
                                          longest_lock=6731))


@pytest.mark.parametrize("edges, right", [(8192, True), (8193, True), (8194, False), (8190, False)])
def test_settled_in_lock_counts_edges(edges, right):
    result = bench.settled_in_lock(figures(state=bench.STATE_CLOSED, locked=1,
                                           fb_edges_tail=edges, tail_cycles=8192))
    assert result == right


# ----------------------------------------------------------------------------
# Parser and model variants
# ----------------------------------------------------------------------------

def test_parse_reads_every_field():
    text = "\n".join(f"{name} = {k}" for k, name in enumerate(bench.FIELDS))
    parsed = bench.parse(text + "\n- S i m u l a t i o n   R e p o r t\n")
    assert parsed["state"] == 0 and parsed[bench.FIELDS[-1]] == len(bench.FIELDS) - 1


@pytest.mark.parametrize("text", [
    "state 3",
    "\n".join(f"{name} = 1" for name in bench.FIELDS[1:]),
    "\n".join(f"{name} = 1" for name in bench.FIELDS).replace("band = 1", "band = x"),
])
def test_parse_rejects_garbled(text):
    with pytest.raises(ValueError):
        bench.parse(text)


def test_variant_needs_the_fit_functions():
    with pytest.raises(ValueError):
        bench.variant_text("localparam real VDD = 1.2;\n")


# ----------------------------------------------------------------------------
# Temperature ramp
# ----------------------------------------------------------------------------

def ramp(**values):
    base = dict(state=bench.STATE_CLOSED, locked=1, fb_edges_tail=8192, tail_cycles=8192,
                done_events=1, lock_events=2, step_events=1, irq_status=37,
                longest_gap=4352, vctrl_min_mv=315, vctrl_max_mv=814)
    base.update(values)
    return figures(**base)


def test_temperature_step_within_gap_passes():
    assert bench.temperature_failures(ramp()) == []


def test_temperature_lock_held_passes():
    assert bench.temperature_failures(ramp(lock_events=1, step_events=0, irq_status=5,
                                           longest_gap=0)) == []


@pytest.mark.parametrize("gap, right", [(bench.STEP_GAP, True), (bench.STEP_GAP + 1, False),
                                        (2 * bench.STEP_GAP, False)])
def test_temperature_gap_limit(gap, right):
    assert (bench.temperature_failures(ramp(longest_gap=gap)) == []) == right


def test_step_gap_covers_three_tap_counts():
    assert 3 * 16384 < bench.STEP_GAP < 80000


# ----------------------------------------------------------------------------
# Loop gain after a band step
# ----------------------------------------------------------------------------

def stepped(samples, step_events=None):
    """Figures with (band, trim, vctrl_mv) or (band, trim, vctrl_mv, cold) sampled after each step."""
    values = {f"step{k}_{name}": -1 for k in range(bench.STEP_SLOTS)
              for name in ("band", "trim", "vctrl_mv", "cold")}
    for k, sample in enumerate(samples):
        band, trim, millivolts, cold = (*sample, 0)[:4]
        values.update({f"step{k}_band": band, f"step{k}_trim": trim, f"step{k}_vctrl_mv": millivolts,
                       f"step{k}_cold": cold})
    return figures(step_events=len(samples) if step_events is None else step_events, **values)


def band_gain(gains):
    """Constant local gain of each band, whatever the voltage and temperature."""
    return lambda band, v, cold: gains[band]


def test_step_gain_known_answer():
    # trim 32 at 1.2 V is 100 uA, so 80 and 88 MHz/V give gains 1.0 and 1.1
    gains, failures = bench.step_gains(stepped([(16, 32, 600), (17, 32, 450)]),
                                       band_gain({16: 80e6, 17: 88e6}))
    assert gains == pytest.approx([1.0, 1.1]) and failures == []


def test_step_gain_reads_its_own_band_and_trim():
    # trim 48 is 1.25 times the current, so 64 MHz/V is nominal
    gains, failures = bench.step_gains(stepped([(5, 48, 500)]), band_gain({5: 64e6, 6: 80e6}))
    assert gains == pytest.approx([1.0]) and failures == []


def test_step_gain_reads_the_voltage():
    gains, _ = bench.step_gains(stepped([(3, 32, 450)]), lambda band, v, cold: 80e6 * v / 0.6)
    assert gains == pytest.approx([0.75])


def test_step_gain_reads_the_cold_share():
    # halfway to cold the gain has moved by half of 16 MHz/V
    gains, _ = bench.step_gains(stepped([(3, 32, 600, 500)]), lambda band, v, cold: 80e6 + cold * 16e6)
    assert gains == pytest.approx([1.1])


def test_cold_gains_from_the_shift_table():
    text = "\n".join(f"            {k}: return {1e7 + 1e6 * k * k:.6e};" for k in range(7))
    assert bench.cold_gains_of(text) == pytest.approx([1e7 * (2 * k + 1) for k in range(6)])


def test_cold_gains_need_every_point():
    with pytest.raises(ValueError):
        bench.cold_gains_of("            0: return 1.0e7;\n")


def test_step_without_a_lock_fails():
    _, failures = bench.step_gains(stepped([(3, 32, 600)], step_events=2), band_gain({3: 80e6}))
    assert failures == ["no lock sampled after step 1"]


def test_sample_without_a_step_fails():
    _, failures = bench.step_gains(stepped([(3, 32, 600)], step_events=0), band_gain({3: 80e6}))
    assert failures


def test_steps_past_the_slots_are_not_asked_for():
    samples = [(3, 32, 600)] * bench.STEP_SLOTS
    gains, failures = bench.step_gains(stepped(samples, step_events=bench.STEP_SLOTS + 2),
                                       band_gain({3: 80e6}))
    assert len(gains) == bench.STEP_SLOTS and failures == []


def results_with(*gain_lists):
    cases = []
    for gains in gain_lists:
        case = bench.Case("temperature")
        case.step_gains = list(gains)
        cases.append((case, ""))
    return cases


@pytest.mark.parametrize("first, second", [([1.02, 0.91], [1.08]), ([1.08], [1.02, 0.91])])
def test_step_gain_error_takes_the_worst_either_order(first, second):
    assert bench.step_gain_error_pct(results_with(first, second)) == pytest.approx(9.0)


def test_step_gain_error_without_steps_fails():
    with pytest.raises(ValueError):
        bench.step_gain_error_pct(results_with([], []))


@pytest.mark.parametrize("values", [
    dict(irq_status=5),
    dict(step_events=0, lock_events=1, irq_status=37, longest_gap=0),
    dict(lock_events=1),
    dict(loss_events=1),
    dict(done_events=2),
    dict(cal_fail=1),
    dict(vctrl_min_mv=299),
    dict(vctrl_max_mv=901),
    dict(locked=0),
])
def test_temperature_breaks_fail(values):
    assert bench.temperature_failures(ramp(**values))
