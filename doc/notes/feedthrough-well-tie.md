# Input feedthrough in READ through the gate's n-well

In READ the input gate is off and the readout amplifier drives the bus through the bus switch, while VIN keeps moving. The feedthrough bench reads cells 0 to 7 (written from 0.5 to 1.3 V) in three copies of core, gate and buffer: one with VIN still at 0.9 V, one with a full-scale sine at 97.66 MHz and one at 7.16 MHz. The two frequencies step the sampling phase by 3/8 and 11/16 of a cycle per 96 ns read, so the eight reads see eight phases.

A read carries two parts of the coupling: what the summing node froze when the reset opened, and the ripple at the sample. Their phases are tied by the input frequency, so the reads at the sample instants (`feedthrough_read_mv`) show only one combination. The row figure `feedthrough_mv` is the largest difference over one input period before each sample, which is the worst read for some frequency near the test tone. At sf_hot, for example, the sampled reads moved by 0.30 mV but the window reached 0.62 mV with the first fix below.

## What was seen

The first gate moved the reads by 9.4 mV at tt and 14.4 mV at ss_cold at the sample instants, and by 18 and 16.5 mV over the window, with the 97.66 MHz input (0.4 mV at 7.16 MHz). An AC run of the off gate alone, with the bus held, gave 41 to 66 fF of transfer capacitance from VIN to the bus at 100 MHz at tt (6 fF at 7 MHz), and up to 76 fF at ss_cold.

## Cause

The PMOS pair sits in its own n-well so that the well can follow VIN while the gate is on. Its source and drain junctions were each about 370 fF to that well. While the gate was off, the well was held at VDDA by a 2/0.15 PMOS only, so at 100 MHz it moved by 15 to 19% of VIN and passed that through the drain junctions into the bus. The PMOS gates, held by the inv_16, moved by about 3% and added most of the rest. The bus current reaches AOUT through the bus switch, so the corners with the weakest bus switch and well tie (ss_cold, sf_hot) are the worst.

## Fix

The write path still has one series element. Only the ties that act while the gate is off changed:

| Device | Was | Now | Role while off |
|---|---|---|---|
| M4 | 2/0.15 | 600/0.15, driven by an inv_16 | n-well to VDDA |
| M9 | 2/0.15 | 20/0.15 | p-well to VSS |
| M10 | none | 100/0.15, gate on EN | PMOS gates to VDDA |
| M11 | none | 20/0.15 | NMOS gate to VSS |

The AC transfer capacitance at 100 MHz fell to about 1.6 fF at sf_hot. A 200 um tie (0.28 mV at ss_cold at the sample instants) left 0.62 mV over the window at sf_hot, and 400 um left 0.37 mV but raised the delay spread at ss_cold from 7.6 to 7.9 ps. With 600 um the PMOS pair was widened to keep the delay spread (see front-gate-sizing.md), which adds some junction back.

## Results

Feedthrough bench, schematic, core as committed (bus switch closed from BUSEN alone).

| Corner | First gate | Now | At the sample instants now | CPU time now |
|---|---|---|---|---|
| tt | 18.0 mV | 0.29 mV | 0.15 mV | 258 s |
| ss_cold | 16.5 mV | 0.30 mV | 0.18 mV | 241 s |
| ff_hot | | 0.28 mV | 0.15 mV | 265 s |
| sf_hot | 22.9 mV | 0.38 mV | 0.19 mV | 267 s |
| fs_cold | | 0.26 mV | 0.14 mV | 283 s |

With the bus switch held open during every reset and a load capacitor on AOUT during the reset, the same gate gives 0.18 mV at ss_cold and 0.21 mV at sf_hot (0.16 and 0.19 mV at the sample instants), because the reset then freezes almost none of the coupling.
