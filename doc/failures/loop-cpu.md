# Loop bench CPU

The loop bench used to measure the model's whole parameter set (every band at every vctrl point)
before its transistor deck, although its comparison and its start voltage use only the preset band.
It now measures that band alone in the model bench's decks, together with the bias, control, pump,
pfd, drift and lock slope runs. The model bench still measures every band.

| Corner | Before, s | After, s | Parameter decks after, s |
|---|---|---|---|
| tt | 970 | 901, 800 in a second run | 134, 111 |
| ss_cold | 1373 | 1262 | 194 |
| ff_cold | 1201 | 1100 | 136 |

The figures are the bench's `cpu_s` (before: the last sign-off run on the schematic, after:
`signoff sim signoff/murline.toml loop --corner C -j 2` on the schematic). ss_hot was not run.
At ss_cold and ff_cold every run, before and after, stopped the warm-up once on a time step too
small and ran it again with shorter steps. The transistor deck alone takes about 770 s at tt,
1070 s at ss_cold and 960 s at ff_cold, so cutting the parameter decks does not bring ss_cold and
ff_cold under the planned 900 s a corner.
