"""Command benches for the records that run outside CI, each on the model.

    python3 -m olegd.records drift     delay at a fixed code over temperature and supply
    python3 -m olegd.records yield     trimmed delay over mismatch draws of the units and capacitors

Both characterise the model at the corner first (olegd.model), so each takes several minutes.
"""

import os
import re
import sys

import numpy as np

from olegd import model, rawfile
from olegd.drift import retarget
from olegd.logicbench import BenchError, bench_environment, flatten, run_deck, spiceinit

TEMPERATURES = (-20.0, 27.0, 85.0)
SUPPLIES = (3.0, 3.3, 3.6)
TRIM = (27.0, 3.3)
DRAWS = 200
SEED = 1
UNIT_POOL = 200
INPUT_POOL = 100
CAP_POOL = 100
STEP = 0.005
DELAY_LIMITS = (0.7425e-6, 0.7575e-6)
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


def spread_include(sizes):
    """Instances of both unit kinds with sources that drive the input or the output by 10 mV,
    and of every drawn capacitor size, each with a test source."""
    lines = []
    pools = {"unit": ("rmos", "cm_out", "cm_sum", UNIT_POOL), "input": ("rmos_in", "cm_in", "cm_s1", INPUT_POOL)}
    for kind, (cell, input_cm, output_cm, count) in pools.items():
        for index in range(count):
            name = f"{kind}{index}"
            lines += [f"V{name}a {name}a 0 {{{input_cm} + {STEP}*forward}}",
                      f"V{name}b {name}b 0 {{{input_cm} - {STEP}*forward}}",
                      f"X{name} {name}a {name}b {name}c {name}d vc1 vc2 0 {cell}",
                      f"V{name}c {name}c 0 {{{output_cm} + {STEP}*(1-forward)}}",
                      f"V{name}d {name}d 0 {{{output_cm} - {STEP}*(1-forward)}}"]
    distinct = sorted({size for integrator in sizes for size in integrator if isinstance(size, tuple)})
    for number, (width, length) in enumerate(distinct):
        for index in range(CAP_POOL):
            lines += [f"Vcap{number}x{index} cap{number}x{index} 0 dc 0 ac 1",
                      f"Xcap{number}x{index} cap{number}x{index} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u"]
    return "\n".join(lines) + "\n", distinct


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


def yield_record(root, folder, header, netlist):
    """Trimmed model delay over draws that give each unit and capacitor an instance's own spread."""
    nominal = model.characterise(root, subfolder(folder, "nominal"), header, netlist)
    code = model.trim(nominal.delays())

    place = subfolder(folder, "spread")
    with open(header) as handle:
        spread_header = write_header(place, "header.spice", mismatch_header(handle.read()))
    with open(os.path.join(root, "spice/filter.spice")) as handle:
        filter_text = handle.read()
    with open(netlist) as handle:
        sizes = model.cap_sizes(filter_text, handle.read())
    include, distinct = spread_include(sizes)
    with open(os.path.join(place, "spread.inc"), "w") as handle:
        handle.write(include)
    os.replace(os.path.join(folder, "nominal", "bias.inc"), os.path.join(place, "bias.inc"))
    spiceinit(place)
    run_deck(place, "model_spread", flatten(root, "benches/model_spread.sp", code), spread_header, netlist)
    _, forward = rawfile.read(os.path.join(place, "spread_forward.raw"))
    _, load = rawfile.read(os.path.join(place, "spread_load.raw"))
    _, caps = rawfile.read(os.path.join(place, "spread_caps.raw"))
    forward_pools = {kind: pool(forward, kind, count) for kind, count in (("unit", UNIT_POOL), ("input", INPUT_POOL))}
    load_pools = {kind: pool(load, kind, count) for kind, count in (("unit", UNIT_POOL), ("input", INPUT_POOL))}
    cap_pools = {size: cap_pool(caps, number) for number, size in enumerate(distinct)}

    generator = np.random.default_rng(SEED)
    codes, delays = [], []
    for _ in range(DRAWS):
        forward_scale, load_scale = [], []
        for _, _, _, kind in model.UNITS:
            source = "input" if kind == "input" else "unit"
            index = generator.integers(len(forward_pools[source]))
            forward_scale.append(forward_pools[source][index])
            load_scale.append(load_pools[source][index])

        # two squares a side, both sides: the differential capacitor is the mean of four
        cap_scale = []
        for integrator in sizes:
            drawn = {size for size in integrator if isinstance(size, tuple)}
            if len(drawn) != 1:
                raise BenchError("an integrator's capacitors are of more than one size")
            cap_scale.append(cap_pools[drawn.pop()][generator.integers(CAP_POOL, size=4)].mean())
        draw = model.Filter(nominal.input_unit, nominal.first_unit, nominal.unit, nominal.opamps, nominal.caps,
                            np.array(forward_scale), np.array(load_scale), np.array(cap_scale))
        trimmed = model.trim(lambda c, draw=draw: draw.delay(c))
        codes.append(trimmed)
        delays.append(draw.delay(trimmed))
    delays = np.array(delays)
    inside = (delays >= DELAY_LIMITS[0]) & (delays <= DELAY_LIMITS[1])
    print(f"nominal_code = {code}")
    print(f"draws = {DRAWS}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"delay_min_us = {delays.min() * 1e6:.5f}")
    print(f"delay_max_us = {delays.max() * 1e6:.5f}")
    print(f"unit_sigma_pct = {forward_pools['unit'].std() * 100:.3f}")
    print(f"input_unit_sigma_pct = {forward_pools['input'].std() * 100:.3f}")
    print(f"yield_pct = {inside.mean() * 100:.1f}")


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
