import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import albrix_model as m  # noqa: E402
import logic_bench as bench  # noqa: E402

STEP = 4.0


def table(offset_mv=0.0, hysteresis_mv=0.0):
    """Parameters of an ideal converter: every cell centred offset_mv above its nominal threshold."""
    sizes = {}
    for size in range(m.SIZES):
        base = 20 * size + offset_mv
        sizes[f"t{20 * size:03d}"] = {
            "base_mv": [base + hysteresis_mv / 2, base - hysteresis_mv / 2],
            "weights_mv": [STEP / 2 * 2 ** b for b in range(m.BITS)],
            "calen_shift_mv": STEP / 2,
            "tap_kick_mv": 0.0,
        }
    return {"sizes": sizes, "ladder_gain_error": 0.0, "shared_kick_mv": 0.0}


def ideal(**kwargs):
    return m.parameters_from_dict(table(**kwargs))


# decisions on the taps

def test_decisions_flip_between_the_codes_either_side_of_the_tap():
    # Vb 10 mV high: V_cal(13) = tap - 2 mV and V_cal(14) = tap + 2 mV
    decisions = bench.calibration_table(ideal(offset_mv=10.0), np.zeros(15))
    for comparator in (0, 7, 14):
        assert list(decisions[comparator, :, 0]) == [1] * 14 + [0] * 18
        assert list(decisions[comparator, :, 1]) == [1] * 14 + [0] * 18
    assert bench.calibration_table(ideal(offset_mv=10.0), np.zeros(15))[14, 13, 0] == 1
    assert m.calibrate(ideal(offset_mv=10.0)) == ([13] * 15, False)


def test_an_offset_moves_only_its_own_comparator():
    offsets = np.zeros(15)
    offsets[3] = 8.0
    decisions = bench.calibration_table(ideal(offset_mv=10.0), offsets)
    assert list(decisions[3, :, 0]) == [1] * 12 + [0] * 20
    assert list(decisions[4, :, 0]) == [1] * 14 + [0] * 18


def test_decisions_follow_the_prior_inside_the_hysteresis():
    # V_cal(14) is tap + 1 mV after a 0 and tap - 1 mV after a 1
    offsets = np.zeros(15)
    offsets[14] = -2.0
    decisions = bench.calibration_table(ideal(offset_mv=10.0, hysteresis_mv=2.0), offsets)
    assert decisions[14, 14, 0] == 0
    assert decisions[14, 14, 1] == 1
    assert list(decisions[14, 13]) == [1, 1]
    assert list(decisions[14, 15]) == [0, 0]


def test_discharged_taps_give_no_difference():
    parameters = ideal(offset_mv=10.0)
    settled = bench.calibration_table(parameters, np.zeros(15))
    discharged = bench.calibration_table(parameters, np.zeros(15), settled=False)
    assert not discharged[14].any()
    assert not discharged[0].any()
    # the middle cell's taps are one node, settled or not
    assert np.array_equal(discharged[7], settled[7])


def test_ladder_gain_error_scales_the_taps():
    raw = table(offset_mv=10.0)
    raw["ladder_gain_error"] = 0.25
    # comparator 14 sees 105 mV, and V_cal(code) = 86 + 4 code passes it between codes 4 and 5
    decisions = bench.calibration_table(m.parameters_from_dict(raw), np.zeros(15))
    assert list(decisions[14, :, 0]) == [1] * 5 + [0] * 27


# conversion

def test_codes_and_decisions_of_an_ideal_converter():
    converter = m.Converter(ideal(offset_mv=10.0), [13] * 15)
    inputs = [-200.0, -150.0, -10.0, 10.0, 30.0, 150.0, 200.0, -200.0]
    decisions, codes = bench.conversion(converter, inputs)
    assert codes == [0, 0, 7, 8, 9, 15, 15, 0]
    # the swapped cells 0 to 6 decide 1 below their own threshold in the converter's frame
    assert decisions[0] == [1] * 7 + [0] * 8
    assert decisions[2] == [0] * 15
    assert decisions[4] == [0] * 7 + [1, 1] + [0] * 6
    assert decisions[6] == [0] * 7 + [1] * 8


