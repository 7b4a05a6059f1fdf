import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import albrix_model as m  # noqa: E402
import model_bench as bench  # noqa: E402

STEP = 4.0


def table(offset_mv=0.0, step_mv=STEP, calen_mv=STEP / 2, tap_kick_mv=0.0, **extra):
    """Parameters of an ideal converter: every cell centred offset_mv above its nominal threshold."""
    sizes = {}
    for size in range(m.SIZES):
        sizes[f"t{20 * size:03d}"] = {
            "base_mv": [20 * size + offset_mv, 20 * size + offset_mv],
            "weights_mv": [step_mv / 2 * 2 ** b for b in range(m.BITS)],
            "calen_shift_mv": calen_mv,
            "tap_kick_mv": tap_kick_mv,
        }
    result = {"sizes": sizes, "ladder_gain_error": 0.0, "shared_kick_mv": 0.0}
    result.update(extra)
    return result


def ideal(**kwargs):
    return m.parameters_from_dict(table(**kwargs))


# thresholds

def test_threshold_at_the_ends_and_the_middle():
    size = ideal().sizes[3]
    assert m.threshold_mv(size, 16, 0) == pytest.approx(60 + STEP / 2)
    assert m.threshold_mv(size, 15, 0) == pytest.approx(60 - STEP / 2)
    assert m.threshold_mv(size, 31, 0) == pytest.approx(60 + 15.5 * STEP)
    assert m.threshold_mv(size, 0, 0) == pytest.approx(60 - 15.5 * STEP)


def test_threshold_follows_the_prior():
    parameters = table()
    parameters["sizes"]["t140"]["base_mv"] = [141.0, 139.0]
    size = m.parameters_from_dict(parameters).sizes[7]
    assert m.threshold_mv(size, 16, 0) - m.threshold_mv(size, 16, 1) == pytest.approx(2.0)


def test_calibration_and_conversion_thresholds():
    size = ideal(calen_mv=2.0, tap_kick_mv=3.0).sizes[7]
    assert m.calibration_threshold_mv(size, 16, 0) == pytest.approx(140 + 2 - 5)
    assert m.conversion_threshold_mv(size, 16, 0) == pytest.approx(140 + 2)
    assert size.calibration_offset_mv == pytest.approx(5.0)


def test_taps_with_gain_error():
    assert m.tap_mv(14, 0.05) == pytest.approx(133.0)
    assert m.tap_mv(0, 0.05) == pytest.approx(-133.0)
    assert m.tap_mv(7, 0.05) == 0.0


def test_shared_kick_counts_the_other_fourteen():
    parameters = ideal(shared_kick_mv=2.8)
    assert m.shared_kick_mv(parameters, 14, [1] * 15) == pytest.approx(2.8)
    assert m.shared_kick_mv(parameters, 0, [0] * 15) == pytest.approx(2.8)
    assert m.shared_kick_mv(parameters, 7, [1] * 7 + [0] * 8) == pytest.approx(0.0)
    assert m.shared_kick_mv(parameters, 10, [1] * 11 + [0] * 4) == pytest.approx(2.8 * 6 / 14)


# search

def test_search_lands_on_the_nearest_code():
    # Vb 10 mV high: V_cal(13) = tap - 2 mV and V_cal(14) = tap + 2 mV, so code 13
    # and a conversion threshold exactly on the tap.
    parameters = ideal(offset_mv=10.0)
    for comparator in (0, 3, 7, 12, 14):
        code, saturated = m.search(parameters, comparator)
        assert (code, saturated) == (13, False)
        size = parameters.sizes[m.size_of(comparator)]
        assert m.conversion_threshold_mv(size, code, 0) == pytest.approx(20 * m.size_of(comparator))


def test_search_with_the_calen_shift_of_the_wrong_sign_lands_a_step_low():
    code, _ = m.search(ideal(offset_mv=10.0, calen_mv=-STEP / 2), 14)
    assert code == 12


def test_search_sees_the_tap_kick():
    code, _ = m.search(ideal(offset_mv=10.0, tap_kick_mv=3.0), 14)
    assert code == 14


