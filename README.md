# Alnair

Alnair is a hard macro for the 5 GHz WLAN synthesizer on IHP SG13G2, built from sg13_lv devices only. It holds a complementary LC VCO, a 15/16 dual-modulus prescaler built on imbalanced phase switching, and programmable P and S counters in SystemVerilog. The division ratio is 15P + S with 2 <= P <= 255 and S < P. The macro runs from one supply of 1.08 to 1.32 V over -40 to 125 C. Its standby current with PD high is specified below 2 uA.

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

The figures below come from the `signoff run` of signoff/alnair.toml and signoff/prescaler.toml in CI, in a clean clone of commit e059ec7 with an empty HOME, on 2026-12-24. The view says whether a figure comes from the schematic (transistor netlists, the selector with the wire loads of a dense floorplan: 2 fF on every flip-flop inner net and 0.2 fF/um between tiles), the extraction of the drawn core, or the real-number model. signoff/alnair.toml ended SIGNOFF PASS. signoff/prescaler.toml ended SIGNOFF OPEN: DRC, LVS, extraction and the via fault pass, but the ring selector is still drawn by the interim netlist-driven script, and its extraction misses every period at tt, so no row of the macro runs on the extraction yet (drawn_core_whole and drawn_division_by_15 in signoff/pending).

| Row | Limit | Worst figure (corner) | View | State |
|---|---|---|---|---|
| Input range, 4.5 to 5.6 GHz, 15 and 16 | miscount 0 at ss_hot | 0 in all six cases (ss_hot) | schematic | met on the schematic; the specification asks for the extraction, where the present drawing fails it: at ss_hot and 5.6 GHz the extracted core gives no divided output in either modulus; listed in signoff/pending |
| Function, P = 4, S = 3 (ratio 63) | period error 0.5 % | 0.086 % (ss_hot) | schematic | met at every corner |
| Wake-up to the first correct period | 200 ns | 71.7 ns (ss_cold) | schematic | met at every corner |
| VCO coverage, low end | 5.15 GHz or below | 4.950 GHz (ss_hot) | schematic | met at every corner |
| VCO coverage, high end | 5.35 GHz or above | 5.606 GHz (ff_hot) | schematic | met at every corner |
| VCO amplitude | 400 mV differential peak | 834 mV (ss_hot) | schematic | met at every corner |
| Standby, every band code, IREF removed | 2 uA | 1.281 uA (ff_hot), 0.393 uA of it in the selector | schematic | met at every corner |
| Active power, divide-by-16 at 5.25 GHz | 12 mW | 6.86 mW (tt) | schematic | met |
| Model agreement at 0.4 and 0.8 V | 1 % | 0.121 % (ff_hot) | model against schematic | met at every corner |
| Phase noise at 1 MHz (stretch) | -102 dBc/Hz | -109.8 dBc/Hz (tt) | schematic, .noise | printed, an estimate |
| Quadrature phase error, 3 sigma of 20 samples (stretch) | 3 deg | -2.18 to 2.24 deg (tt) | schematic | met |
| Counter testbench, failed checks | 0 | 0 | model | met |
| Counter reset, unknown outputs | 0 | 0 | model | met |
| Counter setup slack, slow Liberty, 5 % derate | 0 ns or more | 0.206 ns | routed counters | met |
| Counter hold slack, fast Liberty, 5 % derate | 0 ns or more | 0.115 ns | routed counters | met |
| Counter routing violations | 0 | 0 | routed counters | met |
| Input margin at 6.2 GHz, MC = 1, four mismatch samples (project stretch row) | miscount 0 at ss_hot | 0, 3, 4 and 0 | schematic | not met, printed |
| Core under mismatch, 5.6 GHz, MC = 1 (project row) | miscount 0 in 4 samples | 0 in all four (ss_hot) | schematic | met |
| Input range at the cold end, 5.6 GHz, MC = 0 and 1 (project row) | miscount 0 at ss_cold | 0 in both (ss_cold) | schematic | met |
| Selection upset recovery, 0000, 1111 and 1010 at MC = 0 and 1 (project row) | miscount 0 | 0 in all six (tt) | schematic | met |
| Selection upset recovery, 1111 with the step flip-flops set (project row) | miscount 0 | 0 (tt) | schematic | met |
| Division by 15 at 5.25 GHz (project row, prescaler.toml) | miscount 0 | 10 (tt) | extraction of the interim drawing | not met, in signoff/pending |
| VCO device voltage after a start with PD low (project rows, 1.5 V budget under the 1.6 V rating) | 1.5 V | 1.376 V (ff_hot), 1.460 V at ss, 1.32 V, -40 C | schematic | met at every corner and at both cold, high-supply crossings |
| VCO coverage high end at ff, 1.32 V, -40 C (project row) | 5.35 GHz or above | 5.431 GHz | schematic | met |
| Model gain on each 0.2 V segment (project row) | 25 % | 15.0 % (tt) | model against schematic | met at every corner |
| Model coverage (project rows) | 5.15 and 5.35 GHz | 4.904 to 5.661 GHz (tt) | model | met |

In the same run, at ss_hot and 5.6 GHz with MC = 1, the core bench shows a select margin of 80.6 ps, a step margin of 127.4 ps and a least CK high time of 322 ps, and under mismatch least margins of 65.5 and 114.1 ps. At ss_cold and 5.6 GHz they are 91.6 ps, 137.1 ps and 308 ps. The selector draws 1.06 mA at ss_hot and 5.6 GHz and 1.15 mA at 6.2 GHz. At 6.2 GHz under mismatch the CK pulse, stretched for the cold corner, leaves too little low time after a step in two samples, and the ring misses the next step, so the stretch row input_margin is not met. The drawn core is 18370 um2 (prescaler.area_um2 of that run). All four planted faults were caught. `make model` counts 1171 VCO edges per output period at P = 78 and S = 1 (commit 5c9c73b).

CI of commit e059ec7 took 25.9 minutes and 149.4 CPU-minutes (user time of `time bash .ci/run`) on an 8-core machine, and a second run on commit 6ddc3c3, which changes documents only, took 27.2 minutes and 156.1 CPU-minutes. That is over the ceiling of 150 CPU-minutes. The model bench, whose runs now read the settled VCO after the 25 ns bias-rail hold, takes about 40 CPU-minutes more than it did, and its runs must be shortened before the next landing. The Alnair Crossing Runs (doc/crossings.rst), from `make crossings` at commit 50d2e94, meet every row at the five crossings, with standby at most 1.281 uA and no device above 1.46 V after a start with PD low.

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
