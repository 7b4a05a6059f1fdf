#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's parameters from them, and the model's figures."""
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import albrix_model as model

ROOT = Path(__file__).resolve().parents[1]
SIZES = model.SIZES
GROUP = 15

# codes of the weight copies, bit b toggled from code 16 (code 0 for bit 4)
BIT_CODES = (17, 18, 20, 24, 0)

# Code 16 is searched over 64 mV to 0.25 mV and code 0 over 128 mV to 0.5 mV.
# The rest are searched about a prediction from those two, to 0.25 mV in 4 mV
# half-windows (CALEN, bits 0 to 2, the shared input) and 8 mV ones on the
# ladder, or to 0.5 mV in 8 mV half-windows (prior 1, bit 3, CALEN with its own
# prior). Each halving costs roughly a tenth of the bench, the last ones most,
# because their copies sit closest to threshold.
COARSE_HALVINGS = 8
FINE_HALVINGS = 5
WIDE_HALVINGS = 6
PROBE_HZ = 250e6

# Mismatch copies, two of each schematic size, are searched to 8 mV over 128 mV,
# which adds 2.3 mV rms of rounding to the 12 mV spread seen at tt.
MISMATCH_SIZES = 7
MISMATCH_HALVINGS = 4

# noise estimate
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e11
NOISE_POINTS_PER_DECADE = 20
INTEGRATION_DROP = 0.1


class BenchError(Exception):
    pass


@dataclass
class Copy:
    """One comparator whose threshold is searched, in its own frame."""
    name: str
    size: int
    code: int = 16
    prior: int = 0            # None: the comparator's own previous decision
    calen: int = 0
    kind: str = "fixture"     # fixture, ladder (on real taps with its partner) or shared (with fourteen others)
    centre_mv: float = 0.0
    half_mv: float = 40.0
    halvings: int = FINE_HALVINGS


def cell(size):
    return f"cmp_t{20 * size:03d}"


def code_pins(code):
    return " ".join("one" if (code >> b) & 1 else "0" for b in range(model.BITS))


def prior_sources(k, prior, plus, minus):
    """Forcing conversion of 400 mV for the prior, then the test offset of VTP and VTN in series.

    With no prior given, both conversions see the test offset, so the prior is
    the comparator's own decision, as in the search's votes.
    """
    if prior is None:
        return [f"VTP{k} sp{k} {plus} 0", f"VTN{k} sn{k} {minus} 0"]
    low, high = (0.6, 1.0) if prior == 0 else (1.0, 0.6)
    return [
        f"VFP{k} fp{k} {plus} pwl(0 {low - 0.8:.1f} 1.7n {low - 0.8:.1f} 1.75n 0)",
        f"VFN{k} fn{k} {minus} pwl(0 {high - 0.8:.1f} 1.7n {high - 0.8:.1f} 1.75n 0)",
        f"VTP{k} sp{k} fp{k} 0",
        f"VTN{k} sn{k} fn{k} 0",
    ]


def dec_load(net):
    return [f"XPIN_{net} pin_{net} {net} supply 0 sg13g2_buf_1", f"XCW_{net} {net} 0 cparasitic c=8f"]


def bias_group(name, comparators):
    """A tail bias and clock feed for up to fifteen comparators, padded with stand-in tails."""
    lines = [
        f"IBIAS_{name} supply ibias_{name} 10u",
        f"XBIAS_{name} ibias_{name} vbn_{name} supply 0 tail_bias",
        f"RCLK_{name} clksrc clk_{name} 50",
        f"XCWCLK_{name} clk_{name} 0 cparasitic c=20f",
    ]
    for pad in range(GROUP - comparators):
        lines.append(f"XL_{name}_{pad} clk_{name} vbn_{name} supply 0 tail_load")
    return lines


