Pointer Loop Too Long
=====================

The Gray pointer and its decode had to settle within three input periods of the step edge. Gate delays at ss_hot are 60 to 80 ps, so the loop did not fit at 5.6 GHz.

A four-bit target register now loads the next selection a whole CK period ahead, so only one clock-to-output lies between the pointer clock and the select flip-flops. The entering select settles 110 ps after the selected phase ends at ss_hot and 5.6 GHz.
