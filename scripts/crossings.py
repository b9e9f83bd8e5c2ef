#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings and writes doc/crossings.md."""

import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/crossings.toml"
DOC = "doc/crossings.md"
OUT = "build/crossings"
CORES = 2

# block, bench
BENCHES = [("vcgen", "vcgen"), ("ota", "ota"), ("rmos", "unit"), ("bias", "bias_wake"), ("filter", "ac"),
           ("filter", "thd")]
SAMPLES = 5
SAMPLE_FIGURES = ("thd_db", "hd2_db", "hd3_db")

CROSSINGS = [
    ("ss_hot_high_3v0", "ss devices, 85 C, high passives, 3.0 V"),
    ("ss_hot_high_3v6", "ss devices, 85 C, high passives, 3.6 V"),
    ("ff_cold_low_3v0", "ff devices, -20 C, low passives, 3.0 V"),
    ("ff_cold_low_3v6", "ff devices, -20 C, low passives, 3.6 V"),
    ("slow", "slow corner: ss devices, -20 C, high passives, 3.0 V"),
    ("ff_hot_low_3v0", "ff devices, 85 C, low passives, 3.0 V"),
]

FIGURES_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<text>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<verdict>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def load_rows():
    """Every [[spec]] row of the configuration and the files that it includes."""
    rows = {}
    pending = [CONFIG]
    while pending:
        with open(os.path.join(ROOT, pending.pop()), "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            rows[row["name"]] = row
        if "include" in config:
            pending.append(config["include"])
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row.get("stretch"):
        text += " (stretch)"
    if "at" in row:
        text += " at " + ", ".join(f"{name} = {value}" for name, value in row["at"].items())
    return text


def parse(output, benches):
    """Figures by bench, and signoff's verdict text by row, from what signoff sim printed."""
    figures = {bench: {} for bench in benches}
    problems = {bench: [] for bench in benches}
    verdicts = {}
    for line in output.splitlines():
        row = ROW_LINE.match(line)
        if row:
            verdicts.setdefault(row["row"], []).append(row["verdict"])
            continue
        printed = FIGURES_LINE.match(line)
        if not printed or printed["bench"] not in figures:
            continue
        pairs = [FIGURE.match(part.strip()) for part in printed["text"].split(", ")]
        if all(pairs):
            for pair in pairs:
                figures[printed["bench"]][f"{printed['where']}:{pair['name']}"] = pair["value"]
        else:
            problems[printed["bench"]].append(printed["text"])
    return figures, problems, verdicts


def run_crossing(corner):
    benches = [bench for _, bench in BENCHES]
    out = os.path.join(OUT, corner)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "-j", str(CORES), "--out", out]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return " ".join(command), result, seconds


def extracted_cells(corner):
    """Cells that signoff simulated from their extracted layout, by the netlists it copied."""
    folder = os.path.join(ROOT, OUT, corner, "netlists")
    if not os.path.isdir(folder):
        return None
    return sorted(name.removesuffix(".spice") for name in os.listdir(folder)
                  if name.endswith(".spice") and not name.endswith(".schematic.spice"))


def crossing_section(corner, about, command, result, seconds, rows):
    benches = [bench for _, bench in BENCHES]
    figures, problems, verdicts = parse(result.stdout, benches)
    extracted = extracted_cells(corner)
    if extracted is None:
        netlists = "The run left no netlists, so the views simulated are not known."
    elif extracted:
        netlists = f"Extracted layout: {', '.join(extracted)}. Every other cell is the schematic."
    else:
        netlists = "Every cell is the schematic."
    lines = [f"## {corner}", "", f"{about}. Made by `{command}` in {seconds / 60:.1f} min "
             f"(exit {result.returncode}). {netlists}", ""]
    missed = []

    # figures as printed, each beside the rows that judge it (a row with its own sweep judges only those runs)
    swept = {name for row in rows.values() for name in row.get("at", {})}
    lines += ["| block | bench | figure | value | rows |", "|---|---|---|---|---|"]
    for block, bench in BENCHES:
        for key, value in figures[bench].items():
            where, name = key.split(":")
            suffix = "" if where == corner else f" ({where.removeprefix(corner).strip()})"
            settings = set(re.findall(r"(\w+)=", where)) & swept
            judged = [row["name"] for row in rows.values()
                      if row["figure"] == f"{bench}.{name}" and not row.get("samples")
                      and set(row.get("at", {})) == settings]
            lines.append(f"| {block} | {bench} | {name}{suffix} | {value} | {', '.join(judged)} |")
        for text in problems[bench]:
            lines.append(f"| {block} | {bench} | | did not run: {text} | |")
            missed.append(f"the {bench} bench did not run ({text.split(';')[0]})")
        if not figures[bench] and not problems[bench]:
            lines.append(f"| {block} | {bench} | | printed nothing | |")
            missed.append(f"the {bench} bench printed nothing")

    # signoff's verdict on each row, worst value first
    lines += ["", "| row | figure | limit | verdict |", "|---|---|---|---|"]
    for name, row in rows.items():
        if row["figure"].split(".")[0] not in benches or row.get("samples"):
            continue
        texts = verdicts.get(name, ["no verdict printed"])
        for text in texts:
            lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {text} |")
            if not text.startswith("met"):
                stretch = " (stretch row)" if row.get("stretch") else ""
                missed.append(f"row {name}{stretch}, {text}")

    lines.append("")
    if missed:
        lines.append("What missed here:")
        lines.append("")
        lines += [f"- {text}" for text in dict.fromkeys(missed)]
    else:
        lines.append("Every bench ran and every row judged here was met.")
    lines.append("")

    # signoff sim exits 1 on a missed row, so only a bench that printed no figures counts as not run
    broken = any(problems.values()) or not all(figures.values())
    names = [text.split(",")[0].removeprefix("row ") for text in dict.fromkeys(missed)]
    return lines, names, broken


