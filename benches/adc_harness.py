#!/usr/bin/env python3
"""Types out benches/adc_harness.spice: the converter and the residual pair as the system sees them."""
from pathlib import Path

COMPARATORS = 15
TRIM_BITS = 5
TAPS = [f"TAP_N{k}" for k in range(7, 0, -1)] + ["TAP_0"] + [f"TAP_P{k}" for k in range(1, 8)]
DAC_BITS = 12
STIMULUS = " ".join(f"LEVEL{b}" for b in range(DAC_BITS)) + " FINISHED"


def logic_lines(trim_used):
    """albrix_logic and the bench's test equipment in d_cosim, with port buffers on the trims of trim_used."""
    # d_cosim vectors are listed most significant bit first
    dec_in = " ".join(f"dec_d{i}" for i in reversed(range(COMPARATORS)))
    trim_out = " ".join(f"trim_d{i}_{b}" for i in reversed(range(COMPARATORS))
                        for b in reversed(range(TRIM_BITS)))
    stimulus_out = " ".join(["finished_d"] + [f"level_d{b}" for b in reversed(range(DAC_BITS))])
    pins = [f"trim_d{i}_{b}" for i in trim_used for b in range(TRIM_BITS)]
    lines = [
        "* logic, and the bench's stimulus behind the trims",
        f"ALOGIC [{dec_in} rst_d clk_d]",
        f"+ [code_d3 code_d2 code_d1 code_d0 cal_sat_d cal_done_d laden_d calen_d {trim_out}",
        f"+ {stimulus_out}] albrix_cosim",
        "",
        "* bench stimulus, straight to the bench's DAC",
        f"ASTIM [{' '.join(f'level_d{b}' for b in range(DAC_BITS))} finished_d] [{STIMULUS}] stimulus_out",
        "",
        "* logic output pins, each through its port buffer",
        "* A trim pin is static once the search is done, and its driver is the",
        "* output stage of sg13g2_buf_1 alone (sg13g2_inv_1, the same 0.74 um NMOS",
        "* and 1.12 um PMOS), behind a bridge of the inverse level.",
        f"AOUTT [{' '.join(pins)}]",
        f"+ [{' '.join(p.replace('trim_d', 'trim_pin') for p in pins)}] logic_out_inverted",
        "AOUT [calen_d laden_d] [calen_pin laden_pin] logic_out",
    ]
    lines += [f"XLT{i}_{b} TRIM{i}_{b} trim_pin{i}_{b} DVDD VSS sg13g2_inv_1"
              for i in trim_used for b in range(TRIM_BITS)]
    lines += [
        "XLCE CALEN calen_pin DVDD VSS sg13g2_buf_1",
        "XLLE LADEN laden_pin DVDD VSS sg13g2_buf_1",
    ]
    return lines


