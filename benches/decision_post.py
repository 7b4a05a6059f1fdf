#!/usr/bin/env python3
"""Decision time of cmp_t140 at its threshold plus and minus 2 mV, the slower prior.

A time is printed only when the two decisions of each prior differ, as they
must when the threshold was found right.
"""
import os
from pathlib import Path

import measure

TEST_EDGE = 1    # the second rising edge; the first one forces the prior


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["clk", "outp_a", "outn_a", "outp_b", "outn_b", "dec_a", "dec_b"]
    worst = 0.0
    for sign, want in (("1", 1), ("-1", 0)):
        time, waves = measure.read_wrdata(run / f"edge_{sign}.txt", names)
        for copy in ("a", "b"):
            decided = int(waves[f"dec_{copy}"][-1] > 0.5 * vdd)
            if decided != want:
                raise measure.MeasureError(f"copy {copy} decided {decided} at {sign}x2 mV: "
                                           "the two decisions do not differ")
            times = measure.decision_times(time, waves["clk"], waves[f"outp_{copy}"],
                                           waves[f"outn_{copy}"], vdd)
            worst = max(worst, times[TEST_EDGE])
    print(f"decision_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    measure.run_post("decision", main)
