"""PNG of the pattern bench: the input at each cell's sampling instant against the read values."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wavemem import pattern  # noqa: E402


def main(table, picture):
    samples, reads, _ = pattern.arrange(pattern.read_table(table))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, dpi=90)
    inputs = samples[0, :, 1]
    residuals = pattern.fit_errors(inputs, reads[0]) * 1e3
    top.plot(range(32), inputs, "-", color="0.6", label="input at the sampling instant")
    top.plot(range(32), reads[0] - (reads[0] - inputs).mean(), "o", label="read, offset removed")
    bottom.plot(range(32), residuals, "o-")
    top.set_ylabel("input and read value (V)")
    top.legend()
    bottom.set_ylabel("error after fit (mV)")
    bottom.set_xlabel("cell")
    bottom.axhline(2, color="r", lw=0.8)
    bottom.axhline(-2, color="r", lw=0.8)
    figure.suptitle("wavemem pattern capture, schematic, tt")
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
