"""Figures of the transient benches from their rawfiles.

    python3 -m olegd.transient thd RAW    thd_db, hd2_db, hd3_db over the last two periods, input_vpp at the DAC source
    python3 -m olegd.transient cmfb RAW   each integrator's swing and output common mode at twice the tone
    python3 -m olegd.transient opamp RAW  thd_db, hd2_db, hd3_db and the differential peak out_vpk of the op-amp alone
    python3 -m olegd.transient main RAW   delay_us of the tone over the first full period after ready
    python3 -m olegd.transient wake RAW   settle_us from the enable edge, and ready against settling
    python3 -m olegd.transient unit RAW   hd2_db, hd3_db and req_kohm of one unit into a virtual ground
"""

import sys

import numpy as np

from olegd import rawfile

TONE_HZ = 100e3
PERIODS = 2
HARMONICS = 9
SETTLE_SHARE = 0.01
FULL_SCALE_VPP = 1.65
FULL_SCALE_SHARE = 0.01
INTEGRATOR_OUTPUTS = (("i1", "v(xdut.xfilter.v1p)", "v(xdut.xfilter.v1n)"),
                      ("i2", "v(xdut.xfilter.v2p)", "v(xdut.xfilter.v2n)"),
                      ("i3", "v(xdut.xfilter.v3p)", "v(xdut.xfilter.v3n)"),
                      ("i4", "v(outp)", "v(outn)"))


class TransientError(ValueError):
    pass


def _vectors(path, *names):
    plotname, vectors = rawfile.read(path)
    if not plotname.lower().startswith("transient"):
        raise TransientError(f"plot is '{plotname}', not a transient")
    for name in ("time",) + names:
        if name not in vectors:
            raise TransientError(f"rawfile has no vector {name}")
    return [vectors[name].real for name in ("time",) + names]


def _uniform(time, signal, start, stop, count):
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise TransientError(f"run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = start + (stop - start) * np.arange(count) / count
    return np.interp(grid, time, signal)


def harmonics(time, signal, tone_hz=TONE_HZ, periods=PERIODS, count=4096):
    """Amplitudes of harmonics 1..HARMONICS over the last whole periods, by an exact DFT."""
    stop = time[-1]
    samples = _uniform(time, signal, stop - periods / tone_hz, stop, count)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    return spectrum[periods * np.arange(1, HARMONICS + 1)]


def tone_phasor(time, signal, tone_hz=TONE_HZ, periods=PERIODS, count=4096):
    stop = time[-1]
    samples = _uniform(time, signal, stop - periods / tone_hz, stop, count)
    return np.fft.rfft(samples)[periods] * 2 / count


def input_vpp(time, source, output):
    """Peak-to-peak differential tone at the DAC source, which must be full scale and in phase with the output."""
    drive = tone_phasor(time, source)
    vpp = 2 * abs(drive)
    if abs(vpp - FULL_SCALE_VPP) > FULL_SCALE_SHARE * FULL_SCALE_VPP:
        raise TransientError(f"the DAC source drives {vpp:.4g} Vpp, not {FULL_SCALE_VPP} Vpp")

    # 0.75 us is 27 degrees at 100 kHz, so an output more than 90 degrees off has its wires crossed
    if (tone_phasor(time, output) / drive).real <= 0:
        raise TransientError("the output is inverted against the DAC source")
    return float(vpp)


def common_mode_figures(time, outputs):
    """Differential peak and common mode at twice the tone for each (name, positive, negative) output."""
    values = {}
    for name, positive, negative in outputs:
        tone = harmonics(time, positive - negative)[0]
        if tone <= 0:
            raise TransientError(f"no tone at {name}")
        second = harmonics(time, (positive + negative) / 2)[1]
        values[f"{name}_vpk"] = float(tone)
        values[f"{name}_cm_2f_mv"] = float(second * 1e3)
        values[f"{name}_cm_2f_db"] = float(20 * np.log10(second / tone))
    return values


def thd_figures(time, signal):
    amplitude = harmonics(time, signal)
    if amplitude[0] <= 0:
        raise TransientError("no tone at the output")
    return {
        "thd_db": float(20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])),
        "hd2_db": float(20 * np.log10(amplitude[1] / amplitude[0])),
        "hd3_db": float(20 * np.log10(amplitude[2] / amplitude[0])),
    }


