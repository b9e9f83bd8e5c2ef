"""Model of the leapfrog filter, and the command bench that checks it against the transistors.

    python3 -m olegd.model

Every unit is a two-port: a forward conductance y21 from its input to the summing node and an
output conductance y22 (about -F/(2 Req)) that loads the node. Each op-amp is
1/(1/A0 + j f/GBW - k f^2), where k carries the second pole, and each integrator KCL reads

    sum(+-y21 v_in) + Y22 e - j w C (v + e) / 2 = 0,    v = A e

with e the differential summing-node voltage, v the integrator's output and C the capacitor on one
side. The units' conductances come from one DC sweep of rmos and rmos_in with vcgen over every
code, their frequency shape and noise from AC and .noise at code 32, the op-amps' gain and bandwidth
from the filter's own AC run at code 32 (each op-amp loaded as in place), and C from the kit's
cap_cmim at the sizes in the netlist. Differential currents are (i_p - i_n) / 2 throughout.
"""

import os
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from olegd import measure, rawfile
from olegd.logicbench import BenchError, bench_environment, flatten, run_deck, spiceinit, trim_search

TARGET = measure.TARGET_US * 1e-6
CODES = 64
DELAY_FREQUENCY = 100e3
FIT_BAND = (10e3, 1e6)
NOISE_BAND = (1e3, 1e6)
CAP_LINE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
CAP_SIDE = re.compile(r"^\s*(xi[134])\s.*\bcap_side\s*=\s*([0-9.eE+-]+)u\s*$", re.IGNORECASE | re.MULTILINE)
PLAIN_CAP = re.compile(r"^\s*c\S*\s+(\S+)\s+(\S+)\s+([0-9.]+[eE][+-]?[0-9]+|[0-9.]+)\s*$", re.IGNORECASE)
SIDE_NODES = {frozenset(("vgn", "outp")), frozenset(("vgp", "outn"))}


class ModelError(ValueError):
    pass


@dataclass
class Unit:
    """One unit kind: DC conductances at every code and the frequency shape taken at code 32."""
    g21: np.ndarray
    g22: np.ndarray
    frequency: np.ndarray
    shape21: np.ndarray
    shape22: np.ndarray

    def y21(self, code, f):
        return self.g21[code] * _interpolate(self.frequency, self.shape21, f)

    def y22(self, code, f):
        return self.g22[code] * _interpolate(self.frequency, self.shape22, f)

    def req(self, code):
        return 0.5 / self.g21[code]

    def output_factor(self, code):
        return -self.g22[code] / self.g21[code]


@dataclass
class Opamp:
    dc_gain: float
    gbw: float
    second_order: float = 0.0

    def gain(self, f):
        return 1 / (1 / self.dc_gain + 1j * f / self.gbw - self.second_order * f ** 2)


# Every unit of the leapfrog: its summing node, its source (an output, or the input), its sign
# and its kind. I1 is 2 vin - v1 - v2, I2 is v1 - v3, I3 is v2 - v4 and I4 is v3 - v4.
UNITS = [
    (0, "in", +1, "input"), (0, "in", +1, "input"), (0, 1, -1, "first"), (0, 0, -1, "first"),
    (1, 0, +1, "unit"), (1, 2, -1, "unit"),
    (2, 1, +1, "unit"), (2, 3, -1, "unit"),
    (3, 2, +1, "unit"), (3, 3, -1, "unit"),
]


