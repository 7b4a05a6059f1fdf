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


def test_search_votes_on_the_second_to_fourth_of_six_decisions():
    # Every threshold sits 1 mV above the tap, so a decision is 1 only with +5 mV of noise.
    parameters = ideal(offset_mv=1.0, step_mv=1e-4, calen_mv=0.0)
    parameters.noise_sigma_mv = 1.0
    settle = [0.0] * m.SETTLE_EVALUATIONS
    bit4 = [5.0, 0.0, 5.0, 0.0, 5.0, 5.0]
    bit3 = [0.0, 5.0, 5.0, 0.0, 0.0, 0.0]
    rest = [0.0] * 18
    sequence = Sequence(settle + bit4 + bit3 + rest)
    assert m.search(parameters, 14, rng=sequence) == (8, False)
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
    (log_of([33.9375, -60.0]), 0),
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


# measured tap pairs

def test_search_follows_the_measured_tap_pairs():
    # Pair 5 sits 8 mV wide, so comparators 12 and 2 convert 8 mV out and the
    # steps on either side are 28 and 12 mV.
    pairs = [20.0 * size for size in range(m.SIZES)]
    pairs[5] += 8.0
    parameters = ideal(step_mv=1.0, calen_mv=0.5, tap_pairs_mv=pairs)
    assert m.own_tap_mv(parameters, 12) == pytest.approx(108.0)
    assert m.own_tap_mv(parameters, 2) == pytest.approx(108.0)
    result = m.evaluate(parameters)
    assert result["cal_sat"] == 0
    assert result["levels_mv"][12] == pytest.approx(108.0, abs=0.6)
    assert result["levels_mv"][2] == pytest.approx(-108.0, abs=0.6)
    assert result["dnl_lsb"] == pytest.approx(0.4, abs=0.05)
    assert result["inl_lsb"] == pytest.approx(0.4, abs=0.05)


def test_without_tap_pairs_the_gain_error_sets_the_taps():
    parameters = ideal(ladder_gain_error=0.05)
    assert m.own_tap_mv(parameters, 0) == pytest.approx(133.0)
    assert m.own_tap_mv(parameters, 14) == pytest.approx(133.0)


@pytest.mark.parametrize("pairs", [[0.0] * 7, [0.0] * 7 + [math.nan], [0.0] * 7 + ["140"], 140.0])
def test_garbled_tap_pairs_fail(pairs):
    with pytest.raises(m.ModelError):
        m.parameters_from_dict(table(tap_pairs_mv=pairs))


def test_calibration_takes_a_mismatch_offset_out():
    # +15 mV on comparator 12 and -13 mV on comparator 3, each in its own
    # frame: the searches move them back to within half a 4 mV step of their taps.
    parameters = ideal(offset_mv=10.0)
    offsets = np.zeros(m.COMPARATORS)
    offsets[12], offsets[3] = 15.0, -13.0
    codes, saturated = m.calibrate(parameters, offsets)
    assert not saturated
    assert codes[12] == 13 - 4 and codes[3] == 13 + 3
    levels = m.Converter(parameters, codes, offsets).transition_levels_mv()
    assert levels[12] == pytest.approx(100.0, abs=2.1)
    assert levels[3] == pytest.approx(-80.0, abs=2.1)
    untrimmed = m.Converter(parameters, [13] * m.COMPARATORS, offsets).transition_levels_mv()
    assert untrimmed[12] == pytest.approx(115.0, abs=0.1)
    assert untrimmed[3] == pytest.approx(-67.0, abs=0.1)


def test_offsets_are_drawn_with_the_given_sigma():
    parameters = ideal(mismatch_sigma_mv=12.0)
    offsets = np.concatenate([m.draw_offsets(parameters, np.random.default_rng(seed)) for seed in range(200)])
    assert np.std(offsets) == pytest.approx(12.0, rel=0.05)
    assert not np.any(m.draw_offsets(ideal(), np.random.default_rng(1)))


# bench: ladder, mismatch and noise arithmetic

def test_ladder_windows_sit_on_the_measured_pairs():
    coarse = [20.0 * s + d for s in range(m.SIZES) for d in (2, -62)]
    pairs = [0.0, 12.8, 25.6, 38.4, 51.2, 121.6, 134.4, 147.2]
    ladder = [c for c in bench.fine_copies(coarse, pairs) if c.kind == "ladder"]
    step = 64 / 16
    assert [c.centre_mv for c in ladder] == pytest.approx([20 * s + 2 - step / 2 - pairs[s] for s in range(m.SIZES)])
    nominal = [c for c in bench.fine_copies(coarse) if c.kind == "ladder"]
    assert nominal[5].centre_mv == pytest.approx(102 - step / 2 - 100)


def test_bench_passes_the_tap_pairs_on():
    parameters = ideal(ladder_gain_error=0.02)
    recovered = bench.parameters_from_runs(*synthetic_runs(parameters))
    assert recovered["tap_pairs_mv"] == pytest.approx([20 * s * 0.98 for s in range(m.SIZES)])
    assert m.parameters_from_dict(recovered).tap_pairs_mv[7] == pytest.approx(137.2)


def test_bench_reads_the_ladder_pairs():
    text = "".join(f"ladder_pair_mv {s} {20.1 * s:.3f}\n" for s in range(1, m.SIZES))
    assert bench.parse_ladder(text, 0) == pytest.approx([0.0] + [20.1 * s for s in range(1, m.SIZES)])
    with pytest.raises(bench.BenchError):
        bench.parse_ladder(text, 1)
    with pytest.raises(bench.BenchError):
        bench.parse_ladder(text.replace("ladder_pair_mv 4", "ladder_pair_mv x"), 0)


