#!/usr/bin/env python3
"""Residual threshold of comparator 14 after the search, the worse prior."""
import os
from pathlib import Path

import numpy as np

import measure
import residual_stimulus as stimulus


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["clka", "dec14", "cal_done", "cal_sat"] + [f"trim{b}" for b in range(5)]
    time, waves = measure.read_wrdata(run / "residual.txt", names)

    # the other searches see no comparator and saturate, so only CAL_DONE counts here
    done = measure.rising_edges(time, waves["cal_done"], 0.75 * vdd)
    if not len(done) or done[0] > (stimulus.START_NS - 1.0) * 1e-9:
        raise measure.MeasureError("CAL_DONE did not rise before the test conversions")

    edges = measure.rising_edges(time, waves["clka"], 0.5 * vdd)
    edges = edges[edges >= (stimulus.START_NS - 1.0) * 1e-9]
    tests = stimulus.schedule()
    if len(edges) < 2 * len(tests) + 1:
        raise measure.MeasureError(f"{len(edges)} clock edges for {len(tests)} tests")

    # DEC of each conversion, read just before the next evaluation
    decisions = measure.sample_at(time, waves["dec14"], edges[1:2 * len(tests) + 1] - 0.1e-9) > 0.5 * vdd
    forced, tested = decisions[0::2], decisions[1::2]
    priors = np.array([prior for prior, _ in tests])
    if np.any(forced != (priors == 1)):
        raise measure.MeasureError("a forcing conversion did not give its prior")
    inputs = np.array([test for _, test in tests])
    thresholds = measure.prior_thresholds(inputs, priors, tested.astype(int))

    code = sum(int(measure.sample_at(time, waves[f"trim{b}"], [time[-1]])[0] > 0.5 * vdd) << b
               for b in range(5))
    print(f"trim_code = {code}")
    for prior in (0, 1):
        print(f"threshold_prior{prior}_mv = {thresholds[prior]:.3f}")
    residual = max(abs(thresholds[p] - stimulus.THRESHOLD_MV) for p in (0, 1))
    print(f"residual_mv = {residual:.3f}")


if __name__ == "__main__":
    measure.run_post("residual", main)
