"""Measurements shared by the bench post scripts."""
import math
import sys
import warnings

import numpy as np


class MeasureError(Exception):
    pass


def run_post(bench, main):
    """Run a post script's main; a measurement that fails prints no figure and exits 1."""
    try:
        main()
    except MeasureError as err:
        print(f"{bench}: no figure: {err}")
        sys.exit(1)


# waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file (time and value column pairs) into arrays."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as err:
        raise MeasureError(f"{path}: {err}") from err
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, "
                           f"found {table.shape[1]} in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, wave, level):
    """Times at which wave crosses level upwards, interpolated."""
    above = wave >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = wave[idx], wave[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, wave, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("sample instant outside the record")
    return np.interp(instants, time, wave)


def bits_to_codes(bit_waves, vdd):
    """Sampled logic levels, least significant bit first, to integer codes."""
    codes = np.zeros(len(bit_waves[0]), dtype=int)
    for weight, wave in enumerate(bit_waves):
        wave = np.asarray(wave)
        if np.any((wave > 0.2 * vdd) & (wave < 0.8 * vdd)):
            raise MeasureError("a code bit is between logic levels at its sample instant")
        codes += (wave >= 0.5 * vdd).astype(int) << weight
    return codes


# spectrum

def enob(codes, signal_bin):
    """ENOB of a coherent record from its SINAD; DC is left out, everything else is error."""
    codes = np.asarray(codes, dtype=float)
    n = len(codes)
    if n < 16 or not 0 < signal_bin < n // 2:
        raise MeasureError(f"signal bin {signal_bin} does not fit a record of {n}")
    if math.gcd(signal_bin, n) != 1:
        raise MeasureError(f"bin {signal_bin} is not coprime to {n}: the record repeats itself")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[signal_bin]
    error = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if error <= 0:
        return math.inf
    sinad_db = 10 * math.log10(signal / error)
    return (sinad_db - 1.76) / 6.02


# transfer curve from a rising ramp

def ramp_transitions(inputs, codes, full_scale_codes=16, resolution=None):
    """Transition levels T[k] (first input at which code reaches k) of a rising ramp.

    With resolution given, a transition that falls between two inputs further
    apart than that (a gap between the windows of a windowed ramp) gets no level.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(inputs) != len(codes) or len(codes) < 2:
        raise MeasureError("ramp record is empty or its columns differ in length")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("ramp input does not rise")
    if codes.min() < 0 or codes.max() >= full_scale_codes:
        raise MeasureError("code out of range")
    levels = {}
    for k in range(1, full_scale_codes):
        hit = np.nonzero(codes >= k)[0]
        if not len(hit) or hit[0] == 0:
            continue
        below, above = inputs[hit[0] - 1], inputs[hit[0]]
        if resolution is None or above - below <= resolution * (1 + 1e-3):
            levels[k] = 0.5 * (below + above)
    return levels


def reversals(codes):
    """Code drops plus codes that first appear before the code below them."""
    codes = np.asarray(codes, dtype=int)
    drops = int(np.sum(np.diff(codes) < 0))
    first = {}
    for n, code in enumerate(codes):
        first.setdefault(int(code), n)
    out_of_order = sum(1 for k in first if k - 1 in first and first[k] < first[k - 1])
    return drops + out_of_order


def worst_transition_error(levels, lsb, centre_code=8, transitions=None):
    """Largest distance of a transition from its ideal level (k - centre) * lsb.

    With transitions given, every one of them must have a level.
    """
    if not levels:
        raise MeasureError("no transition in the record")
    missing = sorted(set(transitions or ()) - set(levels))
    if missing:
        raise MeasureError(f"no level for transition {', '.join(map(str, missing))}")
    return max(abs(level - (k - centre_code) * lsb) for k, level in levels.items())


def largest_gap(reference, measured, transitions):
    """Largest |reference - measured| over the given transitions, and the transition where it is.

    Both are dicts of levels by transition; every listed transition needs a level in both.
    """
    transitions = list(transitions)
    if not transitions:
        raise MeasureError("no transition to compare")
    missing = [k for k in transitions if k not in reference or k not in measured]
    if missing:
        raise MeasureError(f"no level to compare for transition {', '.join(map(str, missing))}")
    gaps = {}
    for k in transitions:
        gap = abs(float(reference[k]) - float(measured[k]))
        if not math.isfinite(gap):
            raise MeasureError(f"transition {k} has a level that is not a number")
        gaps[k] = gap
    worst = max(gaps, key=gaps.get)
    return gaps[worst], worst


def matching_codes(first, second):
    """How many positions of two code lists hold the same code."""
    first, second = list(first), list(second)
    if not first or len(first) != len(second):
        raise MeasureError(f"code lists of {len(first)} and {len(second)} cannot be compared")
    return sum(1 for a, b in zip(first, second) if int(a) == int(b))


def held_codes(time, bit_waves, vdd, instants):
    """Code of each bus at every instant, which must be the same at all of them.

    bit_waves holds one list of waves a bus, least significant bit first.
    """
    result = []
    for n, bits in enumerate(bit_waves):
        codes = bits_to_codes([sample_at(time, wave, instants) for wave in bits], vdd)
        if np.any(codes != codes[0]):
            raise MeasureError(f"bus {n} changes between the sample instants: {codes.tolist()}")
        result.append(int(codes[0]))
    return result


def match_schedule(sampled, schedule, tolerance):
    """Index of the sample at which the scheduled inputs begin, all of them in order.

    The schedule must start at the first sample that equals its first entry,
    so a record shifted by a conversion fails instead of matching elsewhere.
    """
    sampled = np.asarray(sampled, dtype=float)
    schedule = np.asarray(schedule, dtype=float)
    if not len(schedule):
        raise MeasureError("empty schedule")
    hits = np.nonzero(np.abs(sampled - schedule[0]) <= tolerance)[0]
    if not len(hits):
        raise MeasureError(f"the input never reaches the schedule's first value {schedule[0]:.3f}")
    first = hits[0]
    if first + len(schedule) > len(sampled):
        raise MeasureError(f"the record ends {first + len(schedule) - len(sampled)} conversions "
                           f"before the schedule does")
    error = np.abs(sampled[first:first + len(schedule)] - schedule)
    if np.any(error > tolerance):
        n = int(np.argmax(error > tolerance))
        raise MeasureError(f"input {n} of the schedule is {sampled[first + n]:.3f}, "
                           f"not {schedule[n]:.3f}")
    return int(first)


# threshold from a prior-alternating ramp

def threshold(inputs, decisions):
    """Input level at which the decisions of one prior change from 0 to 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError("threshold record is empty or its columns differ in length")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("a decision is neither 0 nor 1")
    order = np.argsort(inputs)
    inputs, decisions = inputs[order], decisions[order]
    ones = np.nonzero(decisions == 1)[0]
    zeros = np.nonzero(decisions == 0)[0]
    if not len(ones) or not len(zeros):
        raise MeasureError("the ramp does not cross the threshold")
    if zeros[-1] > ones[0]:
        raise MeasureError("decisions are not monotonic in the input")
    return 0.5 * (inputs[zeros[-1]] + inputs[ones[0]])


def search_threshold(inputs, decisions, resolution):
    """Threshold from a successive-approximation search of one prior.

    A search whose decisions are all alike ended pinned at an edge of its
    window, and one whose last 0 and first 1 lie further apart than the
    resolution did not converge; neither gives a threshold.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(inputs) and np.all(decisions == 1):
        raise MeasureError(f"every test decided 1: the threshold lies below {inputs.min():.3f}, "
                           f"the low end of the search")
    if len(inputs) and np.all(decisions == 0):
        raise MeasureError(f"every test decided 0: the threshold lies above {inputs.max():.3f}, "
                           f"the top of the search")
    level = threshold(inputs, decisions)
    width = inputs[decisions == 1].min() - inputs[decisions == 0].max()
    if width > resolution * (1 + 1e-3):
        raise MeasureError(f"the search ended {width:.3f} wide, over its resolution of {resolution}")
    return level


def prior_thresholds(inputs, priors, decisions):
    """Thresholds after a forced 0 and after a forced 1."""
    inputs, priors, decisions = (np.asarray(a) for a in (inputs, priors, decisions))
    result = {}
    for prior in (0, 1):
        pick = priors == prior
        if not np.any(pick):
            raise MeasureError(f"no test conversion after prior {prior}")
        result[prior] = threshold(inputs[pick], decisions[pick])
    return result


def forced_tests(inputs, decisions, force):
    """Test conversions of a record, each the one after a forcing conversion.

    A forcing conversion has an input of at least half of force in either
    direction, and its decision is the prior of the test that follows: 1
    after a positive one. Other conversions that follow no forcing one are
    left out. Returns priors, test inputs and test decisions.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(inputs) != len(decisions):
        raise MeasureError("inputs and decisions differ in length")
    forcing = np.abs(inputs) >= 0.5 * force
    priors, tests, tested = [], [], []
    for n in np.nonzero(forcing)[0]:
        prior = int(inputs[n] > 0)
        if decisions[n] != prior:
            raise MeasureError(f"the forcing conversion at {inputs[n]:.1f} decided {decisions[n]}")
        if n + 1 >= len(inputs):
            raise MeasureError("the record ends after a forcing conversion")
        if forcing[n + 1]:
            raise MeasureError("two forcing conversions in a row")
        priors.append(prior)
        tests.append(inputs[n + 1])
        tested.append(decisions[n + 1])
    if not priors:
        raise MeasureError("no forcing conversion in the record")
    return np.array(priors), np.array(tests), np.array(tested)


# decision time

def decision_times(time, clock, out_p, out_n, vdd):
    """From each rising clock edge to the first half-supply split of the outputs."""
    edges = rising_edges(time, clock, 0.5 * vdd)
    if not len(edges):
        raise MeasureError("no rising clock edge")
    split = np.abs(out_p - out_n)
    result = []
    for edge in edges:
        late = (time > edge) & (split >= 0.5 * vdd)
        idx = np.nonzero(late)[0]
        if not len(idx):
            raise MeasureError(f"outputs never split after the edge at {edge:.4g} s")
        k = idx[0]
        t0, t1 = time[k - 1], time[k]
        s0, s1 = split[k - 1], split[k]
        crossing = t1 if s1 == s0 or t0 < edge else t0 + (0.5 * vdd - s0) * (t1 - t0) / (s1 - s0)
        result.append(crossing - edge)
    return np.array(result)


# whole-ADC records

def saturated(cal_sat, vdd):
    """True where CAL_SAT rose at any time of the record.

    Logic outputs are judged at three quarters of the supply, above the
    half-supply level that they show while they are still unknown.
    """
    return bool(np.any(cal_sat >= 0.75 * vdd))


def calibrated_start(time, cal_done, cal_sat, vdd):
    """Time at which CAL_DONE rose, provided CAL_SAT never did."""
    if saturated(cal_sat, vdd):
        raise MeasureError("CAL_SAT rose: a search ended at code 0 or 31")
    rises = rising_edges(time, cal_done, 0.75 * vdd)
    if not len(rises):
        raise MeasureError("CAL_DONE never rose")
    return rises[0]


def code_record(time, waves, vdd, start, count, settle=0.5):
    """Codes at the first count rising edges of clkd after start.

    Each code is read settle of a period after its edge, when the output
    registers and the bridges have settled.
    """
    edges = rising_edges(time, waves["clkd"], 0.5 * vdd)
    edges = edges[edges >= start]
    if len(edges) < count + 1:
        raise MeasureError(f"only {len(edges)} clock edges after CAL_DONE, {count + 1} needed")
    period = np.median(np.diff(edges))
    instants = edges[:count] + settle * period
    bits = [sample_at(time, waves[f"code{b}"], instants) for b in range(4)]
    return edges[:count + 1], bits_to_codes(bits, vdd)


def decisions_before_next(time, wave, edges, vdd, lead=0.1e-9):
    """Logic level of wave just before each edge but the first: the decision of the evaluation before it."""
    values = sample_at(time, wave, np.asarray(edges)[1:] - lead)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise MeasureError("a decision is between logic levels before the next evaluation")
    return (values >= 0.5 * vdd).astype(int)


def paired_edges(clka_edges, clkd_edges):
    """Index of the CLKD edge that belongs to each CLKA edge: the nearest one.

    CLKA and CLKD come from one clock buffer, so they are less than a quarter
    period apart; a record where they are not is garbled.
    """
    if len(clka_edges) == 0 or len(clkd_edges) < 2:
        raise MeasureError("too few clock edges to pair CLKA with CLKD")
    quarter = 0.25 * np.median(np.diff(clkd_edges))
    idx = np.clip(np.searchsorted(clkd_edges, clka_edges), 1, len(clkd_edges) - 1)
    nearer = np.where(np.abs(clkd_edges[idx - 1] - clka_edges) <= np.abs(clkd_edges[idx] - clka_edges),
                      idx - 1, idx)
    if np.any(np.abs(clkd_edges[nearer] - clka_edges) > quarter):
        raise MeasureError("a CLKA edge has no CLKD edge within a quarter period")
    return nearer


def dec_delays(time, clka, clkd, decs, vdd, start, stop):
    """Delays from CLKD of every DEC change in [start, stop).

    A change belongs to the evaluation at the last CLKA edge before it, and its
    delay is taken from that evaluation's CLKD edge, so a change that comes
    before CLKD has a negative delay.
    """
    clka_edges = rising_edges(time, clka, 0.5 * vdd)
    clkd_edges = rising_edges(time, clkd, 0.5 * vdd)
    own = clkd_edges[paired_edges(clka_edges, clkd_edges)]
    delays = []
    for wave in decs:
        above = wave >= 0.5 * vdd
        idx = np.nonzero(above[:-1] != above[1:])[0]
        for k in idx:
            t0, t1 = time[k], time[k + 1]
            v0, v1 = wave[k], wave[k + 1]
            change = t0 + (0.5 * vdd - v0) * (t1 - t0) / (v1 - v0)
            if not start <= change < stop:
                continue
            evaluation = np.searchsorted(clka_edges, change, side="right") - 1
            if evaluation < 0:
                raise MeasureError("a DEC change comes before the first CLKA edge")
            delays.append(change - own[evaluation])
    if not delays:
        raise MeasureError("no DEC change in the record")
    return np.array(delays)
