* DC guesses near the working state. Without them the solver can land in the OTA's second stable state,
* with both outputs at vdd and the pair cut off, which the start-up sequence never reaches.
.nodeset v(outp)={0.55 * vdd} v(outn)={0.55 * vdd}
.nodeset v(sensor)={0.55 * vdd - 0.64} v(xdut.inn)={0.55 * vdd - 0.64}
