#!/usr/bin/env python3
"""Flow bench: albrix_logic through the kit's stock OpenROAD flow, then slack, violations, derate and power."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(command, log, **settings):
    """Run a step with its output in a log, and stop the bench if it fails."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, **settings)
    if result.returncode != 0:
        print(f"flow bench: {Path(command[0]).name} failed, see {log}")
        print("\n".join(Path(log).read_text().splitlines()[-20:]))
        sys.exit(1)
    return Path(log).read_text()


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        print(f"flow bench: no {name} in the report")
        sys.exit(1)
    return float(match.group(1))


def corner_slacks(text):
    """Worst slack of every path group, setup then hold, from the slack tables of each corner."""
    slacks = {}
    for block in re.split(r"^corner ", text, flags=re.MULTILINE)[1:]:
        corner = block.split(":")[0]
        tables = re.split(r"^Group\s+Slack", block, flags=re.MULTILINE)[1:]
        if len(tables) != 2:
            print(f"flow bench: no slack tables for the {corner} corner")
            sys.exit(1)
        slacks[corner] = {}
        for check, table in zip(("max", "min"), tables):
            values = [float(value) for value in re.findall(r"^[^=\n]+?\s+(-?\d+\.\d+)$", table, re.MULTILINE)]
            slacks[corner][check] = min(values)
    return slacks


def derate_pct(sdc):
    """Smallest derate, early or late, on cell and net delays, from the SDC the flow wrote last."""
    factors = {}
    for line in sdc.read_text().splitlines():
        words = line.split()
        # a derate on some cells, or on clock or data paths alone, does not count
        if not words or words[0] != "set_timing_derate" or "[" in line or "-clock" in words or "-data" in words:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if "-cell_check" in words and not kinds:
            continue
        factor = float(next(word for word in words[1:] if re.fullmatch(r"\d+(\.\d*)?", word)))
        for side in sides:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors[(side, kind)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            factor = factors.get((side, kind), 1.0)
            margins.append(100.0 * ((1.0 - factor) if side == "early" else (factor - 1.0)))
    return min(margins)


def main():
    platform_dir = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    cell_models = [Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" / name
                   for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work = out / "flow"
    reports = out / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "ihp-sg13g2" / "albrix_logic" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "albrix_logic" / "base"

    # stock flow
    start = time.time()
    run([str(ROOT / "flow" / "run.sh"), str(work)], out / "flow.log", cwd=ROOT)
    flow_minutes = (time.time() - start) / 60.0

    # activity of the tone record on the routed netlist
    vvp = out / "flow_activity.vvp"
    vcd = out / "flow_activity.vcd"
    run(["iverilog", "-g2012", "-gno-specify", "-s", "flow_activity", "-o", str(vvp),
         str(ROOT / "benches" / "flow_activity.sv"), str(results / "6_final.v"), *map(str, cell_models)],
        out / "iverilog.log")
    record = run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], out / "flow_activity.log")
    summary = [line for line in record.splitlines() if line.startswith("flow_activity:")]

    # timing and antennas
    settings = dict(os.environ, RESULTS=str(results), REPORTS=str(reports), PLATFORM_DIR=str(platform_dir),
                    VCD=str(vcd))
    timing = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
                 out / "timing.log", env=settings)
    routing = json.loads((logs / "5_2_route.json").read_text())
    drc_errors = routing["detailedroute__route__drc_errors"]
    antennas = int(figure(timing, "antenna_violations"))

    # power at the typical corner
    power = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "power.tcl")],
                out / "power.log", env=settings)
    unannotated = re.search(r"^unannotated\s+(\d+)", power, re.MULTILINE)
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", power, re.MULTILINE)
    if not unannotated or not total:
        print("flow bench: no power or annotation in the report")
        sys.exit(1)
    if int(unannotated.group(1)) != 0:
        print(f"flow bench: {unannotated.group(1)} pins have no activity from the VCD")
        sys.exit(1)

    print(f"flow run: {flow_minutes:.1f} minutes, {os.environ.get('NUM_CORES', '2')} cores")
    for line in summary:
        print(line)
    for corner, checks in corner_slacks(timing).items():
        print(f"{corner} corner: setup slack {checks['max']:.3f} ns, hold slack {checks['min']:.3f} ns")
    print(f"routing violations: {drc_errors}, antenna violations: {antennas}")
    print(f"setup_slack_ns = {figure(timing, 'setup_slack_ns'):.3f}")
    print(f"hold_slack_ns = {figure(timing, 'hold_slack_ns'):.3f}")
    print(f"violations = {drc_errors + antennas}")
    print(f"derate_pct = {derate_pct(results / '6_final.sdc'):.1f}")
    print("logic power at 500 MS/s after calibration, typical Liberty, the flow's estimate:")
    print(f"power_estimate_mw = {float(total.group(1)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
