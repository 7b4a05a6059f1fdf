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

The figures below are from the clean-clone run of `bash .ci/run` on commit d1bf868 on 2026-12-27, which took 131 minutes (7878 s). signoff/albrix.toml ended SIGNOFF OPEN, with every row it misses in the pending list and its three planted faults caught, and signoff/cmp_t140.toml ended SIGNOFF PASS. cmp_t140 is drawn, so every bench of `signoff/albrix.toml` simulates cmp_t140 (both copies, comparators 0 and 14) from its extracted netlist (Magic, capacitance only) and every other cell from its schematic with estimated wire loads. The logic is RTL through ngspice's d_cosim on Icarus. The worst value over the corners is shown, with the corner where it occurs.

<!-- results table, typed out by doc/results_table.py -->

| Row | Limit | Worst | Where | Status | Configuration |
|---|---|---|---|---|---|
| Output codes seen on a full-scale ramp after calibration | at least 16 | 16 | tt | met | albrix |
| Code reversals on a rising full-scale ramp after calibration | at most 0 | 0 | tt | met | albrix |
| ENOB, 128 coherent samples of 238.28125 MHz at 500 MS/s | at least 3.5 bit | 4.016 bit | tt | met | albrix |
| Supply power at 500 MS/s with the ladder off | at most 4 mW | 1.7125 mW | tt | met | albrix |
| Largest gap between model and transistor transition levels | at most 3 mV | 2.53 mV | tt | met | albrix |
| Model ENOB at Nyquist after calibration | at least 3.75 bit | 3.8528 bit | ss_hot | met (stretch) | albrix |
| Smallest threshold step between adjacent trim codes | at least 3 mV | 2.3125 mV | ss_cold | missed | albrix |
| Largest threshold step between adjacent trim codes | at most 6 mV | 4.8125 mV | ff_cold | met | albrix |
| Threshold shift from the mid code to the lowest code | at least 45 mV | 40.812 mV | ss_cold | missed | albrix |
| Threshold shift from the mid code to the highest code | at least 45 mV | 36.938 mV | ss_cold | missed | albrix |
| Clock edge to half-supply output split at 2 mV overdrive | at most 0.8 ns | 0.788 ns | ss_cold | met | albrix |
| Differential kickback at the comparator input through 200 ohm | at most 4 mV | 4.0476 mV | ff_cold | missed | albrix |
| Worst residual threshold error after the search, either prior code | at most 5 mV |  |  | not measured | albrix |
| Failures of the self-checking logic bench around the model | at most 0 | 0 | tt | met | albrix |
| Unknown output bits after reset in Icarus | at most 0 | 0 | tt | met | albrix |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 ns | -0.12 ns | tt | missed | albrix |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 ns | 0.097 ns | tt | met | albrix |
| Routing and antenna violations of the routed logic | at most 0 | 0 | tt | met | albrix |
| On-chip variation derate applied to the flow's timing | at least 5 % | 5 % | tt | met | albrix |
| Mean residual after the search, both priors averaged, with its sign | at least -1, at most 1 mV |  |  | not measured | albrix |
| CAL_SAT after the start-up search of the sine run | at most 0 | 0 | tt | met | albrix |
| Largest distance of a ramp transition from its nominal level after calibration | at most 6 mV | 3.75 mV | ss_cold | met | albrix |
| Earliest DEC change after the logic's clock, after full-scale steps | at least 0.1 ns | 0.1994 ns | ff_cold | met | albrix |
| Latest DEC change after the logic's clock, on the ramp | at most 1 ns | 0.883 ns | ss_cold | met | albrix |
| Model DNL after calibration, worst of codes 1 to 14 | at most 0.5 LSB | 0.237 LSB | ss_hot | met | albrix |
| Model INL after calibration, against the nominal levels | at most 0.5 LSB | 0.273 LSB | ss_cold | met | albrix |
| Clock edge to half-supply output split at 2 mV overdrive, extracted layout | at most 0.8 ns | 0.788 ns | ss_cold | met | cmp_t140 |

<!-- end of results table -->

