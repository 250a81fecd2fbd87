# in_buf mirror ratio off by 9%

The first in_buf drew 2.18 mA at the typical corner against its 2.0 mA budget, and its output swing
was 376 mV at 4.4 GHz instead of 300 mV. The tail and follower mirrors (0.5 µm sg13_hv_nmos) sit
0.6 to 0.8 V higher in drain voltage than the diode master, and at that length the output conductance
adds about 9% to every copy. The mirror widths were cut to 72 µm and 50 µm and the load to 333 ohm.
The cml_latch tail, whose drain sits close to the master's level, needed no correction.
