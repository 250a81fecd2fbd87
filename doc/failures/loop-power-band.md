# Loop: power over the row at tt after the band bank grew

With the band bank 15% larger, the tt loop in band 3 locked at vctrl 1.325 V instead of 1.238 V,
and the line's tails drew enough more current that the loop bench read 75.46 mW against the 75 mW
row (loop bench at tt, schematic, with the faster dl_vi and the stronger pump amplifier sink).

The loop bench held band 3 at tt from the first transistor loop, while the search in the model
reaches band 2 at 2 GHz, where the line locks at 1.09 V. The bench now presets band 2 at tt, the
band that the logic would choose, and reads 72.7 mW (signoff run, schematic). Note that this
leaves tt locked 31 mV inside the acquisition window's low edge.