def crossings(time, signal, rising=True, after=0.0):
    """Interpolated zero crossings in one direction, after a given time."""
    before, now = signal[:-1], signal[1:]
    hits = np.nonzero((before < 0) & (now >= 0) if rising else (before > 0) & (now <= 0))[0]
    times = time[hits] - before[hits] * (time[hits + 1] - time[hits]) / (now[hits] - before[hits])
    return times[times > after]


def edge_time(time, signal, threshold, after=0.0):
    edges = crossings(time, signal - threshold, rising=True, after=after)
    if len(edges) == 0:
        raise TransientError("the logic edge never comes")
    return edges[0]


def tone_delay(time, stimulus, response, after):
    """Mean delay of the rising and falling zero crossings of the first full period after a time."""
    delays = []
    for rising in (True, False):
        inputs = crossings(time, stimulus, rising, after)
        if len(inputs) == 0:
            raise TransientError("no full period of the tone after ready")
        outputs = crossings(time, response, rising, inputs[0])
        if len(outputs) == 0:
            raise TransientError("the output does not cross after the input")
        delays.append(outputs[0] - inputs[0])
    if abs(delays[0] - delays[1]) > 0.25 / TONE_HZ:
        raise TransientError(f"rising and falling delays differ: {delays[0]:.4g} s and {delays[1]:.4g} s")
    return float(np.mean(delays))


def settle_time(time, signal, start, tail=1e-6):
    """Time from start after which the signal stays within 1% of its final value (the mean of the tail)."""
    final = np.mean(signal[time >= time[-1] - tail])
    if final == 0:
        raise TransientError("final value is zero")
    outside = np.nonzero((np.abs(signal - final) > SETTLE_SHARE * abs(final)) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - tail:
        raise TransientError("the output has not settled by the end of the run")
    return float(time[last + 1] - start)


def main(argv):
    if len(argv) != 3 or argv[1] not in ("thd", "cmfb", "opamp", "main", "wake", "unit"):
        print("usage: python3 -m olegd.transient thd|cmfb|opamp|main|wake|unit RAW", file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    try:
        if kind == "thd":
            time, srcp, srcn, outp, outn = _vectors(path, "v(srcp)", "v(srcn)", "v(outp)", "v(outn)")
            values = thd_figures(time, outp - outn)
            values["input_vpp"] = input_vpp(time, srcp - srcn, outp - outn)
        elif kind == "cmfb":
            names = [node for _, positive, negative in INTEGRATOR_OUTPUTS for node in (positive, negative)]
            time, *nodes = _vectors(path, *names)
            outputs = [(name, nodes[2 * k], nodes[2 * k + 1]) for k, (name, _, _) in enumerate(INTEGRATOR_OUTPUTS)]
            values = common_mode_figures(time, outputs)
        elif kind == "opamp":
            time, outp, outn = _vectors(path, "v(outp)", "v(outn)")
            values = thd_figures(time, outp - outn)
            values["out_vpk"] = float(harmonics(time, outp - outn)[0])
        elif kind == "unit":
            time, drive_p, drive_n, sink_p, sink_n = _vectors(path, "drivep", "driven", "sinkp", "sinkn")
            current = harmonics(time, sink_p - sink_n)
            values = {"hd2_db": float(20 * np.log10(current[1] / current[0])),
                      "hd3_db": float(20 * np.log10(current[2] / current[0])),
                      "req_kohm": float(harmonics(time, drive_p - drive_n)[0] / current[0] / 1e3)}
        elif kind == "main":
            time, inp, inn, outp, outn, ready = _vectors(path, "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(ready)")
            after = edge_time(time, ready, 0.5 * np.max(ready))
            values = {"delay_us": tone_delay(time, inp - inn, outp - outn, after) * 1e6,
                      "ready_us": after * 1e6}
        else:
            time, en, ready, outp, outn = _vectors(path, "v(en)", "v(ready)", "v(outp)", "v(outn)")
            start = edge_time(time, en, 0.5 * np.max(en))
            settle = settle_time(time, outp - outn, start)
            ready_at = edge_time(time, ready, 0.5 * np.max(ready), start) - start
            values = {"settle_us": settle * 1e6, "ready_us": ready_at * 1e6,
                      "ready_after_settle_us": (ready_at - settle) * 1e6}
    except (OSError, rawfile.RawfileError, TransientError) as error:
        print(f"transient: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
