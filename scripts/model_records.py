#!/usr/bin/env python3
"""Runs the records on the model outside CI and writes doc/model_records.md."""

import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import CONFIG, CROSSINGS, ROOT, parse, tree_state  # noqa: E402

sys.path.insert(0, ROOT)
from olegd.logicbench import BenchError  # noqa: E402
from olegd.records import (BIAS_STEP, BUDGET, CAP_POOL, DRAWS, INPUT_POOL, NOT_BUILT, OPAMP_POOL,  # noqa: E402
                           SEED, SPREAD, TOTAL_SHARE, UNIT_POOL, VCGEN_POOL, mismatch_figures, printed_figures,
                           worst_corners, yield_row)

DOC = "doc/model_records.md"
OUT = "build/records"
JOBS = int(os.environ.get("RECORDS_JOBS", "2"))
# the transistors' trimmed code over fixed seeds, beside the model's yield record
TRANSISTORS = "signoff/bessel.toml"
SAMPLES = 10
# signoff's summary line shows 30 figures at most, so these benches are read from their command's own log
LOGGED = ("model_yield",)

TRIM = [("tt", "typical corner: tt devices, 27 C, typical passives, 3.3 V"),
        ("fast", "fast corner: ff devices, 85 C, low passives, 3.6 V")] + CROSSINGS
DRIFT = ["tt", "slow", "fast"]
YIELD = ["tt", "slow", "fast"] + [corner for corner, _ in CROSSINGS if corner != "slow"]
GROUP_NAMES = {"vcgen": "vcgen, vcmbuf and bias line", "opamps": "op-amps", "loop": "I1 input common-mode loop",
               "rest": "units, capacitors and op-amp bias lines"}


