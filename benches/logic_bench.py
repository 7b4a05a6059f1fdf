#!/usr/bin/env python3
"""Logic bench: albrix_logic in Icarus, with comparator decisions and expected trims and codes from the model."""
import argparse
import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import albrix_model as model  # noqa: E402
import stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_bench.json"
BENCH_SOURCE = ROOT / "benches" / "logic_bench.sv"
RTL_MAKEFILE = ROOT / "rtl" / "rtl.mk"

COMPARATORS = model.COMPARATORS
CODES = 2 ** model.BITS

# The ladder's tap pairs come within 0.05 mV of their difference 26.2 ns after
# LADEN rises (ss_hot, ladder note). The stand-in comparators see no tap
# difference before that, so a search that votes too early ends elsewhere.
LADDER_SETTLE_NS = 26.2
LADDER_SETTLE_CYCLES = math.ceil(LADDER_SETTLE_NS / stimulus.CYCLE_NS)

# inputs in mV, converter frame
IDLE_MV = -10.0
FORCE_MV = 200.0
RAMP_SPAN_MV = 170.0
RANDOM_SAMPLES = 240
SEED = 7

RESET_EVENTS = {"cal_en_rise": 1, "cal_en_fall": 2, "cal_done": 3}
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


# test inputs

def load_cases(path=CASES):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"{path}: {err}") from err
    if not isinstance(table, dict):
        raise BenchError(f"{path}: not a table")
    parameter_sets = _entry(table, "parameters", dict, "")
    scenarios = _entry(table, "scenarios", list, "")
    runs = _entry(table, "runs", list, "")
    if not scenarios or not runs:
        raise BenchError(f"{path}: no scenarios or no runs")

    cases = {"scenarios": [], "runs": []}
    names = {}
    for entry in scenarios:
        name = _entry(entry, "name", str, "scenario ")
        if name in names:
            raise BenchError(f"scenario {name!r} is listed twice")
        chosen = _entry(entry, "parameters", str, f"scenario {name!r}: ")
        if chosen not in parameter_sets:
            raise BenchError(f"scenario {name!r}: no parameter set {chosen!r}")
        raw = copy.deepcopy(parameter_sets[chosen])
        if "ladder_gain_error" in entry:
            raw["ladder_gain_error"] = entry["ladder_gain_error"]
        try:
            parameters = model.parameters_from_dict(raw)
        except model.ModelError as err:
            raise BenchError(f"scenario {name!r}: {err}") from err
        offsets = _entry(entry, "offsets_mv", list, f"scenario {name!r}: ")
        if len(offsets) != COMPARATORS or not all(_is_number(value) for value in offsets):
            raise BenchError(f"scenario {name!r}: offsets_mv needs {COMPARATORS} numbers")
        names[name] = len(cases["scenarios"])
        cases["scenarios"].append({"name": name, "parameters": parameters,
                                   "offsets_mv": np.array(offsets, dtype=float)})

    for entry in runs:
        scenario = _entry(entry, "scenario", str, "run ")
        if scenario not in names:
            raise BenchError(f"run on unknown scenario {scenario!r}")
        release = _entry(entry, "release_ns", (int, float), f"run on {scenario!r}: ")
        delay = _entry(entry, "dec_delay_ns", (int, float), f"run on {scenario!r}: ")
        if not 0 <= release < stimulus.CYCLE_NS:
            raise BenchError(f"run on {scenario!r}: release_ns must lie within one cycle")
        # the flow constrains DEC between these input delays
        if not 0.1 <= delay <= 1.0:
            raise BenchError(f"run on {scenario!r}: dec_delay_ns outside 0.1 to 1.0 ns")
        event, cycles = 0, 0
        if "reset_after" in entry:
            after = _entry(entry, "reset_after", str, f"run on {scenario!r}: ")
            if after not in RESET_EVENTS:
                raise BenchError(f"run on {scenario!r}: reset_after must be one of {sorted(RESET_EVENTS)}")
            event = RESET_EVENTS[after]
            cycles = _entry(entry, "reset_cycles", int, f"run on {scenario!r}: ")
            if cycles < 0:
                raise BenchError(f"run on {scenario!r}: reset_cycles is negative")
        cases["runs"].append({"scenario": names[scenario], "release_ns": float(release),
                              "dec_delay_ns": float(delay), "reset_event": event, "reset_cycles": cycles})
    return cases


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _entry(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise BenchError(f"{where}{key} is missing")
    value = table[key]
    numeric = kind in ((int, float), int)
    if not isinstance(value, kind) or (numeric and not _is_number(value)):
        raise BenchError(f"{where}{key} has the wrong type: {value!r}")
    return value


# decisions from the model

def calibration_table(parameters, offsets_mv, settled=True):
    """Own-frame decision on the taps for every comparator, trim code and prior: [comparator][code][prior]."""
    table = np.zeros((COMPARATORS, CODES, 2), dtype=int)
    for i in range(COMPARATORS):
        size = parameters.sizes[model.size_of(i)]
        tap = abs(model.tap_mv(i, parameters.ladder_gain_error)) if settled else 0.0
        for code in range(CODES):
            for prior in (0, 1):
                threshold = model.calibration_threshold_mv(size, code, prior) + offsets_mv[i]
                table[i, code, prior] = int(tap > threshold)
    return table


def own_decisions(therm):
    """DEC as each cell gives it: cells 0 to 6 see the input swapped."""
    return [bit if i >= model.MIDDLE else 1 - bit for i, bit in enumerate(therm)]


PRIOR_PATTERNS = ([0] * COMPARATORS, [1] * COMPARATORS, [n % 2 for n in range(COMPARATORS)],
                  [1 - n % 2 for n in range(COMPARATORS)])


def fixed_decisions(converter, input_mv):
    """Decisions at an input far enough from every threshold that no prior changes them."""
    results = {tuple(converter.therm([input_mv] * COMPARATORS, priors)) for priors in PRIOR_PATTERNS}
    if len(results) != 1:
        raise BenchError(f"the decisions at {input_mv} mV depend on the priors")
    return list(results.pop())


def input_schedule():
    """Conversion inputs after the search, in mV: full scale first, ramps, full-scale steps, random levels."""
    rising = list(np.round(np.arange(-RAMP_SPAN_MV, RAMP_SPAN_MV + 0.5, 1.0), 3))
    falling = list(np.round(np.arange(RAMP_SPAN_MV, -RAMP_SPAN_MV - 0.5, -2.5), 3))
    steps = [FORCE_MV if n % 2 else -FORCE_MV for n in range(8)]
    rng = np.random.default_rng(SEED)
    scattered = list(np.round(rng.uniform(-RAMP_SPAN_MV, RAMP_SPAN_MV, RANDOM_SAMPLES), 3))
    return [-FORCE_MV] + rising + falling + steps + scattered + [-FORCE_MV]


def conversion(converter, inputs_mv):
    """DEC and the model's code for every input, each decision with the cell's previous one as its prior.

    The first and the last input must not depend on the priors, because the
    first follows the search and the bench holds the last.
    """
    first = fixed_decisions(converter, inputs_mv[0])
    fixed_decisions(converter, inputs_mv[-1])
    decisions, codes = [], []
    therm = first
    for n, value in enumerate(inputs_mv):
        if n:
            therm = converter.therm([value] * COMPARATORS, own_decisions(therm))
        decisions.append(own_decisions(therm))
        codes.append(model.encode(therm))
    return decisions, codes


def idle_decisions(parameters, offsets_mv, settled_table):
    """DEC on the idle input in reset, at the reset trim.

    The model's search takes its first decision after a 0, so a cell that
    holds a 1 here is refused unless its decisions on the taps never depend
    on the prior.
    """
    converter = model.Converter(parameters, [model.MID_CODE] * COMPARATORS, offsets_mv)
    decisions = own_decisions(fixed_decisions(converter, IDLE_MV))
    for i, bit in enumerate(decisions):
        if bit and np.any(settled_table[i, :, 0] != settled_table[i, :, 1]):
            raise BenchError(f"comparator {i} decides 1 at the idle input and its search depends on the prior")
    return decisions


def scenario_data(scenario, inputs_mv):
    parameters, offsets = scenario["parameters"], scenario["offsets_mv"]
    settled = calibration_table(parameters, offsets)
    discharged = calibration_table(parameters, offsets, settled=False)
    trims, saturated = model.calibrate(parameters, offsets)
    converter = model.Converter(parameters, trims, offsets)
    decisions, codes = conversion(converter, inputs_mv)
    return {
        "settled": settled,
        "discharged": discharged,
        "trims": trims,
        "saturated": int(saturated),
        "idle": idle_decisions(parameters, offsets, settled),
        "decisions": decisions,
        "codes": codes,
    }


# bench files

def table_word(table):
    """One comparator's [code][prior] decisions as a 64-bit word, bit 2 code + prior."""
    word = 0
    for code in range(CODES):
        for prior in (0, 1):
            word |= int(table[code, prior]) << (2 * code + prior)
    return f"{word:016x}"


def bits_word(bits):
    """A list of bits, element 0 the least significant."""
    return sum(int(bit) << n for n, bit in enumerate(bits))


def trim_word(trims, saturated):
    word = saturated << (5 * COMPARATORS)
    for i, code in enumerate(trims):
        if not 0 <= code < CODES:
            raise BenchError(f"trim code {code} out of range")
        word |= code << (5 * i)
    return f"{word:019x}"


def sample_word(decisions, code):
    return f"{(code << COMPARATORS) | bits_word(decisions):05x}"


def write_bench_files(folder, cases, inputs_mv):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = [scenario_data(scenario, inputs_mv) for scenario in cases["scenarios"]]
    (folder / "settled.hex").write_text("".join(table_word(entry["settled"][i]) + "\n"
                                                for entry in data for i in range(COMPARATORS)))
    (folder / "discharged.hex").write_text("".join(table_word(entry["discharged"][i]) + "\n"
                                                   for entry in data for i in range(COMPARATORS)))
    (folder / "expected.hex").write_text("".join(trim_word(entry["trims"], entry["saturated"]) + "\n"
                                                 for entry in data))
    (folder / "idle.hex").write_text("".join(f"{bits_word(entry['idle']):04x}\n" for entry in data))
    (folder / "conversion.hex").write_text("".join(sample_word(d, c) + "\n" for entry in data
                                                   for d, c in zip(entry["decisions"], entry["codes"])))
    (folder / "runs.txt").write_text("".join(
        f"{run['scenario']} {round(run['release_ns'] * 1000)} {round(run['dec_delay_ns'] * 1000)} "
        f"{run['reset_event']} {run['reset_cycles']}\n" for run in cases["runs"]))
    return data


# build and run

def make_variables(text, names, environment):
    """Values of the named makefile variables, with continuations joined and $(NAME) expanded."""
    text = re.sub(r"\\\n", " ", text)
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*:?=\s*(.*)$", line)
        if match:
            values[match.group(1)] = match.group(2).strip()

    def expand(value, depth=0):
        if depth > 8:
            raise BenchError(f"makefile variables nest too deep: {value}")

        def one(match):
            name = match.group(1)
            if name in values:
                return expand(values[name], depth + 1)
            if name in environment:
                return environment[name]
            raise BenchError(f"makefile variable {name} is not set")
        return re.sub(r"\$\(([A-Za-z_][A-Za-z0-9_]*)\)", one, value)

    result = {}
    for name in names:
        if not values.get(name):
            raise BenchError(f"the makefile gives no {name}")
        result[name] = expand(values[name])
    return result


def rtl_build(environment=None):
    """Icarus command and the sources of rtl/rtl.mk, so the bench compiles what `make rtl-test` does."""
    environment = os.environ if environment is None else environment
    variables = make_variables(RTL_MAKEFILE.read_text(), ("IVERILOG", "RTL_SOURCES", "RTL_CELL_MODELS"),
                               environment)
    sources = variables["RTL_SOURCES"].split() + variables["RTL_CELL_MODELS"].split()
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"missing source {source}")
    return variables["IVERILOG"].split(), [str(ROOT / source) for source in sources]


