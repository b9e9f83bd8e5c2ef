"""Command bench for the decks that run the sequencer in d_cosim (main, wake).

    python3 -m olegd.logicbench main|wake

Icarus can run only once in a session, so the trim code is found first by benches/search.sp in a
session of its own, then the deck runs at that code. Both decks take the corner's header and
netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and run in $SIGNOFF_DIR.
"""

import glob
import os
import re
import shutil
import subprocess
import sys

from olegd import transient

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
VVP = "build/cosim/bessel_ctrl.vvp"


class BenchError(RuntimeError):
    pass


def flatten(root, path, code):
    """The deck with its project includes inlined, $ROOT filled in and the trim code set."""
    lines = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.extend(flatten(root, match.group(1), code).splitlines()[1:])
                continue
            if code is not None and re.match(r"^\.param code=\d+\s*$", line):
                line = f".param code={code}\n"
            lines.append(line.rstrip("\n").replace("$ROOT/build/cosim/bessel_ctrl.vvp", "./bessel_ctrl.vvp")
                         .replace("$ROOT", root))
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, header, netlist, minutes=20):
    title, body = text.split("\n", 1)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|ERROR)", result.stdout + result.stderr, re.M):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return result.stdout


def spiceinit(folder):
    osdi = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                         "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise BenchError("the kit's OSDI models are missing")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))


def bench_environment():
    """The run folder, corner header and netlist that signoff hands a command bench."""
    try:
        return tuple(os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def search_record(output):
    """The code and every delay in us that benches/search.sp printed, by code."""
    found = re.findall(r"^code = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError("search printed no trim code")
    code = int(found[0])
    delays = {}
    for line in re.findall(r"^searched .*$", output, re.M):
        match = re.fullmatch(r"searched (\d+) (\S+)\s*", line)
        try:
            at, delay = int(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise BenchError(f"search record line '{line}' is garbled") from None
        if not 0 <= at <= 63 or not delay > 0 or at in delays:
            raise BenchError(f"search record line '{line}' is out of range or repeated")
        delays[at] = delay
    if code not in delays:
        raise BenchError(f"search chose code {code} without a delay there")
    return code, delays


def trim_search(root, folder, header, netlist):
    """The code that benches/search.sp finds, in an ngspice session of its own, and its record."""
    return search_record(run_deck(folder, "search", flatten(root, "benches/search.sp", None), header, netlist))


def trim_code(root, folder, header, netlist):
    return trim_search(root, folder, header, netlist)[0]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("main", "wake"):
        print("usage: python3 -m olegd.logicbench main|wake", file=sys.stderr)
        return 2
    kind = argv[1]
    root = os.getcwd()
    try:
        folder, header, netlist = bench_environment()
        if not os.path.isfile(os.path.join(root, VVP)):
            raise BenchError(f"{VVP} is missing; run make cosim")
        shutil.copy(os.path.join(root, VVP), os.path.join(folder, "bessel_ctrl.vvp"))
        spiceinit(folder)

        code = trim_code(root, folder, header, netlist)
        run_deck(folder, kind, flatten(root, f"benches/{kind}.sp", code), header, netlist)
    except (OSError, BenchError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    sys.stdout.flush()
    return transient.main(["transient", kind, os.path.join(folder, f"{kind}.raw")])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
