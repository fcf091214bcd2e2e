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
