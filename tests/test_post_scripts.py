import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ramp_post
import residual_post
import stimulus

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 1.2
PERIOD = 2e-9
STEP = 20e-12


# synthetic records, one conversion a clock period

def clock(time, delay):
    phase = np.mod(time - delay, PERIOD)
    rising = np.clip(phase / 50e-12, 0, 1)
    falling = np.clip(1 - (phase - PERIOD / 2) / 50e-12, 0, 1)
    return VDD * np.where(phase < PERIOD / 2, rising, falling)


def held(time, values, change):
    """values[n] from change + (n - 1) periods on; values[0] before that."""
    cycle = np.floor((time - change) / PERIOD).astype(int) + 1
    return np.asarray(values, dtype=float)[np.clip(cycle, 0, len(values) - 1)]


def write_record(path, time, waves, names):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def run_post(script, folder):
    env = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(BENCHES / script)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


# residual

def search_inputs(thresholds):
    """Inputs and decisions of the bench's search against a comparator with a threshold per prior."""
    trial = [1 << (stimulus.SEARCH_STEPS - 1)] * 2
    inputs, decisions = [], []
    previous = 0
    low = stimulus.search_low_mv()
    for bit in reversed(range(stimulus.SEARCH_STEPS)):
        for prior in (0, 1):
            for level in ((1 if prior else -1) * stimulus.FORCE_MV, low + trial[prior] * stimulus.DAC_STEP_MV):
                decision = int(level > thresholds[previous])
                inputs.append(level)
                decisions.append(decision)
                previous = decision
            if decisions[-1]:
                trial[prior] &= ~(1 << bit)
            if bit:
                trial[prior] |= 1 << (bit - 1)
    return inputs, decisions


def residual_record(thresholds, done_cycle=8, trim_code=21):
    inputs, decisions = search_inputs(thresholds)
    inputs = [0.0] * (done_cycle + 1) + inputs + [0.0] * 3
    decisions = [0] * (done_cycle + 1) + decisions + [0] * 3
    time = np.arange(0, (len(inputs) + 1) * PERIOD, STEP)
    clka_delay = 0.6e-9
    waves = {
        "clka": clock(time, clka_delay),
        "dec14": VDD * held(time, decisions, clka_delay + 0.4e-9 + PERIOD),
        "cal_done": VDD * (time > done_cycle * PERIOD + clka_delay + 0.2e-9),
        # the pair's other searches see no comparator and saturate
        "cal_sat": VDD * (time > done_cycle * PERIOD),
        "finished": VDD * (time > (len(inputs) - 1) * PERIOD),
    }
    diff = held(time, inputs, clka_delay + 1.1e-9) * 1e-3
    waves["inp"], waves["inn"] = 0.8 + diff / 2, 0.8 - diff / 2
    for b in range(5):
        waves[f"trim{b}"] = np.full_like(time, VDD * ((trim_code >> b) & 1))
    return time, waves


@pytest.mark.parametrize("thresholds,expected", [
    ((141.3, 142.1), (141.375, 142.125)),
    ((142.1, 141.3), (142.125, 141.375)),
])
def test_residual_thresholds_keep_their_prior(thresholds, expected):
    time, waves = residual_record(thresholds)
    found = residual_post.thresholds(time, waves, VDD)
    assert found[0] == pytest.approx(expected[0])
    assert found[1] == pytest.approx(expected[1])