@dataclass
class Filter:
    """The three unit kinds, the four op-amps and capacitors, and optional per-part spreads. A unit's
    spread is one factor, or one at each code where it comes from the gate voltages and common modes."""
    input_unit: Unit
    first_unit: Unit
    unit: Unit
    opamps: list
    caps: list
    forward_scale: np.ndarray = None
    load_scale: np.ndarray = None
    cap_scale: np.ndarray = None

    def __post_init__(self):
        self.kinds = {"input": self.input_unit, "first": self.first_unit, "unit": self.unit}
        self.forward_scale = _unit_scale(self.forward_scale)
        self.load_scale = _unit_scale(self.load_scale)
        self.cap_scale = np.ones(4) if self.cap_scale is None else np.asarray(self.cap_scale)

    def matrix(self, code, f):
        """KCL of the four summing nodes in the outputs v1..v4, the input's column, and each
        node's own admittance (unit loads and capacitor) that multiplies e = v/A."""
        s = 2j * np.pi * f
        matrix = np.zeros((4, 4), dtype=complex)
        source = np.zeros(4, dtype=complex)
        node = -s * np.array(self.caps) * self.cap_scale / 2
        for index, (k, driver, sign, kind) in enumerate(UNITS):
            unit = self.kinds[kind]
            node[k] += unit.y22(code, f) * self.load_scale[index, code]
            forward = sign * unit.y21(code, f) * self.forward_scale[index, code]
            if driver == "in":
                source[k] += forward
            else:
                matrix[k, driver] += forward
        for k in range(4):
            matrix[k, k] += node[k] / self.opamps[k].gain(f) - s * self.caps[k] * self.cap_scale[k] / 2
        return matrix, source, node

    def response(self, code, frequencies):
        out = []
        for f in np.atleast_1d(frequencies):
            matrix, source, _ = self.matrix(code, f)
            out.append(np.linalg.solve(matrix, -source)[3])
        return np.array(out)

    def delay(self, code, f=DELAY_FREQUENCY):
        return group_delay(lambda x: self.response(code, x), f)

    def delays(self, f=DELAY_FREQUENCY):
        return np.array([self.delay(code, f) for code in range(CODES)])

    def output_noise_density(self, code, frequencies, unit_noise, input_unit_noise, opamp_noise):
        """Output noise density from each unit's current into its node and each op-amp's input."""
        return np.sqrt(sum(part ** 2 for part in self.noise_parts(code, frequencies, unit_noise, input_unit_noise,
                                                                    opamp_noise).values()))

    def noise_parts(self, code, frequencies, unit_noise, input_unit_noise, opamp_noise):
        """Output noise density of the input units, the other units and the op-amps, apart."""
        parts = {"input_units": [], "units": [], "opamps": []}
        for index, f in enumerate(np.atleast_1d(frequencies)):
            matrix, _, node = self.matrix(code, f)
            transfer = np.linalg.solve(matrix, np.eye(4))[3]
            power = {name: 0.0 for name in parts}
            for k, _, _, kind in UNITS:
                if kind == "input":
                    power["input_units"] += input_unit_noise[index] ** 2 * abs(transfer[k]) ** 2
                else:
                    power["units"] += unit_noise[index] ** 2 * abs(transfer[k]) ** 2
            power["opamps"] = sum(opamp_noise[index] ** 2 * abs(node[k] * transfer[k]) ** 2 for k in range(4))
            for name in parts:
                parts[name].append(np.sqrt(power[name]))
        return {name: np.array(values) for name, values in parts.items()}


def _unit_scale(scale):
    """A factor for every unit at every code, given one a unit or one a unit and code (None is 1)."""
    if scale is None:
        return np.ones((len(UNITS), CODES))
    scale = np.asarray(scale, dtype=float)
    if scale.shape == (len(UNITS),):
        scale = np.repeat(scale[:, None], CODES, axis=1)
    if scale.shape != (len(UNITS), CODES) or not np.all(np.isfinite(scale)):
        raise ModelError(f"a unit scale must be finite, one a unit or one a unit and code, not {scale.shape}")
    return scale


def _interpolate(x, y, f):
    if f < x[0] or f > x[-1]:
        raise ModelError(f"{f:g} Hz is outside the characterised band {x[0]:g} to {x[-1]:g} Hz")
    return np.interp(f, x, y.real) + 1j * np.interp(f, x, y.imag)


def group_delay(response, f, step=1e3):
    """-d(phase)/d(omega) at f, by a central difference."""
    below, above = response(np.array([f - step, f + step]))
    return -np.angle(above / below) / (2 * np.pi * 2 * step)


