#!/usr/bin/env python3
"""Agreement bench: the model at the transistor search's trim codes against the whole converter's fine ramp."""
import json
import os
import subprocess
import sys
from pathlib import Path

import albrix_model as model
import model_bench
import measure
import ramp_post
import stimulus

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build/bench/agreement_cosim.vvp"
TRIMS = [f"trim{i}_{b}" for i in range(model.COMPARATORS) for b in range(model.BITS)]
# trims are read this long after CAL_DONE, when the port buffers have settled
TRIM_SETTLE_S = 1e-9

RAMP_SAVES = ("v(clkd) v(cal_done) v(cal_sat) v(code0) v(code1) v(code2) v(code3) v(inp_src) v(inn_src) "
              "v(xsys.xadc.clka) " + " ".join(f"v(dec{i})" for i in range(model.COMPARATORS)))


def ramp_deck(header, netlist):
    ports = " ".join(f"dec{i}" for i in range(model.COMPARATORS))
    levels = " ".join(f"level{b}" for b in range(stimulus.DAC_BITS))
    trims = " ".join(f"v(xsys.{name})" for name in TRIMS)
    lines = [
        "* Albrix agreement: whole converter on a 1 mV ramp in windows about every transition",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/albrix_adc.spice",
        f".include {ROOT}/benches/adc_harness.spice",
        f".include {ROOT}/benches/adc_sources.spice",
        "",
        "XSYS inp inn refp refn ibias clk rst_n code0 code1 code2 code3 cal_done cal_sat clkd",
        f"+ {ports}",
        f"+ {levels} finished",
        "+ avdd dvdd 0 albrix_system",
        f"XDAC {levels} inp_src inn_src stimulus_dac",
        "",
        "* reltol 1e-3, as in the ramp and sine benches",
        ".option reltol=1e-3",
        ".option klu",
        f'.model albrix_cosim d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=10p',
        "",
        ".control",
        "stop when v(cal_sat) > 0.9",
        "stop when v(finished) > 0.9",
        f"save {RAMP_SAVES} v(finished) {trims}",
        "tran 20p 600n",
        f"wrdata ramp.txt {RAMP_SAVES}",
        f"wrdata trims.txt v(cal_done) {trims}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_ramp(run_dir):
    if not COSIM.exists():
        raise model_bench.BenchError(f"{COSIM} is missing (make rtl)")
    model_bench.write_spiceinit(run_dir)
    (run_dir / "agreement.sp").write_text(ramp_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    log = open(run_dir / "agreement.log", "w")
    return subprocess.Popen(["ngspice", "-b", "agreement.sp"], stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)


def transistor_record(run_dir, vdd):
    """Transition levels of the fine ramp, and the trim codes that the search ended on."""
    time, waves = measure.read_wrdata(run_dir / "ramp.txt", ramp_post.NAMES)
    inputs, codes = ramp_post.ramp_record(time, waves, vdd, steps=[], points=stimulus.agreement_points())
    levels = measure.ramp_transitions(inputs, codes, resolution=stimulus.AGREEMENT_STEP_MV)

    trim_time, trim_waves = measure.read_wrdata(run_dir / "trims.txt", ["cal_done"] + TRIMS)
    start = measure.calibrated_start(time, waves["cal_done"], waves["cal_sat"], vdd)
    buses = [[trim_waves[f"trim{i}_{b}"] for b in range(model.BITS)] for i in range(model.COMPARATORS)]
    trims = measure.held_codes(trim_time, buses, vdd, [start + TRIM_SETTLE_S, trim_time[-1]])
    return levels, trims, codes


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    blocks = run_dir / "blocks"
    blocks.mkdir(exist_ok=True)

    # the ramp and the block runs side by side, one ngspice each
    ramp = start_ramp(run_dir)
    try:
        table, _ = model_bench.measure_parameters(blocks)
    except BaseException:
        ramp.terminate()
        ramp.wait()
        raise
    status = ramp.wait()
    model_bench.check_run((run_dir / "agreement.log").read_text(), status, "agreement ramp")

    levels, trims, codes = transistor_record(run_dir, vdd)
    parameters = model.parameters_from_dict(table)
    predicted = model.Converter(parameters, trims).transition_levels_mv()
    own, _ = model.calibrate(parameters)
    transitions = range(1, model.COMPARATORS + 1)
    gap, worst = measure.largest_gap({k: predicted[k - 1] for k in transitions}, levels, transitions)
    (run_dir / "agreement.json").write_text(json.dumps({
        "trim_codes": trims, "model_codes": own,
        "transistor_mv": [levels[k] for k in transitions], "model_mv": predicted}, indent=1) + "\n")

    print(f"agreement: transistor trim codes {' '.join(map(str, trims))}")
    print(f"agreement: model's own codes     {' '.join(map(str, own))}")
    print(f"agreement: ramp codes {len(set(codes.tolist()))}, reversals {measure.reversals(codes)}")
    for k in transitions:
        print(f"agreement: t{k} transistor {levels[k]:.3f} model {predicted[k - 1]:.3f} "
              f"gap {predicted[k - 1] - levels[k]:+.3f} mV")
    print(f"agreement: largest gap at transition {worst}, transistor levels to "
          f"+-{stimulus.AGREEMENT_STEP_MV / 2:g} mV")
    print(f"transition_error_mv = {gap:.3f}")
    print(f"codes_reproduced = {measure.matching_codes(trims, own)}")


def run():
    try:
        main()
    except (model_bench.BenchError, model.ModelError, measure.MeasureError) as err:
        print(f"agreement: no figure: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
