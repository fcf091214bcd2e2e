# Output buffer: nulling resistor too long

With the final currents and a 0.35/2 res_high_po in series with Cc, the left-half-plane zero sat low enough to lift the unity-gain frequency, and the phase margin was 50 degrees at ss_cold (76 at tt). A 0.35/3 resistor gave 11 degrees at ss_cold. We shortened it to 0.35/1. The loop now crosses at about 100 to 130 MHz with 74 to 91 degrees over the five corners and the whole input range.
