# Alnair

Alnair is a hard macro for the 5 GHz WLAN synthesizer on IHP SG13G2, built from sg13_lv devices only. It holds a complementary LC VCO, a 15/16 dual-modulus prescaler built on imbalanced phase switching, and programmable P and S counters in SystemVerilog. The division ratio is 15P + S with 2 <= P <= 255 and S < P. The macro runs from one supply of 1.08 to 1.32 V over -40 to 125 C, and sleeps below 2 uA with PD high.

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

The figures below come from one `signoff run signoff/alnair.toml` of commit d3343ad in a clean clone, on 2026-12-23. Every figure is from the schematic with estimated wire loads. No block is drawn or extracted yet, so no row is signed off on an extracted layout.

| Row | Limit | Worst figure (corner) | State |
|---|---|---|---|
| Input range, 4.5 to 5.6 GHz, 15 and 16 | miscount 0 at ss_hot | 0 in all six cases (ss_hot) | met on the schematic; extraction not built |
| Function, P = 4, S = 3 (ratio 63) | period error 0.5 % | 0.146 % (ss_hot) | met at every corner |
| Wake-up to the first correct period | 200 ns | 78.1 ns (ss_cold) | met at every corner |
| VCO coverage, low end | 5.15 GHz or below | 4.975 GHz (ss_hot) | met at every corner |
| VCO coverage, high end | 5.35 GHz or above | 5.588 GHz (ff_hot) | met at every corner |
| VCO amplitude | 400 mV differential peak | 872 mV (ss_hot) | met at every corner |
| Standby, every band code | 2 uA | 2.80 uA (ff_hot) | not met, in signoff/pending |
| Active power, divide-by-16 at 5.27 GHz | 12 mW | 6.54 mW (tt) | met |
| Selection upset recovery (project row) | miscount 0 | 0 from 0000 and from 1111 (tt) | met |
| Quadrature phase error, 3 sigma (stretch) | 3 deg | mean -0.18 deg, sigma 0.65 deg over 16 of 20 samples (tt) | printed; 4 samples failed their operating point in that run |
| Phase noise at 1 MHz, Leeson estimate from .noise (stretch) | -102 dBc/Hz | -113.8 dBc/Hz (tt) | printed, an estimate |
| Model agreement, counter bench, reset, slack, routing | | | not built, in signoff/pending |

At ss_hot and 5.6 GHz with MC = 1 the core bench shows a step margin of 228 ps and a least CK high time of 219 ps. The macro draws 5.4 mA at tt in the power bench, of which the VCO core takes about 2.2 mA.

## 3. Use

The project needs the `signoff` command, which judges the benches against the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The whole macro at one corner, with the counters in d_cosim through Verilator (P = 4, S = 3), prints the divided frequency and the ratio:

    make tb BAND=2 VCTRL=0.6 CORNER=ss

The test command, which CI runs, builds the counter model and the core's GDS, runs the pytest tests and then `signoff run` whole on signoff/alnair.toml (the macro) and signoff/prescaler.toml (the drawn core), and prints signoff/pending:

    make test

The drawn core comes from one KLayout Python script, layout/prescaler.py, which places the kit's PCells for each block and wires the blocks into the cell prescaler. `make gds` writes build/gds/prescaler.gds and the picture doc/images/prescaler_layout.png is a copy of the build/prescaler.png that it writes. `make layout` then runs DRC, LVS and extraction:

    make layout

`make wake CORNER=ff TEMP=125` reports the time from PD release to the first correct divided period, and `make phase-noise` records the phase-noise estimate without gating anything. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.rst. `make model` is not built yet.

The kit (ihp-sg13g2 under PDK_ROOT), ngspice with its Verilator co-simulation script vlnggen, Verilator, KLayout's Python module and Python 3 with pytest are required. The Alnair Datasheet and the Alnair Design Review Findings, with the state of each finding, are in doc/, beside one short note for each design failure met so far.
