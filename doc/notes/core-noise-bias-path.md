# Noise bench: the DC bias path made noise of its own

The read configuration has only capacitive feedback on the summing node, so the noise bench needs a DC path that holds the output at 1.0 V. The first deck passed a servoed VCOM to the summing node through the write switch of cell 0, held in subthreshold. That switch is 1.6 to 3.7 Mohm, and its thermal noise added 49 to 86 uV to the read term, which no real read has.

The servo now drives the summing node through a 1 kohm resistor with `noisy=0` and a 1 GH inductor, and in the reset configuration it follows the summing node, so the path carries no current there. The bench prints the path's share as the difference between this run and a run with a hundred times the inductance. It is 0 uV at every corner.

While the deck was reworked, the reset term was first read from `noise2`, which after the second `.noise` run is still the plot of the read configuration, and the reset switch's share came out as 0.1 uV. Each block's share is now taken from the current plot right after its own analysis.
