import math
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import stimulus
from test_post_scripts import PERIOD, STEP, VDD, ramp_record, write_record

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement_bench as bench  # noqa: E402
import albrix_model as m  # noqa: E402
from test_model import table  # noqa: E402


# largest gap

def test_largest_gap_known_answer():
    model = {1: -138.2, 2: -120.0, 3: -100.4}
    transistor = {1: -140.7, 2: -119.5, 3: -100.4}
    gap, worst = measure.largest_gap(model, transistor, [1, 2, 3])
    assert gap == pytest.approx(2.5)
    assert worst == 1


@pytest.mark.parametrize("model_level", [23.0, 17.0])
def test_largest_gap_either_sign(model_level):
    gap, _ = measure.largest_gap({9: model_level}, {9: 20.0}, [9])
    assert gap == pytest.approx(3.0)


@pytest.mark.parametrize("offsets,worst", [
    ((1.0, -2.5), 5),
    ((-2.5, 1.0), 4),
])
def test_largest_gap_picks_the_worst_in_either_order(offsets, worst):
    transistor = {4: -80.0, 5: -60.0}
    model = {4: -80.0 + offsets[0], 5: -60.0 + offsets[1]}
    gap, where = measure.largest_gap(model, transistor, [4, 5])
    assert gap == pytest.approx(2.5)
    assert where == worst


@pytest.mark.parametrize("model,transistor,transitions", [
    ({1: 0.0, 2: 1.0}, {1: 0.0}, [1, 2]),
    ({1: 0.0}, {1: 0.0, 2: 1.0}, [1, 2]),
    ({1: math.nan}, {1: 0.0}, [1]),
    ({1: 0.0}, {1: 0.0}, []),
])
def test_largest_gap_refuses_missing_or_garbled_levels(model, transistor, transitions):
    with pytest.raises(measure.MeasureError):
        measure.largest_gap(model, transistor, transitions)


# codes

def test_matching_codes():
    assert measure.matching_codes([11, 15, 15, 16], [11, 15, 14, 16]) == 3
    assert measure.matching_codes([14, 15], [15, 14]) == 0


@pytest.mark.parametrize("first,second", [([15] * 15, [15] * 14), ([], [])])
def test_matching_codes_refuses_unequal_lists(first, second):
    with pytest.raises(measure.MeasureError):
        measure.matching_codes(first, second)


def bus(time, codes, change=None):
    """Five bit waves of a trim bus, codes[0] before change and codes[1] after it."""
    waves = []
    for b in range(5):
        before, after = ((codes[0] >> b) & 1, (codes[-1] >> b) & 1)
        level = np.where(time < (change if change is not None else np.inf), before, after)
        waves.append(VDD * level.astype(float))
    return waves


def test_held_codes_read_each_bus():
    time = np.linspace(0, 10e-9, 101)
    codes = measure.held_codes(time, [bus(time, [11]), bus(time, [21]), bus(time, [0])], VDD, [2e-9, 9e-9])
    assert codes == [11, 21, 0]


def test_held_codes_refuse_a_bus_that_changes():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError, match="bus 1"):
        measure.held_codes(time, [bus(time, [11]), bus(time, [15, 14], 5e-9)], VDD, [2e-9, 9e-9])


def test_held_codes_refuse_a_bit_between_levels():
    time = np.linspace(0, 10e-9, 101)
    waves = bus(time, [15])
    waves[4] = np.full_like(time, 0.5 * VDD)
    with pytest.raises(measure.MeasureError):
        measure.held_codes(time, [waves], VDD, [2e-9])


# schedule

def test_agreement_points_step_through_every_window():
    points = np.array(stimulus.agreement_points())
    assert np.all(np.diff(points) > 0)
    windows = stimulus.agreement_windows()
    for low, high in windows:
        inside = points[(points >= low) & (points <= high)]
        assert np.allclose(np.diff(inside), stimulus.AGREEMENT_STEP_MV)
        assert inside[0] - low < stimulus.AGREEMENT_STEP_MV and high - inside[-1] < stimulus.AGREEMENT_STEP_MV
    assert len(points) == sum(len(points[(points >= low) & (points <= high)]) for low, high in windows)

    # the outer windows reach two trim steps inward, mirrored
    assert windows[0][1] - stimulus.nominal_mv(1) >= 8.0
    assert windows[14][0] - stimulus.nominal_mv(15) <= -8.0
    for k in range(2, 15):
        assert windows[k - 1][0] - stimulus.nominal_mv(k) <= -3.0
    for mv in points:
        stimulus.dac_code(mv)


# the bench on synthetic records

def fine_level(threshold):
    points = np.array(stimulus.agreement_points())
    return 0.5 * (points[points <= threshold].max() + points[points > threshold].min())


def write_run(folder, offsets, trims, trim_change=None):
    time, waves, thresholds = ramp_record(offsets, schedule=stimulus.agreement_points())
    write_record(folder / "ramp.txt", time, waves, bench.ramp_post.NAMES)

    # trims on a coarser time axis of their own, to keep the files small
    coarse = np.linspace(time[0], time[-1], 400)
    trim_waves = {"cal_done": np.interp(coarse, time, waves["cal_done"])}
    for i, code in enumerate(trims):
        change = trim_change if i == 3 else None
        for b, wave in enumerate(bus(coarse, [code, code ^ 1] if change else [code], change)):
            trim_waves[f"trim{i}_{b}"] = wave
    write_record(folder / "trims.txt", coarse, trim_waves, ["cal_done"] + bench.TRIMS)
    return thresholds


