#!/usr/bin/env python3
"""Test inputs of the whole-converter benches; types out their tables for the bench-side logic."""
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL_PACKAGE = HERE.parent / "rtl" / "albrix_pkg.sv"


def rtl_constant(name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", RTL_PACKAGE.read_text())
    if match is None:
        raise ValueError(f"{name} is missing from {RTL_PACKAGE}")
    return int(match.group(1))


CYCLE_NS = 2.0
# CLKD edges from an evaluation to the edge that loads its code, as the RTL gives it
CODE_LATENCY = rtl_constant("CODE_LATENCY")
LSB_MV = 20.0
COMPARATORS = 15

# bench DAC: 12-bit two's complement differential input
DAC_BITS = 12
DAC_STEP_MV = 0.25

# residual search of comparator 14
THRESHOLD_MV = 140.0
SEARCH_STEPS = 6
FORCE_MV = 400.0

# ramp
STEP_MV = 200.0
FULL_SCALE_STEPS = 6
RAMP_STEP_MV = 2.0
# Points sit on the DAC step nearest the grid at which the continuous 1 mV/ns
# ramp of earlier runs was sampled at tt (0.69 mV past each even millivolt),
# so levels from the two ramps differ by 0.06 mV and can be compared as they are.
RAMP_PHASE_MV = 0.75
# Windows reach past the 6 mV of the transition_error row, so a transition
# that meets the row always gets a level. The outer transitions sat up to
# 12.4 mV outside their nominal levels before the neutralised pair, so their
# windows reach further out.
INNER_WINDOW_MV = (-7.5, 7.0)
OUTER_WINDOW_MV = (-8.0, 16.0)
SPARE_MV = 161.5

# agreement ramp
# A 1 mV step in a window about every nominal level. A search that lands one
# code away from its neighbours' moves a level by a step of about 4 mV, and
# at tt both outer comparators do, so their windows reach 8.25 mV inward. The
# inner windows hold every inner level of the first agreement run (2.25 mV
# below to 2.75 mV above nominal) with a step to spare. The run stays under
# 30 minutes, and a level outside its window leaves the bench without a figure.
AGREEMENT_STEP_MV = 1.0
AGREEMENT_WINDOW_MV = (-3.5, 4.0)
AGREEMENT_OUTER_WINDOW_MV = (-9.0, 3.0)

# sine
SINE_SAMPLES = 128


def nominal_mv(k):
    """Nominal level of transition k (code k - 1 to k), k = 1..15."""
    return (k - 8) * LSB_MV


def dac_code(mv):
    code = round(mv / DAC_STEP_MV)
    if abs(code * DAC_STEP_MV - mv) > 1e-9:
        raise ValueError(f"{mv} mV is not a multiple of the DAC step")
    if not -2 ** (DAC_BITS - 1) <= code < 2 ** (DAC_BITS - 1):
        raise ValueError(f"{mv} mV is outside the DAC range")
    return code


def transition_windows(inner_mv, outer_mv):
    """(low, high) input span in mV about each nominal level; the outer pair mirrors outer_mv about zero."""
    windows = []
    for k in range(1, COMPARATORS + 1):
        low, high = inner_mv
        if k == 1:
            low, high = -outer_mv[1], -outer_mv[0]
        elif k == COMPARATORS:
            low, high = outer_mv
        windows.append((nominal_mv(k) + low, nominal_mv(k) + high))
    return windows


def ramp_windows():
    """(low, high) input span in mV of each transition's window, in order."""
    return transition_windows(INNER_WINDOW_MV, OUTER_WINDOW_MV)


def ramp_points():
    """Rising ramp inputs in mV: a spare point below the first window, the windows, a spare point above."""
    points = [grid_below(-SPARE_MV)]
    for low, high in ramp_windows():
        point = grid_above(low)
        while point <= high:
            if point > points[-1]:
                points.append(point)
            point += RAMP_STEP_MV
    points.append(grid_above(SPARE_MV))
    return points


def grid_above(mv, step=RAMP_STEP_MV):
    steps = -(-(mv - RAMP_PHASE_MV) // step)
    return RAMP_PHASE_MV + steps * step


def grid_below(mv, step=RAMP_STEP_MV):
    steps = (mv - RAMP_PHASE_MV) // step
    return RAMP_PHASE_MV + steps * step


def ramp_steps():
    """Full-scale steps that come first, so every DEC also changes at large overdrive."""
    return [STEP_MV if n % 2 == 0 else -STEP_MV for n in range(FULL_SCALE_STEPS)]


def ramp_schedule():
    """Every input of the ramp bench after CAL_DONE, in order."""
    return ramp_steps() + ramp_points()


def agreement_windows():
    """(low, high) input span in mV of each transition's window on the agreement ramp."""
    return transition_windows(AGREEMENT_WINDOW_MV, AGREEMENT_OUTER_WINDOW_MV)


def agreement_points():
    """Rising inputs in mV of the agreement ramp, window after window."""
    points = []
    for low, high in agreement_windows():
        point = grid_above(low, AGREEMENT_STEP_MV)
        while point <= high:
            points.append(point)
            point += AGREEMENT_STEP_MV
    return points


def search_low_mv():
    return THRESHOLD_MV - 2 ** SEARCH_STEPS * DAC_STEP_MV / 2


# tables for the bench-side logic

def table_module(levels, idle_mv, source):
    lines = [
        f"// Typed out by benches/stimulus.py for the {source}; edit the script, not this file.",
        "module stimulus_table (",
        "  input  logic [9:0]          index,",
        "  output logic [9:0]          length,",
        "  output logic [3:0]          tail,",
        "  output logic signed [11:0]  idle,",
        "  output logic signed [11:0]  level",
        ");",
        "",
        f"  assign length = 10'd{len(levels)};",
        f"  assign tail   = 4'd{CODE_LATENCY + 1};",
        f"  assign idle   = {sv_code(dac_code(idle_mv))};",
        "",
        "  always_comb",
        "    case (index)",
    ]
    lines += [f"      10'd{n}: level = {sv_code(dac_code(mv))};" for n, mv in enumerate(levels) if mv != 0]
    lines += [
        "      default: level = 12'sd0;",
        "    endcase",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def search_package():
    lines = [
        "// Typed out by benches/stimulus.py for the residual bench; edit the script, not this file.",
        "package residual_window;",
        f"  localparam int STEPS = {SEARCH_STEPS};",
        f"  localparam logic signed [11:0] LOW = {sv_code(dac_code(search_low_mv()))};",
        f"  localparam logic signed [11:0] FORCE = {sv_code(dac_code(FORCE_MV))};",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def sv_code(code):
    return f"12'sd{code}" if code >= 0 else f"-12'sd{-code}"


def main():
    (HERE / "ramp_table.sv").write_text(table_module(ramp_schedule(), -STEP_MV, "ramp bench"))
    (HERE / "agreement_table.sv").write_text(table_module(agreement_points(), -STEP_MV, "agreement bench"))
    # the sine bench drives its own source and uses the table only for its length
    (HERE / "sine_table.sv").write_text(table_module([0.0] * SINE_SAMPLES, 0.0, "sine bench"))
    (HERE / "residual_window.sv").write_text(search_package())


if __name__ == "__main__":
    main()
