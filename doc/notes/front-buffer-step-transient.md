# Buffer bench: transient stopped at its first step

After the buffer rework, the step transient of the buffer bench stopped at sf_hot with "timestep too small" 1.6 fs after the start, although the operating point was sound. The same deck also holds the open-loop copy for the loop-gain run, whose loop is broken by a 1 GH inductor and a 1 F capacitor. In a transient with 10 ps steps those two elements make the matrix so ill-conditioned that the first steps fail at some corners.

The bench now sets the break to 1 nH and 1 fF before the transient, which makes the open-loop copy an ordinary closed-loop follower there. The loop-gain runs are unchanged.
