# vcdl: npn in the replica half stage

The half stage of the replica first carried an npn13G2 with its base on vdd25, as the conducting side
of a stage does. With it, the operating point of dl_vi and dl_replica alone failed at ff_cold: ngspice
reported NaN from the npn's self-heating limiter and every stepping method gave up. Removing that one
device let the same deck converge at every corner tried.

The half stage is now the PMOS load and the tail device alone. The npn only passes its alpha of the
tail current, so leaving it out moves the swing by under 1%.
