#!/usr/bin/env python3
"""Decision time of cmp_t140 at its threshold plus and minus 2 mV, the slower prior and the slowest code.

The deck times code 16 and each code of its own trim search. A time is
printed only when the two decisions of each prior differ, as they must when
the threshold was found right.
"""
import os
import re
from pathlib import Path

import measure

TEST_EDGE = 1    # the second rising edge; the first one forces the prior
NAMES = ["clk", "outp_a", "outn_a", "outp_b", "outn_b", "dec_a", "dec_b"]


def code_times(run, code, vdd):
    worst = 0.0
    for sign, want in (("1", 1), ("-1", 0)):
        time, waves = measure.read_wrdata(run / f"edge_c{code}_{sign}.txt", NAMES)
        for copy in ("a", "b"):
            decided = int(waves[f"dec_{copy}"][-1] > 0.5 * vdd)
            if decided != want:
                raise measure.MeasureError(f"copy {copy} decided {decided} at code {code}, {sign}x2 mV: "
                                           "the two decisions do not differ")
            times = measure.decision_times(time, waves["clk"], waves[f"outp_{copy}"],
                                           waves[f"outn_{copy}"], vdd)
            if len(times) <= TEST_EDGE:
                raise measure.MeasureError(f"code {code}, {sign}x2 mV: no test edge in the record")
            worst = max(worst, times[TEST_EDGE])
    return worst


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = sorted({int(m.group(1)) for f in run.glob("edge_c*_*.txt")
                    if (m := re.fullmatch(r"edge_c(\d+)_-?1\.txt", f.name))})
    if 16 not in codes:
        raise measure.MeasureError("no record at code 16")
    times = {code: code_times(run, code, vdd) for code in codes}
    for code, value in times.items():
        print(f"decision_code{code}_ns = {value * 1e9:.4f}")
    print(f"decision_ns = {max(times.values()) * 1e9:.4f}")


if __name__ == "__main__":
    measure.run_post("decision", main)
