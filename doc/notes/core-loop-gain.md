# Loop gain read from VBIAS alone was wrong near 300 MHz

Taking the loop gain as v(sum) / (v(vbias) - v(sum)) with a single AC source on VBIAS showed a notch and a phase drop near 300 MHz. The input pair couples VBIAS straight onto the summing node through its gate-source capacitance, so v(sum) no longer comes from the loop alone.
The stability bench now takes the amplifier gain from the VBIAS run and the feedback factor from a second run with a current injected into AOUT, and multiplies them.
