# Alnair

Alnair is a hard macro for the 5 GHz WLAN synthesizer on IHP SG13G2, built from sg13_lv devices only. It holds a complementary LC VCO, a 15/16 dual-modulus prescaler built on imbalanced phase switching, and programmable P and S counters in SystemVerilog. The division ratio is 15P + S with 2 <= P <= 255 and S < P. The macro runs from one supply of 1.08 to 1.32 V over -40 to 125 C. Its standby current with PD high is specified below 2 uA, which the present design does not meet yet (section 2).

## 1. Block Diagram

The prescaler divides the VCO by 4 in two CML stages, selects one of four 25 %-duty phases, and divides the selected phase by 4 in two TSPC stages. In divide-by-15 mode the selector steps once per output period to the phase that leads by one input period.

```
              VCTRL  BAND[1:0]
                |      |
 IREF --> bias --VBN,VBV,VM--> vco + ind_lumped --VCOP/VCON--> div2_full --DP/DN--> div2_quad --I,Q--> phase_sel --CK--> tspc_div2 --Q1--> tspc_div2 --FPRE--+
 PD ----> |  \--VBC1,VBC2-------------------------------------------^--------------------^              ^  MC                                          |
          \--PD: band drivers, selection, TSPC stages, counters ----------------------------------------+----------------------------------------------+
                                                                                                         |                                              |
 P[7:0], S[3:0] ------------------------------------------------------------------------------> counters (rtl/counters.sv) <-------------------------- FPRE
                                                                                                   |--> MC, FDIV, VALID
```

## 2. Results

Unless a row names another run, the figures below come from the `signoff run` of signoff/alnair.toml and signoff/prescaler.toml in CI, in a clean clone of commit 2ab5e65 on 2026-12-23. The view says whether a figure comes from the schematic (transistor netlists with the wire loads of the core floorplan at 0.2 fF/um), the extraction of the drawn core, or the real-number model. The core is drawn and passes DRC and LVS, and its extraction divides by 15 at tt, but the drawn selector is not yet at speed, so no row of the macro is signed off on the extraction (drawn_core_whole in signoff/pending).

| Row | Limit | Worst figure (corner) | View | State |
|---|---|---|---|---|
| Input range, 4.5 to 5.6 GHz, 15 and 16 | miscount 0 at ss_hot | 0 in all six cases (ss_hot) | schematic | met on the schematic; the specification asks for the extraction, listed in signoff/pending |
| Function, P = 4, S = 3 (ratio 63) | period error 0.5 % | 0.058 % (ss_cold) | schematic | met at every corner |
| Wake-up to the first correct period | 200 ns | 75.0 ns (ss_cold) | schematic | met at every corner |
| VCO coverage, low end | 5.15 GHz or below | 4.952 GHz (ss_hot), signoff sim of vco_tuning at commit 7572fab | schematic | met at every corner |
| VCO coverage, high end | 5.35 GHz or above | 5.593 GHz (ff_hot), same run | schematic | met at every corner |
| VCO amplitude | 400 mV differential peak | 852 mV (ss_hot), same run | schematic | met at every corner |
| Standby, every band code | 2 uA | 3.83 uA (ff_hot), 2.87 uA of it in the selector | schematic | not met after three attempts (design note Selector Leakage in Standby), in signoff/pending |
| Active power, divide-by-16 at 5.25 GHz | 12 mW | 7.42 mW (tt) | schematic | met |
| Model agreement at 0.4 and 0.8 V | 1 % | 0.150 % (ff_hot), signoff sim of the model bench at commit 59b60d8 | model against schematic | met at every corner |
| Phase noise at 1 MHz, Leeson and control-path estimate (stretch) | -102 dBc/Hz | -109.9 dBc/Hz (tt), tank -114.1 and control path -111.9 | schematic, .noise | printed, an estimate |
| Quadrature phase error, 3 sigma of 20 samples (stretch) | 3 deg | -2.97 to 2.38 deg (tt) | schematic | met |
| Counter testbench, failed checks | 0 | 0, signoff sim of the counters bench at commit a5abeb1 | model | met |
| Counter reset, unknown outputs | 0 | 0, same run | model | met |
| Counter setup slack, slow Liberty, 5 % derate | 0 ns or more | 0.206 ns, signoff sim of the flow bench at commit 61ed67b | routed counters | met |
| Counter hold slack, fast Liberty, 5 % derate | 0 ns or more | 0.115 ns, same run | routed counters | met |
| Counter routing violations | 0 | 0, same run | routed counters | met |
| Input margin at 6.2 GHz, MC = 1 (project stretch row) | miscount 0 at ss_hot | 0 | schematic | met |
| Core under mismatch, 5.6 GHz, MC = 1 (project row) | miscount 0 in 4 samples | 0 in all four (ss_hot) | schematic | met |
| Selection upset recovery (project row) | miscount 0 | 0 from 0000 and from 1111 (tt) | schematic | met |
| Division by 15 at 5.25 GHz (project row, prescaler.toml) | miscount 0 | 0 (tt) | extraction | met |
| VCO device voltage (project rows, 1.5 V budget under the 1.6 V rating) | 1.5 V | 1.378 V (ff_hot), 1.462 V at ss, 1.32 V, -40 C, same run | schematic | met at every corner and at both cold, high-supply crossings |
| VCO coverage high end at ff, 1.32 V, -40 C (project row) | 5.35 GHz or above | 5.418 GHz, same run | schematic | met |
| Model gain on each 0.2 V segment (project row) | 25 % | 13.6 % (tt), signoff sim of the model bench at commit 59b60d8 | model against schematic | met at every corner |
| Model coverage (project rows) | 5.15 and 5.35 GHz | 4.894 to 5.654 GHz (tt), same run | model | met |