def trim(delays, target=TARGET):
    """Bisection on the delay, which falls as the code rises, then the nearer of the last two.
    delays is the delay at every code, or a function of the code that is called only where the
    search looks."""
    if callable(delays):
        delay_of = delays
    else:
        if len(delays) != CODES or not np.all(np.isfinite(delays)):
            raise ModelError(f"need {CODES} finite delays")
        delay_of = delays.__getitem__
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if delay_of(middle) > target:
            low = middle
        else:
            high = middle
    misses = [abs(delay_of(code) - target) for code in (low, high)]
    if not np.all(np.isfinite(misses)):
        raise ModelError("a delay on the search path is not finite")
    return low if misses[0] < misses[1] else high


def fit_opamp(frequency, gain, band=FIT_BAND):
    """A0, GBW and the second pole's share, from 1/A = 1/A0 + j f/GBW - k f^2 fitted over the band.

    Above about 80 dB of gain the second pole's term outweighs 1/A0 at 1 MHz, so the real part is
    fitted as a line in f^2 rather than taken as its mean.
    """
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if pick.sum() < 3:
        raise ModelError("too few points in the fitting band")
    inverse = 1 / gain[pick]
    if not np.all(np.isfinite(inverse)):
        raise ModelError("op-amp gain is not finite")
    f = frequency[pick]
    terms = np.column_stack([np.ones_like(f), -f ** 2])
    (inverse_dc, second_order), *_ = np.linalg.lstsq(terms, inverse.real, rcond=None)
    gbw = np.sum(f ** 2) / np.sum(f * inverse.imag)
    if not (inverse_dc > 0 and 1 / inverse_dc > 1 and gbw > 0):
        raise ModelError(f"op-amp fit gives 1/A0 {inverse_dc:g} and GBW {gbw:g}")
    return Opamp(1 / inverse_dc, gbw, second_order)


def rms_noise(frequencies, density, band=NOISE_BAND):
    pick = (frequencies >= band[0]) & (frequencies <= band[1])
    if pick.sum() < 2:
        raise ModelError("too few noise points in the band")
    return np.sqrt(integrate.trapezoid(density[pick] ** 2, frequencies[pick]))


# ----- block simulations

def cap_sizes(filter_text, netlist_text):
    """(w, l) of each integrating capacitor on one side of I1 to I4, in metres."""
    schematic = {name.lower(): float(side) * 1e-6 for name, side in CAP_SIDE.findall(filter_text)}
    if sorted(schematic) != ["xi1", "xi3", "xi4"]:
        raise ModelError("the filter does not give cap_side for each of Xi1, Xi3 and Xi4")
    sizes = {name: [(side, side)] * 2 for name, side in schematic.items()}
    sizes["xi2"] = drawn_caps(netlist_text)
    return [sizes[name] for name in ("xi1", "xi2", "xi3", "xi4")]


