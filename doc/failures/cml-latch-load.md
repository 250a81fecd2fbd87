# cml_latch with four devices in every pair

The first cml_latch used four npn13G2 instances in each of its three pairs. The divider worked at all
corners, but its outputs rose in 32 ps (20 to 80%) at 4.4 GHz, because each q node carried eight
collectors and four hold-pair bases on top of the next latch and the stage0 load. The data and hold
pairs were cut to two instances each, which brought the edge to 22 ps, and the clock pair kept four.
An offset in the data or hold pair does not move the output edges, which the clock pair sets, so the
smaller pairs cost no timing accuracy.
