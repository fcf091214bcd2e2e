# Lock error read as -99.8%

The first CI run printed a lock error of -99 % at every corner, while the read values were right.

Cause: the deck paired each launch with the first rise of tap 32 after it. With a launch on
every edge, the wave before arrives at tap 32 within a fraction of a nanosecond of the next
launch, so a chain that was 0.1 ns slow was paired with the wave before and read as a delay of
0.1 ns.

Fix: the arrival of a wave is looked for from half a period to one and a half periods after its
launch, which is the capture range that the servo holds anyway.
