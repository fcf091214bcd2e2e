# EN-pulse bench paired one wave's tap 4 with the previous wave's tap 36

The first `make en_pulse` runs at tt showed the macro doing what it should for both pulse widths
(20 ns and 0.3 ns): READY fell, PRESET_EN rose again at 1328.5 ns, so the sequencer passed
through WAKE, and READY came back at 2336.4 ns, 1146.4 ns after EN dropped. The spans of the
waves after READY, though, read between -91 and +37 ps, and the relock error 100 %.

Cause: the deck started each span 40 ns after READY plus one period per wave, a guess at the
launch. In ACQUIRE a wave leaves on every edge, so the first tap 4 rising after that guess
belonged to the next wave, launched about when the guessed wave reached tap 36, and the
measure took the difference of two nearly equal times.

Fix: each span now starts at a rising edge of the gated launch clock after READY, as in the
pattern bench, and a mock deck with set tap delays reads the spans back to the picosecond. The runs
with the fix read the first four waves after READY within 0.17 % (20 ns pulse) and 0.20 % (0.3 ns
pulse) of 32 ns (doc/runs/en_pulse.txt).
