"""Differential loop margin of the drawn integrator, from the integ bench's double injection.

    python3 -m olegd.integ_loop RUNDIR   reads loop_dm_v.raw and loop_dm_i.raw
"""

import os
import sys

import numpy as np

from olegd import loop, rawfile


def falling_part(freq, gain):
    """The sweep from the largest |T| on.

    Alone on the bench, the lossless integrator has no DC feedback of its own (the filter's outer
    loops give it that), so T rises from zero through one at a few kHz. Its margin is read where
    |T| falls through one again, beyond its peak.
    """
    peak = int(np.argmax(np.abs(gain)))
    if peak == len(gain) - 1:
        raise loop.LoopError("loop gain still rises at the end of the sweep")
    return freq[peak:], gain[peak:]


def figures(folder):
    freq, gain = loop._read_pair(folder, "dm", -1.0)
    return {
        "dm_pm_deg": loop.phase_margin(*falling_part(freq, gain)),
        "dm_peak_gain_db": float(20 * np.log10(np.max(np.abs(gain)))),
    }


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: python3 -m olegd.integ_loop RUNDIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (OSError, rawfile.RawfileError, loop.LoopError) as error:
        print(f"integ_loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