In the same CI run, at ss_hot and 5.6 GHz with MC = 1, the core bench on the schematic shows a step margin of 121 ps and a least CK high time of 277 ps, and at 6.2 GHz 77 ps and 237 ps. Under mismatch the least step margin is 105 ps. The drawn core is 191.8 by 86.6 um, 16617 um2 (prescaler.area_um2 of that run). `make model` counts 1171 VCO edges per output period at P = 78 and S = 1 (commit a5abeb1).

The Alnair Crossing Runs (doc/crossings.rst), from `make crossings` at commit 2ab5e65, hold every block's shortest bench at the five crossings. Every row is met there except standby, at 3.25 uA with fast devices at 1.08 V and 125 C and 3.83 uA with fast devices and wcs passives. No device exceeds 1.6 V at any crossing, and the largest VCO device voltage is 1.465 V, with slow devices at 1.32 V and -40 C. The crossing runs predate the bias-rail hold that vco_tuning now applies for its first 25 ns, so that it reads the settled VCO (design note VCO Frequency Settling in Short Runs).

CI of commit 673c557, in a clean clone with an empty HOME, took 29.1 minutes and 174.5 CPU-minutes (user time of `time bash .ci/run`) on an 8-core machine, against 15.0 minutes and 96.5 CPU-minutes at commit 2ab5e65. The growth comes from the model bench at four corners, the flow, and vco_tuning, whose runs grew from 22.7 to 36.4 ns with the bias-rail hold and which also runs in the two band faults. signoff/alnair.toml ended SIGNOFF OPEN, with standby as the only failing item (in signoff/pending) and all five planted faults caught, and signoff/prescaler.toml ended SIGNOFF PASS. The figures in the table above were not taken again from that run.

## 3. Set-Up and Use

A fresh machine is set up by the following two commands, from the project's root:

    make tb BAND=2 VCTRL=0.6 CORNER=ss
    make test

`make tb` builds the counters for d_cosim and runs the whole macro at one corner, with the counters through Verilator (P = 4, S = 3), and prints the divided frequency and the ratio. `make test` runs the pytest tests, builds the core's GDS, runs `signoff run` whole on signoff/alnair.toml (the macro) and signoff/prescaler.toml (the drawn core), and prints signoff/pending. CI runs `make test`. Only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Each target checks for the Python packages that its scripts import and installs the missing ones from PyPI with pip: pytest for the tests (`make pytest` runs them alone), klayout in $PYTHON_EXE for `make gds`, and matplotlib for `make plots` only. The benches' own scripts need only the standard library. PYTHON selects the interpreter of the tests and tools (python3 by default), while signoff runs the bench scripts with python3 from PATH. When every package is there, the check costs a fraction of a second.

The rest is taken from the machine: the `signoff` command, the kit (ihp-sg13g2 under PDK_ROOT), ngspice with its Verilator co-simulation script vlnggen, Verilator, Icarus Verilog, the stock OpenROAD flow under FLOW_HOME with OpenROAD and Yosys, and KLayout.

`make model` runs the counter testbench around the real-number model in Icarus, ratio 1171 included, and prints the ratio and the divided frequency from exact VCO edge counts (BAND and VCTRL as for make tb). It needs no simulation of the transistors, because model/params/tt.svh, written by the model bench, is committed.

The drawn core comes from one KLayout Python script, layout/prescaler.py, which places the kit's PCells for each block and wires the blocks into the cell prescaler. `make gds` writes build/gds/prescaler.gds, and doc/images/prescaler_layout.png is a copy of the build/prescaler.png that it writes. `make layout` then runs DRC, LVS and extraction.

`make wake CORNER=ff TEMP=125` reports the time from PD release to the first correct divided period, and `make phase-noise` records the phase-noise estimate without gating anything. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst. `python3 flow/run.py` runs the counters through the stock OpenROAD flow and prints their slack, routing violations and leakage. `make plots` reruns the model bench at tt and ss_cold and the macro bench at ss_cold, and redraws the datasheet's tuning and wake-up plots with tools/plots.py, labelled with the commit.

The Alnair Datasheet, the Alnair VCO Model, the Alnair Crossing Runs and the Alnair Design Review Findings, with the state of each finding, are in doc/, beside one short note for each design failure met so far.