def test_record_gives_fine_levels_and_trims(tmp_path):
    offsets = {1: -1.6, 8: 0.3, 15: -5.3}
    trims = [11] + [15] * 13 + [12]
    thresholds = write_run(tmp_path, offsets, trims)
    levels, got, codes = bench.transistor_record(tmp_path, VDD)
    assert got == trims
    assert levels[1] == pytest.approx(-141.75)
    assert levels[15] == pytest.approx(134.25)
    for k in range(1, 16):
        assert levels[k] == pytest.approx(fine_level(thresholds[k - 1]))
    assert len(set(codes.tolist())) == 16


def test_record_with_a_trim_change_after_cal_done_is_refused(tmp_path):
    write_run(tmp_path, {}, [15] * 15, trim_change=40 * PERIOD)
    with pytest.raises(measure.MeasureError, match="bus 3"):
        bench.transistor_record(tmp_path, VDD)


def test_record_with_a_level_outside_its_window_is_refused(tmp_path):
    write_run(tmp_path, {6: 5.0}, [15] * 15)
    levels, _, _ = bench.transistor_record(tmp_path, VDD)
    assert 6 not in levels


class FakeRun:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status

    def terminate(self):
        self.status = -15


def fake_bench(monkeypatch, tmp_path, offsets, trims, status=0, log="", parameters=None):
    ideal = table(offset_mv=10.0)

    def start_ramp(run_dir):
        write_run(run_dir, offsets, trims)
        (run_dir / "agreement.log").write_text(log)
        return FakeRun(status)

    monkeypatch.setattr(bench, "start_ramp", start_ramp)
    monkeypatch.setattr(bench.model_bench, "measure_parameters", parameters or (lambda run_dir: (ideal, None)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return m.parameters_from_dict(ideal)


def figures_of(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def ideal_codes():
    codes, _ = m.calibrate(m.parameters_from_dict(table(offset_mv=10.0)))
    return codes


@pytest.mark.parametrize("offsets,gap", [
    ({3: 2.6, 12: -1.1}, 2.25),
    ({3: -1.1, 12: 2.6}, 2.25),
    ({9: -1.6}, 1.75),
])
def test_bench_prints_the_largest_gap(monkeypatch, tmp_path, capsys, offsets, gap):
    # The ideal model lands every search where its levels sit on nominal, and
    # transitions without an offset sit 1 mV above it (1.25 mV on the grid).
    trims = ideal_codes()
    parameters = fake_bench(monkeypatch, tmp_path, offsets, trims)
    predicted = m.Converter(parameters, trims).transition_levels_mv()
    assert np.max(np.abs(np.array(predicted) - [stimulus.nominal_mv(k) for k in range(1, 16)])) < 0.05
    assert bench.run() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["transition_error_mv"] == pytest.approx(gap, abs=0.05)
    assert figures["codes_reproduced"] == 15


def test_bench_counts_the_codes_the_model_reproduces(monkeypatch, tmp_path, capsys):
    trims = ideal_codes()
    trims[2] ^= 1
    trims[9] ^= 2
    fake_bench(monkeypatch, tmp_path, {}, trims)
    assert bench.run() == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert figures["codes_reproduced"] == 13
    # Comparator 9 two codes up moves transition 10 up by two 4 mV steps, past
    # the record's level 1.25 mV above nominal. Comparator 2, one code down in
    # the swapped frame, moves transition 3 up by one step.
    assert figures["transition_error_mv"] == pytest.approx(2 * 4.0 - 1.25, abs=0.05)
    assert "largest gap at transition 10" in out


@pytest.mark.parametrize("status,log,offsets", [
    (1, "", {}),
    (0, "Error: no such vector\n", {}),
    (0, "doAnalyses: TRAN:  Timestep too small\ntimestep too small\n", {}),
    (0, "", {15: 5.0}),
])
def test_bench_fails_without_a_figure(monkeypatch, tmp_path, capsys, status, log, offsets):
    fake_bench(monkeypatch, tmp_path, offsets, [15] * 15, status=status, log=log)
    assert bench.run() == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "transition_error_mv" not in out


def test_bench_fails_when_the_block_runs_fail(monkeypatch, tmp_path, capsys):
    def broken(run_dir):
        raise bench.model_bench.BenchError("coarse0: ngspice failed (exit 1)")

    fake_bench(monkeypatch, tmp_path, {}, [15] * 15, parameters=broken)
    assert bench.run() == 1
    assert "transition_error_mv" not in capsys.readouterr().out


def test_bench_fails_on_a_missing_trim_record(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {}, [15] * 15)
    original = bench.start_ramp

    def without_trims(run_dir):
        run = original(run_dir)
        (run_dir / "trims.txt").unlink()
        return run

    monkeypatch.setattr(bench, "start_ramp", without_trims)
    assert bench.run() == 1
    assert "transition_error_mv" not in capsys.readouterr().out
