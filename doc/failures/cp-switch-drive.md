# cp: steering switches too slow for the 70 ps reset overlap

The first switch drivers were an npn pair with a 0.2 mA tail and 5.7k loads, then emitter followers
with plain 0.4 mA sinks, driving a 24u PMOS and a 16u NMOS switch pair. The gates took 100 to 150 ps
to fall, so a lone 70 ps UP pulse delivered 3 fC instead of 21 fC, and with UP and DN pulsing
together the net charge into a held vctrl was -3.1 fC a cycle (about 10 ps of static phase error).
The follower's falling edge, limited by its sink current into 50 fF of gate, was the cause.

The tails were raised to 0.7 mA (UP) and 0.45 mA (DN) with 1.6k and 2.0k loads, the switches cut to
20u and 12u, and each follower got an NMOS pull-down whose gate is kicked by the opposite collector
through a 45 fF cap_cmim. The net charge with both pulses is now under 1 fC at the typical corner,
and a 10 ps longer UP or DN pulse moves it by 1.0 to 1.3 times the ideal 3 fC. A weaker pull-down
bias (0.11 mA instead of 0.3 mA) was tried to save current and gave -3.6 fC again. The drivers now
take about 2.6 mA, well over the block's budget, and the charge still drifts to +1.5 to +2.5 fC at
ss_cold, probably because the follower levels sit lower there and favour the PMOS switches.
