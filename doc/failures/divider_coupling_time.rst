Divider Clock Coupling Time Constant
====================================

A 6 kohm rhigh bias resistor with a 150 fF cap_cmim gave a 1.8 ns coupling time constant at ss_cold. rhigh sits about 45 % high at wcs and -40 C, and the clock gates load about 40 fF through their Miller capacitance, not the 15 fF first assumed.

The resistor was cut to 4.6 kohm. In AC runs the differential time constant is then 0.9 ns at tt and 1.4 ns at ss_cold, under the 2 ns limit.
