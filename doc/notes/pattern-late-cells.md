# Late cells of the window read low

In the first whole-macro pattern runs, cells 29 and 31 read 1.2 to 3.7 mV below the fitted line
at tt and up to 6 mV below at sf_hot, in both captures, while the other cells lie within about
1.5 mV. This sets the readback error at tt to 2.89 and 3.66 mV, over the 2 mV limit.

Both cells are written by the last wave before STOP, and their write pulses end 33 to 35 ns
after its launch, after the next rising edge of CLK. On that edge no wave is launched, but the
matched reference gate passes the edge to the detector and the charge pump acts on the wave that
just reached tap 32. The pulse of cell 29 ends on stage 33 and that of cell 31 on stage 35,
beyond tap 32 with its extra detector load.

Cause: not found yet. The runs measure each sampling instant from the write gate's crossing, so
a shift of the instants alone would not show. The next step is a chain-and-core bench that
stops after one wave, to compare the write-gate edges and the bus of cells 28 to 31 with and
without the reference edge.