def run(bench, corner, config=CONFIG, samples=0):
    name = f"{bench}_{corner}" if not samples else f"{bench}_{corner}_samples"
    out = os.path.join(OUT, name)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", "1",
               "--out", out]
    shutil.rmtree(os.path.join(ROOT, out), ignore_errors=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    record = {"command": " ".join(command), "exit": result.returncode, "minutes": (time.monotonic() - start) / 60}
    if samples:
        try:
            values = mismatch_figures(result.stdout, bench, corner, ("code", "delay_us", "code_wanted"))
            record.update(values=values, problems=[])
        except BenchError as error:
            record.update(values={}, problems=[str(error)])
        return record
    if bench in LOGGED:
        log = os.path.join(ROOT, out, "spec", bench, corner, "command.log")
        try:
            with open(log) as handle:
                record.update(values=printed_figures(handle.read()), problems=[])
        except (OSError, BenchError) as error:
            record.update(values={}, problems=[str(error)])
        if result.returncode:
            record["problems"].append(f"signoff sim exited {result.returncode}")
        return record
    figures, problems, _ = parse(result.stdout, [bench])
    record.update(values={key.split(":", 1)[1]: value for key, value in figures[bench].items()},
                  problems=problems[bench])
    return record


def status(record):
    if record["problems"]:
        return "did not run: " + "; ".join(record["problems"])
    if not record["values"]:
        return f"printed nothing (exit {record['exit']})"
    return ""


def trim_section(records):
    lines = ["## Trim code at every corner and crossing", "",
             "The model bench at each corner, run as in CI: the model picks its code by the written procedure, "
             "and the transistors are searched and simulated at the model's code. "
             "I2 is extracted in every run.", "",
             "| corner | model code | transistor code | model delay (us) | transistor delay (us) | error (%) | "
             "model noise (uV rms) | note |", "|---|---|---|---|---|---|---|---|"]
    for corner, about in TRIM:
        record = records[("model", corner)]
        value = record["values"].get
        lines.append(f"| {corner} | {value('code', '')} | {value('transistor_code', '')} | {value('delay_us', '')} | "
                     f"{value('transistor_delay_us', '')} | {value('delay_error_pct', '')} | "
                     f"{value('noise_uvrms', '')} | {status(record) or about} |")
    lines += ["", "Commands: " + "; ".join(f"`{records[('model', corner)]['command']}`" for corner, _ in TRIM), ""]
    return lines


def drift_section(records):
    lines = ["## Delay at a fixed code over temperature and supply", "",
             "Each process corner is trimmed by the model at 27 C and 3.3 V and the code is held. The table gives "
             "the model's 100 kHz delay at that code as a departure from its trimmed value, in percent. "
             "The model is characterised afresh at every point.", ""]
    for corner in DRIFT:
        record = records[("model_drift", corner)]
        values = record["values"]
        lines += [f"### {corner}", "", f"Made by `{record['command']}` in {record['minutes']:.1f} min "
                  f"(exit {record['exit']}). Code {values.get('code', 'not printed')}, trimmed delay "
                  f"{values.get('trimmed_delay_us', 'not printed')} us, worst {values.get('worst_pct', 'not printed')} %.", ""]
        if status(record):
            lines += [status(record), ""]
            continue
        lines += ["| temperature | 3.0 V | 3.3 V | 3.6 V |", "|---|---|---|---|"]
        for temp in ("m20", "27", "85"):
            cells = [values.get(f"drift_t{temp}_v{vdd}_pct", "missing") for vdd in ("3", "3p3", "3p6")]
            lines.append(f"| {temp.replace('m', '-')} C | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def yield_section(records):
    record = records[("model_yield", "tt")]
    transistors = records[("ac", "tt")]
    values = record["values"]
    lines = ["## Trim yield over mismatch draws", "",
             f"Each of the {DRAWS} draws (seed {SEED}) gives every block of the model an instance of its own, "
             "picked at random from pools that ngspice simulates once at the run's corner with the kit's mismatch "
             f"models, and the model trims the draw by the written procedure. The pools hold {UNIT_POOL} rmos, "
             f"{INPUT_POOL} rmos_in and {CAP_POOL} of each drawn capacitor, {VCGEN_POOL} instances of vcgen with its "
             f"vcm buffer and bias, and {OPAMP_POOL} op-amps. Each "
             "instance is measured against a nominal one in the same bench: a unit's forward and output "
             "conductance, a capacitor's value, vc1 and vc2 at every code with the four op-amp bias line "
             "currents, and an op-amp's DC gain, gain-bandwidth and output common mode.", "",
             "A draw moves every unit's conductances by their sensitivities to vc1, vc2 and the common modes at "
             "its two sides, which a nominal bench characterises at every code. The common mode at each "
             "summing node follows from the op-amp outputs that drive its units, because no DC flows into an "
             "op-amp input. A bias line moves its op-amp through the op-amp's change for a "
             f"{BIAS_STEP * 100:g}% step of its line current.", ""]
    lines += budget_table(records)
    lines += ["### Model and transistors at tt", "",
              f"The model's figures were made by `{record['command']}` in {record['minutes']:.1f} min "
              f"(exit {record['exit']}). The transistors' were made by the record script itself, by "
              f"`{transistors['command']}` in {transistors['minutes']:.1f} min (exit {transistors['exit']}): "
              f"the ac bench over the fixed seeds 1 to {SAMPLES}, the filter's schematic with I2 extracted. "
              "Sigma is the sample standard deviation, as signoff prints it for a mismatch run.", ""]
    broken = [text for text in (status(record), status(transistors)) if text]
    if broken:
        return lines + [f"Not made: {text}." for text in broken] + [""]

    def spread(name):
        low, high, sigma = transistors["values"].get(name, ("missing",) * 3)
        return low, high, sigma

    codes, delays, wanted = spread("code"), spread("delay_us"), spread("code_wanted")
    lines += ["| figure | model | transistors |", "|---|---|---|",
              f"| draws or samples | {values.get('draws', 'missing')} | {SAMPLES} |",
              f"| code without mismatch | {values.get('nominal_code', 'missing')} | |",
              f"| least code | {values.get('code_min', 'missing')} | {codes[0]} |",
              f"| greatest code | {values.get('code_max', 'missing')} | {codes[1]} |",
              f"| least unclipped code | {values.get('code_wanted_min', 'missing')} | {wanted[0]} |",
              f"| greatest unclipped code | {values.get('code_wanted_max', 'missing')} | {wanted[1]} |",
              f"| sigma of the unclipped code | {values.get('code_sigma', 'missing')} | {wanted[2]} |",
              f"| least trimmed delay (us) | {values.get('delay_min_us', 'missing')} | {delays[0]} |",
              f"| greatest trimmed delay (us) | {values.get('delay_max_us', 'missing')} | {delays[1]} |",
              f"| draws inside 0.7425 to 0.7575 us (%) | {values.get('yield_pct', 'missing')} | |", "",
              "The model's code sigma at tt with one group of blocks drawn and the rest nominal, from the same "
              "picks:", "", "| group | code sigma |", "|---|---|"]
    for name, about in (("units", "units and capacitors"), ("vcgen", "vcgen with its vcm buffer and bias line"),
                        ("opamps", "op-amps"), ("bias", "bias lines of the op-amps")):
        lines.append(f"| {about} | {values.get(f'code_sigma_{name}', 'missing')} |")
    lines += ["", "The pools' own spread at tt:", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {values.get(name, 'missing')} |" for name in
              ("unit_sigma_pct", "input_unit_sigma_pct", "vc_sigma_pct", "vc_mean_sigma_mv", "bias_line_sigma_pct",
               "opamp_cm_sigma_mv", "opamp_gain_sigma_pct", "opamp_gbw_sigma_pct")]
    return lines + [""]


def budget_table(records):
    """The code sigma of each budget group at every corner, beside its share, and the spare codes."""
    groups = [name for name in BUDGET if name not in NOT_BUILT]
    lines = ["### Budget at every corner", "",
             "The mismatch budget gives each group of blocks a share of the trimmed code's sigma, taken at "
             f"that group's worst corner, and the shares add as squares to {TOTAL_SHARE:g} codes. A group's "
             "sigma is taken with that group drawn and every other block nominal, and the rest (units, "
             "capacitors and op-amp bias lines) is drawn as one group. Every sigma is that of the code the "
             "draw's delay asks for, unclipped: the trimmed code plus the remaining delay error over the local "
             "code step, as the ac bench prints it for the transistors. The spare codes are those left between "
             f"the nominal code and each end of the string, 0 and 63, after {SPREAD} sigma of all blocks, and a "
             "negative figure is how far the spread runs past that end. A sigma marked over is above its share.",
             "", "| corner | nominal code | all blocks, share " + f"{TOTAL_SHARE:.1f} | "
             + " | ".join(f"{GROUP_NAMES[name]}, share {share:.1f}" for name, share in BUDGET.items())
             + " | spare below | spare above |",
             "|---" * (5 + len(BUDGET)) + "|"]
    rows, failed = {}, []
    for corner in YIELD:
        record = records[("model_yield", corner)]
        try:
            row = None if status(record) else yield_row(record["values"])
        except BenchError as error:
            record["problems"].append(str(error))
            row = None
        if row is None:
            failed.append(corner)
            lines.append(f"| {corner} | {status(record)} |" + " |" * (3 + len(BUDGET)))
            continue
        rows[corner] = row

        def cell(name, within):
            return f"{row[name]:.2f}" + ("" if row[within] else " (over)")

        cells = [f"{row['nominal_code']:g}", cell("code_sigma", "within_share_total")]
        cells += ["not built" if name in NOT_BUILT else cell(f"code_sigma_{name}", f"within_share_{name}")
                  for name in BUDGET]
        cells += [f"{row['spare_below']:.2f}", f"{row['spare_above']:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")
    ends = [corner for corner, row in rows.items() if row["code_min"] == 0 or row["code_max"] == 63]
    if ends:
        lines += [f"At {', '.join(ends)} some draws trim at an end of the string (code 0 or 63), and their "
                  "unclipped codes run past it.", ""]

    if rows:
        worst = worst_corners(rows)
        among = "" if not failed else " among those that ran"
        lines += [f"The worst corner for each figure{among}:", "", "| figure | corner | value | share |", "|---|---|---|---|",
                  "| all blocks, code sigma | {} | {:.2f} | {:.1f} |".format(*worst["code_sigma"], TOTAL_SHARE)]
        lines += ["| {}, code sigma | {} | {:.2f} | {:.1f} |".format(GROUP_NAMES[name], *worst[f"code_sigma_{name}"],
                                                                   BUDGET[name]) for name in groups]
        lines += ["| {} | {} | {:.2f} | |".format(label, *worst[name])
                  for name, label in (("spare_below", "spare codes below"), ("spare_above", "spare codes above"))]
        lines.append("")
    lines += ["Commands: " + "; ".join(f"`{records[('model_yield', corner)]['command']}` "
                                       f"({records[('model_yield', corner)]['minutes']:.1f} min, exit "
                                       f"{records[('model_yield', corner)]['exit']})" for corner in YIELD), ""]
    return lines


SECTIONS = {
    "trim": ("## Trim code at every corner and crossing", [("model", corner) for corner, _ in TRIM], trim_section),
    "drift": ("## Delay at a fixed code over temperature and supply", [("model_drift", corner) for corner in DRIFT],
              drift_section),
    "yield": ("## Trim yield over mismatch draws", [("ac", "tt")] + [("model_yield", corner) for corner in YIELD],
              yield_section),
}


def run_job(job):
    bench, corner = job
    if bench == "ac":
        return run(bench, corner, TRANSISTORS, SAMPLES)
    return run(bench, corner)


def replace_section(text, heading, lines):
    """The document with the section under heading replaced, up to the next heading of its level."""
    match = re.search(rf"^{re.escape(heading)}\n.*?(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise SystemExit(f"model-records: {DOC} has no section '{heading}' to replace")
    return text[:match.start()] + "\n".join(lines) + "\n" + text[match.end():]


def main(argv):
    chosen = argv[1:] or list(SECTIONS)
    unknown = [name for name in chosen if name not in SECTIONS]
    if unknown:
        print(f"usage: {argv[0]} [{' '.join(SECTIONS)}]...", file=sys.stderr)
        return 2
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    state = tree_state()
    jobs = [job for name in chosen for job in SECTIONS[name][1]]
    records = {}
    with concurrent.futures.ThreadPoolExecutor(min(JOBS, len(jobs))) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            records[futures[future]] = future.result()
            print(f"model-records: {futures[future]} done", flush=True)
    sections = {}
    for name in chosen:
        heading, section_jobs, write = SECTIONS[name]
        lines = write(records)
        failures = [f"{bench} at {corner}" for bench, corner in section_jobs if status(records[(bench, corner)])]
        ran = ("Runs that failed: " + ", ".join(failures) + ".") if failures else "Every run of this section ran."
        lines += [ran, ""]
        sections[name] = lines
    failed = [f"{bench} at {corner}" for (bench, corner), record in records.items() if status(record)]

    path = os.path.join(ROOT, DOC)
    if chosen == list(SECTIONS):
        doc = ["<!-- generated by scripts/model_records.py (make model-records); edit the script, not this file -->",
               "# Records on the model", "",
               f"Run of {date} on {state}, {JOBS} runs at a time. Every figure here comes from the model "
               "(olegd/model.py) characterised by block simulations at that corner, except the transistor code and "
               "delay of the trim table and the transistors' column of the yield table, which come from the "
               "filter's schematic with I2 extracted. `python3 scripts/model_records.py yield` (or trim, or drift) "
               "makes one section again and leaves the others as they are.", ""]
        for name in SECTIONS:
            doc += sections[name]
        text = "\n".join(doc)
    else:
        with open(path) as handle:
            text = handle.read()
        for name in chosen:
            heading = SECTIONS[name][0]
            lines = sections[name]
            lines[1:1] = ["", f"This section was made again on its own, by the run of {date} on {state}."]
            text = replace_section(text, heading, lines)
    with open(path, "w") as handle:
        handle.write(text.rstrip() + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