HEADER = """* ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header_swaps_the_low_voltage_section_only():
    swapped = bench.mismatch_header(HEADER)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in swapped
    assert "cornerMOShv.lib mos_ss\n" in swapped
    assert "seed=1" in swapped


@pytest.mark.parametrize("text", [
    HEADER.replace("cornerMOSlv", "cornerMOSxx"),
    HEADER + HEADER,
    bench.mismatch_header(HEADER),
    "",
])
def test_mismatch_header_refuses_an_unknown_header(text):
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(text)


def test_mismatch_sigma_is_pooled_over_pairs():
    # differences -4 and 2 mV: variance of one copy (16 + 4) / 2 / 2
    assert bench.mismatch_sigma_mv([10.0, 14.0, 0.0, -2.0]) == pytest.approx(math.sqrt(5.0))
    assert bench.mismatch_sigma_mv([14.0, 10.0, -2.0, 0.0]) == pytest.approx(math.sqrt(5.0))
    assert bench.mismatch_sigma_mv([110.0, 114.0, 0.0, -2.0]) == pytest.approx(math.sqrt(5.0))


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, math.nan], [5.0, 5.0, 7.0, 7.0], [], None])
def test_mismatch_sigma_refuses_bad_thresholds(values):
    with pytest.raises(bench.BenchError):
        bench.mismatch_sigma_mv(values)


def test_mismatch_copies_are_schematic_pairs():
    copies = bench.mismatch_copies([20.0 * s for s in range(m.SIZES)])
    assert [c.size for c in copies] == [s for s in range(bench.MISMATCH_SIZES) for _ in range(2)]
    assert all(c.kind == "fixture" and c.code == 16 and c.prior == 0 for c in copies)
    assert 7 not in [c.size for c in copies]


WHITE = np.logspace(6, 11, 101)


def test_white_noise_over_an_integration_window():
    # 10 nV/rtHz at the input integrated over 100 ps: sigma^2 = S / (2 T)
    output = np.full(WHITE.size, 2e-3 * 1e-8)
    sigma = bench.integrated_noise_mv(WHITE, output, np.full(WHITE.size, 1e-8), 100e-12)
    assert sigma == pytest.approx(1e-8 * math.sqrt(0.5 / 100e-12) * 1e3, rel=0.01)
    longer = bench.integrated_noise_mv(WHITE, output, np.full(WHITE.size, 1e-8), 200e-12)
    assert longer == pytest.approx(sigma / math.sqrt(2), rel=0.01)


def test_noise_is_referred_by_the_low_frequency_gain():
    # The gain falls tenfold above 10 GHz; the output noise there must not be
    # referred through the smaller gain.
    output = np.full(WHITE.size, 1e-11)
    falling = np.where(WHITE > 1e10, 1e-7, 1e-8)
    assert bench.integrated_noise_mv(WHITE, output, falling, 100e-12) == pytest.approx(
        bench.integrated_noise_mv(WHITE, output, np.full(WHITE.size, 1e-8), 100e-12))


@pytest.mark.parametrize("damage", [
    lambda f, o, i: (f[::-1], o, i),
    lambda f, o, i: (f, o[:-1], i),
    lambda f, o, i: (f, np.where(f > 1e9, np.nan, o), i),
    lambda f, o, i: (f, o, np.zeros_like(i)),
    lambda f, o, i: (f[:1], o[:1], i[:1]),
])
def test_noise_refuses_garbled_spectra(damage):
    spectra = damage(WHITE, np.full(WHITE.size, 1e-11), np.full(WHITE.size, 1e-8))
    with pytest.raises(bench.BenchError):
        bench.integrated_noise_mv(*spectra, 100e-12)


@pytest.mark.parametrize("window", [0.0, -1e-10, math.nan])
def test_noise_refuses_a_bad_window(window):
    with pytest.raises(bench.BenchError):
        bench.integrated_noise_mv(WHITE, np.full(WHITE.size, 1e-11), np.full(WHITE.size, 1e-8), window)


def test_bench_reads_a_spectrum(tmp_path):
    path = tmp_path / "noise0.txt"
    path.write_text("".join(f" {f:.6e} 1.0e-11 {f:.6e} 1.0e-08\n" for f in WHITE))
    frequencies, output, inputs = bench.read_spectrum(path)
    assert frequencies == pytest.approx(WHITE)
    assert output[0] == pytest.approx(1e-11) and inputs[-1] == pytest.approx(1e-8)
    path.write_text("1e6 1e-11\n1e7 1e-11\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(tmp_path / "missing.txt")


def test_bench_reads_the_integration_run():
    text = "".join(f"integration {k} {250 + k:.1f} 0.93\n" for k in range(m.SIZES))
    windows = bench.parse_integration(text, 0)
    assert windows[7] == pytest.approx((257.0, 0.93))
    with pytest.raises(bench.BenchError):
        bench.parse_integration(text.replace("integration 3 253.0", "integration 3 -1"), 0)
    with pytest.raises(bench.BenchError):
        bench.parse_integration(text, 1)


def test_noise_deck_holds_each_size_and_sweeps_its_own_source():
    levels = [0.9 + 0.01 * k for k in range(m.SIZES)]
    text = bench.noise_deck([20.0 * s for s in range(m.SIZES)], levels, "header.spice", "cells.spice")
    assert "VHP3 x3.dp 0 0.93000" in text and "VHN3 x3.dn 0 0.93000" in text
    assert "noise v(sp7,sn7) vip7 dec 20 1e+06 1e+11" in text
    assert "setplot noise15" in text
    assert "VIP7 inp7 0 dc 0.8700000 ac 1" in text
