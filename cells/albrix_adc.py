#!/usr/bin/env python3
"""Types out cells/albrix_adc.spice, the analog top."""
from pathlib import Path

COMPARATORS = 15
TRIM_BITS = 5


def tap(step):
    if step == 0:
        return "TAP_0", "TAP_0"
    return f"TAP_P{step}", f"TAP_N{step}"


def comparator(index):
    step = abs(index - 7)
    cal_p, cal_n = tap(step)
    # below the middle the inputs swap, so each cell sees its own positive threshold
    inp, inn = ("INP", "INN") if index >= 7 else ("INN", "INP")
    trims = " ".join(f"TRIM{index}_{b}" for b in range(TRIM_BITS))
    return (f"XC{index} {inp} {inn} {cal_p} {cal_n} CALEN CLKA VBN {trims} DEC{index} VDD VSS "
            f"cmp_t{step * 20:03d}")


def netlist():
    trims = " ".join(f"TRIM{i}_{b}" for i in range(COMPARATORS) for b in range(TRIM_BITS))
    decs = " ".join(f"DEC{i}" for i in range(COMPARATORS))
    taps = " ".join([f"TAP_N{k}" for k in range(7, 0, -1)] + ["TAP_0"] + [f"TAP_P{k}" for k in range(1, 8)])
    lines = [
        "* albrix_adc: analog top, fifteen comparators with their ladder, bias and clock",
        "* Typed out by cells/albrix_adc.py; edit the script, not this file.",
        "",
        ".subckt albrix_adc INP INN REFP REFN IBIAS CLK CALEN LADEN",
        f"+ {trims}",
        f"+ {decs}",
        "+ CLKD VDD VSS",
        "*.PININFO INP:I INN:I REFP:I REFN:I IBIAS:I CLK:I CALEN:I LADEN:I",
        "*.PININFO " + " ".join(f"{trim}:I" for trim in trims.split()),
        "*.PININFO " + " ".join(f"{dec}:O" for dec in decs.split()),
        "*.PININFO CLKD:O VDD:B VSS:B",
        "",
        "* shared blocks",
        f"XLAD REFP REFN LADEN {taps} VDD VSS cal_ladder",
        "XBIAS IBIAS VBN VDD VSS tail_bias",
        "XCLK CLK CLKA CLKD VDD VSS clock_buffer",
        "",
        "* comparators, threshold (i - 7) x 20 mV",
    ]
    lines += [comparator(i) for i in range(COMPARATORS)]
    lines += [
        "",
        "* wire loads",
        "* The input pair runs along all fifteen comparators, about 300 um each way.",
        "XWINP INP VSS cparasitic c=30f",
        "XWINN INN VSS cparasitic c=30f",
        "XWCLKA CLKA VSS cparasitic c=60f",
        "XWCLKD CLKD VSS cparasitic c=10f",
    ]
    lines += [f"XWDEC{i} DEC{i} VSS cparasitic c=8f" for i in range(COMPARATORS)]
    lines += [f"XWTAP{k} {name} VSS cparasitic c=10f" for k, name in enumerate(taps.split())]
    lines += [".ends albrix_adc", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("albrix_adc.spice").write_text(netlist())