def drawn_caps(netlist_text):
    """cap_cmim between vgn and outp in the integ2 subcircuit, as the netlist gives it."""
    match = re.search(r"^\.subckt\s+integ2\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError("the netlist has no integ2 subcircuit")
    sides = {key: [] for key in ("vgn", "vgp")}
    for line in match.group(0).splitlines():
        plain = PLAIN_CAP.match(line)
        if plain and frozenset((plain.group(1).lower(), plain.group(2).lower())) in SIDE_NODES:
            key = "vgn" if "vgn" in (plain.group(1).lower(), plain.group(2).lower()) else "vgp"
            sides[key].append(float(plain.group(3)))
            continue
        cap = CAP_LINE.match(line)
        if not cap or frozenset((cap.group(1).lower(), cap.group(2).lower())) not in SIDE_NODES:
            continue
        values = {key.lower(): float(number) * (1e-6 if micro else 1)
                  for key, number, micro in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)(u?)", cap.group(3))}
        if "w" not in values or "l" not in values:
            raise ModelError(f"cap_cmim without w and l: {line.strip()}")
        key = "vgn" if "vgn" in (cap.group(1).lower(), cap.group(2).lower()) else "vgp"
        sides[key].append((values["w"], values["l"]))
    drawn = [[size for size in sides[key] if isinstance(size, tuple)] for key in ("vgn", "vgp")]
    if not drawn[0] or drawn[0] != drawn[1]:
        raise ModelError("integ2's capacitors are missing or unequal between the sides")
    wiring = [sum(size for size in sides[key] if not isinstance(size, tuple)) for key in ("vgn", "vgp")]
    return drawn[0] + [(wiring[0] + wiring[1]) / 2]


def caps_include(sizes):
    """Test sources for each distinct size, and the names of their current vectors."""
    distinct = sorted({size for integrator in sizes for size in integrator if isinstance(size, tuple)})
    lines, names = [], {}
    for index, (width, length) in enumerate(distinct):
        lines.append(f"Vcap{index} ncap{index} 0 dc 0 ac 1")
        lines.append(f"Xcap{index} ncap{index} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u")
        names[(width, length)] = f"i(vcap{index})"
    return "\n".join(lines) + "\n", names


def load_units(folder):
    """The input unit, I1's other units and the rest, each with its DC sweep and its AC shape."""
    _, dc = rawfile.read(os.path.join(folder, "unit_dc.raw"))
    _, ac = rawfile.read(os.path.join(folder, "unit_ac.raw"))
    for name in ("g21", "g21_in", "g21_first", "g22", "g22_in", "g22_first"):
        if len(dc.get(name, [])) != CODES:
            raise ModelError(f"the code sweep lacks {name} at {CODES} codes")
        if np.any(np.abs(dc[name].imag) > 0) or not np.all(np.isfinite(dc[name].real)):
            raise ModelError(f"{name} is not a finite real sweep")
        if np.any(dc[name].real >= 0 if name.startswith("g22") else dc[name].real <= 0):
            raise ModelError(f"{name}: a unit's forward conductance must be positive and its output a load")
    frequency = ac["frequency"].real
    for name in ("y21", "y21_in", "y22", "y22_in"):
        if name not in ac:
            raise ModelError(f"the AC run lacks {name}")
    shapes = {suffix: (ac["y21" + suffix] / ac["y21" + suffix][0].real, ac["y22" + suffix] / ac["y22" + suffix][0].real)
              for suffix in ("", "_in")}
    units = [Unit(dc["g21" + suffix].real, dc["g22" + suffix].real, frequency, *shapes[shape])
             for suffix, shape in (("_in", "_in"), ("_first", ""), ("", ""))]
    return units, ac


def capacitances(ac, sizes, names, f=DELAY_FREQUENCY):
    frequency = ac["frequency"].real
    index = int(np.argmin(np.abs(frequency - f)))
    values = {}
    for size, name in names.items():
        if name not in ac:
            raise ModelError(f"{name} is missing from the AC run")
        values[size] = (-ac[name][index]).imag / (2 * np.pi * frequency[index])
    return [sum(values[size] if isinstance(size, tuple) else size for size in integrator) for integrator in sizes]


def load_opamps(folder):
    _, data = rawfile.read(os.path.join(folder, "opamps.raw"))
    frequency = data["frequency"].real
    return [fit_opamp(frequency, data[f"opamp{k}"]) for k in range(1, 5)], data


def noise_vectors(folder):
    """Frequencies, and the unit, input unit, op-amp and plain resistor pair noise densities on them."""
    frequencies, out = None, []
    for name in ("unit_noise", "unit_noise_in", "opamp_noise", "plain_noise"):
        _, data = rawfile.read(os.path.join(folder, f"{name}.raw"))
        if name not in data:
            raise ModelError(f"{name} is missing from its rawfile")
        if frequencies is None:
            frequencies = data["frequency"].real
        elif len(data["frequency"]) != len(frequencies) or not np.allclose(data["frequency"].real, frequencies):
            raise ModelError(f"{name} is on another frequency grid")
        out.append(np.abs(data[name]))
    return frequencies, out


def printed(output, names):
    """Figures that a deck printed as 'name = value', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ([0-9.eE+-]+)\s*$", output, re.M)
        if len(found) != 1:
            raise ModelError(f"the deck printed {name} {len(found)} times")
        values[name] = float(found[0])
    return values


def characterise(root, folder, header, netlist):
    """The model at one corner, from the block simulations that it runs there."""
    spiceinit(folder)
    with open(os.path.join(root, "spice/filter.spice")) as handle:
        filter_text = handle.read()
    with open(netlist) as handle:
        sizes = cap_sizes(filter_text, handle.read())
    include, names = caps_include(sizes)
    with open(os.path.join(folder, "caps.inc"), "w") as handle:
        handle.write(include)

    # common modes and op-amps in place
    output = run_deck(folder, "model_filter", flatten(root, "benches/model_filter.sp", None), header, netlist)
    bias = printed(output, ("cm_in", "cm_s1", "cm_out", "cm_sum"))
    opamps, _ = load_opamps(folder)

    # units at that bias, capacitors, noise
    with open(os.path.join(folder, "bias.inc"), "w") as handle:
        handle.write("".join(f".param {name}={value!r}\n" for name, value in bias.items()))
    unit_deck = flatten(root, "benches/model_unit.sp", None).replace("caps_vectors", " ".join(names.values()))
    run_deck(folder, "model_unit", unit_deck, header, netlist)
    units, unit_ac = load_units(folder)
    return Filter(*units, opamps, capacitances(unit_ac, sizes, names))


def transistor_figures(code, search, delay_at):
    """The transistors' own trim code, or None where their search finds none, and their delay in s at
    the model's code, from the search's record where it tried that code.

    A filter whose delay does not fall with the code has no trim, but the model is still judged at its
    own code, so a broken circuit shows as a large error instead of a bench that stops."""
    try:
        own, searched = search()
    except BenchError as error:
        print(f"model: the transistors have no trim code: {error}", file=sys.stderr)
        own, searched = None, {}
    return own, (searched[code] * 1e-6 if code in searched else delay_at(code))


def main(argv):
    root = os.getcwd()
    try:
        folder, header, netlist = bench_environment()
        model = characterise(root, folder, header, netlist)
        delays = model.delays()
        code = trim(delays)

        # the transistors, at their own code and at the model's
        def delay_at(at):
            output = run_deck(folder, "model_delay", flatten(root, "benches/model_delay.sp", at), header, netlist)
            return printed(output, ("delay",))["delay"]

        transistor_code, transistor_delay = transistor_figures(
            code, lambda: trim_search(root, folder, header, netlist), delay_at)
        error = abs(delays[code] / transistor_delay - 1) * 100

        noise_band, (unit_noise, input_unit_noise, opamp_noise, plain_noise) = noise_vectors(folder)
        parts = model.noise_parts(code, noise_band, unit_noise, input_unit_noise, opamp_noise)
        noise = rms_noise(noise_band, np.sqrt(sum(part ** 2 for part in parts.values())))
        shares = {name: rms_noise(noise_band, part) for name, part in parts.items()}
        middle = int(np.argmin(np.abs(noise_band - 100e3)))
        ratio = (unit_noise[middle] / plain_noise[middle]) ** 2
    except (OSError, BenchError, ModelError, rawfile.RawfileError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    if transistor_code is not None:
        print(f"transistor_code = {transistor_code}")
    print(f"delay_us = {delays[code] * 1e6:.5f}")
    print(f"transistor_delay_us = {transistor_delay * 1e6:.5f}")
    print(f"delay_error_pct = {error:.4f}")
    print(f"req_kohm = {model.unit.req(code) / 1e3:.3f}")
    print(f"input_req_kohm = {model.input_unit.req(code) / 1e3:.3f}")
    print(f"output_factor = {model.unit.output_factor(code):.3f}")
    for k, opamp in enumerate(model.opamps, start=1):
        print(f"opamp{k}_dc_gain_db = {20 * np.log10(opamp.dc_gain):.2f}")
        print(f"opamp{k}_gbw_mhz = {opamp.gbw / 1e6:.2f}")
    for k, cap in enumerate(model.caps, start=1):
        print(f"c{k}_pf = {cap * 1e12:.4f}")
    print(f"noise_uvrms = {noise * 1e6:.1f}")
    for name, value in shares.items():
        print(f"noise_{name}_uvrms = {value * 1e6:.1f}")
    print(f"unit_noise_ratio = {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
