# Output buffer: slewing emptied the fold

In the first sizing the fold sources gave 50 uA each against a 60 uA tail, so a rising 0.8 V step pulled the fold node of the INP side down to 0.63 V and the pair left saturation. The NMOS mirror, sized 4/1 for its 20 uA quiescent current, went into triode at the 50 uA slew current. On the falling step the 100 uA output sink could not discharge 1 pF plus Cc fast enough, which gave a 220 mV undershoot. Settling to 0.5 mV took 44 ns at tt.
We now run the fold sources at 80 uA (above the 60 uA tail), widen the mirror and its cascodes to 10 um, and sink 160 uA at the output, more than the tail current times (1 + CL/Cc). The step now settles in 18.7 ns at tt and 24.3 ns at the slowest corner (sf_hot).
