# pfd: gain error from slow flop outputs

With 300 uA slave latches on 1 kohm loads and four-instance output followers, the slave outputs had
a time constant near 30 ps, and the master outputs dipped by about 70 mV at each clock edge and took
as long again to recover. The reset arrives only 50 to 70 ps after the later edge, so the flop that
switched first was cleared 3 to 8 ps after the other one, and the gain was 1.19 at tt with a 68 ps
reset.

The slaves now run at 600 uA on 500 ohm loads, the output followers are two instances, and 25 uA
bleeds keep the idle emitter nodes of every latch group from floating up between clocks, which
shortened the reset loop by about 10 ps. The gain is 1.06 at tt with a 66 ps reset. A shorter
reset still raises the gain, so the reset time sits in the upper half of its window.
