# Starving bias slow to settle after a wake

## Seen

The first closed-loop wakes of the chain with the 17 pF capacitor on `vp` (eight replica
branches) drifted after the first comparisons although the servo had corrected them. At ss_cold
from code 16 the spans went +68.5, +13.7, -2.9, -4.9, -3.9 and -2.6% while VCTL was already
falling back, and at sf_hot -3.5, -6.2, -5.3 and -3.6%. The ratios of successive errors were
-0.76 to 1.2, so the loop gain printed by the wake-up bench said little about the loop.

## Cause

While EN is low VCTL is at 0 V, the replicas carry no current and `vp` rests near VDDD. After
the preset brings VCTL up, the replicas must pull `vp` about 0.9 V down onto the capacitor, and
eight branches of 4 to 7 uA slew it at about 2 mV/ns. `vp` was still 0.15 V from its final
value after the eight preset cycles at ss_cold and kept moving for about 300 ns more, so the
chain got faster behind the servo's back. The same lag (about 70 ns at ss_cold for a small step)
delayed the chain's answer to every VCTL step, and to every code step of the trim search.

## Fix

`vp` now has twenty-four replica branches (each a replica NMOS 0.6/2 and a diode PMOS 4/2), so
it slews three times faster and its small-signal time constant is a third. In the same wake at
tt (code 16 of the old string, 3.5 pF loop capacitor), `vp` fell from 1.32 V at 100 ns to
within 10 mV of its final value by 300 ns, before the first launch, and the ratios of
successive span errors were 0.25 to 0.37 over six comparisons from -19%. The sixteen added
branches draw about 80 uA (0.15 mW) at tt while EN is high, estimated from the pump's replica current.
