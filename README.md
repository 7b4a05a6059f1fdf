# Albrix

Albrix is a 4-bit, 500 MS/s flash ADC on IHP SG13G2, designed at transistor level for the baseband of a UWB ranging receiver. Fifteen StrongARM comparators of the reduced-kickback kind carry their thresholds in unequal input pairs, so the conversion path has no reference ladder. Each comparator has a 5-bit trim of MOS varactors. At start-up a SystemVerilog search sets all fifteen trims at once against a small rppd ladder that is switched off afterwards, and a bubble-corrected thermometer encoder gives the code.

```
 INP,INN --+--------------------------------------------+
 (200 ohm) |   15 x  [cal mux]-[StrongARM, built-in Vth]|-[SR latch]-- DEC[14:0] --+
           |            |          |  5-bit cap trim    |                         |
 REFP,REFN-[cal_ladder]-+ taps     |  <-- TRIM[74:0] ---------------------------+ |
 IBIAS ----[tail_bias]------ VBN --+                                           | v
 CLK ------[clock_buffer]--- CLKA (comparators), CLKD ------------------> [albrix_logic]
                                                   CALEN, LADEN <------- search + encoder
                                                                  CODE[3:0], CAL_DONE, CAL_SAT
```

## Results

The figures below are from the clean-clone run of `bash .ci/run` on commit f43939d on 2026-12-24. Its converter configuration ended SIGNOFF OPEN: every row it misses is in the pending list. The same figures came out of an earlier run of 934d32b, which has the same circuits and benches. cmp_t140 is drawn, so every bench of `signoff/albrix.toml` simulates cmp_t140 (both copies, comparators 0 and 14) from its extracted netlist (Magic, capacitance only) and every other cell from its schematic with estimated wire loads. The logic is RTL through ngspice's d_cosim on Icarus. The worst value over the corners is shown, with the corner where it occurs.

| Row (specification limit) | Worst | Where | Netlist | Bench |
|---|---|---|---|---|
| Trim step, smallest (at least 3 mV) | 2.25 mV, unmet | ss_cold | extracted cmp_t140 | trim |
| Trim step, largest (at most 6 mV) | 4.69 mV | ff_cold | extracted cmp_t140 | trim |
| Trim range down from code 16 (at least 45 mV) | 40.4 mV, unmet | ss_cold | extracted cmp_t140 | trim |
| Trim range up from code 16 (at least 45 mV) | 36.2 mV, unmet | ss_cold | extracted cmp_t140 | trim |
| Residual after the search, 40 mismatch samples (at most 5 mV) | 6.63 mV, unmet; 7 of 40 samples gave no figure at each slow corner | ss_cold | extracted cmp_t140 | residual |
| Mean signed residual over the 40 samples (within 1 mV, own row) | not measured (samples without a figure); -0.83 mV over the other 33 at ss_cold, +0.41 mV at ss_hot | ss_cold, ss_hot | extracted cmp_t140 | residual |
| Decision time at 2 mV overdrive (at most 0.8 ns) | 0.936 ns, unmet | ss_cold | extracted cmp_t140 | decision |
| Differential kickback through 200 ohm (at most 4 mV) | 2.40 mV | ff_cold | extracted cmp_t140 | kickback |
| Codes on a full-scale ramp (at least 16) | 16 at every corner | | extracted cmp_t140 | ramp |
| Code reversals on the ramp (at most 0) | 0 at every corner | | extracted cmp_t140 | ramp |
| Worst transition error on the ramp (at most 6 mV, own row) | 4.25 mV | ss_cold, ss_hot, tt | extracted cmp_t140 | ramp |
| DEC after the logic's clock, earliest (at least 0.1 ns, own row) | 0.214 ns | ff_cold | extracted cmp_t140 | ramp |
| DEC after the logic's clock, latest (at most 1.0 ns, own row) | 0.979 ns | ss_cold | extracted cmp_t140 | ramp |
| CAL_SAT after the sine run's search (0, own row) | 0 | tt | extracted cmp_t140 | sine |
| ENOB, 128 samples of 238.28125 MHz at tt (at least 3.5 bit) | 4.028 bit | tt | extracted cmp_t140 | sine |
| Power with the ladder off at tt (at most 4 mW) | 1.712 mW | tt | extracted cmp_t140 | sine |
| Decision time of the drawn cell alone (at most 0.8 ns) | 0.937 ns, unmet (0.812 ns at ss_hot) | ss_cold | extracted cmp_t140 | signoff/cmp_t140.toml, decision |

