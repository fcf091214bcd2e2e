# Hold droop above 1 mV at the hot corners

The first cell (write 6/0.15, read 2/0.15, no capacitor on `b`) drooped 1.05 mV at ff_hot and 1.13 mV at sf_hot in the droop bench, against the 1 mV project limit. Both patterns push `b` of a high cell to about -0.05 V (waiting through low reads) or -0.15 V (falling input after the sample), which turns on both off switches by that much.
We lengthened the read switch to 3/0.25, which leaks about five times less than 2/0.15 at ff_hot, and added a 22 fF MIM capacitor from `b` to VSS, which shrinks the swing of `b` by about 10%, or 80 mV at full scale. The droop bench now gives 0.39 mV at ff_hot and 0.38 mV at sf_hot. The price is about 20 fF of extra bus load per floating cell.
