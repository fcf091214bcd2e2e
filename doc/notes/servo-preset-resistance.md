# Preset source resistance

The first preset DAC had 2/0.15 and 4/0.15 transmission gates and a string of 10 um wide segments drawing 73 uA. Its source resistance at tt was 31 kohm at code 0, well above the 12 kohm target. At 1.05 to 1.18 V the NMOS of every gate is nearly off, and the PMOS has a large body effect, so five gates and the tie switch in series dominated.

We widened the tree and tie PMOS devices to 24/0.15 and the string segments to 20 um, and powered the string only during the preset, so a 142 uA string current costs nothing while acquiring. The source resistance is now 5.4 to 8.0 kohm at tt over the code range.
