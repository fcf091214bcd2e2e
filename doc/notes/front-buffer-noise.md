# Output buffer: most of the read noise

Of the 438 uV read term at tt and 85 C, the buffer's transistors gave 356 uV and its nulling resistor 114 uV. The largest terms were the NMOS mirror (10/1, about 0.2 V overdrive), the fold sources (64/1), the output sink (32/1, biased straight from the IBIAS diode, so the diode's noise reached OUT sixteenfold) and the input pair. The 0.35 um wide nulling resistor added most of its noise through its contact heads.

We changed the buffer as follows:

| Device | Was | Now | Reason |
|---|---|---|---|
| C1 (Miller) | 0.8 pF | 1.6 pF | output noise goes with kT/Cc |
| M3, M4 (native pair) | 20/0.9 | 40/0.9 | more gm for the same UGF with twice Cc |
| M2 (tail) | 12/1 | 20/1 | 100 uA nominal, slew 60 V/us |
| M5, M6 (fold sources) | 64/1 | 96/1 | stay above the tail current |
| M11, M12 (mirror) | 10/1 | 6/2 | 0.4 V overdrive, less gm than the pair |
| M20 (NMOS cascode gate) | 1/2 | 1/8 | cascode gate near 1.25 V above the new mirror |
| M14 (output sink) | 32/1 on IBIAS | 32/4 on its own 2/4 reference | 0.4 V overdrive, and the reference is filtered (93 kohm, 0.8 pF, 2 MHz) |
| R1 (nulling) | 0.35/1 | 1.41/3.5 | wide, so the heads add little |

The buffer's share of the read term is now 196 uV from its transistors and 88 uV from R1 (noise bench, tt, 85 C). Its phase margin is 67 to 85 degrees over the corners and the range 0.6 to 1.45 V, its step settles to 0.5 mV in 25 to 27 ns (19 ns before), and it draws about 78 uA more at tt (0.78 mW against 0.64 mW in the buffer bench).
