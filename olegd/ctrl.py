"""Command bench of the wake sequencer: its self-checking bench and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/bessel_ctrl.sv"
BENCH = "tb/ctrl_tb.sv"
RESET_TEST = "tb/ctrl_reset_tb.sv"
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# The design's own counts, a shorter pair whose counter is exactly four bits wide, and the
# design's counts with en and rst_n declared low, so that no input moves at time zero
PARAMETER_SETS = {
    "default": {"FAST_CYCLES": 16, "SETTLE_CYCLES": 29},
    "short": {"FAST_CYCLES": 4, "SETTLE_CYCLES": 11},
    "declared_low": {"FAST_CYCLES": 16, "SETTLE_CYCLES": 29, "DECLARED_LOW": 1},
}
RESET_STARTS = (0, 1, 2, 3, 4)
DECLARED_LOW_START = 4
RUN_MINUTES = 10

BENCH_LINE = re.compile(r"ctrl_tb: checks = (\d+), wakes = (\d+), mismatches = (\d+)")
RESET_LINE = re.compile(r"ctrl_reset: start = (\d+), samples = (\d+), unknown = (\d+)")
CELL_INSTANCE = re.compile(r"^\s*(sg13g2_[a-z0-9_]+)\s", re.M)


class BenchError(RuntimeError):
    pass


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the run printed nothing")
    return lines[-1]


def parse_bench(text):
    """Mismatches from the self-checking bench's last line."""
    match = BENCH_LINE.fullmatch(last_line(text))
    if not match:
        raise BenchError("the self-checking bench did not end with its summary line")
    checks, _, mismatches = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError("the self-checking bench made no check")
    return mismatches


def parse_reset(text, start):
    """Unknown output samples from the reset test's last line, for one start state."""
    match = RESET_LINE.fullmatch(last_line(text))
    if not match:
        raise BenchError(f"the reset test from start {start} did not end with its summary line")
    printed_start, samples, unknown = (int(group) for group in match.groups())
    if printed_start != start:
        raise BenchError(f"the reset test ran start {printed_start}, not {start}")
    if samples == 0:
        raise BenchError(f"the reset test from start {start} took no sample")
    return unknown


def kit_cells(rtl_text, library_text):
    """The kit's models of the cells that the RTL instantiates, cut from the library."""
    names = sorted(set(CELL_INSTANCE.findall(rtl_text)))
    if not names:
        raise BenchError("no kit cell instance found in the RTL")
    models = []
    for name in names:
        match = re.search(rf"^\s*module\s+{name}\b.*?^\s*endmodule\b", library_text, re.M | re.S)
        if not match:
            raise BenchError(f"kit cell {name} not found")
        models.append(match.group(0).strip() + "\n")
    return "".join(models)


def quiet_run(command, folder, what):
    """Runs a tool in the run folder, logs it, and fails on a non-zero exit or any stderr."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {RUN_MINUTES} minutes") from None
    log = os.path.join(folder, f"{what}.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log}")
    if result.stderr.strip():
        raise BenchError(f"{what} wrote to stderr, see {log}")
    return result.stdout


def compile_bench(folder, name, top, sources, parameters):
    """iverilog, where any message at all is a failure, as in scripts/build_cosim.sh."""
    output = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", output]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    text = quiet_run(command + sources, folder, f"{name}_compile")
    if text.strip():
        raise BenchError(f"iverilog reported warnings for {name}, see {name}_compile.log")
    return output


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m olegd.ctrl", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} not found")

        # Kit cell models, cut into the run folder
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_MODELS)
        with open(os.path.join(root, RTL)) as handle:
            rtl_text = handle.read()
        with open(os.path.join(kit, "sg13g2_stdcell.v")) as handle:
            library_text = handle.read()
        with open(os.path.join(kit, "sg13g2_udp.v")) as handle:
            primitives = handle.read()
        cells = os.path.join(folder, "kit_cells.v")
        with open(cells, "w") as handle:
            handle.write("// Cut from the kit's sg13g2_stdcell.v by olegd/ctrl.py\n`timescale 1ns/10ps\n")
            handle.write(kit_cells(rtl_text, library_text) + primitives)

        # Self-checking bench at each parameter set
        failures = 0
        for name, parameters in PARAMETER_SETS.items():
            program = compile_bench(folder, f"ctrl_tb_{name}", "ctrl_tb",
                                    [os.path.join(root, BENCH), os.path.join(root, RTL), cells], parameters)
            text = quiet_run(["vvp", "-n", program], folder, f"ctrl_tb_{name}")
            failures += parse_bench(text)
            print(f"{name}: {last_line(text)}", file=sys.stderr)

        # Reset test from each start state
        unknown = 0
        sources = [os.path.join(root, RESET_TEST), os.path.join(root, RTL), cells]
        programs = {
            False: compile_bench(folder, "ctrl_reset", "ctrl_reset_tb", sources, {}),
            True: compile_bench(folder, "ctrl_reset_declared_low", "ctrl_reset_tb", sources, {"DECLARED_LOW": 1}),
        }
        for start in RESET_STARTS:
            program = programs[start == DECLARED_LOW_START]
            text = quiet_run(["vvp", "-n", program, f"+start={start}"], folder, f"ctrl_reset_{start}")
            unknown += parse_reset(text, start)
            print(last_line(text), file=sys.stderr)
    except (OSError, BenchError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
