# Servo loop gain

The pump carries twice the current of a replica of the starving NMOS into the 2 pF loop
capacitor, so one comparison moves VCTL by about I t / C, where t is the span error. With about
1.2 pF of starving gates and replicas on VCTL, the correction per comparison is the fraction
I / (C + 1.2 pF) times the chain's delay sensitivity (100 to 160 ns/V near lock). We aim at
0.3 to 0.5 per comparison at every corner.

## Figures

The wake-up bench prints `loop_gain`, the median of one minus the ratio of successive span
errors over the first six comparisons, each error taken against 32 ns. The wakes below also
come from the bench's deck without the trim search, started from code 16 so that the first
errors are large enough to read. Each span is tap 4 to tap 36 of one wave.

| Corner | Run, start | Gain per comparison | Loop capacitor, bias of `vp` |
|---|---|---|---|
| tt | wake-up bench, +9.1% | 0.70 | 2 pF, eight replicas |
| ff_hot | wake-up bench, +6.4% | 0.60 | 2 pF, eight replicas |
| tt | code 16, -19% | 0.25 to 0.37, median 0.27 | 3.5 pF, twenty-four replicas |
| ss_cold | code 16, +10% | 0.23 to 0.30, median 0.26 | 2 pF, twenty-four replicas |
| fs_cold | code 16, +4.3% | 0.36 to 0.55, median 0.43 | 2 pF, twenty-four replicas |
| ff_hot | code 16, -21% | 0.46 to 0.60, median 0.49 | 2 pF, twenty-four replicas |
| sf_hot | wake-up bench, +25% | 0.33 (0.33 to 0.41 against the final span) | 2 pF, twenty-four replicas |
| ss_cold | wake-up bench, +9.6% | 0.29 (0.25 to 0.33 against the final span) | 2 pF, twenty-four replicas |
| tt | wake-up bench, -4.6% | 0.56 (0.35, 0.49, 0.59 and 0.92 against the final span) | 2 pF, twenty-four replicas |

The first two rows were inflated by the slow starving bias (doc/notes/chain-bias-wake.md): `vp`
kept moving the chain in the direction of the correction after each comparison. The rows for
tt at 3.5 pF, ss_cold from code 16 and sf_hot took their spans to the TAP port, about 0.15 ns
after tap 36, so they read a little low near lock. At fs_cold the trimmed code started the wake
0.2% from lock, and the bench's figure (-0.09) says nothing about the loop. Near lock the ratios
scatter, because the error is then a few tens of picoseconds.

## Spread over the corners

The gain follows the pump current against the chain's sensitivity, and the pump current is
highest at ff_hot (about 19 uA at the code-16 level against 8 uA at ss_cold). With one capacitor
the spread is about 1.7 to 1.9 between ss_cold and ff_hot, which is at the edge of what 0.3 to 0.5
allows. 2 pF puts ss_cold near 0.3 and ff_hot near 0.5; a larger capacitor would take ss_cold
below 0.3 and slow the preset and the trim probes. Narrowing the spread needs a pump current
that tracks the chain's sensitivity more closely than a replica of the starving NMOS does.

## Gain from a set step

The servo step bench gives the gain per comparison from a known step of the loop capacitor's
charge, in the regime that acquires, so the figure no longer hangs on how close the trimmed code
started. At tt (schematic) it reads 0.50, with the starving bias reaching 86 % of a VCTL step one
period later and a delay sensitivity of 95 ns/V at the code-16 level (see the servo step bench
note). The wake-up bench on the coarse and fine LOCK printed 0.43 at tt and 0.39 at sf_hot
(schematic), the median of its first six ratios over both parts.

The range of 0.55 to 1.05 at every corner is not reached yet. The present pump carries twice the
current of one replica of the starving NMOS into 2 pF. Doubling the pump's mirror ratio (or
halving the loop capacitor) would put tt near 1.0, and with the spread of 1.7 to 1.9 between
corners that this note found from code-16 wakes the lowest corner would land near 0.55. Neither
change has been simulated, and the bench has run at tt only, so the spread of the set-step gain
over the corners is still to be measured. The bias settling (86 % in one period, a time constant
of about 16 ns) bounds the usable gain: by the estimate of the design review (W2) a gain of 1.3 with 86 % of each
correction in place keeps a pole radius near 0.43, so a gain up to about 1 is safe at tt.
