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

The figures below come from the `signoff run` of signoff/alnair.toml and signoff/prescaler.toml in CI, in a clean clone of commit 1749767 on 2026-12-23. The macro's rows are judged on the schematic, with the wire loads of the core floorplan at 0.2 fF/um. The core is drawn and passes DRC and LVS, and its extraction divides by 15 at tt, but the drawn selector is not yet at speed, so no row of the macro is signed off on the extraction (drawn_core_whole in signoff/pending).

| Row | Limit | Worst figure (corner) | State |
|---|---|---|---|
| Input range, 4.5 to 5.6 GHz, 15 and 16 | miscount 0 at ss_hot | 0 in all six cases (ss_hot) | met on the schematic; on the extraction the core gives no CK pulse at ss_hot (signoff sim of the core bench on signoff/prescaler.toml), listed in signoff/pending |
| Input margin at 6.2 GHz, MC = 1 (stretch) | miscount 0 at ss_hot | 0 (ss_hot) | met on the schematic |
| Core under mismatch, 5.6 GHz, MC = 1 (project row) | miscount 0 in 4 samples | 0 in all four (ss_hot) | met on the schematic |
| Division by 15 at 5.25 GHz on the drawn core (project row, prescaler.toml) | miscount 0 | 0 (tt) | met on the extraction |
| Function, P = 4, S = 3 (ratio 63) | period error 0.5 % | 0.063 % (ss_hot) | met at every corner |
| Wake-up to the first correct period | 200 ns | 75.0 ns (ss_cold) | met at every corner |
| VCO coverage, low end | 5.15 GHz or below | 4.938 GHz (ss_hot) | met at every corner |
| VCO coverage, high end | 5.35 GHz or above | 5.621 GHz (ff_hot); 5.439 GHz at ff, 1.32 V, -40 C | met at every corner and at that crossing |
| VCO amplitude | 400 mV differential peak | 856 mV (ss_hot) | met at every corner |
| VCO device voltage (project rows, 1.5 V budget under the 1.6 V rating) | 1.5 V | 1.381 V (ff_hot); 1.381 V at ff, 1.32 V, -40 C; 1.465 V at ss, 1.32 V, -40 C | met at every corner and at both crossings |
| Standby, every band code | 2 uA | 3.83 uA (ff_hot), 2.87 uA of it in the selector | not met after three attempts (design note Selector Leakage in Standby), in signoff/pending |
| Active power, divide-by-16 at 5.25 GHz | 12 mW | 7.42 mW (tt), signoff sim of the power bench at the commit that set VCTRL 0.44 V | met |
| Selection upset recovery (project row) | miscount 0 | 0 from 0000 and from 1111 (tt) | met |
| Quadrature phase error, 3 sigma (stretch) | 3 deg | -2.97 to 2.38 deg over 20 of 20 samples (tt) | met |
| Phase noise at 1 MHz, Leeson and control-path estimate from .noise (stretch) | -102 dBc/Hz | -109.9 dBc/Hz (tt), tank -114.1 and control path -111.9 | printed, an estimate |
| Counter bench, every count exact (project row) | 0 failed checks | 0 (signoff sim of the counters bench, commit a5abeb1) | met |
| Counter reset, unknown outputs (project row) | 0 | 0 (same run) | met |
| Counter setup slack, slow Liberty, 5 % derate (project row) | 0 ns or more | 0.206 ns (signoff sim of the flow bench, commit 61ed67b) | met |
| Counter hold slack, fast Liberty, 5 % derate (project row) | 0 ns or more | 0.115 ns (same run) | met |
| Counter routing violations (project row) | 0 | 0 (same run) | met |
| Model agreement | | | in signoff/pending |

In the same run, at ss_hot and 5.6 GHz with MC = 1, the core bench on the schematic shows a step margin of 121 ps and a least CK high time of 277 ps, and at 6.2 GHz 77 ps and 237 ps. Under mismatch the least step margin is 105 ps. The drawn core is 191.8 by 86.6 um, 16617 um2 (prescaler.area_um2 of that run), and its selector takes 99.8 by 83.5 um of that (the GDS written by make gds at the same commit).

The Alnair Crossing Runs (doc/crossings.rst), from `make crossings` at commit 2ab5e65, hold every block's shortest bench at the five crossings. Every row is met there except standby, at 3.25 uA with fast devices at 1.08 V and 125 C and 3.83 uA with fast devices and wcs passives, for the reason given in the results table. No device exceeds 1.6 V at any crossing, and the largest VCO device voltage is 1.465 V, with slow devices at 1.32 V and -40 C. The quadrature spread was -1.81 to 1.70 deg in the CI run of commit 488a578 and has widened since. The bias change of dbee77f is the only change to the blocks under the quad bench in between, and the cause has not been investigated.

CI took 15.5 minutes and 99 CPU-minutes (user time of `time bash .ci/run`) on an 8-core machine, in that run of commit 1749767. signoff/alnair.toml ends SIGNOFF OPEN, with every failing item in signoff/pending, and signoff/prescaler.toml ends SIGNOFF PASS.

## 3. Use

The project needs the `signoff` command, which judges the benches against the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The whole macro at one corner, with the counters in d_cosim through Verilator (P = 4, S = 3), prints the divided frequency and the ratio:

    make tb BAND=2 VCTRL=0.6 CORNER=ss

The test command, which CI runs, builds the counter model and the core's GDS, runs the pytest tests and then `signoff run` whole on signoff/alnair.toml (the macro) and signoff/prescaler.toml (the drawn core), and prints signoff/pending:

    make test

The drawn core comes from one KLayout Python script, layout/prescaler.py, which places the kit's PCells for each block and wires the blocks into the cell prescaler. `make gds` writes build/gds/prescaler.gds and the picture doc/images/prescaler_layout.png is a copy of the build/prescaler.png that it writes. `make layout` then runs DRC, LVS and extraction:

    make layout

`make wake CORNER=ff TEMP=125` reports the time from PD release to the first correct divided period, and `make phase-noise` records the phase-noise estimate without gating anything. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst. `make model` runs the counter testbench around the real-number model in Icarus, ratio 1171 included, and prints the ratio and the divided frequency from exact VCO edge counts (BAND and VCTRL as for make tb). `python3 flow/run.py` runs the counters through the stock OpenROAD flow and prints their slack, routing violations and leakage.

The kit (ihp-sg13g2 under PDK_ROOT), ngspice with its Verilator co-simulation script vlnggen, Verilator, Icarus Verilog, the stock OpenROAD flow under FLOW_HOME with OpenROAD and Yosys, KLayout's Python module and Python 3 with pytest are required. The Alnair Datasheet and the Alnair Design Review Findings, with the state of each finding, are in doc/, beside one short note for each design failure met so far.
