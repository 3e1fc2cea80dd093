Step Request Sampled at Its Edge
================================

ADV was sampled two input periods after CK rose, which is where ADV itself changes, so steps were lost or doubled.

ADV is now sampled on CKA, three input periods after the selected phase, and a STEPQ flip-flop blocks a second step at the early pointer edge of the shortened CK period.
