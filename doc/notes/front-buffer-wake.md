# Output buffer at wake-up

The output buffer has an enable input (EN). While EN is low, an 8/0.15 PMOS holds the first-stage
output `out1` at VDDA, so the output PMOS is off, and a 16/0.15 PMOS holds OUT at VDDA. At the
top level EN is `awake`, a kit nor2 of the latch's `down` and the sequencer's `off`. It rises
when the latch is up and the sequencer has left OFF, which is three clock edges (about 96 ns)
after the latch has released the bias. By then the bias currents have come up, and the buffer
starts from a state in which VOUT is above its input, so `out1` stays near VDDA while VOUT falls
to the bus level through the output sink. The clamps are off in every other state. Their
junctions move the buffer's phase margin at tt from 77.2 to 77.1 degrees (stability bench).

## Failure

In earlier cuts the buffer had no enable. While the macro was down, `out1` sat at about 0.1 V,
the output PMOS was on and VOUT sat at VDDA. In a whole-macro run from EN at tt, the buffer's
first stage came up about 90 ns after EN, saw VOUT above the bus and drove `out1` from 0.1 to
1.77 V between 100 and 140 ns. The 1.6 pF compensation capacitor coupled that swing into the
1 pF output, and VOUT rose to 2.37 V, where the output PMOS's drain-to-well junction clamps it.
The output sink could not pull it back quickly, because its gate reference goes through the
2 MHz filter (93 kohm, 0.8 pF) and was still near 0.3 V. VOUT stayed above 2.2 V until about
250 ns.

## Attempts

Every figure below is from a copy of the pattern deck cut to 400 ns with the measure that the
pattern bench now prints (schematic, tt). The first row used a 0.5 ns longest step, the others
the deck's own 2 ns.

| Cut | VOUT highest | Margin |
|---|---|---|
| No enable | 2.373 V | -473 mV |
| `out1` released by the latch, VOUT by `awake`, clamps 1/0.15 and 4/0.15 | 2.097 V | -197 mV |
| Both released by `awake`, clamps 1/0.15 and 4/0.15 | 1.961 V | -61 mV |
| Both released by `awake`, clamps 8/0.15 and 16/0.15 | 1.826 V | 74 mV |

With `out1` released first, the output sink came up before the fold sources and pulled `out1`
down to 1.35 V while VOUT was still held. When VOUT was released, the loop drove `out1` back to
VDDA and coupled VOUT up again. With both released together but small clamps, the sink still
pulled `out1` down to 1.53 V against its clamp.

## Results

The margin is the smaller of VDDA + 0.1 V - VOUT and VOUT + 0.1 V from EN to the first launch of
LOCK (`vout_margin_mv`, at least 0). Whole macro, schematic, same cut-down pattern deck.

| Corner | VOUT highest | VOUT lowest | Margin |
|---|---|---|---|
| tt | 1.826 V | 0.681 V | 74.2 mV |
| ss_cold | 1.733 V | 0.405 V | 76.6 mV |
| ff_hot | 1.921 V | 0.875 V | 68.9 mV |
| sf_hot | 1.717 V | 0.867 V | 93.4 mV |
| fs_cold | 1.731 V | 0.457 V | 79.2 mV |

VOUT now sits at VDDA while the macro is down, and the margin at wake is what VOUT rises above
VDDA while `out1` settles after release, 6 to 31 mV.
