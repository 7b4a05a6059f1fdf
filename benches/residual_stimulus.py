#!/usr/bin/env python3
"""Test inputs of the residual bench; typed out into benches/residual_stimulus.spice."""
from pathlib import Path

THRESHOLD_MV = 140.0
# 1 mV apart within 5 mV of the expected threshold, coarser outside
OFFSETS_MV = [-10.0, -7.0] + [float(k) for k in range(-5, 6)] + [7.0, 10.0]
START_NS = 140.5
FORCE_MV = 400.0
COMMON_MODE = 0.8
CYCLE_NS = 2.0


def schedule():
    """(prior, test input in mV) of every test conversion, in order."""
    return [(prior, THRESHOLD_MV + offset) for offset in OFFSETS_MV for prior in (0, 1)]


def source_lines():
    # each group is a forced 0, a test, a forced 1 and the test again; inputs
    # move 0.6 ns after the falling clock edge, while the comparators reset
    points = [(0.0, 0.0), (START_NS - 0.65, 0.0)]
    cycle = 0
    for prior, test in schedule():
        for diff in (FORCE_MV if prior else -FORCE_MV, test):
            start = START_NS + CYCLE_NS * cycle - 0.6
            points += [(start, diff), (start + CYCLE_NS - 0.05, diff)]
            cycle += 1
    lines = []
    for name, node, sign in (("VINP", "inp_src", 1), ("VINN", "inn_src", -1)):
        values = [f"{t:.2f}n {COMMON_MODE + sign * diff / 2000:.5f}" for t, diff in points]
        lines.append(f"{name} {node} 0 pwl(")
        lines += ["+ " + " ".join(values[i:i + 6]) for i in range(0, len(values), 6)]
        lines.append("+ )")
    return lines


def stop_ns():
    return START_NS + CYCLE_NS * 2 * len(schedule()) + 1.0


if __name__ == "__main__":
    text = ["* Typed out by benches/residual_stimulus.py; edit the script, not this file.",
            f"* Test inputs end at {stop_ns():.1f} ns."] + source_lines() + [""]
    Path(__file__).with_name("residual_stimulus.spice").write_text("\n".join(text))
