# Readout amplifier start after EN

The bias block mirrors IREF into IB_AMP and IB_BUF and pulls both pins to VSS while EN is low.
The bias_start bench now loads IB_AMP with the readout amplifier itself, as a follower of VBIAS
with its compensation load, and IB_BUF with the output buffer. It judges the amplifier by its
tail current and the buffer by its bias pin current, each within 1 % of its value 700 ns after
EN, against the 100 ns of the row.

## Failure

With the real load the row is missed. Earlier cuts loaded IB_AMP with a 2/1 diode, a 4/1 gate
and 50 fF and printed about 40 ns. The buffer's pin current still settles in 35 to 37 ns.

| Corner | Amplifier tail, final | Amplifier start | Buffer start |
|---|---|---|---|
| tt | 83.0 uA | 479 ns | 36.8 ns |
| ss_cold | 77.8 uA | 531 ns | 37.3 ns |
| ff_hot | 88.4 uA | 411 ns | 35.5 ns |

Schematic, bias_start bench. The other corners were not run.

## Cause

Two slews follow each other (tt figures from the same bench with the nodes saved):

1. IB_AMP carries the amplifier's bias diode, the gates of the tail and of two bias mirrors and
   the 1.8 pF MIM decoupling. The 10 uA from the bias block needs about 180 ns to take it to
   0.6 V, which it reaches 200 ns after EN.
2. Only then does the 10 uA mirror into `vbp` start to pull that node down from VDDA. `vbp`
   carries the gates of the two 500/0.75 PMOS current sources and its own 1.8 pF MIM to VDDA,
   about 5.6 pF in all, and needs 0.62 V. It reaches its final 0.78 V about 500 ns after EN.
   Until then the PMOS sources cannot supply the tail, whose node sits at VSS.

Even the small-signal settling of `vbp` through its diode (a time constant of about 22 ns, estimated from the diode at 10 uA) takes
about 100 ns to reach 1 %, so a precharge of IB_AMP in the bias block alone cannot meet the row.
A fix has to place IB_AMP and `vbp` near their final levels at EN, for example by keeping both
biased at a trickle while the macro is down, or by a start-up boost of both mirrors that ends
on a comparison rather than after a fixed time. This is open.

## A held bias, tried and not yet taken

A cut that keeps the IREF mirror and the 10 uA into IB_AMP running while EN is low, and powers
the readout amplifier down with two NMOS switches of its own (200/0.15 between the tail device
and the tail node, 20/0.15 under the folding mirrors), keeps IB_AMP, `vbp`, `vbpc` and `vbnc` at
their final levels while the macro is down. The tail current then only follows its own switch
and the kick that its closing gives IB_AMP (about 30 mV at sf_hot). On the bias_start bench it
met the row at every corner (schematic): 35.9 ns (tt), 32.9 (ss_cold), 40.8 (ff_hot), 46.8
(sf_hot) and 23.4 ns (fs_cold), with the buffer's pin current within 1 % in about 12.5 ns. The
readout phase margin moved from 69.3 to 68.5 degrees at tt and the saturation margin at fs_cold
from 6.0 to 5.7 mV, and noise and settling held.

Its cost is the standby current: about 60 uA of the bias block, amplifier and buffer while EN is
low (the IREF diode, the bias block's PMOS diode, IB_AMP and the amplifier's three bias diodes,
10 uA each), against the 10 uA of IREF alone. A cut of the pattern deck to its first 400 ns drew
67 to 77 uA from VDDA while down at four corners and 162 uA at ss_cold, which is not explained.
That cut was not run through the whole pattern bench. The macro is powered down between echoes,
so six times the standby current is a trade for the product, not a repair, and we keep the
row open until a start-up boost that ends on a comparison of IB_AMP and `vbp` with their replica
levels has been weighed against it.
