"""Command benches for the records that run outside CI, each on the model.

    python3 -m olegd.records drift     delay at a fixed code over temperature and supply
    python3 -m olegd.records yield     trimmed code and delay over mismatch draws of every block

Both characterise the model at the corner first (olegd.model), so each takes several minutes.
"""

import os
import re
import shutil
import sys
from dataclasses import dataclass

import numpy as np

from olegd import measure, model, rawfile
from olegd.drift import retarget
from olegd.logicbench import BenchError, bench_environment, flatten, run_deck, spiceinit

TEMPERATURES = (-20.0, 27.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
TRIM = (27.0, 3.3)
DRAWS = 200
SEED = 1
# mismatch seeds of the vcgen batches (one more for each) and of the op-amp pool; the units keep the corner's
VCGEN_SEED = 101
OPAMP_SEED = 201
UNIT_POOL = 200
INPUT_POOL = 100
CAP_POOL = 100
VCGEN_POOL = 50
VCGEN_BATCH = 10
OPAMP_POOL = 100
STEP = 0.005
SHIFT = 0.005
BIAS_STEP = 0.02
DELAY_LIMITS = (0.7425e-6, 0.7575e-6)
# each unit kind's cell and the common modes (names in bias.inc) at its input and output side
KINDS = {"input": ("rmos_in", "cm_in", "cm_s1"), "first": ("rmos", "cm_out", "cm_s1"),
         "unit": ("rmos", "cm_out", "cm_sum")}
SHIFTS = ("vc1", "vc2", "drive", "sum")
GROUPS = ("units", "vcgen", "opamps", "bias")
# what each code sigma draws: every block, each group alone, and the rest of the budget together
DRAWN = {"all": GROUPS, **{name: (name,) for name in GROUPS}, "rest": ("units", "bias")}
# mismatch budget, codes of trimmed-code sigma at each group's worst corner
BUDGET = {"vcgen": 1.0, "opamps": 1.0, "loop": 0.3, "rest": 0.4}
NOT_BUILT = ("loop",)
TOTAL_SHARE = float(np.sqrt(sum(share ** 2 for share in BUDGET.values())))
SPREAD = 3
# library sections to swap for their mismatch versions, and how many lines carry each (lv and hv MOS)
MISMATCH_LIBRARIES = [(r"\bmos_(tt|ss|ff)\b", r"mos_\1_mismatch", 2), (r"\bres_(typ|wcs|bcs)\b", r"res_\1_mismatch", 1),
                      (r"\bcap_(typ|wcs|bcs)\b", r"cap_\1_mismatch", 1)]


def subfolder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path


def write_header(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def drift(root, folder, header, netlist):
    """Model delay at the code trimmed at 27 C and 3.3 V, over the temperature and supply grid."""
    with open(header) as handle:
        corner = handle.read()
    trimmed = None
    results = {}
    for temp, vdd in [TRIM] + [(t, v) for t in TEMPERATURES for v in SUPPLIES if (t, v) != TRIM]:
        name = f"t{temp:g}_v{vdd:g}".replace("-", "m")
        place = subfolder(folder, name)
        text = retarget(corner, temp, vdd)
        filt = model.characterise(root, place, write_header(place, "header.spice", text), netlist)
        if trimmed is None:
            trimmed = model.trim(filt.delays())
        results[(temp, vdd)] = filt.delay(trimmed)
    reference = results[TRIM]
    print(f"code = {trimmed}")
    print(f"trimmed_delay_us = {reference * 1e6:.5f}")
    for (temp, vdd), delay in sorted(results.items()):
        label = f"t{temp:g}_v{vdd:g}".replace("-", "m").replace(".", "p")
        print(f"drift_{label}_pct = {(delay / reference - 1) * 100:.3f}")
    print(f"worst_pct = {max(abs(delay / reference - 1) for delay in results.values()) * 100:.3f}")


def mismatch_header(text):
    for pattern, replacement, expected in MISMATCH_LIBRARIES:
        text, count = re.subn(pattern, replacement, text)
        if count != expected:
            raise BenchError(f"the header has {count} lines for {pattern}, not {expected}")
    return text


def seeded(text, seed):
    """The header with its mismatch seed set. Runs of one deck with the same seed draw the same
    instances, so every batch of a pool needs a seed of its own."""
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if count != 1:
        raise BenchError(f"the header sets the seed {count} times, not once")
    return text


def spread_include(sizes):
    """Instances of both unit kinds with sources that drive the input by 10 mV (spread_load_steps
    moves the drive to the output), and of every drawn capacitor size, each with a test source."""
    lines = []
    pools = {"unit": ("rmos", "cm_out", "cm_sum", UNIT_POOL), "input": ("rmos_in", "cm_in", "cm_s1", INPUT_POOL)}
    for kind, (cell, input_cm, output_cm, count) in pools.items():
        for index in range(count):
            name = f"{kind}{index}"
            lines += [f"V{name}a {name}a 0 {{{input_cm} + {STEP}}}",
                      f"V{name}b {name}b 0 {{{input_cm} - {STEP}}}",
                      f"X{name} {name}a {name}b {name}c {name}d vc1 vc2 0 {cell}",
                      f"V{name}c {name}c 0 {{{output_cm}}}",
                      f"V{name}d {name}d 0 {{{output_cm}}}"]
    distinct = sorted({size for integrator in sizes for size in integrator if isinstance(size, tuple)})
    for number, (width, length) in enumerate(distinct):
        for index in range(CAP_POOL):
            lines += [f"Vcap{number}x{index} cap{number}x{index} 0 dc 0 ac 1",
                      f"Xcap{number}x{index} cap{number}x{index} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u"]
    return "\n".join(lines) + "\n", distinct


def spread_load_steps():
    """Control lines that move every unit's drive from its input to its output side, by alter, so the
    load run starts from the forward run's solution rather than from a rebuilt netlist."""
    lines = []
    for kind, count in (("unit", UNIT_POOL), ("input", INPUT_POOL)):
        for index in range(count):
            for side, step in (("a", -STEP), ("b", STEP), ("c", STEP), ("d", -STEP)):
                source = f"v{kind}{index}{side}"
                lines += [f"let level = @{source}[dc] + {step}", f"alter {source} dc = $&level"]
    return "\n".join(lines) + "\n"


def same_operating_point(first, second, nodes=("v(vc1)", "v(vc2)"), tolerance=1e-3):
    """Fail unless vc1 and vc2 are the same in two runs of one deck. vcgen's core is self-biased, and
    a run that starts afresh can settle in another state with the units nearly off."""
    for node in nodes:
        if node not in first or node not in second:
            raise BenchError(f"{node} is missing from a run")
        moved = np.max(np.abs(np.asarray(first[node]).real - np.asarray(second[node]).real))
        if not moved <= tolerance:
            raise BenchError(f"{node} moved by {moved * 1e3:.3g} mV between the runs")


def pool(vectors, kind, count):
    currents = []
    for index in range(count):
        plus, minus = (f"i(v{kind}{index}{side})" for side in "cd")
        if plus not in vectors or minus not in vectors:
            raise BenchError(f"{plus} or {minus} is missing from the spread run")
        currents.append((vectors[plus][0] - vectors[minus][0]).real / 2 / (2 * STEP))
    currents = np.array(currents)
    return currents / currents.mean()


def cap_pool(vectors, number):
    values = []
    for index in range(CAP_POOL):
        name = f"i(vcap{number}x{index})"
        if name not in vectors:
            raise BenchError(f"{name} is missing from the spread run")
        values.append((-vectors[name][0]).imag)
    values = np.array(values)
    return values / values.mean()


def differential(vectors, name, step=STEP):
    """(i_c - i_d) / 2 over the 2 step across the driven side, at every point of the run."""
    plus, minus = f"i(v{name}c)", f"i(v{name}d)"
    if plus not in vectors or minus not in vectors:
        raise BenchError(f"{plus} or {minus} is missing from the run")
    value = (vectors[plus] - vectors[minus]).real / 2 / (2 * step)
    if not np.all(np.isfinite(value)) or np.any(value == 0):
        raise BenchError(f"the conductance of {name} is zero or not finite")
    return value


def common_mode(vectors, name):
    """Mean current into the output side's two sources."""
    return (vectors[f"i(v{name}c)"] + vectors[f"i(v{name}d)"]).real / 2


def sensitivity_include():
    """Each unit kind at its common modes, as it is and with vc1, vc2, its input common mode or its
    output common mode moved by SHIFT either way."""
    lines = []
    for kind, (cell, drive, summing) in KINDS.items():
        for case, moved, sign in [("base", None, 0)] + [(f"{name}_{way}", name, sign) for name in SHIFTS
                                                        for way, sign in (("up", 1), ("down", -1))]:
            name = f"{kind}_{case}"
            offset = {key: (sign * SHIFT if key == moved else 0.0) for key in SHIFTS}
            lines += [f"V{name}g1 {name}g1 vc1 {offset['vc1']}",
                      f"V{name}g2 {name}g2 vc2 {offset['vc2']}",
                      f"V{name}a {name}a 0 {{{drive} + {offset['drive']} + {STEP}*forward}}",
                      f"V{name}b {name}b 0 {{{drive} + {offset['drive']} - {STEP}*forward}}",
                      f"X{name} {name}a {name}b {name}c {name}d {name}g1 {name}g2 0 {cell}",
                      f"V{name}c {name}c 0 {{{summing} + {offset['sum']} + {STEP}*(1-forward)}}",
                      f"V{name}d {name}d 0 {{{summing} + {offset['sum']} - {STEP}*(1-forward)}}",
                      f".save i(v{name}c) i(v{name}d)"]
    return "\n".join(lines) + "\n"


@dataclass
class Sensitivity:
    """One unit kind at every code: the relative change of its forward and output conductance per
    volt of each shift, and the change of its output-side common-mode current per volt at each side."""
    forward: dict
    load: dict
    cm_drive: np.ndarray
    cm_sum: np.ndarray

    def factor(self, which, shifts):
        slopes = self.forward if which == "forward" else self.load
        return 1 + sum(slopes[name] * shift for name, shift in shifts.items())


def sensitivities(forward, load):
    """Sensitivity of each unit kind from the forward and load runs of the sensitivity deck."""
    out = {}
    for kind in KINDS:
        slopes = {}
        for run, vectors in (("forward", forward), ("load", load)):
            base = differential(vectors, f"{kind}_base")
            if len(base) != model.CODES:
                raise BenchError(f"the sensitivity run has {len(base)} codes, not {model.CODES}")
            slopes[run] = {name: (differential(vectors, f"{kind}_{name}_up")
                                  - differential(vectors, f"{kind}_{name}_down")) / (2 * SHIFT * base)
                           for name in SHIFTS}
        current = {name: (common_mode(forward, f"{kind}_{name}_up") - common_mode(forward, f"{kind}_{name}_down"))
                   / (2 * SHIFT) for name in ("drive", "sum")}
        out[kind] = Sensitivity(slopes["forward"], slopes["load"], current["drive"], current["sum"])
    return out


def summing_shifts(output_shifts, sensitivity):
    """Common-mode shift of each summing node at every code, from the op-amp output shifts. No DC
    flows into an op-amp input, so the units' common-mode currents into a node still sum to zero."""
    shifts = []
    for k in range(4):
        units = [(driver, sensitivity[kind]) for node, driver, _, kind in model.UNITS if node == k]
        pushed = sum(part.cm_drive * output_shifts[driver] for driver, part in units if driver != "in")
        held = sum(part.cm_sum for _, part in units)
        if np.any(held == 0):
            raise BenchError(f"summing node {k + 1} has no common-mode conductance")
        shifts.append(-pushed / held)
    return shifts


def vcgen_include(first, count):
    """Instances of bias, vcm buffer and vcgen, numbered from first, each with its own reference."""
    lines = []
    for index in range(first, first + count):
        name = f"x{index}"
        lines += [f"Iref{name} refsup ref{name} 10u",
                  f"Rref{name} ref{name} 0 10meg",
                  f"Xbias{name} ref{name} icore{name} pwr_on pwr_on_b fast_charge fast_charge_b line0{name} line1{name} "
                  f"line2{name} line3{name} line4{name} vdd 0 bias",
                  f"Xbuf{name} vcm vcmb{name} vcmb{name} line4{name} pwr_on pwr_on_b vdd 0 vcmbuf",
                  f"Xvcgen{name} b0 b1 b2 b3 b4 b5 b0n b1n b2n b3n b4n b5n vcmb{name} fast_charge fast_charge_b",
                  f"+ pwr_on pwr_on_b vc1{name} vc2{name} cgm{name} cgm{name} icore{name} vdd 0 vcgen",
                  f".save v(vc1{name}) v(vc2{name})"]
        for line in range(4):
            lines += [f"Vline{line}{name} load{line}{name} line{line}{name} 0",
                      f"Xload{line}{name} load{line}{name} load{line}{name} vdd vdd sg13_hv_pmos w=20u l=2u ng=2",
                      f".save i(vline{line}{name})"]
    return "\n".join(lines) + "\n"


def vcgen_pool(vectors, indices):
    """vc1 and vc2 at every code, and the four op-amp bias line currents, of each instance."""
    vc1, vc2, lines = [], [], []
    for index in indices:
        names = [f"vc1x{index}", f"vc2x{index}"] + [f"i(vline{line}x{index})" for line in range(4)]
        for name in names:
            if name not in vectors:
                raise BenchError(f"{name} is missing from the vcgen run")
            if len(vectors[name]) != model.CODES or not np.all(np.isfinite(vectors[name].real)):
                raise BenchError(f"{name} is not a finite sweep over {model.CODES} codes")
        vc1.append(vectors[names[0]].real)
        vc2.append(vectors[names[1]].real)
        lines.append([abs(vectors[name][0].real) for name in names[2:]])
    vc1, vc2, lines = np.array(vc1), np.array(vc2), np.array(lines)
    if not np.all(vc1 > vc2):
        raise BenchError("vc1 is not above vc2 at every code")
    return vc1, vc2, lines


def opamp_include(currents):
    """One op-amp under test for each bias line current given."""
    lines = []
    for index, current in enumerate(currents):
        name = f"x{index}"
        lines += [f"Ibias{name} ibn{name} 0 {float(current):.6e}",
                  f"Cdrive{name}p drive inp{name} 1",
                  f"Cdrive{name}n 0 inn{name} 1",
                  f"Efb{name}p fbp{name} 0 vol='1.2 - (v(outp{name}) - v(outn{name})) / 2'",
                  f"Efb{name}n fbn{name} 0 vol='1.2 + (v(outp{name}) - v(outn{name})) / 2'",
                  f"Lfb{name}p fbp{name} inp{name} 1k",
                  f"Lfb{name}n fbn{name} inn{name} 1k",
                  f"Rload{name}p outp{name} load 50k",
                  f"Rload{name}n outn{name} load 50k",
                  f"Cload{name}p outp{name} 0 1p",
                  f"Cload{name}n outn{name} 0 1p",
                  f"Xota{name} inp{name} inn{name} outp{name} outn{name} vcm ibn{name} pwr_on pwr_on_b vdd 0 ota",
                  f".save v(inp{name}) v(inn{name}) v(outp{name}) v(outn{name})"]
    return "\n".join(lines) + "\n"


def opamp_pool(operating, ac, count):
    """DC gain and gain-bandwidth (the model's own fit) and output common mode of each op-amp."""
    if "frequency" not in ac:
        raise BenchError("the op-amp run has no frequency vector")
    frequency = ac["frequency"].real
    gains, bandwidths, common_modes = [], [], []
    for index in range(count):
        names = [f"{node}x{index}" for node in ("outp", "outn", "inp", "inn")]
        for name in names:
            if name not in operating or name not in ac:
                raise BenchError(f"{name} is missing from the op-amp run")
        outp, outn, inp, inn = (ac[name] for name in names)
        fit = model.fit_opamp(frequency, (outp - outn) / (inp - inn))
        gains.append(fit.dc_gain)
        bandwidths.append(fit.gbw)
        common_modes.append((operating[names[0]][0] + operating[names[1]][0]).real / 2)
    return np.array(gains), np.array(bandwidths), np.array(common_modes)


@dataclass
class Spread:
    """Every pool of instances, each against its nominal instance: factors on the units' forward and
    output conductances and on the capacitors, shifts of vc1 and vc2 at every code with the bias
    line factors of the same instance, and the op-amps' gain and bandwidth factors and output
    common-mode shifts, with the op-amp's change per unit change of its bias line."""
    forward: dict
    load: dict
    caps: dict
    vc1: np.ndarray
    vc2: np.ndarray
    lines: np.ndarray
    gain: np.ndarray
    gbw: np.ndarray
    output_cm: np.ndarray
    bias_gain: float
    bias_gbw: float
    bias_cm: float


@dataclass
class Picks:
    units: list
    caps: list
    reference: int
    opamps: list


def pick(spread, sizes, generator):
    """One instance from each pool for every part of the filter."""
    units = [generator.integers(len(spread.forward["input" if kind == "input" else "unit"]))
             for _, _, _, kind in model.UNITS]
    caps = []
    for integrator in sizes:
        drawn = {size for size in integrator if isinstance(size, tuple)}
        if len(drawn) != 1:
            raise BenchError("an integrator's capacitors are of more than one size")
        size = drawn.pop()
        caps.append((size, generator.integers(len(spread.caps[size]), size=4)))
    return Picks(units, caps, generator.integers(len(spread.vc1)), list(generator.integers(len(spread.gain), size=4)))


def compose(nominal, spread, sensitivity, picks, groups):
    """The nominal model with one draw's instances of the groups of blocks given."""
    flat = np.zeros(model.CODES)
    vc1 = spread.vc1[picks.reference] if "vcgen" in groups else flat
    vc2 = spread.vc2[picks.reference] if "vcgen" in groups else flat
    line = spread.lines[picks.reference] - 1 if "bias" in groups else np.zeros(4)

    # op-amps, each with its own spread and its bias line's
    opamps, output_cm = [], []
    for k, (opamp, index) in enumerate(zip(nominal.opamps, picks.opamps)):
        own = "opamps" in groups
        gain = (spread.gain[index] if own else 1) * (1 + spread.bias_gain * line[k])
        gbw = (spread.gbw[index] if own else 1) * (1 + spread.bias_gbw * line[k])
        opamps.append(model.Opamp(opamp.dc_gain * gain, opamp.gbw * gbw, opamp.second_order))
        output_cm.append((spread.output_cm[index] if own else 0) + spread.bias_cm * line[k])
    summing_cm = summing_shifts(output_cm, sensitivity)

    # units: own spread, then their gates and common modes
    forward, load = [], []
    for (node, driver, _, kind), index in zip(model.UNITS, picks.units):
        pool = "input" if kind == "input" else "unit"
        shifts = {"vc1": vc1, "vc2": vc2, "drive": 0 if driver == "in" else output_cm[driver], "sum": summing_cm[node]}
        own = "units" in groups
        forward.append((spread.forward[pool][index] if own else 1) * sensitivity[kind].factor("forward", shifts))
        load.append((spread.load[pool][index] if own else 1) * sensitivity[kind].factor("load", shifts))

    # two squares a side, both sides: the differential capacitor is the mean of four
    caps = [spread.caps[size][indices].mean() if "units" in groups else 1 for size, indices in picks.caps]
    return model.Filter(nominal.input_unit, nominal.first_unit, nominal.unit, opamps, nominal.caps,
                        np.array(forward), np.array(load), np.array(caps))


def code_spread(codes):
    """Least and greatest code, and the sample standard deviation as signoff prints it for a mismatch run."""
    low, high, sigma = wanted_spread(codes)
    return int(low), int(high), sigma


def wanted_code(delay_of, code):
    """The code that a draw's delay asks for, unclipped, from its delay in seconds at the trimmed code
    and its two neighbours, as the ac bench prints it for the transistors."""
    below, above = max(0, code - 1), min(model.CODES - 1, code + 1)
    try:
        return measure.code_wanted(code, delay_of(code) * 1e6, delay_of(below) * 1e6, delay_of(above) * 1e6)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def wanted_spread(codes):
    """Least and greatest unclipped code, and their sample standard deviation as signoff prints it."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or not np.all(np.isfinite(codes)):
        raise BenchError(f"need two or more finite codes, got {codes.tolist()}")
    return float(codes.min()), float(codes.max()), float(codes.std(ddof=1))


def against_budget(sigmas):
    """(group, code sigma, share, within) for each group of the budget, in its order. A group that is
    not built has no sigma and no verdict (None), and every other group must have a sigma."""
    rows = []
    for name, share in BUDGET.items():
        if name in NOT_BUILT:
            rows.append((name, None, share, None))
            continue
        sigma = sigmas.get(name)
        if sigma is None or not np.isfinite(sigma) or sigma < 0:
            raise BenchError(f"no usable code sigma for the {name} group ({sigma})")
        rows.append((name, float(sigma), share, bool(sigma <= share)))
    return rows


def spare_codes(nominal, sigma):
    """Codes left between SPREAD sigma about the nominal code and each end of the string, below and
    above. A negative figure is how far the spread runs past that end."""
    if isinstance(nominal, bool) or not isinstance(nominal, (int, np.integer)) or not 0 <= nominal < model.CODES:
        raise BenchError(f"the nominal code {nominal!r} is not a code of the string")
    if not np.isfinite(sigma) or sigma < 0:
        raise BenchError(f"the code sigma {sigma!r} is not a spread")
    return float(nominal - SPREAD * sigma), float(model.CODES - 1 - nominal - SPREAD * sigma)


def budget_names():
    """Figures that the yield record prints for the corner table."""
    names = ["nominal_code", "code_min", "code_max", "code_sigma", "share_total", "within_share_total", "spare_below",
             "spare_above"]
    for name in BUDGET:
        names.append(f"share_{name}")
        if name not in NOT_BUILT:
            names += [f"code_sigma_{name}", f"within_share_{name}"]
    return names


def yield_row(values):
    """The corner table's figures, as numbers, from the text values that a yield run printed."""
    row = {}
    for name in budget_names():
        try:
            number = float(values[name])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"the yield run printed no number for {name} ({values.get(name)!r})") from None
        if not np.isfinite(number):
            raise BenchError(f"the yield run printed {name} = {number}")
        if (name in ("nominal_code", "code_min", "code_max") or name.startswith("within")) and number != int(number):
            raise BenchError(f"the yield run printed {name} = {number}, not a whole number")
        if name.startswith("within") and number not in (0, 1):
            raise BenchError(f"the yield run printed {name} = {number}, neither 0 nor 1")
        row[name] = number
    return row


def worst_corners(rows):
    """The corner of greatest code sigma for all blocks and each built group, and of least spare at
    each end of the string, as (corner, value), from each corner's yield_row."""
    if not rows:
        raise BenchError("no corner to compare")
    picks = [("code_sigma", max)] + [(f"code_sigma_{name}", max) for name in BUDGET if name not in NOT_BUILT]
    picks += [("spare_below", min), ("spare_above", min)]
    worst = {}
    for name, choose in picks:
        for corner, row in rows.items():
            if name not in row or not np.isfinite(row[name]):
                raise BenchError(f"{corner} has no usable {name}")
        corner = choose(rows, key=lambda corner: rows[corner][name])
        worst[name] = (corner, rows[corner][name])
    return worst


def run_sensitivity(root, folder, header, netlist):
    place = subfolder(folder, "sensitivity")
    spiceinit(place)
    shutil.copy(os.path.join(folder, "nominal", "bias.inc"), place)
    with open(os.path.join(place, "sensitivity.inc"), "w") as handle:
        handle.write(sensitivity_include())
    run_deck(place, "model_sensitivity", flatten(root, "benches/model_sensitivity.sp", None), header, netlist)
    _, forward = rawfile.read(os.path.join(place, "sensitivity_forward.raw"))
    _, load = rawfile.read(os.path.join(place, "sensitivity_load.raw"))
    same_operating_point(forward, load)
    return sensitivities(forward, load)


def run_vcgen(root, place, header, netlist, count, seed=None):
    """vc1, vc2 and line currents of count instances, a batch of at most VCGEN_BATCH a run, each
    batch with the next seed from seed (None keeps the header as it is)."""
    spiceinit(place)
    deck = flatten(root, "benches/model_vcgen_spread.sp", None)
    with open(header) as handle:
        text = handle.read()
    parts = []
    for batch, first in enumerate(range(0, count, VCGEN_BATCH)):
        indices = range(first, min(count, first + VCGEN_BATCH))
        with open(os.path.join(place, "vcgen_pool.inc"), "w") as handle:
            handle.write(vcgen_include(first, len(indices)))
        batch_header = header
        if seed is not None:
            batch_header = write_header(place, f"header{batch}.spice", seeded(text, seed + batch))
        run_deck(place, f"model_vcgen_spread{first}", deck, batch_header, netlist)
        raw = os.path.join(place, f"vcgen_pool{first}.raw")
        os.replace(os.path.join(place, "vcgen_pool.raw"), raw)
        parts.append(vcgen_pool(rawfile.read(raw)[1], indices))
    return [np.concatenate(values) for values in zip(*parts)]


def run_opamps(root, place, header, netlist, currents):
    spiceinit(place)
    with open(os.path.join(place, "opamp_pool.inc"), "w") as handle:
        handle.write(opamp_include(currents))
    run_deck(place, "model_opamp_spread", flatten(root, "benches/model_opamp_spread.sp", None), header, netlist)
    _, operating = rawfile.read(os.path.join(place, "opamp_op.raw"))
    _, ac = rawfile.read(os.path.join(place, "opamp_ac.raw"))
    return opamp_pool(operating, ac, len(currents))


def yield_record(root, folder, header, netlist):
    """Trimmed model code and delay over draws that give every block an instance's own spread."""
    nominal = model.characterise(root, subfolder(folder, "nominal"), header, netlist)
    code = model.trim(nominal.delays())
    with open(header) as handle:
        spread_header = write_header(folder, "mismatch_header.spice", mismatch_header(handle.read()))

    # units and capacitors at the nominal code
    place = subfolder(folder, "spread")
    with open(os.path.join(root, "spice/filter.spice")) as handle:
        filter_text = handle.read()
    with open(netlist) as handle:
        sizes = model.cap_sizes(filter_text, handle.read())
    include, distinct = spread_include(sizes)
    with open(os.path.join(place, "spread.inc"), "w") as handle:
        handle.write(include)
    with open(os.path.join(place, "spread_load.ctl"), "w") as handle:
        handle.write(spread_load_steps())
    shutil.copy(os.path.join(folder, "nominal", "bias.inc"), place)
    spiceinit(place)
    run_deck(place, "model_spread", flatten(root, "benches/model_spread.sp", code), spread_header, netlist)
    _, forward = rawfile.read(os.path.join(place, "spread_forward.raw"))
    _, load = rawfile.read(os.path.join(place, "spread_load.raw"))
    _, caps = rawfile.read(os.path.join(place, "spread_caps.raw"))
    same_operating_point(forward, load)
    forward_pools = {kind: pool(forward, kind, count) for kind, count in (("unit", UNIT_POOL), ("input", INPUT_POOL))}
    load_pools = {kind: pool(load, kind, count) for kind, count in (("unit", UNIT_POOL), ("input", INPUT_POOL))}
    cap_pools = {size: cap_pool(caps, number) for number, size in enumerate(distinct)}

    # unit conductances against vc1, vc2 and common modes, nominal
    sensitivity = run_sensitivity(root, folder, header, netlist)

    # vcgen with its vcm buffer and bias: nominal, then the pool
    vc1_nominal, vc2_nominal, lines_nominal = run_vcgen(root, subfolder(folder, "vcgen_nominal"), header, netlist, 1)
    vc1, vc2, lines = run_vcgen(root, subfolder(folder, "vcgen_spread"), spread_header, netlist, VCGEN_POOL,
                                VCGEN_SEED)

    # op-amps at the nominal line current: nominal, with the line raised by BIAS_STEP, then the pool
    line_current = lines_nominal[0].mean()
    gain, gbw, output_cm = run_opamps(root, subfolder(folder, "opamp_nominal"), header, netlist,
                                      [line_current, line_current * (1 + BIAS_STEP)])
    with open(spread_header) as handle:
        opamp_header = write_header(folder, "opamp_header.spice", seeded(handle.read(), OPAMP_SEED))
    pool_gain, pool_gbw, pool_cm = run_opamps(root, subfolder(folder, "opamp_spread"), opamp_header, netlist,
                                              [line_current] * OPAMP_POOL)

    spread = Spread(forward_pools, load_pools, cap_pools, vc1 - vc1_nominal, vc2 - vc2_nominal,
                    lines / lines_nominal, pool_gain / gain[0], pool_gbw / gbw[0], pool_cm - output_cm[0],
                    (gain[1] / gain[0] - 1) / BIAS_STEP, (gbw[1] / gbw[0] - 1) / BIAS_STEP,
                    (output_cm[1] - output_cm[0]) / BIAS_STEP)

    # every draw picks its instances once, and each group of blocks is also drawn alone
    generator = np.random.default_rng(SEED)
    draws = [pick(spread, sizes, generator) for _ in range(DRAWS)]
    codes = {name: [] for name in DRAWN}
    wanted = {name: [] for name in DRAWN}
    delays = []
    for picks in draws:
        for name, groups in DRAWN.items():
            filt = compose(nominal, spread, sensitivity, picks, groups)
            trimmed = model.trim(lambda c, filt=filt: filt.delay(c))
            codes[name].append(trimmed)
            wanted[name].append(wanted_code(filt.delay, trimmed))
            if name == "all":
                delays.append(filt.delay(trimmed))
    delays = np.array(delays)
    inside = (delays >= DELAY_LIMITS[0]) & (delays <= DELAY_LIMITS[1])

    # the budget is judged on the unclipped code, so that neither the string's ends nor its whole steps hide a spread
    low, high, _ = code_spread(codes["all"])
    spreads = {name: wanted_spread(values) for name, values in wanted.items()}
    wanted_low, wanted_high, sigma = spreads["all"]
    vc = vc1 - vc2
    vc_nominal = vc1_nominal[0] - vc2_nominal[0]

    print(f"nominal_code = {code}")
    print(f"draws = {DRAWS}")
    print(f"code_min = {low}")
    print(f"code_max = {high}")
    print(f"code_wanted_min = {wanted_low:.2f}")
    print(f"code_wanted_max = {wanted_high:.2f}")
    print(f"code_sigma = {sigma:.2f}")
    for name in GROUPS + ("rest",):
        print(f"code_sigma_{name} = {spreads[name][2]:.2f}")

    # budget and spare codes
    for name, group_sigma, share, within in against_budget({name: part[2] for name, part in spreads.items()}):
        print(f"share_{name} = {share:g}")
        if group_sigma is None:
            print(f"{name}: not built, no code sigma")
        else:
            print(f"within_share_{name} = {int(within)}")
    print(f"share_total = {TOTAL_SHARE:g}")
    print(f"within_share_total = {int(sigma <= TOTAL_SHARE)}")
    below, above = spare_codes(code, sigma)
    print(f"spare_below = {below:.2f}")
    print(f"spare_above = {above:.2f}")

    print(f"delay_min_us = {delays.min() * 1e6:.5f}")
    print(f"delay_max_us = {delays.max() * 1e6:.5f}")
    print(f"yield_pct = {inside.mean() * 100:.1f}")
    print(f"unit_sigma_pct = {forward_pools['unit'].std() * 100:.3f}")
    print(f"input_unit_sigma_pct = {forward_pools['input'].std() * 100:.3f}")
    print(f"vc_sigma_pct = {(vc[:, code] / vc_nominal[code]).std() * 100:.3f}")
    print(f"vc_mean_sigma_mv = {((vc1 + vc2)[:, code] / 2).std() * 1e3:.2f}")
    print(f"bias_line_sigma_pct = {spread.lines.std() * 100:.3f}")
    print(f"opamp_cm_sigma_mv = {spread.output_cm.std() * 1e3:.2f}")
    print(f"opamp_gain_sigma_pct = {spread.gain.std() * 100:.3f}")
    print(f"opamp_gbw_sigma_pct = {spread.gbw.std() * 100:.3f}")


def printed_figures(text):
    """Every "name = number" line of a record's own log, with the number as printed. A name printed
    twice, or with a value that is not a finite number, fails."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"the log prints {name} = {value}, not a number") from None
        if not np.isfinite(number):
            raise BenchError(f"the log prints {name} = {value}")
        if name in values:
            raise BenchError(f"the log prints {name} twice")
        values[name] = value
    if not values:
        raise BenchError("the log prints no line 'name = number'")
    return values


def mismatch_figures(output, bench, corner, names):
    """Least, greatest and sigma of the named figures on the line that signoff sim prints for a bench's
    mismatch samples at a corner ("ac tt mismatch: code=28..52(sigma 7.6), ...")."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner} mismatch: ")]
    if len(lines) != 1:
        raise BenchError(f"signoff printed {len(lines)} mismatch lines for {bench} at {corner}, not one")
    parts = dict(part.strip().split("=", 1) for part in lines[0].split(": ", 1)[1].split(", ") if "=" in part)
    figures = {}
    for name in names:
        match = re.fullmatch(r"(\S+?)(?:\.\.(\S+?))?\(sigma (\S+)\)", parts.get(name, ""))
        try:
            low, high, sigma = float(match[1]), float(match[2] or match[1]), float(match[3])
        except (TypeError, ValueError):
            raise BenchError(f"{bench} at {corner}: cannot read {name} from '{parts.get(name, '')}'") from None
        if low > high or sigma < 0:
            raise BenchError(f"{bench} at {corner}: {name} has its least above its greatest or a negative sigma")
        figures[name] = (f"{low:g}", f"{high:g}", f"{sigma:g}")
    return figures


def main(argv):
    records = {"drift": drift, "yield": yield_record}
    if len(argv) != 2 or argv[1] not in records:
        print("usage: python3 -m olegd.records drift|yield", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = bench_environment()
        records[argv[1]](os.getcwd(), folder, header, netlist)
    except (OSError, BenchError, model.ModelError, rawfile.RawfileError, np.linalg.LinAlgError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
