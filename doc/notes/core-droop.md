# Hold droop above 1 mV at the hot corners

The first cell (write 6/0.15, read 2/0.15, no capacitor on `b`) drooped 1.05 mV at ff_hot and 1.13 mV at sf_hot in the droop bench, against the 1 mV project limit. Both patterns push `b` of a high cell to about -0.05 V (waiting through low reads) or -0.15 V (falling input after the sample), which turns on both off switches by that much.
We lengthened the read switch to 3/0.25, which leaks about five times less than 2/0.15 at ff_hot, and added a 22 fF MIM capacitor from `b` to VSS, which shrinks the swing of `b` by about 10%, or 80 mV at full scale. The droop bench now gives 0.39 mV at ff_hot and 0.38 mV at sf_hot. The price is about 20 fF of extra bus load per floating cell.

## Measuring each cell against itself

Those figures compared two different cells. The wait term was cell 30 read early minus cell 31
read late, but the two open under different conditions, and the step term's reference started
its first read from another bus level. The bench now compares each cell with itself. Cells 30
and 31 are written together at 1.3 V among low cells, and one run reads cell 30 right after
writing and cell 31 after 29 more reads, the other run the reverse. Both reads follow a low read.
The step term compares cell 0, which sees the input fall to 0.5 V for 32 ns after its sample,
with the same cell in a run where the input stays at 1.3 V. All three runs use the same time
steps (1 ns longest step). The droop bench now gives 0.016 mV at tt, 0.012 mV at ss_cold and
0.035 mV at ff_hot (schematic), and the other corners were not run with this form.