def sample_figures(folder):
    """Trim code and harmonics of one THD run folder, from its deck's log and its post script's log."""
    figures = {}
    for log, names in (("run.log", ("code",)), ("post.log", SAMPLE_FIGURES)):
        with open(os.path.join(folder, log)) as handle:
            text = handle.read()
        for name in names:
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not found:
                raise ValueError(f"{folder}/{log} prints no {name}")
            figures[name] = float(found[-1])
    return figures


def worst_crossing(nominal_thd):
    """The crossing whose nominal THD is highest (least negative)."""
    return max(nominal_thd, key=nominal_thd.get)


def run_samples(corner):
    """The THD bench over the fixed-seed mismatch samples at one crossing."""
    out = os.path.join(OUT, f"{corner}_thd_samples")
    command = ["signoff", "sim", CONFIG, "thd", "--corner", corner, "--samples", str(SAMPLES),
               "-j", str(CORES), "--out", out]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    with open(os.path.join(ROOT, OUT, f"{corner}_thd_samples.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    runs = []
    for name in ["nominal"] + [f"sample {index}" for index in range(1, SAMPLES + 1)]:
        folder = corner if name == "nominal" else f"{corner}_{name.replace(' ', '_')}"
        try:
            runs.append((name, sample_figures(os.path.join(ROOT, out, "spec", "thd", folder))))
        except (OSError, ValueError) as error:
            runs.append((name, str(error)))
    return " ".join(command), result, seconds, runs


def samples_section(corner, command, result, seconds, runs, limit):
    lines = [f"## THD over mismatch at {corner}", "",
             f"The crossing with the highest nominal THD, over {SAMPLES} fixed-seed mismatch samples. Made by "
             f"`{command}` in {seconds / 60:.1f} min (exit {result.returncode}).", "",
             "| run | code | THD (dB) | HD2 (dB) | HD3 (dB) |", "|---|---|---|---|---|"]
    missed = []
    for name, figures in runs:
        if isinstance(figures, str):
            lines.append(f"| {name} | | did not run: {figures} | | |")
            missed.append(f"{name} did not run")
            continue
        lines.append(f"| {name} | {figures['code']:g} | {figures['thd_db']:.1f} | {figures['hd2_db']:.1f} | "
                     f"{figures['hd3_db']:.1f} |")
        if figures["thd_db"] > limit:
            missed.append(f"{name} at {figures['thd_db']:.1f} dB")
    lines.append("")
    if missed:
        lines.append(f"Against the THD row's {limit:g} dB: " + ", ".join(missed) + ".")
    else:
        lines.append(f"Every run meets the THD row's {limit:g} dB.")
    lines.append("")
    return lines, missed


def tree_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "scripts", "benches"],
                             cwd=ROOT, capture_output=True, text=True)
    files = [line[3:] for line in changed.stdout.splitlines()]
    text = f"commit {commit.stdout.strip() or 'unknown'}"
    if files:
        text += ", with local changes in " + ", ".join(files)
    return text


def main():
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    print(f"crossings: run of {date}", flush=True)
    rows = load_rows()
    state = tree_state()

    sections = []
    summary = []
    failed = False
    nominal_thd = {}
    for corner, about in CROSSINGS:
        print(f"crossings: {corner}", flush=True)
        command, result, seconds = run_crossing(corner)
        lines, missed, broken = crossing_section(corner, about, command, result, seconds, rows)
        thd = parse(result.stdout, ["thd"])[0]["thd"].get(f"{corner}:thd_db")
        if thd is not None:
            nominal_thd[corner] = float(thd)
        sections += lines
        failed = failed or broken
        summary.append(f"| {corner} | {about} | {', '.join(missed) or 'none'} |")
        print(f"crossings: {corner} in {seconds / 60:.1f} min, missed: {', '.join(missed) or 'none'}", flush=True)

    if nominal_thd:
        worst = worst_crossing(nominal_thd)
        print(f"crossings: {worst}, THD over {SAMPLES} samples", flush=True)
        command, result, seconds, runs = run_samples(worst)
        lines, missed = samples_section(worst, command, result, seconds, runs, rows["thd"]["max"])
        sections += lines
        failed = failed or any("did not run" in text for text in missed)
        summary.append(f"| {worst}, {SAMPLES} samples | THD bench over mismatch | "
                       f"{', '.join(missed) or 'none'} |")
    else:
        failed = True
        summary.append("| THD over mismatch | not run | no crossing printed a THD figure |")

    doc = [
        "<!-- generated by scripts/crossings.py (make crossings); edit the script, not this file -->",
        "# Crossings",
        "",
        "The sign-off holds every row at tt, slow and fast. The crossings below are the other ends of the "
        "specification's ranges, where process, passives and temperature pull the same way: each block's "
        "shortest bench is run once at each of them, outside CI, and every row that its bench carries is "
        "judged there, stretch rows and typical-only rows included. The corners are defined in "
        "crossings/crossings.toml. Each section names the cells simulated from their extracted layout, "
        "and the rest are schematics netlisted from xschem.",
        "",
        f"Run of {date}, on {state}. The circuit is still being changed, so these figures are one run's "
        "record and move with the design; `make crossings` makes them again.",
        "",
        "| crossing | corner | missed |",
        "|---|---|---|",
        *summary,
        "",
        *sections,
    ]
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write("\n".join(doc).rstrip() + "\n")
    print(f"crossings: wrote {DOC}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
