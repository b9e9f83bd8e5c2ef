"""Command bench for the loop gains and common-mode kicks.

    python3 -m olegd.loopbench

benches/loop_nodes.sp solves the operating point once, and benches/loop.sp then runs its sweeps and
its kick transient with nodesets taken from it, each deck in an ngspice session of its own.
"""

import os
import sys

from olegd import loop, nodeset, rawfile
from olegd.logicbench import BenchError, bench_environment, flatten, run_deck, spiceinit

# Thermal nodes of the kit's resistors, which self-heating leaves unused. vcgen's string and its tap
# muxes are held too: without them Newton needed gmin stepping at fast (25 s an operating point
# against 8 s with them).
LEAVE_OUT = (r"\.dt$",)


def main():
    root = os.getcwd()
    try:
        folder, header, netlist = bench_environment()
        spiceinit(folder)

        run_deck(folder, "loop_nodes", flatten(root, "benches/loop_nodes.sp", None), header, netlist)
        listing = os.path.join(folder, "loop_listing.txt")
        nodesets = os.path.join(folder, "loop_nodeset.inc")
        nodeset.write(os.path.join(folder, "loop_nodes.raw"), listing, nodesets, LEAVE_OUT)
        os.remove(listing)

        title, body = flatten(root, "benches/loop.sp", None).split("\n", 1)
        run_deck(folder, "loop", f"{title}\n.include {nodesets}\n{body}", header, netlist)
    except (OSError, BenchError, nodeset.NodesetError, rawfile.RawfileError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return loop.main(["loop", "sweeps", folder])


if __name__ == "__main__":
    sys.exit(main())
