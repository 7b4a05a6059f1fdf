"""Albrix behavioural model: comparator thresholds, start-up search, transfer curve and ENOB."""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

LSB_MV = 20.0
COMPARATORS = 15
MIDDLE = 7
SIZES = 8
BITS = 5
MID_CODE = 16
TOP_CODE = 2 ** BITS - 1
# The logic holds a trial code for six evaluations and votes on the second to
# fourth. The first still carries the previous code's trim through the
# pipeline, and the last two only set the prior for the next code.
EVALUATIONS = 6
VOTED = (1, 2, 3)
# evaluations at code 16 on the settled taps before bit 4, the logic's N_SETTLE
SETTLE_EVALUATIONS = 16

SAMPLE_RATE_HZ = 500e6
SINE_SAMPLES = 128
SINE_AMPLITUDE_MV = 155.0
SINE_BIN = 61
NYQUIST_BIN = 63
RAMP_STEP_MV = 0.02


class ModelError(Exception):
    pass


def size_of(comparator):
    return abs(comparator - MIDDLE)


def frame(comparator):
    """+1 where the cell sees the converter's input as it is, -1 where the top swaps it."""
    return 1 if comparator >= MIDDLE else -1


def bits_of(code):
    return [(code >> b) & 1 for b in range(BITS)]


# parameters

@dataclass
class SizeParameters:
    base_mv: tuple          # Vb after a prior 0 and after a prior 1
    weights_mv: tuple       # w_b, bit 0 first
    calen_shift_mv: float   # c
    tap_kick_mv: float      # t, the ladder's give while the cell integrates on its taps

    @property
    def calibration_offset_mv(self):
        return self.calen_shift_mv + self.tap_kick_mv


@dataclass
class Parameters:
    sizes: list
    ladder_gain_error: float
    shared_kick_mv: float
    mismatch_sigma_mv: float = 0.0
    noise_sigma_mv: float = 0.0
    input_pole_hz: float = math.inf
    sampling_offset_ps: tuple = (0.0,) * SIZES
    tap_pairs_mv: tuple = None   # settled TAP_Ps - TAP_Ns of each size, size 0 first


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, count, name):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ModelError(f"parameter {name} needs {count} numbers, got {values!r}")
    return tuple(_number(v, f"{name}[{k}]") for k, v in enumerate(values))


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"parameter {where}{key} is missing")
    return table[key]


def parameters_from_dict(table):
    sizes_table = _field(table, "sizes", "")
    sizes = []
    for size in range(SIZES):
        name = f"t{20 * size:03d}"
        entry = _field(sizes_table, name, "sizes.")
        sizes.append(SizeParameters(
            base_mv=_numbers(_field(entry, "base_mv", f"{name}."), 2, f"{name}.base_mv"),
            weights_mv=_numbers(_field(entry, "weights_mv", f"{name}."), BITS, f"{name}.weights_mv"),
            calen_shift_mv=_number(_field(entry, "calen_shift_mv", f"{name}."), f"{name}.calen_shift_mv"),
            tap_kick_mv=_number(_field(entry, "tap_kick_mv", f"{name}."), f"{name}.tap_kick_mv"),
        ))
        if min(sizes[-1].weights_mv) <= 0:
            raise ModelError(f"{name}: a trim weight is not positive: {sizes[-1].weights_mv}")

    parameters = Parameters(
        sizes=sizes,
        ladder_gain_error=_number(_field(table, "ladder_gain_error", ""), "ladder_gain_error"),
        shared_kick_mv=_number(_field(table, "shared_kick_mv", ""), "shared_kick_mv"),
    )
    if "mismatch_sigma_mv" in table:
        parameters.mismatch_sigma_mv = _number(table["mismatch_sigma_mv"], "mismatch_sigma_mv")
    if "noise_sigma_mv" in table:
        parameters.noise_sigma_mv = _number(table["noise_sigma_mv"], "noise_sigma_mv")
    if "input_pole_hz" in table:
        parameters.input_pole_hz = _number(table["input_pole_hz"], "input_pole_hz")
        if parameters.input_pole_hz <= 0:
            raise ModelError("input_pole_hz must be positive")
    if "sampling_offset_ps" in table:
        parameters.sampling_offset_ps = _numbers(table["sampling_offset_ps"], SIZES, "sampling_offset_ps")
    if "tap_pairs_mv" in table:
        parameters.tap_pairs_mv = _numbers(table["tap_pairs_mv"], SIZES, "tap_pairs_mv")
    if parameters.mismatch_sigma_mv < 0 or parameters.noise_sigma_mv < 0:
        raise ModelError("a sigma is negative")
    return parameters


