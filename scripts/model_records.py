#!/usr/bin/env python3
"""Runs the records on the model outside CI and writes doc/model_records.md."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import CONFIG, CROSSINGS, ROOT, parse, tree_state  # noqa: E402

DOC = "doc/model_records.md"
OUT = "build/records"
JOBS = 3

TRIM = [("tt", "typical corner: tt devices, 27 C, typical passives, 3.3 V"),
        ("fast", "fast corner: ff devices, 85 C, low passives, 3.6 V")] + CROSSINGS
DRIFT = ["tt", "slow", "fast"]


def run(bench, corner):
    out = os.path.join(OUT, f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, f"{bench}_{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures, problems, _ = parse(result.stdout, [bench])
    values = {key.split(":", 1)[1]: value for key, value in figures[bench].items()}
    return {"command": " ".join(command), "exit": result.returncode, "minutes": (time.monotonic() - start) / 60,
            "values": values, "problems": problems[bench]}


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
    values = record["values"]
    lines = ["## Trim yield over mismatch draws", "",
             f"Made by `{record['command']}` in {record['minutes']:.1f} min (exit {record['exit']}). "
             "One ngspice run at tt with the kit's mismatch models holds 200 instances of rmos, 100 of rmos_in and "
             "100 of each drawn capacitor. Each of the 200 draws (seed 1) gives every unit and capacitor of the "
             "model the spread of an instance picked at random, and the model trims the draw by the written "
             "procedure. vcgen, the op-amps and the bias are nominal in the draws.", ""]
    if status(record):
        return lines + [status(record), ""]
    lines += ["| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in values.items()] + [""]
    return lines


def main():
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    state = tree_state()
    jobs = [("model", corner) for corner, _ in TRIM] + [("model_drift", corner) for corner in DRIFT]
    jobs.append(("model_yield", "tt"))
    records = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(run, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            records[futures[future]] = future.result()
            print(f"model-records: {futures[future]} done", flush=True)

    failed = [f"{bench} at {corner}" for (bench, corner), record in records.items() if status(record)]
    doc = ["<!-- generated by scripts/model_records.py (make model-records); edit the script, not this file -->",
           "# Records on the model", "",
           f"Run of {date} on {state}, {JOBS} runs at a time. Every figure here comes from the model "
           "(olegd/model.py) characterised by block simulations at that corner, except the transistor code and "
           "delay of the trim table, which come from the filter's schematic with I2 extracted.", ""]
    doc += trim_section(records) + drift_section(records) + yield_section(records)
    doc += ["## Runs that failed", ""] + ([f"- {name}" for name in failed] or ["None."]) + [""]
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write("\n".join(doc))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