def parse_output(text):
    """The two figures, each printed exactly once, and the bench's closing line."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the simulation printed {name} {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} is not a count: {found[0]!r}")
        figures[name] = int(found[0])
    if not re.search(r"^logic bench finished$", text, re.MULTILINE):
        raise BenchError("the simulation did not finish")
    return figures


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, cwd=cwd)
    return result.returncode, Path(log).read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(CASES), help="scenarios and runs (JSON)")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic_bench)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    try:
        cases = load_cases(args.cases)
        inputs = input_schedule()
        write_bench_files(folder, cases, inputs)
        iverilog, sources = rtl_build()
        vvp = folder / "logic_bench.vvp"
        command = iverilog + ["-s", "logic_bench", "-o", str(vvp),
                              f"-Plogic_bench.SCENARIOS={len(cases['scenarios'])}",
                              f"-Plogic_bench.SAMPLES={len(inputs)}",
                              f"-Plogic_bench.CODE_LATENCY={stimulus.CODE_LATENCY}",
                              f"-Plogic_bench.SETTLE_CYCLES={LADDER_SETTLE_CYCLES}"]
        code, text = run(command + sources + [str(BENCH_SOURCE)], folder / "compile.log", folder)
        # the kit's cell models leave notes on their timing paths, which Icarus ignores
        for line in text.splitlines():
            if "sorry: ifnone with an edge-sensitive path" not in line:
                print(line)
        if code != 0:
            raise BenchError(f"iverilog failed (exit {code}), see {folder / 'compile.log'}")
        code, text = run(["vvp", "-n", str(vvp)], folder / "simulation.log", folder)
        for line in text.splitlines():
            if not line.startswith(FIGURES):
                print(line)
        if code != 0:
            raise BenchError(f"vvp failed (exit {code}), see {folder / 'simulation.log'}")
        figures = parse_output(text)
    except (BenchError, model.ModelError, OSError) as err:
        print(f"logic bench: no figure: {err}")
        return 1

    for n, scenario in enumerate(cases["scenarios"]):
        print(f"scenario {n}: {scenario['name']}")
    print(f"code latency {stimulus.CODE_LATENCY} cycles, ladder settled after {LADDER_SETTLE_CYCLES} cycles")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
