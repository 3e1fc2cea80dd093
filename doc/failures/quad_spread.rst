Quadrature Spread After the Varactor Bias Change
================================================

The quadrature_error row gave a 3 sigma spread of -1.81 to 1.70 deg in the CI run of commit 488a578 and -2.97 to 2.38 deg in the CI run of commit 2ab5e65. Between the two, the only change to a block under the quad bench is the varactor bias ladder of commit dbee77f. The ladder feeds VBV, VCV and VM, and none of these reaches the dividers in the quad bench. VBC1 and VBC2 come from the PMOS mirror, which the change did not touch.

The spread moved because the mismatch draws moved, not because the circuit did. ngspice takes every mismatch value from one random stream per sample, in netlist order, and XBIAS comes before XCORE in the bench. Each MOS device takes four values (W, L, threshold and mobility) whatever its size, and each resistor takes three. The new ladder has one resistor more (XRV3), so every device of the core now takes the values that sat three places further along the stream. The 20 samples of the two commits are two nearly independent draws from one distribution.

The table below compares single samples, run as decks from signoff's run folders with one resistor added or removed. Adding a shorted rppd to the bias of commit 488a578 gives the phase errors of commit 2ab5e65 to within 0.003 deg, and removing XRV3 from the bias of commit 2ab5e65 gives those of commit 488a578 exactly, although the rest of the new ladder stays.

.. list-table::
   :header-rows: 1

   * - Seed
     - 488a578
     - 488a578 with a shorted rppd in the bias
     - 2ab5e65
     - 2ab5e65 without XRV3
   * - 1
     - 0.723 deg
     - -0.943 deg
     - -0.943 deg
     - 0.723 deg
   * - 9
     - -0.825 deg
     - 1.323 deg
     - 1.323 deg
     - -0.825 deg
   * - 16
     - -1.126 deg
     - -2.329 deg
     - -2.329 deg
     - -1.126 deg

The columns headed by a bare commit are signoff sim of the quad bench at tt (``signoff sim signoff/alnair.toml quad --corner tt``) on the trees of commits 488a578 and 0a1d5f3, whose quad deck and cells are those of 2ab5e65. The other two are ngspice on the run folders of those runs, with the bias edited as headed. Both runs repeat the CI spreads to the quoted digits. Over the 20 seeds the two sets of phase errors correlate by 0.19.

A run of 100 samples on commit 0a1d5f3 (the same command with ``--samples 100``) gives a mean of -0.16 deg and a standard deviation of 0.82 deg, so 3 sigma spans -2.63 to 2.31 deg. The five blocks of 20 seeds in that run give the spreads below. The 20 samples of commit 488a578 had a standard deviation of 0.58 deg. Twenty draws from a standard deviation of 0.82 deg come out that low in about 4 % of sets, so the earlier figure was the narrow one and the present figure is close to the true spread.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Mean
     - Standard deviation
     - 3 sigma spread
   * - 1 to 20
     - -0.29 deg
     - 0.89 deg
     - -2.97 to 2.38 deg
   * - 21 to 40
     - -0.23 deg
     - 0.87 deg
     - -2.84 to 2.38 deg
   * - 41 to 60
     - -0.07 deg
     - 0.89 deg
     - -2.73 to 2.59 deg
   * - 61 to 80
     - -0.05 deg
     - 0.69 deg
     - -2.11 to 2.00 deg
   * - 81 to 100
     - -0.15 deg
     - 0.82 deg
     - -2.62 to 2.31 deg

The device values of the 100 seeds were read back from ngspice's expanded listing of the same netlist and fitted linearly against the phase error. The threshold difference between XMCT and XMCH, the clock tails of each latch of div2_quad, explains 64 % of the variance, at about 74 deg/V with opposite signs in the master and the slave. The 2 nm length spread of the same devices adds 10 %, and everything in div2_full together about 6 %. A tail offset moves the instant at which the latch changes from track to hold by the offset over the slew of the differential clock. With about 0.2 V of clock on each gate at 2.8 GHz (0.8 of the DP/DN swing), that is 0.14 ps, or 0.07 deg, per millivolt, as fitted.

Two larger clock tails were tried on scratch copies of commit 0a1d5f3, with the 20 seeds of the row, so every device kept its draw and the samples pair one to one. Neither restored margin, because the larger gates take clock swing from the coupling capacitors and load DP/DN, and each also moved the mean.

.. list-table::
   :header-rows: 1

   * - div2_quad change
     - DP/DN differential peak
     - Standard deviation
     - 3 sigma spread
   * - none (commit 0a1d5f3)
     - 480 to 554 mV
     - 0.89 deg
     - -2.97 to 2.38 deg
   * - XMCT and XMCH 8.4 um by 0.18 um
     - 413 to 495 mV
     - 0.85 deg
     - -3.01 to 2.11 deg
   * - as above, XCCP and XCCN 11.3 um square
     - 385 to 466 mV
     - 0.78 deg
     - -3.31 to 1.35 deg

The divider was left as it is. The row is met with the spread of the 100 samples, -2.63 to 2.31 deg, and a smaller tail offset in div2_quad needs the clock path resized with it, from the DP/DN load of div2_full through the coupling capacitors to the VBC2 replica.

The same shift re-draws the samples of core_mismatch, whose bench also places XBIAS ahead of XCORE, and it will do so again at any change to the device count of the bias. Placing XCORE first in both benches would keep the dividers' draws through edits of the bias, at the cost of one more re-draw.