def load_parameters(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise ModelError(f"{path}: {err}") from err
    return parameters_from_dict(table)


# thresholds, in each comparator's own frame

def threshold_mv(size, code, prior, kick_mv=0.0):
    """V(code) = Vb(size, prior) + sum_b w_b (2 bit_b - 1) + kick(size, input)."""
    trim = sum(w * (2 * bit - 1) for w, bit in zip(size.weights_mv, bits_of(code)))
    return size.base_mv[prior] + trim + kick_mv


def calibration_threshold_mv(size, code, prior):
    """V_cal(code) = V(code) - c(size), as the search sees it on its taps."""
    return threshold_mv(size, code, prior) - size.calen_shift_mv - size.tap_kick_mv


def conversion_threshold_mv(size, code, prior, kick_mv=0.0):
    """V_conv(code) = V_cal(code) + o(size), with o = c + t."""
    return calibration_threshold_mv(size, code, prior) + size.calibration_offset_mv + kick_mv


def tap_mv(comparator, gain_error):
    """tap(i) = (i - 7) x 20 mV x (1 - g)."""
    return (comparator - MIDDLE) * LSB_MV * (1 - gain_error)


def own_tap_mv(parameters, comparator):
    """The tap pair that comparator's search sees in its own frame, measured where the bench gives it."""
    if parameters.tap_pairs_mv is not None:
        return parameters.tap_pairs_mv[size_of(comparator)]
    return abs(tap_mv(comparator, parameters.ladder_gain_error))


def shared_kick_mv(parameters, comparator, others_high):
    """Own-frame threshold shift from the other fourteen deciding on the shared input.

    shared_kick_mv is the shift measured on cmp_t140 with all fourteen others
    above their thresholds, so each one counts a fourteenth of it, with its sign.
    """
    per_comparator = parameters.shared_kick_mv / (COMPARATORS - 1)
    balance = sum(1 if high else -1 for j, high in enumerate(others_high) if j != comparator)
    return frame(comparator) * per_comparator * balance


# start-up search

def draw_offsets(parameters, rng):
    return rng.normal(0.0, parameters.mismatch_sigma_mv, COMPARATORS) if parameters.mismatch_sigma_mv else np.zeros(COMPARATORS)


def search(parameters, comparator, offset_mv=0.0, rng=None):
    """The logic's search on one comparator: (code, saturated)."""
    size = parameters.sizes[size_of(comparator)]
    tap = own_tap_mv(parameters, comparator)
    sigma = parameters.noise_sigma_mv

    def decide(code, prior):
        noise = rng.normal(0.0, sigma) if (sigma and rng is not None) else 0.0
        return int(tap + noise > calibration_threshold_mv(size, code, prior) + offset_mv)

    code = MID_CODE
    prior = 0
    for _ in range(SETTLE_EVALUATIONS):
        prior = decide(code, prior)
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        ones = 0
        for k in range(EVALUATIONS):
            prior = decide(code, prior)
            if k in VOTED:
                ones += prior
        if 2 * ones < len(VOTED):
            code &= ~(1 << bit)
    return code, code in (0, TOP_CODE)


def calibrate(parameters, offsets_mv=None, rng=None):
    offsets_mv = np.zeros(COMPARATORS) if offsets_mv is None else offsets_mv
    results = [search(parameters, i, offsets_mv[i], rng) for i in range(COMPARATORS)]
    return [code for code, _ in results], any(sat for _, sat in results)


# conversion

def encode(therm):
    """Bubble correction by a majority of three neighbours, then the 1-to-0 edge."""
    padded = [1] + list(therm) + [0]
    corrected = [int(padded[i] + padded[i + 1] + padded[i + 2] >= 2) for i in range(COMPARATORS)]
    below = [1] + corrected
    above = corrected + [0]
    code = 0
    for k in range(COMPARATORS + 1):
        if below[k] and not above[k]:
            code |= k
    return code


class Converter:
    """Fifteen trimmed comparators on the shared input."""

    def __init__(self, parameters, codes, offsets_mv=None):
        self.parameters = parameters
        self.codes = list(codes)
        self.offsets_mv = np.zeros(COMPARATORS) if offsets_mv is None else np.asarray(offsets_mv)

    def global_threshold_mv(self, comparator, prior, kick_mv=0.0):
        size = self.parameters.sizes[size_of(comparator)]
        own = conversion_threshold_mv(size, self.codes[comparator], prior, kick_mv) + self.offsets_mv[comparator]
        return frame(comparator) * own

    def ramp_priors(self):
        """A rising ramp leaves cells 7 to 14 at prior 0 and cells 0 to 6 at prior 1 at their transitions."""
        return [0 if i >= MIDDLE else 1 for i in range(COMPARATORS)]

    def therm(self, inputs_mv, priors, rng=None):
        """Thermometer bits for each comparator's own view of the input."""
        sigma = self.parameters.noise_sigma_mv
        first = [inputs_mv[i] > self.global_threshold_mv(i, priors[i]) for i in range(COMPARATORS)]
        therm = []
        for i in range(COMPARATORS):
            kick = shared_kick_mv(self.parameters, i, first)
            noise = rng.normal(0.0, sigma) if (sigma and rng is not None) else 0.0
            therm.append(int(inputs_mv[i] + noise > self.global_threshold_mv(i, priors[i], kick)))
        return therm

    def transition_levels_mv(self, step_mv=RAMP_STEP_MV, span_mv=200.0):
        """Static transition levels T1..T15 on a rising ramp, noiseless."""
        priors = self.ramp_priors()
        levels = [None] * COMPARATORS
        reached = 0
        for x in np.round(np.arange(-span_mv, span_mv, step_mv), 6):
            code = encode(self.therm([x] * COMPARATORS, priors))
            while reached < code:
                reached += 1
                levels[reached - 1] = x
        if reached < COMPARATORS:
            raise ModelError(f"the ramp reaches code {reached} only")
        return levels

    def sine_codes(self, signal_bin, rng=None, phase=0.3):
        """Codes of a coherent record, with the input network's pole and each size's sampling instant."""
        parameters = self.parameters
        frequency = signal_bin * SAMPLE_RATE_HZ / SINE_SAMPLES
        ratio = frequency / parameters.input_pole_hz
        amplitude = SINE_AMPLITUDE_MV / math.sqrt(1 + ratio ** 2)
        lag = math.atan(ratio)
        priors = self.ramp_priors()
        codes = []
        for n in range(SINE_SAMPLES):
            inputs = []
            for i in range(COMPARATORS):
                instant = n / SAMPLE_RATE_HZ + parameters.sampling_offset_ps[size_of(i)] * 1e-12
                inputs.append(amplitude * math.sin(2 * math.pi * frequency * instant + phase - lag))
            therm = self.therm(inputs, priors, rng)
            priors = [therm[i] if i >= MIDDLE else 1 - therm[i] for i in range(COMPARATORS)]
            codes.append(encode(therm))
        return codes


def nominal_level_mv(k):
    return (k - 8) * LSB_MV


def linearity(levels_mv):
    """Worst DNL over codes 1 to 14 and worst INL against the nominal levels, in LSB."""
    levels = np.asarray(levels_mv, dtype=float)
    if levels.shape != (COMPARATORS,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"need {COMPARATORS} finite transition levels, got {levels_mv!r}")
    dnl = np.diff(levels) / LSB_MV - 1
    inl = (levels - np.array([nominal_level_mv(k) for k in range(1, COMPARATORS + 1)])) / LSB_MV
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def enob(codes, signal_bin):
    try:
        return measure.enob(codes, signal_bin)
    except measure.MeasureError as err:
        raise ModelError(str(err)) from err


# whole evaluation

def evaluate(parameters, seed=1):
    rng = np.random.default_rng(seed)
    offsets = draw_offsets(parameters, rng)
    codes, saturated = calibrate(parameters, offsets, rng)
    converter = Converter(parameters, codes, offsets)
    levels = converter.transition_levels_mv()
    dnl, inl = linearity(levels)
    return {
        "trim_codes": codes,
        "cal_sat": int(saturated),
        "levels_mv": levels,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "enob": enob(converter.sine_codes(NYQUIST_BIN, rng), NYQUIST_BIN),
        "enob_sine_bench": enob(converter.sine_codes(SINE_BIN, rng), SINE_BIN),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="JSON file of the block parameters at one corner")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        parameters = load_parameters(args.parameters)
        result = evaluate(parameters, args.seed)
    except ModelError as err:
        print(f"model: no figure: {err}")
        return 1
    print("model: trim codes " + " ".join(str(c) for c in result["trim_codes"]))
    print("model: levels_mv " + " ".join(f"{x:.2f}" for x in result["levels_mv"]))
    for name in ("cal_sat", "dnl_lsb", "inl_lsb", "enob", "enob_sine_bench"):
        print(f"{name} = {result[name]:.4f}" if isinstance(result[name], float) else f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
