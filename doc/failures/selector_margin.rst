Selector Too Slow for Drawn Wiring
==================================

With the track lengths of the selector floorplan at 0.2 fF/um in place of the earlier estimates, the selector of the schematic macro could not divide by 15 at ss_hot much above 5.6 GHz. Three paths set the limit. The 25 % pulse passed a NAND2, a NOR2, a NOR2 and a NAND2 on its way to CK, 216 ps at 6.2 GHz. The pointer and the target register stepped three input periods after the step request was sampled, and the pointer's AOI22 and the falling-input setup of its TSPC flip-flop took longer than that, so the select flip-flops stepped and the pointer did not. The converter outputs drove every phase gate, pointer clock and select clock over 10 fF of wire, so their edges took 120 ps.

The selector was rebuilt around these paths.

- Each phase is one NAND3 of its two converter outputs and its select bit, and CK is one NAND4, so a phase reaches CK through two gates.
- Each converter has a second output driver for the pointer clocks and the select flip-flops, so the multiplexer inputs carry 4 fF of wire.
- XFAD and XFAN sample the step request and its inverse on CKA, three input periods after the selected phase, so ADVB and ADVE are each one gate from a flip-flop.
- The pointer and the target register share CKT, two input periods after the selected phase, behind a two-inverter buffer that moves it about 70 ps later. That moves slack from the target setup to the select flip-flops' setup.
- The pointer and the target register take separate copies of ADVB and ADVE.
- The step request takes Q2B from the second TSPC stage's inverted output. Taken from FPRE through an inverter and two gates, Q2B changed after Q1B had risen again at 6.2 GHz and put a glitch on the step request.

A stacked NAND4 brought back the fault of the earlier note on multiplexer symmetry: the phase on the bottom input charged three internal nodes and reached CK 32 ps late. Its NMOS stack is now split into two halves in opposite order.

The core bench at ss_hot (signoff sim, schematic with floorplan wire loads, commit e87865b) now gives miscount 0 at 4.5, 5.05, 5.6 and 6.2 GHz with MC at 0 and 1. At 5.6 GHz with MC = 1 the least step margin is 121 ps and the least CK high time 280 ps. At 6.2 GHz they are 76 ps and 230 ps. The wider selector raised the standby current at ff_hot from 2.80 to 3.83 uA (standby bench, BAND 0, commit 0436a87).

Ring Selector
-------------

The Gray pointer, its decode, the target register and the step-request pair were replaced by the one-hot select ring, whose step path is described in the note on the ring step path. Its margins at ss_hot on the schematic with the dense-floorplan wire loads are listed below (signoff sim of the core bench, MC = 1, commit d122220).

==============================  ==========  ==========
Figure                          5.6 GHz     6.2 GHz
==============================  ==========  ==========
select margin, nominal          108.9 ps    72.5 ps
step margin, nominal            131.0 ps    96.7 ps
least CK high time, nominal     271.3 ps    234.5 ps
select margin, four samples     80-98 ps    43-60 ps
step margin, four samples       100-118 ps  64-85 ps
miscount, four samples          0           0, 3, 6, 6
==============================  ==========  ==========

At 6.2 GHz under mismatch the ring still steps in time, but the CK pulses of one phase shrink to as little as 134 ps, and the TSPC stages no longer count every CK pulse once: in the failing samples some FPRE periods hold three, five or six CK rising edges. The multiplexer and the converters set that limit, not the ring.