def deck(copies, halvings, header, netlist, timing=False):
    lines = [
        "* Albrix model bench: thresholds of the model's block runs",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/tail_load.spice",
        ".csparam vsup={vdd}",
        "VSUP supply 0 {vdd}",
        "VONE one 0 {vdd}",
        "VCM cm 0 0.8",
        "VCLK clksrc 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)",
        "VREFP refsrc_p 0 0.88",
        "VREFN refsrc_n 0 0.72",
    ]

    # fixture copies: own 200 ohm sources, as the trim bench
    fixture = [k for k, c in enumerate(copies) if c.kind == "fixture"]
    for start in range(0, len(fixture), GROUP - 2):
        group = fixture[start:start + GROUP - 2]
        name = f"f{start}"
        lines += bias_group(name, len(group))
        for k in group:
            c = copies[k]
            lines += prior_sources(k, c.prior, "cm", "cm")
            calen = "one" if c.calen else "0"
            lines += [
                f"RP{k} sp{k} inp{k} 200", f"RN{k} sn{k} inn{k} 200",
                f"RCP{k} sp{k} calp{k} 200", f"RCN{k} sn{k} caln{k} 200",
                f"X{k} inp{k} inn{k} calp{k} caln{k} {calen} clk_{name} vbn_{name} {code_pins(c.code)} "
                f"dec{k} supply 0 {cell(c.size)}",
            ]
            lines += dec_load(f"dec{k}")

    # ladder copies: each size on its own ladder, with its mirrored partner on the same taps
    ladder = [k for k, c in enumerate(copies) if c.kind == "ladder"]
    if ladder:
        # One such deck at ff_cold stopped at its first time point with the 16 kohm ladder
        # ("timestep too small", tail_bias's rppd beyond its vmax); 1e12 ohm from every
        # node to ground lets it start and carries about 1 pA.
        lines.append(".option rshunt=1e12")
        lines += bias_group("lad", sum(1 if copies[k].size == 0 else 2 for k in ladder))
        for k in ladder:
            c = copies[k]
            taps = " ".join(f"tap{k}_{t}" for t in ["n7", "n6", "n5", "n4", "n3", "n2", "n1", "0",
                                                    "p1", "p2", "p3", "p4", "p5", "p6", "p7"])
            plus = f"tap{k}_p{c.size}" if c.size else f"tap{k}_0"
            minus = f"tap{k}_n{c.size}" if c.size else f"tap{k}_0"
            lines += [
                f"RREFP{k} refsrc_p refp{k} 10", f"RREFN{k} refn{k} refsrc_n 10",
                f"XLAD{k} refp{k} refn{k} one {taps} supply 0 cal_ladder",
            ]
            lines += prior_sources(k, c.prior, plus, minus)
            members = [("", "inp", "inn")] + ([("b", "inn", "inp")] if c.size else [])
            for tag, p, n in members:
                lines += [
                    f"RP{k}{tag} cm {p}{k}{tag} 200", f"RN{k}{tag} cm {n}{k}{tag} 200",
                    f"X{k}{tag} {p}{k}{tag} {n}{k}{tag} sp{k} sn{k} one clk_lad vbn_lad {code_pins(c.code)} "
                    f"dec{k}{tag} supply 0 {cell(c.size)}",
                ]
                lines += dec_load(f"dec{k}{tag}")

    # shared copy: cmp_t140 at comparator 14, with the other fourteen on the same 200 ohm input
    shared = [k for k, c in enumerate(copies) if c.kind == "shared"]
    for k in shared:
        c = copies[k]
        lines += bias_group(f"s{k}", GROUP)
        lines += [line + " ac 0.5" if line.startswith(f"VTP{k} ") else line
                  for line in prior_sources(k, c.prior, "cm", "cm")]
        lines += [f"VACN{k} snac{k} sn{k} 0 ac 0.5 180"]
        lines += [f"RP{k} sp{k} sinp{k} 200", f"RN{k} snac{k} sinn{k} 200",
                  f"XWP{k} sinp{k} 0 cparasitic c=30f", f"XWN{k} sinn{k} 0 cparasitic c=30f"]
        for i in range(model.COMPARATORS):
            p, n = (f"sinp{k}", f"sinn{k}") if i >= model.MIDDLE else (f"sinn{k}", f"sinp{k}")
            dec = f"dec{k}" if i == 14 else f"dec{k}s{i}"
            lines.append(f"X{k}s{i} {p} {n} cm cm 0 clk_s{k} vbn_s{k} {code_pins(16)} {dec} supply 0 "
                         f"{cell(model.size_of(i))}")
            lines += dec_load(dec)

    n = len(copies)
    indices = " ".join(str(k) for k in range(n))
    saves = " ".join(f"dec{k}" for k in range(n))
    control = [
        ".control",
        "set num_threads=1",
        "let half = vsup/2",
        "* one spare entry, because ngspice takes a vector of one as a scalar",
        f"let lo = vector({n + 1})*0",
        f"let hi = vector({n + 1})*0",
        f"let dec = vector({n + 1})*0",
    ]
    for k, c in enumerate(copies):
        control += [f"let lo[{k}] = {(c.centre_mv - c.half_mv) / 1000:.7f}",
                    f"let hi[{k}] = {(c.centre_mv + c.half_mv) / 1000:.7f}"]
    if timing:
        timed = [k for k, c in enumerate(copies) if c.kind == "fixture" and c.code == 16 and c.prior == 0 and not c.calen]
        control += [f"save clk_f0 {saves} " + " ".join(f"x{k}.outp x{k}.outn" for k in timed),
                    "tran 20p 1.7n"]
        for k in timed:
            control += [
                f"let split{k} = abs(v(x{k}.outp) - v(x{k}.outn))",
                f"meas tran edge{k} when v(clk_f0)=half rise=1",
                f"meas tran done{k} when split{k}=half rise=1 td=0.2n",
                f"let delay{k} = (done{k} - edge{k})*1e12",
                f'echo "forcing_delay_ps {k} $&delay{k}"',
            ]
        control.append("destroy all")
    control += [
        "let step = 0",
        f"while step lt {halvings}",
        "  let mid = (lo + hi)/2",
        f"  foreach k {indices}",
        "    let xp = mid[$k]/2",
        "    let xn = -mid[$k]/2",
        "    alter vtp$k = $&xp",
        "    alter vtn$k = $&xn",
        "  end",
        f"  save {saves}",
        "  tran 20p 3.6n",
        "  let last = length(time) - 1",
        f"  foreach k {indices}",
        "    let dec[$k] = v(dec$k)[last]",
        "  end",
        "  destroy all",
        "  let k = 0",
        f"  while k lt {n}",
        "    if dec[k] gt half",
        "      let hi[k] = mid[k]",
        "    else",
        "      let lo[k] = mid[k]",
        "    end",
        "    let k = k + 1",
        "  end",
        "  let step = step + 1",
        "end",
        "let lo = 1000*lo",
        "let hi = 1000*hi",
    ]
    for k in range(n):
        control += [f"let a = lo[{k}]", f"let b = hi[{k}]", f'echo "threshold {k} $&a $&b"']
    # input network's pole, with the fifteen comparators in reset
    for k in shared:
        control += ["save all", f"ac lin 1 {PROBE_HZ:.0f} {PROBE_HZ:.0f}",
                    f"let gain{k} = abs(v(sinp{k}) - v(sinn{k}))",
                    f"let pole{k} = {PROBE_HZ:.0f}/sqrt(1/gain{k}^2 - 1)",
                    f"let pole{k} = real(pole{k})", f'echo "input_pole_hz {k} $&pole{k}"']

    # settled tap pairs with the comparators in reset
    if ladder:
        control += ["save all", "op"]
        for k in ladder:
            size = copies[k].size
            own = f"v(tap{k}_p{size}) - v(tap{k}_n{size})" if size else "0"
            control += [f"let pair{k} = 1000*(v(tap{k}_p7) - v(tap{k}_n7))", f"let own{k} = 1000*({own})",
                        f'echo "tap_pair_mv {k} $&pair{k} $&own{k}"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def write_spiceinit(run_dir):
    """The kit's compact models are OSDI libraries, loaded by ngspice from the run folder's .spiceinit."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    # written aside and renamed, so that an ngspice starting beside it never reads half a file
    spare = run_dir / f".spiceinit.{threading.get_ident()}"
    spare.write_text("\n".join(lines) + "\n")
    os.replace(spare, run_dir / ".spiceinit")


def partition(copies):
    """Decks of about fifteen comparators each, since one transient with all of them takes longer than its parts."""
    fixture = [k for k, c in enumerate(copies) if c.kind == "fixture"]
    parts = [fixture[start:start + 16] for start in range(0, len(fixture), 16)]
    for kind in ("ladder", "shared"):
        part = [k for k, c in enumerate(copies) if c.kind == kind]
        if part:
            parts.append(part)
    return parts


def run_stage(name, copies, run_dir, timing=False, header=None):
    """Each part's deck in an ngspice of its own, all at once; the parts share nothing but the run folder."""
    values, taps, delays, poles = [None] * len(copies), {}, {}, []
    parts = partition(copies)

    def run_part(number):
        subset = [copies[k] for k in parts[number]]
        halvings = max(c.halvings for c in subset)
        return run_deck(f"{name}{number}", subset, halvings, run_dir, timing, header)

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        results = list(pool.map(run_part, range(len(parts))))
    for part, (part_values, part_taps, part_delays, part_poles) in zip(parts, results):
        for local, k in enumerate(part):
            values[k] = part_values[local]
            if local in part_taps:
                taps[k] = part_taps[local]
            if local in part_delays:
                delays[k] = part_delays[local]
        poles += part_poles.values()
    return values, taps, delays, poles


def run_deck(name, copies, halvings, run_dir, timing=False, header=None):
    path = run_dir / f"{name}.sp"
    path.write_text(deck(copies, halvings, header or os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         timing))
    status, text = run_ngspice(path, run_dir)
    return parse_log(text, status, copies, halvings, f"{name} ({path.with_suffix('.log')})")


def run_ngspice(path, run_dir):
    write_spiceinit(run_dir)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=run_dir).returncode
    return status, log.read_text()


