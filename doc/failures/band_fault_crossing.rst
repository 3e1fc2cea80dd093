Band Fault Missed at the Fast, Cold Crossing
============================================

The high-end band fault was aimed at the one-run row vco_coverage_high_fast_cold to shorten the fault runs. With the fault at ff, 1.32 V, -40 C the bands still covered 5.20 to 5.45 GHz, so that row passed and the fault check failed (CI run of commit 0cce035).

The fault is aimed at vco_coverage_high again, which it fails at every corner.
