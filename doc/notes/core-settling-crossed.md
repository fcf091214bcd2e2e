# Readout settling at fast transistors with high passives

The output buffer follows BUS. During a read the bus switch joins AOUT to BUS, so the buffer sees
the read through the switch. During every reset the bus switch is open and BUS keeps the previous
read, so the buffer input does not move while the reset settles the summing node.

## Failure

Earlier cuts took the buffer input from AOUT. The settling bench then missed its 50 ns at the
crossed corner ff_rc_high (ff, 1.89 V, 85 C, high resistors and capacitors). A 0.5 V cell read
right after a 1.3 V cell kept 0.54 mV of the previous read at the sampling instant and settled
to 0.5 mV of the history-free read only after 63.9 ns. The read in the other direction was not
affected (40.4 ns).

## Cause

At the start of a reset AOUT falls from the previous read to VBIAS, and the buffer on AOUT slews
after it. The buffer's input pair (40/0.9 native devices) is a capacitive load on AOUT whose
charge changes while the buffer slews, so the buffer kicks AOUT, and through the closed reset
switch the summing node, until it has recovered. At ff_rc_high that recovery was still under way
when the 16 ns reset ended, and the remainder was frozen onto the summing node and reached the
next read. Only the falling read missed, because only after a high read does AOUT, and the
buffer with it, fall about 0.7 V during the reset. Moving the buffer off AOUT removes the history
at that corner (table below), so the buffer and not the amplifier set the error.

## Fix

We moved the buffer input from AOUT to BUS in the top level and in every testbench that holds the
buffer. Nothing that the reset settles is connected to the buffer any more. The buffer adds its
gate capacitance to the bus instead, which the input gate drives during acquisition.

## Results

Schematic runs of the settling, stability and levels benches, with the earlier 16/0.15 and 48/0.15
bus switch.

| Bench | Corner | Buffer on AOUT | Buffer on BUS |
|---|---|---|---|
| settling, settle_ns | ff_rc_high | 63.9 ns (history 0.54 mV) | 40.5 ns (history 0.18 mV) |
| settling, settle_ns | ss_cold | | 42.2 ns (history 0.08 mV) |
| settling, settle_ns | tt | 36.7 ns | |
| stability, readout loop | tt | 69.1 deg | 69.3 deg |
| stability, buffer loop | tt | 77.2 deg | 77.2 deg |
| levels, sat_margin_mv | tt | 40.0 mV | 40.0 mV |

The AOUT column at ff_rc_high comes from a copy of the settling bench with the buffer on AOUT and
the end cells in place, and the tt entries of that column from the bench before the move.
