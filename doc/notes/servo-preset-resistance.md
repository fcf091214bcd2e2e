# Preset source resistance

The first preset DAC had 2/0.15 and 4/0.15 transmission gates and a string of 10 um wide segments drawing 73 uA. Its source resistance at tt was 31 kohm at code 0, well above the 12 kohm target. At 1.05 to 1.18 V the NMOS of every gate is nearly off, and the PMOS has a large body effect, so five gates and the tie switch in series dominated.

We widened the tree and tie PMOS devices to 24/0.15 and the string segments to 20 um, and powered the string only during the preset, so a 142 uA string current costs nothing while acquiring. The source resistance is now 5.4 to 8.0 kohm at tt over the code range.

## Slow preset at ss_cold

The first closed-loop wakes at ss_cold reached the first LOCK launch with VCTL at 0.92 V where code 16 gives 1.05 V. Above about 0.8 V the tree's NMOS devices are off, and at ss, 0 C the standard PMOS (threshold near 0.8 V with the well at VDDA) carried only 2 to 4 uA with the tap 50 to 150 mV above VCTL. That is about 20 kohm near the final level, and 45 kohm in effect over the last part of the ramp.

The tree and tie PMOS devices are now pfet_01v8_lvt 48/0.35. With the output held 50 mV below the code-16 tap at ss_cold, the tree passes 9.3 uA against 2.3 uA before, and about 5 kohm remains near the final level (4.2 kohm at tt). In the same wake at ss_cold, VCTL was within 3 mV of the code-16 level 100 ns before the end of the preset.

## String span

The string was also moved down and widened to 0.558 to 0.663 of VDDA (code 16 at 0.613, 3.4 mV per volt of supply per code), because the trim search at 1.80 V and 27 C read every code fast at ff and picked code 1 at tt. The segments are 20/1.33 and the end resistors 1/20.54 (bottom) and 1/11.06 (top). The string draws 142 uA at tt during the preset.
