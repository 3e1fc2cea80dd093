Selector Leakage in Standby
===========================

The first whole-macro standby run gave 2.80 uA at ff_hot at every band code, against 2 uA. A split-supply scratch run at ff_hot with PD high put 1.84 uA in phase_sel, 0.31 uA in div2_full, 0.19 uA in div2_quad and 0.21 uA in the TSPC stages. The bias and the VCO drew about 0.25 uA between them. The selector's logic holds a few hundred micrometres of sg13_lv width with every node at a rail, and at ff_hot each micrometre leaks several nanoamperes.

Two attempts put the selector's logic on a supply switched by PD. A PMOS header fed a separate logic rail, and an RC extension of PD kept the flip-flops in reset for about 5 ns while that rail came up.

1. A 60 um header with 0.6 pF of decoupling cut the selector to 0.82 uA, which puts the macro near 1.77 uA. The core bench at ss_hot then divided by 20 in place of 15 at 5.6 GHz with MC = 1 (miscount 10). The other five input-range cases still passed.
2. A 160 um header with 1.2 pF gave the same miscount, so supply droop is not the cause. Its own leakage raised the selector to 1.30 uA, which puts the macro near 2.25 uA.

The header was taken out, and the selector is back to the version that meets input_range. The standby row stays open in signoff/pending. The next attempt will switch only the slow pointer and target logic, which leaves the converters, the select flip-flops and the multiplexer on VDD.

The selector was then rebuilt for speed under floorplan wire loads (see the note on the selector and drawn wiring), and its standby share at ff_hot rose to 2.87 uA (standby bench, BAND 0, commit 0436a87), 3.83 uA for the macro. A scratch operating point of phase_sel alone at ff_hot with PD high, on the same commit, splits its leakage roughly as follows, counting each leakage path once: converters 0.74 uA, target register 0.67 uA, pointer clocks 0.55 uA, step request 0.55 uA, pointer 0.34 uA, multiplexer 0.30 uA, select flip-flops 0.25 uA, decode 0.20 uA and the VTRIP replica 0.15 uA. The sg13_lv PMOS leaks 15 nA per micrometre there and the NMOS 7 nA, and a longer PMOS leaks less (5 nA per micrometre at 0.18 um) while a longer NMOS leaks more. A header wide enough for the selector's switching current at ss_hot would leak more than the whole budget, so the next attempt has to cut the off width held at a rail in standby, with PD steering the wide drivers into their stacked state. No third attempt has been made yet.
