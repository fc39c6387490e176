#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   block benches at the crossed corners
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench once at the corners where process,
supply, temperature and passives cross, and writes doc/crossings.rst."""

import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

CONFIG = "build/crossings/amaldo.toml"
TABLE = "doc/crossings.rst"

# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------

EXTRA_CORNERS = """\
include = "signoff/amaldo.toml"
name    = "crossings"

[[corner]]
name    = "ss_rc_low"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = { vref = 1.4 }

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"
params  = { vref = 1.4 }
"""

# label, corner, --at setting
CROSSINGS = [
    ("ss, -40 C, 1.62 V",                      "ss_cold",    None),
    ("ss, -40 C, 1.98 V",                      "ss_cold",    "vdd=1.98"),
    ("ff, 85 C, 1.62 V",                       "ff_hot",     "vdd=1.62"),
    ("ff, -40 C, 1.98 V",                      "ff_hot",     "temp=-40"),
    ("ss, 85 C, 1.98 V",                       "ss_hot",     "vdd=1.98"),
    ("ss, res and cap low, -40 C, 1.62 V",     "ss_rc_low",  None),
    ("ff, res and cap high, 85 C, 1.98 V",     "ff_rc_high", None),
]

BLOCK_BENCHES = ["bias", "ea", "ap", "comparator", "array", "cutoff", "loop", "replica_loop"]
WHOLE_CIRCUIT = [("load_step", "ff, 85 C, 1.62 V")]
WHOLE_CIRCUIT += [("dither", label) for label, _, _ in CROSSINGS if "1.98 V" in label]

# figures shown for benches that carry no row
SHOWN = {"ap": ["ap_undershoot_mv", "x_fall_ns", "clamp_hold_mv", "iq_ua"]}

ROW = re.compile(r"^row (\S+), (met|missed|not measured)(.*)$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(bench, label, corner, at):
    out = os.path.join("build", "crossings", f"{bench}.{corner}.{(at or 'nominal').replace('=', '')}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", out]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    rows = []
    shown = []
    for line in result.stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2), match.group(3).lstrip(", :")))
        elif line.startswith(f"{bench} {corner}") and ": " in line:
            values = dict(pair.split("=", 1) for pair in line.split(": ", 1)[1].split(", ") if "=" in pair)
            shown = [f"{name} = {values[name]}" for name in SHOWN.get(bench, []) if name in values]
    return bench, label, " ".join(command), result.returncode, rows + shown, result.stdout + result.stderr


def verdict(returncode, rows, output=""):
    # signoff sim also exits non-zero when a row is missed; a run that printed
    # its rows and its closing line ran, and its misses are shown as misses
    ran = any(line.startswith("Not a sign-off.") for line in output.splitlines())
    if returncode != 0 and not (ran and rows):
        reasons = [line.strip() for line in output.splitlines() if "ngspice:" in line or "rror" in line]
        return "failed to run" + (f" ({reasons[0][:120]})" if reasons else "")
    shown = [row for row in rows if isinstance(row, str)]
    rows = [row for row in rows if not isinstance(row, str)]
    if not rows:
        return ", ".join(shown) if shown else "no row judged"
    missed = [f"{name} missed ({detail.split(' at ')[0]})" for name, state, detail in rows if state == "missed"]
    unmeasured = [f"{name} not measured" for name, state, _ in rows if state == "not measured"]
    if missed or unmeasured:
        return "; ".join(missed + unmeasured)
    return f"met ({len(rows)} rows)"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def main(jobs):
    os.makedirs(os.path.dirname(CONFIG), exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write(EXTRA_CORNERS)

    work = [(bench, label, corner, at) for bench in BLOCK_BENCHES for label, corner, at in CROSSINGS]
    work += [(bench, label, corner, at) for bench, wanted in WHOLE_CIRCUIT
             for label, corner, at in CROSSINGS if label == wanted]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(*item), work))

    date = datetime.date.today().isoformat()
    lines = [
        "..",
        "   " + "-" * 76,
        "   crossings.rst   block benches at the crossed corners",
        "   " + "-" * 76,
        "",
        "amaldo corner crossings",
        "=======================",
        "",
        f"Generated by tb/crossings.py through ``make crossings`` on {date}. Each",
        "block's shortest bench was run once with ``signoff sim`` at the corners",
        "below, outside CI, with no mismatch. ldo_core is extracted from its",
        "layout (``make layout``) in the benches that instantiate it (loop,",
        "replica_loop, load_step, dither); the ap and ea benches run ldo_ap and",
        "ldo_ea from their schematics, and the other blocks are schematics too.",
        "Rows are the project's and the specification's rows that the bench",
        "carries.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Result",
    ]
    texts = [verdict(returncode, rows, output) for _, _, _, returncode, rows, output in results]
    failures = 0
    for (bench, label, *_), text in zip(results, texts):
        failures += any(word in text for word in ("missed", "failed", "not measured"))
        lines += [f"   * - {bench}", f"     - {label}", f"     - {text}"]
    lines += ["", "The commands were these, one for each line of the table.", "", "::", ""]
    lines += ["   " + command for _, _, command, _, _, _ in results]
    with open(TABLE, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    for (bench, label, command, returncode, rows, output), text in zip(results, texts):
        if text.startswith("failed to run"):
            print(f"crossings: {bench} at {label} failed to run\n{output}", file=sys.stderr)
    print(f"crossings: {len(results)} runs, {failures} with a miss or a failure, table in {TABLE}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 2)
