#!/usr/bin/env python3
"""Codes, reversals and transition error of the ramp, and the DEC window against CLKD."""
import os
from pathlib import Path

import numpy as np

import measure

# a code appears after the third CLKD edge from the evaluation that made it
LATENCY = 3
PREAMBLE_NS = 140.0
RAMP_NS = 152.0
LSB_MV = 20.0
DEC_WINDOW_NS = (0.1, 1.0)
DECS = [f"dec{i}" for i in range(15)]
NAMES = ["clkd", "cal_done", "cal_sat", "code0", "code1", "code2", "code3", "inp", "inn", "clka"] + DECS


def window_delays(time, waves, vdd):
    """DEC against the CLKD edge of its evaluation, over the steps and the ramp."""
    return measure.dec_delays(time, waves["clka"], waves["clkd"], [waves[d] for d in DECS], vdd,
                              PREAMBLE_NS * 1e-9, time[-1])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = measure.read_wrdata(run / "ramp.txt", NAMES)
    start = measure.calibrated_start(time, waves["cal_done"], waves["cal_sat"], vdd)
    if start > PREAMBLE_NS * 1e-9:
        raise measure.MeasureError(f"CAL_DONE rose at {start * 1e9:.1f} ns, after the record began")

    delays = window_delays(time, waves, vdd)
    early, late = delays.min() * 1e9, delays.max() * 1e9
    print(f"dec_early_ns = {early:.4f}")
    print(f"dec_late_ns = {late:.4f}")
    if not (DEC_WINDOW_NS[0] <= early and late <= DEC_WINDOW_NS[1]):
        # the window rows judge this; no code figure is printed from such a record
        print(f"ramp: no code figure: DEC changes {early:.3f} to {late:.3f} ns after CLKD, "
              f"outside {DEC_WINDOW_NS[0]} to {DEC_WINDOW_NS[1]} ns")
        return

    # codes of the ramp, each against the input at its own evaluation edge
    evaluations = measure.rising_edges(time, waves["clka"], 0.5 * vdd)
    ramp_edges = evaluations[evaluations >= RAMP_NS * 1e-9]
    clkd_edges = measure.rising_edges(time, waves["clkd"], 0.5 * vdd)
    # the CLKD edge of an evaluation is the one nearest its CLKA edge
    first = measure.paired_edges(ramp_edges[:1], clkd_edges)[0] + LATENCY
    count = len(clkd_edges) - first - 1
    edges, codes = measure.code_record(time, waves, vdd, clkd_edges[first] - 1e-12, count)
    sampled = ramp_edges[:count]
    inputs = 1e3 * (measure.sample_at(time, waves["inp"], sampled) - measure.sample_at(time, waves["inn"], sampled))

    np.savetxt(run / "ramp_codes.txt", np.column_stack([inputs, codes]), fmt=["%.3f", "%d"])
    levels = measure.ramp_transitions(inputs, codes)
    print(f"codes = {len(set(codes.tolist()))}")
    print(f"reversals = {measure.reversals(codes)}")
    print(f"transition_error_mv = {measure.worst_transition_error(levels, LSB_MV):.3f}")


if __name__ == "__main__":
    measure.run_post("ramp", main)
