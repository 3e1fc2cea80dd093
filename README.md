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

RESULTS_TABLE

## 3. Use

The project needs the `signoff` command, which judges the benches against the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The whole macro at one corner, with the counters in d_cosim through Verilator (P = 4, S = 3), prints the divided frequency and the ratio:

    make tb BAND=2 VCTRL=0.6 CORNER=ss

The test command, which CI runs, builds the counter model, runs the pytest tests and then `signoff run signoff/alnair.toml` whole, and prints signoff/pending:

    make test

`make wake CORNER=ff TEMP=125` reports the time from PD release to the first correct divided period, and `make phase-noise` records the phase-noise estimate without gating anything. `make layout` and `make model` are not built yet.

The kit (ihp-sg13g2 under PDK_ROOT), ngspice with its Verilator co-simulation script vlnggen, Verilator and Python 3 with pytest are required. The datasheet is doc/datasheet.rst, and the review findings with their state are in doc/design_review.rst.
