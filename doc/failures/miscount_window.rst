Miscount Window One Period Short
================================

The core bench first judged FPRE over a window of exactly N periods. Phase alignment of the edges with the window start then lost one period, and a correct divider printed a miscount of 1.

The window now spans N + 1 periods less 1 ps, so N whole periods always fit inside it.
