Latch Ports Coupled to Each Other
=================================

The first drawn dividers ran the four latch ports (D, DB, Q, QB) as Metal2 tracks on a 0.5 um pitch across both latches. The extraction (signoff extract on div2_full) gave 4.95 fF between DP and DN and 4.93 fF between SQ and SQB, out of about 12.7 fF of wiring on each net, and the outer tracks saw other neighbours than the inner ones.

The ports now run on a 1.4 um pitch with a grounded Metal2 shield on each side, so each of the four sees the same neighbours. DP and DN carry 9.7 and 9.5 fF of wiring with 1.5 fF between them, and I, IB, Q and QB of div2_quad lie within 4 % of each other.