def system_netlist():
    trims = [f"TRIM{i}_{b}" for i in range(COMPARATORS) for b in range(TRIM_BITS)]
    decs = [f"DEC{i}" for i in range(COMPARATORS)]
    lines = [
        "* albrix_system: albrix_adc with albrix_logic in d_cosim, as the benches drive it",
        "* Typed out by benches/adc_harness.py; edit the script, not this file.",
        "* The deck defines the models albrix_cosim, logic_in, logic_out, logic_out_inverted, logic_zero and stimulus_out.",
        "* albrix_cosim is the bench's own vvp: the logic and the bench's test equipment,",
        "* whose DAC code and end of record come out on LEVEL0..LEVEL11 and FINISHED.",
        "",
        ".subckt albrix_system INP INN REFP REFN IBIAS CLK RST_N",
        "+ CODE0 CODE1 CODE2 CODE3 CAL_DONE CAL_SAT CLKD",
        f"+ {' '.join(decs)}",
        f"+ {STIMULUS} AVDD DVDD VSS",
        "",
        "* converter",
        "* No node here is named after a parameter: ngspice replaces such a node by the",
        "* parameter's value on a long instance line, which cut the supply of XADC.",
        f"XADC INP INN REFP REFN IBIAS CLK CALEN LADEN {' '.join(trims)}",
        f"+ {' '.join(decs)} CLKD AVDD VSS albrix_adc",
        "",
        "* logic input pins",
        "* The flow buffers every port, so each DEC sees a buffer input and CLKD a clock root buffer.",
    ]
    lines += [f"XLD{i} dec_pin{i} DEC{i} DVDD VSS sg13g2_buf_1" for i in range(COMPARATORS)]
    lines += [
        "XLCK clk_pin CLKD DVDD VSS sg13g2_buf_4",
        f"AIN [{' '.join(f'dec_pin{i}' for i in range(COMPARATORS))} RST_N clk_pin]",
        f"+ [{' '.join(f'dec_d{i}' for i in range(COMPARATORS))} rst_d clk_d] logic_in",
        "",
    ]
    lines += logic_lines(range(COMPARATORS))
    lines += [
        "",
        "* observation only",
        "AOBS [code_d0 code_d1 code_d2 code_d3 cal_done_d cal_sat_d] [CODE0 CODE1 CODE2 CODE3 CAL_DONE CAL_SAT] logic_out",
        ".ends albrix_system",
    ]
    return lines


def pair_netlist():
    lines = [
        "",
        "* albrix_pair: comparators 0 and 14 of albrix_adc on shared taps and inputs,",
        "* with the ladder, bias, clock and logic, for the residual bench",
        ".subckt albrix_pair INP INN REFP REFN IBIAS CLK RST_N CAL_DONE CAL_SAT CLKA CLKD DEC14",
        "+ TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4",
        f"+ {STIMULUS} AVDD DVDD VSS",
        "",
        "* shared blocks and the two outer comparators, wired as in albrix_adc",
        f"XLAD REFP REFN LADEN {' '.join(TAPS)} AVDD VSS cal_ladder",
        "XBIAS IBIAS VBN AVDD VSS tail_bias",
        "XCLK CLK CLKA CLKD AVDD VSS clock_buffer",
        "XC0 INN INP TAP_P7 TAP_N7 CALEN CLKA VBN TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 DEC0 AVDD VSS cmp_t140",
        "XC14 INP INN TAP_P7 TAP_N7 CALEN CLKA VBN TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4 DEC14 AVDD VSS cmp_t140",
        "XWINP INP VSS cparasitic c=30f",
        "XWINN INN VSS cparasitic c=30f",
        "XWCLKA CLKA VSS cparasitic c=60f",
        "",
        "* the other thirteen tails on VBN and CLKA",
    ]
    lines += [f"XTL{i} CLKA VBN AVDD VSS tail_load" for i in range(1, COMPARATORS - 1)]
    lines += [
        "",
        "* logic input pins",
        "* The searches of comparators 1 to 13 see no comparator and end at code 0.",
        "XLD0 dec_pin0 DEC0 DVDD VSS sg13g2_buf_1",
        "XLD14 dec_pin14 DEC14 DVDD VSS sg13g2_buf_1",
        "XLCK clk_pin CLKD DVDD VSS sg13g2_buf_4",
        "AIN [dec_pin0 dec_pin14 RST_N clk_pin] [dec_d0 dec_d14 rst_d clk_d] logic_in",
    ]
    lines += [f"AZERO{i} dec_d{i} logic_zero" for i in range(1, COMPARATORS - 1)]
    lines += [""]
    lines += logic_lines([0, 14])
    lines += [
        "",
        "* observation only",
        "AOBS [cal_done_d cal_sat_d] [CAL_DONE CAL_SAT] logic_out",
        ".ends albrix_pair",
        "",
    ]
    return lines


if __name__ == "__main__":
    text = "\n".join(system_netlist() + pair_netlist())
    Path(__file__).with_name("adc_harness.spice").write_text(text)