def check_run(text, status, name):
    if status != 0 or re.search(r"^\s*(Error|error)\b", text, re.M) or "timestep too small" in text:
        raise BenchError(f"{name}: ngspice failed (exit {status})")


def parse_log(text, status, copies, halvings, name):
    check_run(text, status, name)
    thresholds = {}
    for k, lo, hi in re.findall(r"^threshold (\d+) (\S+) (\S+)$", text, re.M):
        thresholds[int(k)] = (float(lo), float(hi))
    if len(thresholds) != len(copies):
        raise BenchError(f"{name}: {len(thresholds)} of {len(copies)} thresholds")
    values = []
    for k, c in enumerate(copies):
        lo, hi = thresholds[k]
        resolution = 2 * c.half_mv / 2 ** halvings
        if lo - (c.centre_mv - c.half_mv) < resolution / 2 or (c.centre_mv + c.half_mv) - hi < resolution / 2:
            raise BenchError(f"{name}: copy {c.name} ended at an edge of its window "
                             f"({c.centre_mv - c.half_mv:.2f} to {c.centre_mv + c.half_mv:.2f} mV)")
        values.append((lo + hi) / 2)
    taps = {int(k): (float(a), float(b)) for k, a, b in re.findall(r"^tap_pair_mv (\d+) (\S+) (\S+)$", text, re.M)}
    delays = {int(k): float(v) for k, v in re.findall(r"^forcing_delay_ps (\d+) (\S+)$", text, re.M)}
    poles = {int(k): float(v) for k, v in re.findall(r"^input_pole_hz (\d+) (\S+)$", text, re.M)}
    if any(c.kind == "shared" for c in copies) and not poles:
        raise BenchError(f"{name}: no input pole")
    missing = [c.name for k, c in enumerate(copies) if c.kind == "ladder" and k not in taps]
    if missing:
        raise BenchError(f"{name}: no settled taps for {', '.join(missing)}")
    return values, taps, delays, poles