def test_search_saturates_both_ways():
    assert m.search(ideal(offset_mv=100.0), 14) == (0, True)
    assert m.search(ideal(offset_mv=-100.0), 14) == (31, True)
    codes, saturated = m.calibrate(ideal(offset_mv=-100.0))
    assert saturated and codes == [31] * 15


class Sequence:
    """Stands in for the random generator: hands out the given noise values in order."""

    def __init__(self, values):
        self.values = list(values)

    def normal(self, mean, sigma):
        return self.values.pop(0)


def test_search_keeps_a_bit_on_two_votes_of_three_and_skips_two():
    # Every threshold sits 1 mV above the tap, so a decision is 1 only with +5 mV of noise.
    parameters = ideal(offset_mv=1.0, step_mv=1e-4, calen_mv=0.0)
    parameters.noise_sigma_mv = 1.0
    first = [0.0]
    bit4 = [0.0, 0.0, 5.0, 5.0, -5.0]
    bit3 = [5.0, 5.0, -5.0, -5.0, 5.0]
    rest = [0.0] * 15
    sequence = Sequence(first + bit4 + bit3 + rest)
    assert m.search(parameters, 14, rng=sequence) == (16, False)
    assert not sequence.values


# encoder and figures

@pytest.mark.parametrize("therm,code", [
    ([0] * 15, 0),
    ([1] * 15, 15),
    ([1, 1, 1, 0, 1] + [0] * 10, 4),
    ([1, 1, 0, 1, 0, 0] + [0] * 9, 3),
    ([1] * 9 + [0] * 6, 9),
])
def test_encoder(therm, code):
    assert m.encode(therm) == code


def test_linearity_of_nominal_levels():
    levels = [m.nominal_level_mv(k) for k in range(1, 16)]
    assert m.linearity(levels) == (pytest.approx(0.0), pytest.approx(0.0))


@pytest.mark.parametrize("first,second", [(6.0, -8.0), (-8.0, 6.0)])
def test_linearity_picks_the_worst_in_either_order(first, second):
    levels = [m.nominal_level_mv(k) for k in range(1, 16)]
    levels[3] += first
    levels[10] += second
    dnl, inl = m.linearity(levels)
    assert inl == pytest.approx(0.4)
    assert dnl == pytest.approx(0.4)


@pytest.mark.parametrize("levels", [[0.0] * 14, [0.0] * 14 + [math.nan], None])
def test_linearity_refuses_bad_levels(levels):
    with pytest.raises(m.ModelError):
        m.linearity(levels)


def test_ideal_converter_levels():
    parameters = ideal(offset_mv=10.0)
    codes, saturated = m.calibrate(parameters)
    levels = m.Converter(parameters, codes).transition_levels_mv()
    nominal = [m.nominal_level_mv(k) for k in range(1, 16)]
    assert not saturated
    assert np.max(np.abs(np.array(levels) - nominal)) <= 2 * m.RAMP_STEP_MV


def test_ladder_gain_error_scales_the_levels():
    parameters = ideal(offset_mv=0.0, step_mv=0.5, calen_mv=0.25)
    parameters.ladder_gain_error = 0.05
    codes, _ = m.calibrate(parameters)
    levels = m.Converter(parameters, codes).transition_levels_mv()
    assert levels[14] == pytest.approx(133.0, abs=0.3)
    assert levels[0] == pytest.approx(-133.0, abs=0.3)


def test_sine_codes_of_an_ideal_converter():
    parameters = ideal(offset_mv=10.0)
    codes, _ = m.calibrate(parameters)
    converter = m.Converter(parameters, codes)
    n = np.arange(m.SINE_SAMPLES)
    x = m.SINE_AMPLITUDE_MV * np.sin(2 * np.pi * m.SINE_BIN * n / m.SINE_SAMPLES + 0.3)
    expected = [int(np.sum(value > np.array([m.nominal_level_mv(k) for k in range(1, 16)]))) for value in x]
    assert converter.sine_codes(m.SINE_BIN) == expected