The table is typed out by `doc/results_table.py` from the two configurations' tables of that run. The kickback row is the kickback bench's worst over its three inputs, 2 mV either side of the threshold and held at both ends of the full scale; it misses at ff_cold with the input held at -160 mV, the bottom of the full scale, and stays at 2.4 mV or less near the threshold. The residual rows have no worst figure because 10 of the 40 samples at ss_cold and 7 at ss_hot gave none: the search homes in on the threshold, and there comparator 14 had not decided when CLKA fell, so DEC was still between logic levels before the next evaluation. Rerun with reltol 1e-4 in place of the bench's 1e-3 (copies of the run folders), samples 2 and 3 at ss_cold gave 2.625 and 2.875 mV, so whether a decision there is still open at the next evaluation depends on the solver's tolerance (doc/notes/ci_time.rst). Over the samples that gave one, the residual reached 4.375 mV at ss_cold and 4.875 mV at ss_hot, none above 5 mV, and the signed mean was -0.90 mV at ss_cold and +0.59 mV at ss_hot. The ENOB row takes 128 samples of 238.28125 MHz at tt. The power row is the analog part on transistors, measured with the ladder off. The logic adds the flow's 2.10 mW estimate, about 3.81 mW in all against the 4 mW limit. The model rows come from the model bench's block runs with the comparator's mismatch and its .noise estimate (doc/notes/model.rst), and the agreement row compares the model at the transistor search's own trim codes with a 1 mV ramp at tt. The flow rows come from the kit's stock OpenROAD flow on the reworked logic, whose power the flow estimates at 2.10 mW after calibration (doc/notes/flow.rst, logic note).

This run is the first whole CI run with the 16 kohm calibration ladder and N_SETTLE 16 (ladder note), and with the trim drivers of cmp_t140 drawn in fewer fingers, 180 extracted devices instead of 220 (layout note). The samples without a residual figure rose from 3 and 1 of 40 in `signoff sim` runs of the 16 kohm ladder on the cell of 51e3557 to 10 and 7 here; each netlist draws every device's mismatch anew, so the two sets of samples are other circuits, and whether the new cell itself makes an open decision more likely was not found.

The drawn cmp_t140 meets the decision-time row at every corner, with 0.788 ns at ss_cold. The trim rows miss at ss_cold, where the drawn DP and DN wiring leaves a step of 2.3125 mV (design review W4), and the thresholds after a 0 and after a 1 lie 3.9 mV apart at ss_cold, on average over the samples of the residual bench. The ramp prints every transition level, and the levels of this run lie within 3.75 mV of nominal at every corner. The residual is read at 0.25 mV resolution. The full table with every corner is in [doc/results.rst](doc/results.rst), typed out from the same run.

![Ramp codes after calibration at the four corners, CI run of d1bf868](doc/ramp_codes.png)

![DEC changes against the window of the logic's input delays, CI run of d1bf868](doc/dec_window.png)

The two plots are drawn by `doc/plots.py` (which needs matplotlib; the tests do not) from that run's ramp records. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog 13, Verilator 5, Yosys, KLayout, Magic and Netgen, Python 3 with NumPy, pytest, gdstk and Matplotlib (`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.

```
make sine      # main job: a typical-corner conversion that prints ENOB and power
make layout    # draws cmp_t140 into build/layout/cmp_t140.gds
make model     # the model bench at tt: block runs, then the model's DNL, INL and ENOB
make agreement # the model at the transistor search's trim codes against the whole converter's fine ramp at tt
make test      # unit tests, the Verilator lint and Icarus tests of the logic, then signoff run on each configuration in signoff/
```

`make sine` takes about 30 minutes on one core (28 minutes of CPU for 390 ns of simulated time at tt, doc/notes/ci_time.rst). `make model` takes about 5 minutes (276 s at tt for 648 s of CPU, doc/notes/ci_time.rst), since the model bench runs the decks of a stage side by side, and doc/notes/model.rst describes the model and its parameters. `make agreement` takes about 28 minutes of one core, with the model bench's block runs beside it. `make test` is what CI runs (`.ci/run`). CI prints the time of every run. The block benches `ladder`, `bias`, `clock`, `comparator` and `shared_kick` carry no row, so `signoff run` skips them; run them with `signoff sim signoff/albrix.toml NAME --corner CORNER`. `make crossings` runs the block benches at the crossings outside the four corners (doc/crossings.rst), and `make tables` writes the sizing tables in doc/tables/. Neither runs in CI.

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
