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

RESULTS_TABLE

Every figure is from the schematic netlists (kit devices, junction areas, estimated wire loads), with the logic in RTL through ngspice's d_cosim on Icarus. No layout is drawn yet. Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list.

```
make sine      # main job: a typical-corner conversion that prints ENOB and power
make test      # unit tests, the logic test in Icarus, then signoff run on signoff/albrix.toml
```

`make test` is what CI runs (`.ci/run`). It takes about an hour on 8 cores, most of it in the residual bench's 80 mismatch runs and the four ramp runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `albrix_adc.spice` is typed out by `albrix_adc.py` |
| rtl/ | albrix_logic, cal_search, thermo_encoder and the d_cosim wrapper |
| benches/ | ngspice decks, their post scripts and the shared measurements (`measure.py`) |
| tests/ | pytest tests of the measurements, the Icarus test of the logic, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |

## Documents

- [Datasheet](doc/datasheet.rst)
- [Design review](doc/design_review.rst)
- [Design notes](doc/notes/)