def test_input_pole_costs_amplitude():
    parameters = ideal(offset_mv=10.0)
    codes, _ = m.calibrate(parameters)
    parameters.input_pole_hz = 100e6
    low = m.Converter(parameters, codes).sine_codes(m.NYQUIST_BIN)
    assert max(low) - min(low) <= 6
    parameters.input_pole_hz = math.inf
    full = m.Converter(parameters, codes).sine_codes(m.NYQUIST_BIN)
    assert max(full) - min(full) == 15


def test_sampling_spread_costs_enob_at_nyquist_only_where_it_is():
    parameters = ideal(offset_mv=10.0)
    codes, _ = m.calibrate(parameters)
    clean = m.enob(m.Converter(parameters, codes).sine_codes(m.NYQUIST_BIN), m.NYQUIST_BIN)
    parameters.sampling_offset_ps = (0, 0, 0, 0, 0, 0, 0, 100.0)
    skewed = m.enob(m.Converter(parameters, codes).sine_codes(m.NYQUIST_BIN), m.NYQUIST_BIN)
    assert clean > 3.8
    assert skewed < clean - 0.2


def test_evaluate_of_an_ideal_converter():
    result = m.evaluate(ideal(offset_mv=10.0))
    assert result["cal_sat"] == 0
    assert result["dnl_lsb"] < 0.01 and result["inl_lsb"] < 0.01
    assert 3.8 < result["enob"] < 4.2


