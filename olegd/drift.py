"""Command bench: the delay at a fixed code over temperature and supply.

    python3 -m olegd.drift            the corner's process and passives
    python3 -m olegd.drift crossed    the corner's process with the other end's passives

The filter is trimmed at 27 C and 3.3 V, as a part is trimmed once in test, then run at that code
at each end of the temperature range with each end of the supply range. The crossed form swaps the
resistor and capacitor corners between wcs and bcs, so that the slow corner gives slow devices with
low passives and the fast corner fast devices with high passives.
"""

import os
import re
import sys

from olegd.logicbench import BenchError, bench_environment, flatten, run_deck, spiceinit, trim_search

TRIM = (27.0, 3.3)
CASES = {"cold_low": (-20.0, 3.0), "cold_high": (-20.0, 3.6), "hot_low": (85.0, 3.0), "hot_high": (85.0, 3.6)}
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
PASSIVE_LINE = {kind: re.compile(rf"^(\.lib\s+\S*corner{kind.upper()}\.lib\s+{kind}_)([a-z]+)(_mismatch)?\s*$",
                                 re.MULTILINE)
                for kind in ("res", "cap")}
OTHER_END = {"wcs": "bcs", "bcs": "wcs"}


def retarget(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    if len(TEMP_LINE.findall(header)) != 1 or len(VDD_LINE.findall(header)) != 1:
        raise BenchError("the header must hold exactly one .temp line and one .param vdd line")
    header = TEMP_LINE.sub(f".temp {temp:g}", header)
    return VDD_LINE.sub(f".param vdd={vdd:g}", header)


def cross_passives(header):
    """The corner's header with its resistor and capacitor corners each moved to the other end."""
    for kind, line in PASSIVE_LINE.items():
        found = line.findall(header)
        if len(found) != 1:
            raise BenchError(f"the header must hold exactly one {kind} corner line, found {len(found)}")
        end = found[0][1]
        if end not in OTHER_END:
            raise BenchError(f"{kind}_{end} has no other end to cross to")
        header = line.sub(lambda match: match.group(1) + OTHER_END[match.group(2)] + (match.group(3) or ""), header)
    return header


def departures(reference, delays):
    """Each case's departure from the trimmed delay in percent, and the largest in size."""
    if not reference > 0:
        raise BenchError(f"trimmed delay {reference!r} is not positive")
    pct = {}
    for name, delay in delays.items():
        if not delay > 0:
            raise BenchError(f"{name}: delay {delay!r} is not positive")
        pct[name] = (delay / reference - 1) * 100
    if not pct:
        raise BenchError("no cases")
    return pct, max(abs(value) for value in pct.values())


def held_range(reference, delays):
    """Least and largest delay of the held part, over the trim point and every case."""
    departures(reference, delays)  # the same checks on every delay
    values = [reference, *delays.values()]
    return min(values), max(values)


def one_number(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' is not a number") from None


def main(argv):
    if argv[1:] not in ([], ["crossed"]):
        print("usage: python3 -m olegd.drift [crossed]", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        folder, header_path, netlist = bench_environment()
        with open(header_path) as handle:
            corner_header = handle.read()
        if argv[1:] == ["crossed"]:
            corner_header = cross_passives(corner_header)
        spiceinit(folder)

        def header_at(name, temp, vdd):
            path = os.path.join(folder, f"header_{name}.spice")
            with open(path, "w") as handle:
                handle.write(retarget(corner_header, temp, vdd))
            return path

        trim_header = header_at("trim", *TRIM)
        code, searched = trim_search(root, folder, trim_header, netlist)
        reference = searched[code]
        delays = {}
        for name, (temp, vdd) in CASES.items():
            delays[name] = one_number(run_deck(folder, name, flatten(root, "benches/drift.sp", code),
                                               header_at(name, temp, vdd), netlist), "delay_us")
        pct, worst = departures(reference, delays)
        held_min, held_max = held_range(reference, delays)
    except (OSError, BenchError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"delay_trim_us = {reference:.5f}")
    for name, value in pct.items():
        print(f"{name}_pct = {value:.3f}")
    print(f"worst_pct = {worst:.3f}")
    print(f"held_min_us = {held_min:.5f}")
    print(f"held_max_us = {held_max:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