@pytest.mark.parametrize("thresholds,residual,signed", [
    ((141.3, 142.1), 2.125, 1.75),
    ((142.1, 141.3), 2.125, 1.75),
    ((138.6, 139.2), 1.375, -1.125),
    ((137.4, 143.1), 3.125, 0.25),
])
def test_residual_post_figures(tmp_path, thresholds, residual, signed):
    time, waves = residual_record(thresholds)
    write_record(tmp_path / "residual.txt", time, waves, residual_post.NAMES)
    done, figures = run_post("residual_post.py", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["trim_code"] == 21
    assert figures["residual_mv"] == pytest.approx(residual)
    assert figures["residual_signed_mv"] == pytest.approx(signed)


@pytest.mark.parametrize("thresholds", [(149.0, 141.0), (141.0, 131.0)])
def test_residual_post_pinned_search_prints_nothing(tmp_path, thresholds):
    time, waves = residual_record(thresholds)
    write_record(tmp_path / "residual.txt", time, waves, residual_post.NAMES)
    done, figures = run_post("residual_post.py", tmp_path)
    assert done.returncode == 1
    assert "no figure" in done.stdout and "search" in done.stdout
    assert not figures


def test_residual_post_truncated_search_prints_nothing(tmp_path):
    time, waves = residual_record((141.3, 142.1))
    keep = time < 40e-9
    write_record(tmp_path / "residual.txt", time[keep], {k: v[keep] for k, v in waves.items()},
                 residual_post.NAMES)
    done, figures = run_post("residual_post.py", tmp_path)
    assert done.returncode == 1 and not figures


def test_residual_post_without_cal_done(tmp_path):
    time, waves = residual_record((141.3, 142.1))
    waves["cal_done"] = 0 * waves["cal_done"]
    write_record(tmp_path / "residual.txt", time, waves, residual_post.NAMES)
    done, figures = run_post("residual_post.py", tmp_path)
    assert done.returncode == 1 and "CAL_DONE" in done.stdout and not figures


# ramp

def ramp_thresholds(offsets):
    return [stimulus.nominal_mv(k) + offsets.get(k, 1.0) for k in range(1, 16)]


def ramp_record(offsets, done_cycle=6, latency=stimulus.CODE_LATENCY, shift=0, schedule=None):
    thresholds = ramp_thresholds(offsets)
    schedule = stimulus.ramp_schedule() if schedule is None else schedule
    inputs = [-stimulus.STEP_MV] * (done_cycle + 1 + shift) + schedule + [schedule[-1]] * 6
    time = np.arange(0, (len(inputs) + 1) * PERIOD, STEP)
    clka_delay, clkd_delay = 0.6e-9, 0.7e-9
    waves = {
        "clka": clock(time, clka_delay),
        "clkd": clock(time, clkd_delay),
        "cal_done": VDD * (time > done_cycle * PERIOD + clkd_delay + 0.1e-9),
        "cal_sat": np.zeros_like(time),
    }
    diff = held(time, inputs, clka_delay + 1.1e-9)
    waves["inp"], waves["inn"] = 0.8 + diff * 1e-3 / 2, 0.8 - diff * 1e-3 / 2
    for i, level in enumerate(thresholds):
        above = np.array([x > level for x in inputs], dtype=float)
        # comparators 0 to 6 work in the swapped frame
        waves[f"dec{i}"] = VDD * held(time, above if i >= 7 else 1 - above, clka_delay + 0.4e-9 + PERIOD)
    codes = np.array([sum(x > level for level in thresholds) for x in inputs])
    registered = np.concatenate([np.zeros(latency, dtype=int), codes])
    for b in range(4):
        waves[f"code{b}"] = VDD * held(time, (registered >> b) & 1, clkd_delay + 0.05e-9 + PERIOD)
    return time, waves, thresholds


def expected_level(threshold):
    points = np.array(stimulus.ramp_points())
    below = points[points <= threshold].max()
    above = points[points > threshold].min()
    return 0.5 * (below + above)


def test_ramp_record_pairs_each_input_with_its_code():
    time, waves, _ = ramp_record({})
    inputs, codes = ramp_post.ramp_record(time, waves, VDD)
    assert list(inputs) == pytest.approx(stimulus.ramp_points())
    thresholds = ramp_thresholds({})
    assert list(codes) == [sum(x > t for t in thresholds) for x in stimulus.ramp_points()]


@pytest.mark.parametrize("error", [-1, 1])
def test_ramp_record_with_another_latency_refused(error):
    time, waves, _ = ramp_record({}, latency=stimulus.CODE_LATENCY + error)
    with pytest.raises(ramp_post.measure.MeasureError, match="not paired"):
        ramp_post.ramp_record(time, waves, VDD)


def test_ramp_record_started_before_cal_done_refused():
    time, waves, _ = ramp_record({}, shift=-1)
    with pytest.raises(ramp_post.measure.MeasureError, match="schedule"):
        ramp_post.ramp_record(time, waves, VDD)


@pytest.mark.parametrize("offsets,worst", [
    ({1: -10.3, 15: 3.0}, 1),
    ({1: -3.0, 15: 12.4}, 15),
    ({8: 4.6, 9: -5.1}, 9),
    ({8: -5.1, 9: 4.6}, 8),
])
def test_ramp_post_levels_and_worst_error(tmp_path, offsets, worst):
    time, waves, thresholds = ramp_record(offsets)
    write_record(tmp_path / "ramp.txt", time, waves, ramp_post.NAMES)
    done, figures = run_post("ramp_post.py", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["codes"] == 16
    assert figures["reversals"] == 0
    for k in range(1, 16):
        assert figures[f"t{k}_mv"] == pytest.approx(expected_level(thresholds[k - 1]))
    error = abs(expected_level(thresholds[worst - 1]) - stimulus.nominal_mv(worst))
    assert figures["transition_error_mv"] == pytest.approx(error)
    assert figures["transition_error_mv"] >= abs(offsets[worst]) - 1.0
    assert 0.1 <= figures["dec_early_ns"] <= figures["dec_late_ns"] <= 1.0


def test_ramp_post_missing_transition_prints_no_error(tmp_path):
    # comparator 14 never fires inside the ramp's span
    time, waves, _ = ramp_record({15: 30.0})
    write_record(tmp_path / "ramp.txt", time, waves, ramp_post.NAMES)
    done, figures = run_post("ramp_post.py", tmp_path)
    assert done.returncode == 0
    assert "no transition error" in done.stdout and "transition 15" in done.stdout
    assert "transition_error_mv" not in figures
    assert figures["codes"] == 15


@pytest.mark.parametrize("offsets,transition", [
    ({15: 17.0}, 15),          # beyond the outer window
    ({8: -9.0}, 8),            # an inner one below its window
    ({3: 8.0}, 3),             # and one above
])
def test_ramp_post_transition_between_windows_gets_no_level(tmp_path, offsets, transition):
    time, waves, _ = ramp_record(offsets)
    write_record(tmp_path / "ramp.txt", time, waves, ramp_post.NAMES)
    done, figures = run_post("ramp_post.py", tmp_path)
    assert done.returncode == 0
    assert f"t{transition}_mv" not in figures
    assert "transition_error_mv" not in figures
    assert f"transition {transition}" in done.stdout
    assert figures["codes"] == 16 and figures["reversals"] == 0


def test_ramp_schedule_spans_every_window():
    points = stimulus.ramp_points()
    assert np.all(np.diff(points) > 0)
    assert points[0] < stimulus.nominal_mv(1) - stimulus.LSB_MV
    assert points[-1] > stimulus.nominal_mv(15) + stimulus.LSB_MV
    for low, high in stimulus.ramp_windows():
        inside = [p for p in points if low <= p <= high]
        assert np.allclose(np.diff(inside), stimulus.RAMP_STEP_MV)
        assert inside[0] - low < stimulus.RAMP_STEP_MV and high - inside[-1] < stimulus.RAMP_STEP_MV
    for mv in stimulus.ramp_schedule():
        stimulus.dac_code(mv)


# decision time

def edge_record(delay_a, delay_b, decision):
    """Two clock edges; each copy's outputs split the given delays after them and DEC ends at decision."""
    time = np.arange(0, 4.35e-9, 2e-12)
    clk = clock(time, 0.4e-9)
    waves = {"clk": clk}
    for copy, delay in (("a", delay_a), ("b", delay_b)):
        split = np.zeros_like(time)
        for edge in (0.4e-9 + 25e-12, 2.4e-9 + 25e-12):
            split += np.clip((time - edge - delay) / 20e-12 + 0.5, 0, 1) * (time < edge + 1e-9)
        waves[f"outp_{copy}"] = VDD * (1 - split) if decision else np.full_like(time, VDD)
        waves[f"outn_{copy}"] = np.full_like(time, VDD) if decision else VDD * (1 - split)
        waves[f"dec_{copy}"] = np.full_like(time, VDD * decision)
    return time, waves


def write_edges(folder, code, delays):
    names = ["clk", "outp_a", "outn_a", "outp_b", "outn_b", "dec_a", "dec_b"]
    for sign, decision in (("1", 1), ("-1", 0)):
        time, waves = edge_record(*delays[sign], decision)
        columns = []
        for name in names:
            columns += [time, waves[name]]
        np.savetxt(folder / f"edge_c{code}_{sign}.txt", np.column_stack(columns), fmt="%.9e")


@pytest.mark.parametrize("slow_code", [16, 19])
def test_decision_post_takes_the_slowest_code_and_copy(tmp_path, slow_code):
    fast = {"1": (0.50e-9, 0.52e-9), "-1": (0.51e-9, 0.53e-9)}
    slow = {"1": (0.50e-9, 0.61e-9), "-1": (0.64e-9, 0.55e-9)}
    for code in (16, 19):
        write_edges(tmp_path, code, slow if code == slow_code else fast)
    done, figures = run_post("decision_post.py", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["decision_ns"] == pytest.approx(0.64, abs=0.003)
    other = 19 if slow_code == 16 else 16
    assert figures[f"decision_code{other}_ns"] == pytest.approx(0.53, abs=0.003)


def test_decision_post_without_code_16_prints_nothing(tmp_path):
    write_edges(tmp_path, 18, {"1": (0.5e-9, 0.5e-9), "-1": (0.5e-9, 0.5e-9)})
    done, figures = run_post("decision_post.py", tmp_path)
    assert done.returncode == 1 and "code 16" in done.stdout and not figures


def test_decision_post_with_one_sign_missing_prints_nothing(tmp_path):
    write_edges(tmp_path, 16, {"1": (0.5e-9, 0.5e-9), "-1": (0.5e-9, 0.5e-9)})
    write_edges(tmp_path, 18, {"1": (0.5e-9, 0.5e-9), "-1": (0.5e-9, 0.5e-9)})
    (tmp_path / "edge_c18_-1.txt").unlink()
    done, figures = run_post("decision_post.py", tmp_path)
    assert done.returncode == 1 and not figures