def test_a_two_step_residual_shows_in_inl():
    # c of the wrong sign: every search lands a step low in its own frame, so the
    # upper levels sit 4 mV low and the lower ones, whose cells see the input
    # swapped, 4 mV high. The middle code loses 8 mV.
    result = m.evaluate(ideal(offset_mv=10.0, calen_mv=-STEP / 2))
    assert result["inl_lsb"] == pytest.approx(STEP / m.LSB_MV, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(2 * STEP / m.LSB_MV, abs=0.01)


# parameters in and out

@pytest.mark.parametrize("damage", [
    lambda t: t.pop("sizes"),
    lambda t: t.pop("ladder_gain_error"),
    lambda t: t["sizes"].pop("t060"),
    lambda t: t["sizes"]["t140"].pop("tap_kick_mv"),
    lambda t: t["sizes"]["t140"].__setitem__("weights_mv", [1, 2, 4, 8]),
    lambda t: t["sizes"]["t140"].__setitem__("weights_mv", [1, 2, -4, 8, 16]),
    lambda t: t["sizes"]["t020"].__setitem__("base_mv", [20.0, "x"]),
    lambda t: t.__setitem__("shared_kick_mv", math.nan),
    lambda t: t.__setitem__("noise_sigma_mv", -0.1),
    lambda t: t.__setitem__("sampling_offset_ps", [0.0] * 7),
    lambda t: t.__setitem__("input_pole_hz", 0.0),
])
def test_damaged_parameters_fail(damage):
    parameters = table()
    damage(parameters)
    with pytest.raises(m.ModelError):
        m.parameters_from_dict(parameters)


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text('{"sizes": ')
    assert m.main([str(path)]) == 1
    assert "no figure" in capsys.readouterr().out
    assert m.main([str(tmp_path / "missing.json")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table(offset_mv=10.0)))
    assert m.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = " in out and "enob = " in out


# bench arithmetic

def synthetic_runs(parameters):
    """Thresholds that block runs of the given parameter table would give."""
    coarse_list = bench.coarse_copies()
    coarse = []
    for copy in coarse_list:
        size = parameters.sizes[copy.size]
        coarse.append(m.threshold_mv(size, copy.code, 0))
    fine_list = bench.fine_copies(coarse)
    fine, taps = [], {}
    for k, copy in enumerate(fine_list):
        size = parameters.sizes[copy.size]
        if copy.kind == "fixture":
            value = m.threshold_mv(size, copy.code, copy.prior or 0) - (size.calen_shift_mv if copy.calen else 0)
        elif copy.kind == "ladder":
            pair = 20 * copy.size * (1 - parameters.ladder_gain_error)
            value = m.calibration_threshold_mv(size, 16, 0) - pair
            taps[k] = (140 * (1 - parameters.ladder_gain_error), pair)
        else:
            value = m.threshold_mv(size, 16, 0) + parameters.shared_kick_mv
        fine.append(value)
    delays = {2 * size: 250.0 + size for size in range(m.SIZES)}
    return coarse, coarse_list, fine, fine_list, taps, delays


def test_bench_recovers_known_parameters():
    source = table(offset_mv=3.0, calen_mv=2.1, tap_kick_mv=1.7, shared_kick_mv=-1.2, ladder_gain_error=0.02)
    source["sizes"]["t080"]["weights_mv"] = [2.1, 4.0, 8.3, 15.9, 33.0]
    source["sizes"]["t080"]["base_mv"] = [83.0, 84.5]
    parameters = m.parameters_from_dict(source)
    recovered = bench.parameters_from_runs(*synthetic_runs(parameters))
    assert recovered["ladder_gain_error"] == pytest.approx(0.02)
    assert recovered["shared_kick_mv"] == pytest.approx(-1.2)
    assert recovered["sampling_offset_ps"] == pytest.approx([s - 3.5 for s in range(8)])
    for name, size in source["sizes"].items():
        got = recovered["sizes"][name]
        assert got["weights_mv"] == pytest.approx(size["weights_mv"])
        assert got["base_mv"] == pytest.approx(size["base_mv"])
        assert got["calen_shift_mv"] == pytest.approx(2.1)
        assert got["tap_kick_mv"] == pytest.approx(1.7)


def log_of(values):
    return "\n".join(f"threshold {k} {v - 0.0625:.4f} {v + 0.0625:.4f}" for k, v in enumerate(values)) + "\n"


def test_bench_reads_its_log():
    copies = bench.coarse_copies()[:2]
    values, taps, delays, poles = bench.parse_log(log_of([5.0, -60.0]), 0, copies, 10, "test")
    assert values == pytest.approx([5.0, -60.0])


@pytest.mark.parametrize("text,status", [
    (log_of([5.0, -60.0]), 1),
    (log_of([5.0]), 0),
    ("Error: no such vector\n" + log_of([5.0, -60.0]), 0),
    (log_of([65.9375, -60.0]), 0),
    (log_of([5.0, -127.9375]), 0),
    ("", 0),
])
def test_bench_refuses_a_failed_or_pinned_run(text, status):
    copies = bench.coarse_copies()[:2]
    with pytest.raises(bench.BenchError):
        bench.parse_log(text, status, copies, 10, "test")


def test_bench_refuses_a_ladder_run_without_taps():
    copies = [c for c in bench.fine_copies([0.0, -64.0] * 8) if c.kind == "ladder"][:1]
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_of([copies[0].centre_mv]), 0, copies, 6, "test")


def test_bench_refuses_a_shared_run_without_its_pole():
    copies = [c for c in bench.fine_copies([0.0, -64.0] * 8) if c.kind == "shared"]
    text = log_of([copies[0].centre_mv])
    with pytest.raises(bench.BenchError):
        bench.parse_log(text, 0, copies, 7, "test")
    values, _, _, poles = bench.parse_log(text + "input_pole_hz 0 1.5e9\n", 0, copies, 7, "test")
    assert poles == {0: 1.5e9}


def test_decks_hold_fifteen_tails_a_bias():
    copies = bench.fine_copies([20.0 * s + d for s in range(8) for d in (2, -64)])
    parts = bench.partition(copies)
    assert sorted(k for part in parts for k in part) == list(range(len(copies)))
    for part in parts:
        text = bench.deck([copies[k] for k in part], 1, "header.spice", "cells.spice")
        comparators = sum(1 for line in text.splitlines() if line.startswith("X") and " cmp_t" in line)
        stand_ins = sum(1 for line in text.splitlines() if line.startswith("XL_"))
        biases = sum(1 for line in text.splitlines() if line.startswith("XBIAS_"))
        assert comparators + stand_ins == 15 * biases