def rppd_noise_ratio(run_dir):
    """Output noise of an rppd and 1 kohm divider over the thermal noise of both, at 1 MHz."""
    write_spiceinit(run_dir)
    path = run_dir / "rppd_noise.sp"
    path.write_text("\n".join([
        "* rppd noise check",
        f".include {os.environ['SIGNOFF_HEADER']}",
        "V1 a 0 dc 0.1 ac 1",
        "XR1 a out 0 rppd w=2u l=15.2u",
        "R2 out 0 1k",
        ".control",
        "op",
        "let r1 = (0.1 - v(out))/(-i(v1))",
        'echo "rppd_ohm $&r1"',
        "noise v(out) V1 dec 1 1e6 1e6",
        "print onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=run_dir)
    text = result.stdout + result.stderr
    resistance = re.search(r"^rppd_ohm (\S+)$", text, re.M)
    density = re.search(r"^onoise_spectrum = (\S+)$", text, re.M)
    if result.returncode != 0 or not resistance or not density:
        raise BenchError("the rppd noise check did not run")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    parallel = 1 / (1 / float(resistance.group(1)) + 1 / 1000.0)
    return float(density.group(1)) / math.sqrt(4 * 1.380649e-23 * kelvin * parallel)


# settled taps, to centre the ladder copies' windows

LADDER_TAPS = ["n7", "n6", "n5", "n4", "n3", "n2", "n1", "0", "p1", "p2", "p3", "p4", "p5", "p6", "p7"]


def ladder_deck(header, netlist):
    taps = " ".join(f"tap_{t}" for t in LADDER_TAPS)
    lines = [
        "* Albrix model bench: settled tap pairs of a cal_ladder",
        f".include {header}",
        f".include {netlist}",
        "VSUP supply 0 {vdd}",
        "VONE one 0 {vdd}",
        "VREFP refsrc_p 0 0.88",
        "VREFN refsrc_n 0 0.72",
        "RREFP refsrc_p refp 10",
        "RREFN refn refsrc_n 10",
        f"XLAD refp refn one {taps} supply 0 cal_ladder",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for size in range(1, SIZES):
        lines += [f"let pair = 1000*(v(tap_p{size}) - v(tap_n{size}))", f'echo "ladder_pair_mv {size} $&pair"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse_ladder(text, status):
    check_run(text, status, "the ladder's operating point")
    pairs = {int(k): float(v) for k, v in re.findall(r"^ladder_pair_mv (\d+) (\S+)$", text, re.M)}
    if sorted(pairs) != list(range(1, SIZES)):
        raise BenchError(f"the ladder run gave tap pairs {sorted(pairs)}")
    return [0.0] + [pairs[size] for size in range(1, SIZES)]


def ladder_pairs(run_dir):
    path = run_dir / "ladder.sp"
    path.write_text(ladder_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    return parse_ladder(*reversed(run_ngspice(path, run_dir)))


# mismatch: two copies of each size under the kit's mismatch models

def mismatch_header(text):
    """The corner's header with the low-voltage MOS section swapped for its mismatch twin."""
    swapped, count = re.subn(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]{2})\s*$", r"\1_mismatch", text,
                             flags=re.M | re.I)
    if count != 1:
        raise BenchError("the header has no single low-voltage MOS corner to draw mismatch from")
    return swapped


def mismatch_copies(centres_mv):
    """Schematic cells only, since sixteen extracted cmp_t140 copies took four minutes at tt."""
    return [Copy(f"{cell(size)}_mismatch{n}", size, centre_mv=centres_mv[size], half_mv=64,
                 halvings=MISMATCH_HALVINGS)
            for size in range(MISMATCH_SIZES) for n in range(2)]


def mismatch_sigma_mv(thresholds_mv):
    """Offset sigma pooled over pairs of like copies, given one pair after another."""
    values = np.asarray(thresholds_mv, dtype=float)
    if values.ndim != 1 or len(values) < 2 or len(values) % 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"need pairs of finite mismatch thresholds, got {thresholds_mv!r}")
    differences = values[0::2] - values[1::2]
    sigma = math.sqrt(float(np.mean(differences ** 2)) / 2)
    if sigma == 0:
        raise BenchError("the mismatch copies all decide alike, so no mismatch was drawn")
    return sigma


# noise estimate: the cells at their thresholds, integrating

def noise_cells(centres_mv):
    lines = ["VSUP supply 0 {vdd}", "VONE one 0 {vdd}", "VCM cm 0 0.8"]
    lines += bias_group("n", SIZES)
    for size, centre in enumerate(centres_mv):
        lines += [
            f"VIP{size} inp{size} 0 dc {0.8 + centre / 2000:.7f} ac 1",
            f"VIN{size} inn{size} 0 dc {0.8 - centre / 2000:.7f}",
            f"X{size} inp{size} inn{size} cm cm 0 clk_n vbn_n {code_pins(16)} dec{size} supply 0 {cell(size)}",
        ]
        lines += dec_load(f"dec{size}")
    return lines


def integration_deck(centres_mv, header, netlist):
    """One evaluation of each size at its own threshold: integration time and the DP, DN level halfway."""
    lines = [
        "* Albrix model bench: integration of the eight sizes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/tail_load.spice",
        ".csparam vsup={vdd}",
        "VCLK clksrc 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)",
    ] + noise_cells(centres_mv)
    saves = " ".join(f"x{k}.dp x{k}.dn x{k}.xp x{k}.xn" for k in range(SIZES))
    control = [
        ".control",
        "set num_threads=1",
        "let half = vsup/2",
        f"let drop = vsup*{1 - INTEGRATION_DROP}",
        f"save clk_n {saves}",
        "tran 5p 1.1n",
        "meas tran edge when v(clk_n)=half rise=1",
    ]
    for k in range(SIZES):
        control += [
            f"let latch{k} = (v(x{k}.xp) + v(x{k}.xn))/2",
            f"let drains{k} = (v(x{k}.dp) + v(x{k}.dn))/2",
            f"meas tran end{k} when latch{k}=drop fall=1",
            f"let window{k} = end{k} - edge",
            f"let middle{k} = edge + window{k}/2",
            f"meas tran level{k} find drains{k} at=middle{k}",
            f"let window{k} = window{k}*1e12",
            f'echo "integration {k} $&window{k} $&level{k}"',
        ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def parse_integration(text, status):
    check_run(text, status, "the integration run")
    found = {int(k): (float(w), float(v)) for k, w, v in re.findall(r"^integration (\d+) (\S+) (\S+)$", text, re.M)}
    if sorted(found) != list(range(SIZES)) or any(w <= 0 or not 0 < v < 2 for w, v in found.values()):
        raise BenchError(f"the integration run gave {found}")
    return [found[k] for k in range(SIZES)]


def noise_deck(centres_mv, levels_v, header, netlist):
    """Each size with CLK high, DP and DN held at their mid-integration level.

    The holding sources take the differential drain current that the cell would
    integrate, and noiseless current-controlled sources turn it into the .noise
    output. Inductors keep the latch nodes at their reset level for the
    operating point and leave them free in the sweep.
    """
    lines = [
        "* Albrix model bench: input noise of the eight sizes while integrating",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/tail_load.spice",
        "VCLK clksrc 0 {vdd}",
    ] + noise_cells(centres_mv)
    for k, level in enumerate(levels_v):
        lines += [
            f"VHP{k} x{k}.dp 0 {level:.5f}", f"VHN{k} x{k}.dn 0 {level:.5f}",
            f"HP{k} sp{k} 0 VHP{k} 1", f"HN{k} sn{k} 0 VHN{k} 1",
        ] + [f"L{node}{k} x{k}.{node} supply 1" for node in ("xp", "xn", "outp", "outn")]
    control = [".control", "set num_threads=1", "op"]
    for k in range(SIZES):
        control += [
            f"noise v(sp{k},sn{k}) vip{k} dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
            f"setplot noise{2 * k + 1}",
            f"wrdata noise{k}.txt onoise_spectrum inoise_spectrum",
        ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_spectrum(path):
    """Frequency, output density and input-referred density from a wrdata file."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{path}: {err}") from err
    if rows.shape[1] != 4 or rows.shape[0] < 2 or not np.allclose(rows[:, 0], rows[:, 2]):
        raise BenchError(f"{path}: not a noise spectrum")
    return rows[:, 0], rows[:, 1], rows[:, 3]


def integrated_noise_mv(frequencies, output_density, input_density, window_s):
    """rms input noise of a decision that integrates over window_s.

    The output density is the differential drain current that DP and DN
    integrate. Weighted by the window's |sinc|^2 and referred to the input by
    the gain at the lowest frequency, where the input network passes the signal whole.
    """
    f, out, inp = (np.asarray(a, dtype=float) for a in (frequencies, output_density, input_density))
    if not (f.ndim == 1 and len(f) >= 2 and f.shape == out.shape == inp.shape):
        raise BenchError("noise spectra of unequal or too short length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(out)) and np.all(np.isfinite(inp))):
        raise BenchError("a noise spectrum is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or np.any(out <= 0) or np.any(inp <= 0):
        raise BenchError("a noise spectrum is not positive and rising in frequency")
    if not (window_s > 0 and math.isfinite(window_s)):
        raise BenchError(f"integration window {window_s!r}")
    gain = out[0] / inp[0]
    weighted = out ** 2 * np.sinc(f * window_s) ** 2
    power = float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(f)))
    return 1000 * math.sqrt(power) / gain


def noise_estimate(centres_mv, run_dir):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path = run_dir / "integration.sp"
    path.write_text(integration_deck(centres_mv, header, netlist))
    windows = parse_integration(*reversed(run_ngspice(path, run_dir)))
    path = run_dir / "noise.sp"
    path.write_text(noise_deck(centres_mv, [level for _, level in windows], header, netlist))
    status, text = run_ngspice(path, run_dir)
    check_run(text, status, f"the noise run ({path.with_suffix('.log')})")
    sigmas = []
    for k, (window_ps, _) in enumerate(windows):
        sigmas.append(integrated_noise_mv(*read_spectrum(run_dir / f"noise{k}.txt"), window_ps * 1e-12))
    return windows, sigmas


# parameters from the two stages

def coarse_copies():
    copies = []
    for size in range(SIZES):
        copies.append(Copy(f"{cell(size)}_16", size, centre_mv=20 * size + 2, half_mv=32,
                           halvings=COARSE_HALVINGS))
        copies.append(Copy(f"{cell(size)}_0", size, code=0, centre_mv=20 * size - 64, half_mv=64,
                           halvings=COARSE_HALVINGS))
    return copies


def fine_copies(coarse, tap_pairs_mv=None):
    pairs = tap_pairs_mv or [20.0 * size for size in range(SIZES)]
    copies = []
    for size in range(SIZES):
        at16, at0 = coarse[2 * size], coarse[2 * size + 1]
        step = (at16 - at0) / 16
        copies.append(Copy(f"{cell(size)}_16_prior1", size, prior=1, centre_mv=at16, half_mv=8))
        copies.append(Copy(f"{cell(size)}_calen", size, calen=1, centre_mv=at16 - step / 2, half_mv=4))
        copies.append(Copy(f"{cell(size)}_calen_own", size, prior=None, calen=1, centre_mv=at16 - step / 2,
                           half_mv=8))
        for bit, code in enumerate(BIT_CODES[:4]):
            copies.append(Copy(f"{cell(size)}_{code}", size, code=code, centre_mv=at16 + step * 2 ** bit,
                               half_mv=4 if bit < 3 else 8))
        copies.append(Copy(f"{cell(size)}_ladder", size, prior=None, calen=1, kind="ladder",
                           centre_mv=at16 - step / 2 - pairs[size], half_mv=8, halvings=WIDE_HALVINGS))
    copies.append(Copy("cmp_t140_shared", 7, kind="shared", centre_mv=coarse[14], half_mv=4))
    return copies


def parameters_from_runs(coarse, coarse_list, fine, fine_list, taps, delays):
    by_name = {c.name: value for c, value in zip(coarse_list + fine_list, coarse + fine)}
    copies = fine_list
    ladder_index = {c.size: k for k, c in enumerate(copies) if c.kind == "ladder"}
    sizes = {}
    for size in range(SIZES):
        name = cell(size)
        at16 = by_name[f"{name}_16"]
        weights = [(by_name[f"{name}_{code}"] - at16) / 2 for code in BIT_CODES[:4]]
        weights.append((at16 - by_name[f"{name}_0"]) / 2)
        code16 = weights[4] - sum(weights[:4])
        calen = by_name[f"{name}_calen"]
        on_taps = taps[ladder_index[size]][1] + by_name[f"{name}_ladder"]
        sizes[f"t{20 * size:03d}"] = {
            "base_mv": [at16 - code16, by_name[f"{name}_16_prior1"] - code16],
            "weights_mv": weights,
            "calen_shift_mv": at16 - calen,
            "tap_kick_mv": by_name[f"{name}_calen_own"] - on_taps,
        }
    pair7 = taps[ladder_index[7]][0]
    offsets = [delays[k] for k in sorted(delays)]
    if len(offsets) != SIZES:
        raise BenchError(f"{len(offsets)} of {SIZES} forcing delays were measured")
    mean = sum(offsets) / SIZES
    return {
        "sizes": sizes,
        "ladder_gain_error": 1 - pair7 / 140.0,
        "shared_kick_mv": by_name["cmp_t140_shared"] - by_name["cmp_t140_16"],
        "sampling_offset_ps": [d - mean for d in offsets],
        "tap_pairs_mv": [taps[ladder_index[size]][1] for size in range(SIZES)],
    }


def measure_parameters(run_dir):
    """The model's parameters at this corner from the block runs, also kept in run_dir.

    Returns the parameter table and the mismatch thresholds, integration
    windows and noise estimates by size, for the log.
    """
    coarse_list = coarse_copies()
    coarse, _, delays, _ = run_stage("coarse", coarse_list, run_dir, timing=True)
    fine_list = fine_copies(coarse, ladder_pairs(run_dir))
    header = run_dir / "header_mismatch.spice"
    header.write_text(mismatch_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))

    # the fine stage, the mismatch spread and the noise need only the coarse thresholds, so they run side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        fine_run = pool.submit(run_stage, "fine", fine_list, run_dir)
        spread_run = pool.submit(run_stage, "mismatch", mismatch_copies(coarse[0::2]), run_dir, header=str(header))
        noise_run = pool.submit(noise_estimate, coarse[0::2], run_dir)
        fine, taps, _, poles = fine_run.result()
        spread, _, _, _ = spread_run.result()
        windows, noise = noise_run.result()
    table = parameters_from_runs(coarse, coarse_list, fine, fine_list, taps, delays)
    table["input_pole_hz"] = poles[0]
    table["mismatch_sigma_mv"] = mismatch_sigma_mv(spread)
    table["noise_sigma_mv"] = max(noise)
    table["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    (run_dir / "model_parameters.json").write_text(json.dumps(table, indent=1) + "\n")
    return table, (spread, windows, noise)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    noise_ratio = rppd_noise_ratio(run_dir)
    print(f"rppd_noise_ratio = {noise_ratio:.4f}")
    table, (spread, windows, noise) = measure_parameters(run_dir)

    parameters = model.parameters_from_dict(table)
    result = model.evaluate(parameters, int(os.environ.get("SIGNOFF_SEED") or 1))
    for key, size in table["sizes"].items():
        print(f"model: {key} base {size['base_mv'][0]:.3f} {size['base_mv'][1]:.3f} weights "
              + " ".join(f"{w:.3f}" for w in size["weights_mv"])
              + f" calen {size['calen_shift_mv']:.3f} tap kick {size['tap_kick_mv']:.3f}")
    print("model: tap pairs mv " + " ".join(f"{pair:.3f}" for pair in table["tap_pairs_mv"]))
    print("model: mismatch thresholds mv, in pairs from cmp_t000 " + " ".join(f"{x:.2f}" for x in spread))
    for key, (window_ps, level), sigma in zip(table["sizes"], windows, noise):
        print(f"model: {key} integrates {window_ps:.1f} ps about {level:.3f} V, noise estimate {sigma:.4f} mV rms")
    print(f"model: trim codes {' '.join(str(c) for c in result['trim_codes'])}")
    print(f"model: levels_mv {' '.join(f'{x:.2f}' for x in result['levels_mv'])}")
    print("model: sampling offsets ps " + " ".join(f"{d:.2f}" for d in table["sampling_offset_ps"]))
    print(f"ladder_gain_error_pct = {100 * table['ladder_gain_error']:.4f}")
    print(f"shared_kick_mv = {table['shared_kick_mv']:.4f}")
    print(f"input_pole_mhz = {table['input_pole_hz'] / 1e6:.1f}")
    print(f"mismatch_sigma_mv = {table['mismatch_sigma_mv']:.4f}")
    print(f"noise_mv = {table['noise_sigma_mv']:.4f}")
    print(f"cal_sat = {result['cal_sat']}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"enob_sine_bench = {result['enob_sine_bench']:.4f}")
    print(f"enob = {result['enob']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as err:
        print(f"model: no figure: {err}")
        sys.exit(1)
