#!/usr/bin/env python3
"""Codes, reversals and transition levels of the ramp, and the DEC window against CLKD."""
import os
from pathlib import Path

import numpy as np

import measure
import stimulus

DEC_WINDOW_NS = (0.1, 1.0)
# the bench DAC gives its levels exactly, so a sampled input sits within this of its entry
SCHEDULE_TOLERANCE_MV = 0.05
DECS = [f"dec{i}" for i in range(15)]
NAMES = ["clkd", "cal_done", "cal_sat", "code0", "code1", "code2", "code3", "inp", "inn", "clka"] + DECS


def window_delays(time, waves, vdd):
    """DEC against the CLKD edge of its evaluation, from CAL_DONE over the steps and the ramp."""
    start = measure.calibrated_start(time, waves["cal_done"], waves["cal_sat"], vdd)
    return measure.dec_delays(time, waves["clka"], waves["clkd"], [waves[d] for d in DECS], vdd,
                              start, time[-1])


def ramp_record(time, waves, vdd, steps=None, points=None):
    """Input at each ramp evaluation and the code that it gave.

    steps and points are the schedule's lead-in and ramp, by default those of the ramp bench.
    """
    steps = stimulus.ramp_steps() if steps is None else steps
    points = stimulus.ramp_points() if points is None else points
    start = measure.calibrated_start(time, waves["cal_done"], waves["cal_sat"], vdd)
    evaluations = measure.rising_edges(time, waves["clka"], 0.5 * vdd)
    evaluations = evaluations[evaluations >= start]
    sampled = 1e3 * (measure.sample_at(time, waves["inp"], evaluations)
                     - measure.sample_at(time, waves["inn"], evaluations))
    first = measure.match_schedule(sampled, list(steps) + list(points), SCHEDULE_TOLERANCE_MV)
    count = len(steps) + len(points)
    inputs = sampled[first:first + count]

    # the CLKD edge of an evaluation is the one nearest its CLKA edge
    clkd_edges = measure.rising_edges(time, waves["clkd"], 0.5 * vdd)
    code_edge = measure.paired_edges(evaluations[first:first + 1], clkd_edges)[0] + stimulus.CODE_LATENCY
    if code_edge >= len(clkd_edges):
        raise measure.MeasureError("the record ends before the first code")
    _, codes = measure.code_record(time, waves, vdd, clkd_edges[code_edge] - 1e-12, count)

    # Each full-scale step must read the end code, otherwise the latency does
    # not match the logic and every level would come out shifted.
    expected = [stimulus.COMPARATORS if mv > 0 else 0 for mv in steps]
    if codes[:len(steps)].tolist() != expected:
        raise measure.MeasureError(f"the full-scale steps read codes {codes[:len(steps)].tolist()}, "
                                   f"expected {expected}: inputs and codes are not paired")
    return inputs[len(steps):], codes[len(steps):]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.read_wrdata(run / "ramp.txt", NAMES)

    delays = window_delays(time, waves, vdd)
    early, late = delays.min() * 1e9, delays.max() * 1e9
    print(f"dec_early_ns = {early:.4f}")
    print(f"dec_late_ns = {late:.4f}")
    if not (DEC_WINDOW_NS[0] <= early and late <= DEC_WINDOW_NS[1]):
        # the window rows judge this; no code figure is printed from such a record
        print(f"ramp: no code figure: DEC changes {early:.3f} to {late:.3f} ns after CLKD, "
              f"outside {DEC_WINDOW_NS[0]} to {DEC_WINDOW_NS[1]} ns")
        return

    inputs, codes = ramp_record(time, waves, vdd)
    np.savetxt(run / "ramp_codes.txt", np.column_stack([inputs, codes]), fmt=["%.3f", "%d"])
    # A transition that falls between two windows is left without a level
    # rather than given one 10 mV coarse.
    levels = measure.ramp_transitions(inputs, codes, resolution=stimulus.RAMP_STEP_MV)
    print(f"codes = {len(set(codes.tolist()))}")
    print(f"reversals = {measure.reversals(codes)}")
    for k in sorted(levels):
        print(f"t{k}_mv = {levels[k]:.3f}")
    # A missing or unresolved transition leaves its row without a figure, so
    # that row fails while the code rows are still judged.
    try:
        error = measure.worst_transition_error(levels, stimulus.LSB_MV,
                                               transitions=range(1, stimulus.COMPARATORS + 1))
    except measure.MeasureError as err:
        print(f"ramp: no transition error: {err}")
        return
    print(f"transition_error_mv = {error:.3f}")


if __name__ == "__main__":
    measure.run_post("ramp", main)
