#!/usr/bin/env python3
"""Plot gain and group delay of the trimmed filter from an ac bench rawfile.

    python3 scripts/plot_ac.py build/signoff/bessel/spec/ac/tt/ac.raw doc/ac_tt.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/scripts/", 1)[0])
from olegd import measure, rawfile  # noqa: E402


def main(source, target):
    _, vectors = rawfile.read(source)
    freq, response = measure.differential_response(vectors)
    delay = measure.group_delay(freq, response)
    band = freq <= 2e6

    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    gain_axis.semilogx(freq[band], 20 * np.log10(np.abs(response[band])))
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-40, 3)
    gain_axis.axvline(450e3, color="grey", linewidth=0.5)
    gain_axis.grid(True, which="both", linewidth=0.3)

    delay_axis.semilogx(freq[band], delay[band] * 1e9)
    delay_axis.axhspan(742.5, 757.5, color="green", alpha=0.15)
    delay_axis.axvline(400e3, color="grey", linewidth=0.5)
    delay_axis.set_ylabel("group delay (ns)")
    delay_axis.set_xlabel("frequency (Hz)")
    delay_axis.set_ylim(600, 800)
    delay_axis.grid(True, which="both", linewidth=0.3)

    figure.suptitle("Trimmed filter, I2 extracted and the rest schematic, tt (ac bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ac.py AC_RAWFILE PNG")
    main(*sys.argv[1:])