On the schematic alone the trim rows hold at the four corners (3.03 mV smallest step at ss_cold, 5.91 mV largest at ff_cold, `signoff sim signoff/albrix.toml trim --corner ss_cold,ff_cold` on 7f6a0d0) and the decision time at ss_cold is 0.695 ns (on 976cdd4). The drawn cell's DP and DN wiring and its incomplete reset of DP and DN at the slow corners are what the unmet rows share (doc/notes/cmp_t140_layout.rst, design review W4). The ramp prints every transition level, and the levels of this run lie within 4.25 mV of nominal at every corner, against 10.3 mV at tt and 12.4 mV at ff_cold before the neutralised input pair (design review V2). The residual is read at 0.25 mV resolution. The full table with every corner is in [doc/results.rst](doc/results.rst), typed out from the same run.

![Ramp codes after calibration at the four corners, CI run of 934d32b, same figures as f43939d](doc/ramp_codes.png)

![DEC changes against the window of the logic's input delays, CI run of 934d32b](doc/dec_window.png)

The two plots are drawn by `doc/plots.py` (which needs matplotlib; the tests do not) from that run's ramp records. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog 13, Verilator 5, Yosys, KLayout, Magic and Netgen, Python 3 with NumPy, pytest, gdstk and Matplotlib (`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.

```
make sine      # main job: a typical-corner conversion that prints ENOB and power
make layout    # draws cmp_t140 into build/layout/cmp_t140.gds
make test      # unit tests, the Verilator lint and Icarus tests of the logic, then signoff run on each configuration in signoff/
```

`make sine` takes about 30 minutes on one core (28 minutes of CPU for 390 ns of simulated time at tt, doc/notes/ci_time.rst). `make test` is what CI runs (`.ci/run`). CI prints the time of every run. The block benches `ladder`, `bias`, `clock`, `comparator` and `shared_kick` carry no row, so `signoff run` skips them; run them with `signoff sim signoff/albrix.toml NAME --corner CORNER`. `make crossings` runs the block benches at the crossings outside the four corners (doc/crossings.rst), and `make tables` writes the sizing tables in doc/tables/. Neither runs in CI.

## Sign-off

`signoff` is the project's sign-off, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints. There are two configurations: `signoff/albrix.toml` for the converter (its corners and rows come from the locked `signoff/albrix.limits.toml`) and `signoff/cmp_t140.toml` for the drawn comparator (DRC, LVS, extraction, its decision row and the planted layout fault). In the converter's configuration cmp_t140 has a layout, so every bench simulates its extracted netlist and the other cells from their schematics.

The specification asks for the latch-up rule LU.b and the wide-metal spacing rules to be met by construction. The project has no script of its own for them, because the DRC that signoff runs is the kit's KLayout deck, whose latch-up and metal rule files check exactly those rules: LU.b at 20 um, M1.e, M1.f, Mn.e, Mn.f and the TopMetal2 spacing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `albrix_adc.spice` is typed out by `albrix_adc.py` |
| rtl/ | albrix_logic, cal_search, thermo_encoder, the d_cosim wrapper and albrix_pkg (CODE_LATENCY, read by the benches) |
| benches/ | ngspice decks, their post scripts and the shared measurements (`measure.py`) |
| tests/ | pytest tests of the measurements, the Icarus test of the logic, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the gdstk script that draws cmp_t140, its picture and a wiring summary of the extracted netlist |
| doc/ | datasheet, design review table, design notes, crossings and sizing tables |

## Documents

- [Datasheet](doc/datasheet.rst)
- [Design review](doc/design_review.rst)
- [Crossings](doc/crossings.rst): block benches at supply, temperature and passives pairings outside the four corners (`make crossings`)
- [Design notes](doc/notes/)