def test_a_cell_that_never_flips_leaves_a_bubble_for_the_encoder():
    offsets = np.zeros(15)
    offsets[4] = 1000.0
    converter = m.Converter(ideal(offset_mv=10.0), [13] * 15, offsets)
    inputs = [-200.0, -90.0, -70.0, -50.0, 90.0, -200.0]
    decisions, codes = bench.conversion(converter, inputs)
    # cell 4 never decides 1, so its thermometer bit stays 1 and moves the codes next to it
    assert [d[4] for d in decisions] == [0] * 6
    assert codes == [0, 4, 5, 5, 12, 0]
    assert bench.conversion(m.Converter(ideal(offset_mv=10.0), [13] * 15), inputs)[1] == [0, 3, 4, 5, 12, 0]


def test_first_input_must_not_depend_on_the_priors():
    converter = m.Converter(ideal(offset_mv=10.0, hysteresis_mv=2.0), [13] * 15)
    with pytest.raises(bench.BenchError, match="depend on the priors"):
        bench.conversion(converter, [0.0, -200.0])
    with pytest.raises(bench.BenchError, match="depend on the priors"):
        bench.conversion(converter, [-200.0, 0.0])


def test_idle_cell_holding_a_one_is_refused_where_the_prior_matters():
    parameters = ideal(offset_mv=10.0, hysteresis_mv=2.0)
    offsets = np.zeros(15)
    settled = bench.calibration_table(parameters, offsets)
    assert bench.idle_decisions(parameters, offsets, settled) == [0] * 15
    # its threshold after a 0 and after a 1 straddle the tap at code 24
    offsets[7] = -41.5
    settled = bench.calibration_table(parameters, offsets)
    assert list(settled[7, 24]) == [0, 1]
    with pytest.raises(bench.BenchError, match="comparator 7"):
        bench.idle_decisions(parameters, offsets, settled)
    # a cell stuck at 1 has no prior to lose
    offsets[7] = -1000.0
    settled = bench.calibration_table(parameters, offsets)
    assert bench.idle_decisions(parameters, offsets, settled)[7] == 1


def test_input_schedule_is_fixed_and_starts_and_ends_at_full_scale():
    schedule = bench.input_schedule()
    assert schedule == bench.input_schedule()
    assert schedule[0] == schedule[-1] == -bench.FORCE_MV
    assert schedule[1:4] == [-170.0, -169.0, -168.0]
    assert max(schedule) == bench.FORCE_MV


# files

def test_words():
    decisions = np.zeros((32, 2), dtype=int)
    decisions[1, 1] = 1
    decisions[31, 0] = 1
    assert bench.table_word(decisions) == "4000000000000008"
    assert bench.trim_word([1] + [0] * 13 + [31], 1) == "fc" + "0" * 16 + "1"
    assert bench.sample_word([0] * 14 + [1], 15) == "7c000"
    assert bench.sample_word([1] + [0] * 14, 0) == "00001"
    with pytest.raises(bench.BenchError):
        bench.trim_word([32] + [0] * 14, 0)


def test_bench_files_of_one_scenario(tmp_path):
    cases = {"scenarios": [{"name": "ideal", "parameters": ideal(offset_mv=10.0), "offsets_mv": np.zeros(15)}],
             "runs": [{"scenario": 0, "release_ns": 0.5, "dec_delay_ns": 0.6, "reset_event": 2, "reset_cycles": 3}]}
    bench.write_bench_files(tmp_path, cases, [-200.0, -10.0, -200.0])
    assert (tmp_path / "expected.hex").read_text() == bench.trim_word([13] * 15, 0) + "\n"
    assert (tmp_path / "runs.txt").read_text() == "0 500 600 2 3\n"
    assert (tmp_path / "idle.hex").read_text() == "0000\n"
    assert (tmp_path / "conversion.hex").read_text().split() == ["0007f", "38000", "0007f"]
    assert len((tmp_path / "settled.hex").read_text().split()) == 15


# test inputs

def test_committed_cases_load():
    cases = bench.load_cases()
    names = [scenario["name"] for scenario in cases["scenarios"]]
    assert "missing reference" in names
    assert len(cases["runs"]) >= len(names)


