# Line bench: range figures lost with the temperature check

The first line bench exited with an error when the line lost its edges at 125 C, and signoff then
dropped every figure of that run, the range rows at the corner's own temperature included. A
second version still printed its message as an "error:" line, and signoff again took none of the
figures (line bench at tt, schematic).

The bench now treats a line that loses its edges at the far temperatures as a measured result: it
prints the range figures, says in a plain progress line that the lock check across temperature has
no figure, and leaves temp_margin_mv out, so that row fails alone. A failed simulation still stops
the bench with an error. The loop bench treats a failed comparison with the model the same way.
