"""Group delay, flatness and DC gain of the filter from an AC rawfile.

    python3 -m olegd.measure ac.raw   prints delay_us, delay_dev_ns, dc_gain_db, source_loss_db
"""

import sys

import numpy as np

from olegd import rawfile

DELAY_AT_HZ = 100e3
FLAT_BELOW_HZ = 400e3
DC_BELOW_HZ = 100.0
PINS = ("v(inp)", "v(inn)")
SOURCE = ("v(srcp)", "v(srcn)")


class MeasureError(ValueError):
    pass


def group_delay(freq, response):
    """Group delay -d(phase)/d(omega) on the sweep's own grid."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 5:
        raise MeasureError("too few frequency points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq)


def ac_figures(freq, response, from_source):
    """Delay and flatness at the pins, as the trim search sees them, and DC gain from the DAC source."""
    freq = np.asarray(freq, dtype=float).real
    response = np.asarray(response, dtype=complex)
    from_source = np.asarray(from_source, dtype=complex)
    if response.shape != freq.shape or from_source.shape != freq.shape:
        raise MeasureError("vectors differ in length")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(from_source))):
        raise MeasureError("response has non-finite points")
    if freq[0] > DC_BELOW_HZ:
        raise MeasureError(f"sweep starts at {freq[0]:g} Hz, above {DC_BELOW_HZ:g} Hz")
    if freq[-1] < FLAT_BELOW_HZ:
        raise MeasureError(f"sweep ends at {freq[-1]:g} Hz, below {FLAT_BELOW_HZ:g} Hz")

    delay = group_delay(freq, response)
    delay_at = np.interp(np.log(DELAY_AT_HZ), np.log(freq), delay)
    if delay_at <= 0:
        raise MeasureError(f"group delay at 100 kHz is {delay_at:.4g} s; the phase rises, so the sign is wrong")

    # The filter does not invert, and a magnitude alone would pass an output taken with its wires crossed.
    if from_source[0].real <= 0 or response[0].real <= 0:
        raise MeasureError("the DC response is inverted")

    band = freq <= FLAT_BELOW_HZ
    return {
        "delay_us": delay_at * 1e6,
        "delay_dev_ns": float(np.max(np.abs(delay[band] - delay_at))) * 1e9,
        "dc_gain_db": float(20 * np.log10(np.abs(from_source[0]))),
        "source_loss_db": float(20 * np.log10(np.abs(from_source[0] / response[0]))),
    }


def differential_response(vectors, stimulus=PINS):
    for name in ("frequency", "v(outp)", "v(outn)") + tuple(stimulus):
        if name not in vectors:
            raise MeasureError(f"rawfile has no vector {name}")
    output = vectors["v(outp)"] - vectors["v(outn)"]
    drive = vectors[stimulus[0]] - vectors[stimulus[1]]
    if np.any(np.abs(drive) == 0):
        raise MeasureError("input is zero at some frequency")
    return vectors["frequency"].real, output / drive


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m olegd.measure AC_RAWFILE", file=sys.stderr)
        return 2
    try:
        plotname, vectors = rawfile.read(argv[1])
        if not plotname.lower().startswith("ac"):
            raise MeasureError(f"plot is '{plotname}', not an AC analysis")
        freq, at_pins = differential_response(vectors)
        figures = ac_figures(freq, at_pins, differential_response(vectors, SOURCE)[1])
    except (OSError, rawfile.RawfileError, MeasureError) as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