def write_cases(path, edit):
    table = json.loads(bench.CASES.read_text())
    edit(table)
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.pop("runs"), "runs is missing"),
    (lambda t: t["scenarios"][0]["offsets_mv"].pop(), "offsets_mv needs 15"),
    (lambda t: t["scenarios"][0]["offsets_mv"].__setitem__(3, "1.0"), "offsets_mv needs 15"),
    (lambda t: t["scenarios"][0].__setitem__("parameters", "ss_hot"), "no parameter set"),
    (lambda t: t["parameters"]["tt"]["sizes"].pop("t060"), "t060"),
    (lambda t: t["scenarios"].append(dict(t["scenarios"][0])), "listed twice"),
    (lambda t: t["runs"][0].__setitem__("scenario", "nowhere"), "unknown scenario"),
    (lambda t: t["runs"][0].__setitem__("release_ns", 2.0), "within one cycle"),
    (lambda t: t["runs"][0].__setitem__("dec_delay_ns", 1.5), "0.1 to 1.0"),
    (lambda t: t["runs"][0].__setitem__("reset_after", "cal_sat"), "reset_after"),
    (lambda t: t["runs"][0].update(reset_after="cal_done"), "reset_cycles is missing"),
])
def test_garbled_cases_are_refused(tmp_path, edit, message):
    path = write_cases(tmp_path / "cases.json", edit)
    with pytest.raises(bench.BenchError, match=message):
        bench.load_cases(path)


def test_missing_or_unreadable_cases_are_refused(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.load_cases(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"scenarios\": [")
    with pytest.raises(bench.BenchError):
        bench.load_cases(tmp_path / "bad.json")


# build and output

MAKEFILE = """\
SOURCES := a.sv b.sv
MODELS = $(KIT)/cells.v \\
         $(KIT)/udp.v
TOOL := iverilog -g2012
ALL := $(SOURCES) $(MODELS)
"""


def test_make_variables():
    values = bench.make_variables(MAKEFILE, ("TOOL", "MODELS", "ALL"), {"KIT": "/kit"})
    assert values["TOOL"] == "iverilog -g2012"
    assert values["MODELS"].split() == ["/kit/cells.v", "/kit/udp.v"]
    assert values["ALL"].split() == ["a.sv", "b.sv", "/kit/cells.v", "/kit/udp.v"]
    with pytest.raises(bench.BenchError, match="KIT"):
        bench.make_variables(MAKEFILE, ("MODELS",), {})
    with pytest.raises(bench.BenchError, match="OTHER"):
        bench.make_variables(MAKEFILE, ("OTHER",), {"KIT": "/kit"})


def test_rtl_build_reads_the_project_makefile():
    command, sources = bench.rtl_build()
    assert command[0] == "iverilog"
    assert any(source.endswith("rtl/cal_search.sv") for source in sources)


def test_output_figures():
    text = "run 0: ...\nfailures = 3\nunknown_outputs = 0\nlogic bench finished\n"
    assert bench.parse_output(text) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\nlogic bench finished\n",
    "failures = 0\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\nlogic bench finished\n",
    "failures = x\nunknown_outputs = 0\nlogic bench finished\n",
    "failures = -1\nunknown_outputs = 0\nlogic bench finished\n",
    "",
])
def test_missing_or_garbled_output_is_refused(text):
    with pytest.raises(bench.BenchError):
        bench.parse_output(text)


# the model's search against the RTL's, where decisions alternate

def band_case(path):
    """ff_cold's parameter set, with comparator 7's tap midway between its thresholds after a 0 and after a 1 at code 15."""
    table = json.loads(bench.CASES.read_text())
    parameters = m.parameters_from_dict(table["parameters"]["ff_cold"])
    size = parameters.sizes[0]
    after_zero = m.calibration_threshold_mv(size, 15, 0)
    after_one = m.calibration_threshold_mv(size, 15, 1)
    assert after_one > after_zero
    offsets = [0.0] * 15
    offsets[7] = -(after_zero + after_one) / 2
    table["scenarios"] = [{"name": "ff_cold, alternating at code 15", "parameters": "ff_cold", "offsets_mv": offsets}]
    table["runs"] = [{"scenario": table["scenarios"][0]["name"], "release_ns": 0.5, "dec_delay_ns": 0.6}]
    path.write_text(json.dumps(table))
    return path


def test_rtl_search_ends_where_the_model_does_with_alternating_decisions(tmp_path, capsys):
    status = bench.main(["--cases", str(band_case(tmp_path / "cases.json")), "--out", str(tmp_path / "run")])
    output = capsys.readouterr().out
    if status != 0:
        raise RuntimeError(output)
    assert "failures = 0" in output.splitlines(), output
