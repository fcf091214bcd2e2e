# Noise terms of a read

The noise bench adds three terms at VOUT, all at 85 C. The write term is the charge that is
frozen on a cell's island (`b`) when its write switch opens. Its variance is kT times the
island's whole capacitance, and the read returns that charge through the cell capacitor. The
bench takes both capacitances from the operating point at the corner: the island from the AC
admittance into `b` of a floating cell held at VCOM, and the cell capacitor from the share of a
bus signal that `b` follows. The read term is the .noise of the read configuration at VOUT and
the reset term the .noise of the summing node in reset, scaled by the summing-node ratio. Both
are integrated from 300 kHz, because a read is not a correlated double sample of the amplifier
and its noise from about the inverse of the 3 us between capture and read reaches VOUT. The part
of the read term below 1 MHz is printed on its own.

Earlier cuts took the write term as kT/C on 200 fF (157 uV at 85 C) and integrated from 1 MHz.

## Results

Schematic, noise bench, 85 C. Capacitances in fF, noise in uV rms at VOUT. The read term
contains the buffer, the amplifier and its part below 1 MHz.

| Corner | Island | Cell | Write | Read | Read below 1 MHz | Buffer | Amplifier | Reset | Total |
|---|---|---|---|---|---|---|---|---|---|
| tt | 236.6 | 206.0 | 166.0 | 306.0 | 49.7 | 196.6 | 206.0 | 221.2 | 412.4 |
| ss_cold | 269.4 | 234.0 | 155.9 | 296.5 | 47.5 | 194.5 | 190.2 | 202.6 | 391.5 |
| ff_hot | 206.1 | 179.9 | 177.4 | 324.4 | 52.5 | 202.7 | 227.9 | 248.1 | 445.2 |
| sf_hot | 235.5 | 206.0 | 165.6 | 303.9 | 48.1 | 195.7 | 203.1 | 217.9 | 409.1 |
| fs_cold | 237.6 | 206.0 | 166.3 | 312.3 | 51.4 | 195.7 | 211.9 | 233.8 | 424.1 |

Every corner is below the 500 uV of the row, and ff_hot, with the smallest cell capacitor, is
the worst.
