"""Loop gain and phase margin from double-injection runs (Middlebrook).

    python3 -m olegd.loop sweeps RUNDIR   reads loop_dmK_v.raw, loop_dmK_i.raw, loop_cmK_*.raw, loop_vcm_*.raw,
                                          loop_cgm_*.raw and loop_kick.raw
    python3 -m olegd.loop op RAWFILE      output common mode against vcm, from the operating point

The common-mode breaks sit at the CMFB sense resistors. In a lossy integrator the loss unit closes a
second, positive common-mode loop behind that break, so T there may start near -180 deg; the loop
bench's kick transient shows that the closed loop settles.

Each probe is a series voltage source from the driver (L) to the load (R) and a current source into R.
The voltage run gives Tv = -vL/vR and the current run Ti = -iL/iR, and T = (Tv Ti - 1)/(Tv + Ti + 2).
"""

import os
import sys

import numpy as np

from olegd import rawfile

STAGES = (1, 2, 3, 4)
GAIN_AT_HZ = 100e3
KICK_START_US = {1: 1.0, 2: 3.0, 3: 5.0, 4: 7.0}
KICK_WIDTH_US = 0.5
KICK_LOOK_US = 1.0


class LoopError(ValueError):
    pass


def loop_gain(voltage_run, current_run):
    """T from the driver-side voltage and probe current of both runs (one side, or a half-circuit)."""
    v_left, i_left = voltage_run
    t_voltage = -v_left / (v_left - 1.0)
    v_left, i_left = current_run
    t_current = -i_left / (i_left + 1.0)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(freq, gain, open_loop_rhp=False):
    """180 deg plus the phase where |T| falls through one.

    A loop that starts near -180 deg is positive feedback, unless another loop closed behind the
    break gives T an open-loop right-half-plane pole (open_loop_rhp); then the margin is still read
    at the crossing, and closed-loop stability must be shown by other means.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90 and not open_loop_rhp:
        raise LoopError(f"loop phase starts at {phase[0]:.0f} deg: positive feedback")
    if open_loop_rhp and phase[0] > 90:
        phase -= 360.0
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls below one in the sweep")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase


def positive_loop_gain_db(gain):
    """Largest |T| of a positive-feedback loop over the sweep, in dB.

    The constant-gm core's loop is positive feedback by design, held stable by keeping |T| below one
    at every frequency, so its margin is the distance of the largest |T| from 0 dB.
    """
    magnitude = np.abs(np.asarray(gain))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise LoopError("loop gain has no finite points")
    phase = np.degrees(np.angle(gain[0]))
    if abs(phase) < 90:
        raise LoopError(f"loop phase starts at {phase:.0f} deg: negative feedback, not the core's loop")
    return float(20 * np.log10(np.max(magnitude)))


def gain_db_at(freq, gain, at_hz):
    return float(20 * np.log10(np.interp(np.log(at_hz), np.log(freq), np.abs(gain))))


def kick_residual(time, common_mode, start):
    """Share of the peak common-mode excursion left KICK_LOOK_US after a kick has ended, in percent."""
    base = np.interp(start - 0.05e-6, time, common_mode)
    window = (time >= start) & (time <= start + KICK_WIDTH_US * 1e-6)
    if not np.any(window):
        raise LoopError("kick window is outside the run")
    peak = np.max(np.abs(common_mode[window] - base))
    if peak <= 0:
        raise LoopError("the kick moved nothing")
    after = (time >= start + (KICK_WIDTH_US + KICK_LOOK_US) * 1e-6) & (time < start + 2e-6)
    if not np.any(after):
        raise LoopError("the run ends before the kick has been watched")
    return float(np.max(np.abs(common_mode[after] - base)) / peak * 100)


def common_mode_error(path):
    """Output common mode of each integrator against vcm at the operating point, in mV, and the largest."""
    _, vectors = rawfile.read(path)
    result = {}
    for stage in STAGES:
        names = [f"v(xdut.xfilter.xi{stage}.oap)", f"v(xdut.xfilter.xi{stage}.oan)", "v(vcm)"]
        for name in names:
            if name not in vectors:
                raise LoopError(f"{path} has no vector {name}")
        positive, negative, reference = (float(vectors[name].real[0]) for name in names)
        result[f"cm_error_i{stage}_mv"] = ((positive + negative) / 2 - reference) * 1e3
    result["cm_error_mv"] = max(abs(result[f"cm_error_i{stage}_mv"]) for stage in STAGES)
    return result


def _read_pair(folder, name, sign):
    runs = []
    for run in ("v", "i"):
        path = os.path.join(folder, f"loop_{name}_{run}.raw")
        _, vectors = rawfile.read(path)
        try:
            if sign is None:
                runs.append((vectors["vl"], vectors["il"]))
            else:
                runs.append(((vectors["vlp"] + sign * vectors["vln"]) / 2,
                             (vectors["ilp"] + sign * vectors["iln"]) / 2))
        except KeyError as missing:
            raise LoopError(f"{path} has no vector {missing}") from None
        freq = vectors["frequency"].real
    return freq, loop_gain(*runs)


def figures(folder, problems=None):
    """Every figure that the runs give. A margin that can't be read is left out, with the reason in problems."""
    problems = [] if problems is None else problems
    result = {}
    margins = {"dm": [], "cm": []}
    for stage in STAGES:
        for mode, sign in (("dm", -1.0), ("cm", 1.0)):
            freq, gain = _read_pair(folder, f"{mode}{stage}", sign)
            if mode == "dm":
                result[f"loop_gain_i{stage}_db"] = gain_db_at(freq, gain, GAIN_AT_HZ)
            try:
                margin = phase_margin(freq, gain, open_loop_rhp=(mode == "cm"))
            except LoopError as error:
                problems.append(f"{mode}{stage}: {error}")
                continue
            margins[mode].append(margin)
            result[f"{mode}_pm_i{stage}_deg"] = margin

    # the least margin only when every stage gave one
    for mode in ("dm", "cm"):
        if len(margins[mode]) == len(STAGES):
            result[f"{mode}_pm_deg"] = min(margins[mode])
    freq, gain = _read_pair(folder, "vcm", None)
    result["vcm_pm_deg"] = phase_margin(freq, gain)
    freq, gain = _read_pair(folder, "cgm", None)
    result["cgm_gain_max_db"] = positive_loop_gain_db(gain)

    path = os.path.join(folder, "loop_kick.raw")
    _, vectors = rawfile.read(path)
    residuals = []
    for stage in STAGES:
        if f"cm{stage}" not in vectors or "time" not in vectors:
            raise LoopError(f"{path} has no vector cm{stage}")
        residuals.append(kick_residual(vectors["time"].real, vectors[f"cm{stage}"].real,
                                       KICK_START_US[stage] * 1e-6))
        result[f"cm_kick_i{stage}_pct"] = residuals[-1]
    result["cm_kick_residual_pct"] = max(residuals)
    return result


def main(argv):
    if len(argv) != 3 or argv[1] not in ("sweeps", "op"):
        print("usage: python3 -m olegd.loop sweeps RUNDIR | op RAWFILE", file=sys.stderr)
        return 2
    problems = []
    try:
        values = figures(argv[2], problems) if argv[1] == "sweeps" else common_mode_error(argv[2])
    except (OSError, rawfile.RawfileError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # A margin that can't be read leaves its row unmeasured, which fails it; the rest still print.
    for problem in problems:
        print(f"loop: {problem}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
