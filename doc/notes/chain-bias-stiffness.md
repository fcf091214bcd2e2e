# Edges in flight move the sampling instants through the starving bias

## Seen

The chain alone at tt, VCTL held at 1.06 V by a source, gear with a 50 ps step limit: the 32
WRi falling instants of a wave launched alone (launches on alternate edges, as in LOCK) against
those of a wave launched among others (a launch on every edge, as in ACQUIRE). With the first
bias (four replica branches driving `vp`, about 4 pF of starving PMOS gates on it) the step
from cell to cell grew by 3.5 ps in the train of waves, so the instants of the last cells moved
by up to 75 ps, and 11.6 ps rms remained after removing the slope.

## Cause

A starving transistor draws gate charge while its inverter switches (it goes from no current,
in triode, to a current source in saturation and back). With one stage switching at any time,
each edge in flight holds about 8 fC away from `vp`; `vp` sat 2.8 mV lower while a rising edge
was in the chain and about 1 mV lower again for the falling edge behind it, and recovered only
when the edges left. Every other edge then travels on a different bias.

With `vp` held by an ideal source the difference fell to 4.5 ps at most (2 ps rms, the numerical
noise of the run). The starving NMOS do the same to VCTL: with `vp` ideal and VCTL floating on
2 pF, the step shrank by 2.1 ps per cell in the train and 6.4 ps rms remained. The two act in
opposite directions.

## Fix

`vp` now has eight replica branches and about 17 pF of PMOS capacitors to VDDD (ten 20/10
devices, 2000 um2 of gate). Runs of the same comparison with VCTL ideal (the rows with 17 pF
had four and twelve branches; eight were chosen between them and have not been run alone):

| Bias of vp | Slope (ps per cell) | Remainder rms (ps) | Largest move (ps) |
|---|---|---|---|
| four replicas, no capacitor | 3.5 | 11.6 | 75 |
| four replicas, 17 pF | 0.7 | 4.8 | 20 |
| twelve replicas, 17 pF | 0.9 | 3.6 | 21 |
| ideal source | 0.0 | 2.0 | 4.5 |

The capacitor does the work; more replica current mainly shortens the settling of `vp` after a
change of VCTL (an estimate from the diodes' transconductance: about 35 ns with eight branches;
not measured). The slope is taken out by the servo, which
relocks the span in ACQUIRE; what stays is the remainder. The lock bench prints it on the
closed loop as `inflight_ps` (largest remainder of the last LOCK wave against the ACQUIRE waves).

## Open

The aim is 2 ps. That needs the charge that VCTL gives to the starving NMOS taken off the
loop capacitor as well: the chain's NMOS gates on a buffered copy of VCTL with its own
capacitor, which is another amplifier with its own stability bench.
