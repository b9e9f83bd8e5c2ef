"""Group delay, flatness and DC gain of the filter from an AC rawfile.

    python3 -m olegd.measure ac.raw [trim.txt]   prints delay_us, delay_dev_ns, dc_gain_db, source_loss_db,
                                                 and code_wanted from the trim search's record
"""

import sys

import numpy as np

from olegd import rawfile

DELAY_AT_HZ = 100e3
FLAT_BELOW_HZ = 400e3
DC_BELOW_HZ = 100.0
TARGET_US = 0.748              # as benches/trim_search.ctl; the model takes it from here
CODES = 64
TRIM_KEYS = ("code", "delay_code_us", "delay_below_us", "delay_above_us")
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


def read_trim(path):
    """The search's chosen code and the 100 kHz delays at it and its two neighbours, one "name = value" a line."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, _, value = line.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: cannot read '{line.strip()}'") from None
            if not np.isfinite(values[name.strip()]):
                raise MeasureError(f"{path}: cannot read '{line.strip()}'")
    missing = [key for key in TRIM_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def code_wanted(code, delay_code, delay_below, delay_above, target=TARGET_US):
    """The code that the delay asks for, unclipped: the trimmed code plus the remaining delay error over the
    local step. The neighbours are code - 1 and code + 1, clipped to the string, so at either end the step is
    taken over one code. The delay falls as the code rises."""
    if code != int(code) or not 0 <= code < CODES:
        raise MeasureError(f"code {code:g} is not one of the string's")
    span = min(CODES - 1, code + 1) - max(0, code - 1)
    step = (delay_below - delay_above) / span
    if not step > 0:
        raise MeasureError(f"the delay does not fall from code {code - 1:g} to {code + 1:g}")
    return code + (delay_code - target) / step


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
    if len(argv) not in (2, 3):
        print("usage: python3 -m olegd.measure AC_RAWFILE [TRIM_RECORD]", file=sys.stderr)
        return 2
    try:
        plotname, vectors = rawfile.read(argv[1])
        if not plotname.lower().startswith("ac"):
            raise MeasureError(f"plot is '{plotname}', not an AC analysis")
        freq, at_pins = differential_response(vectors)
        figures = ac_figures(freq, at_pins, differential_response(vectors, SOURCE)[1])
        if len(argv) == 3:
            trim = read_trim(argv[2])
            figures["code_wanted"] = code_wanted(trim["code"], trim["delay_code_us"], trim["delay_below_us"],
                                                 trim["delay_above_us"])
    except (OSError, rawfile.RawfileError, MeasureError) as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
