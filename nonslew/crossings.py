"""Runs the short benches at the crossings of the supply, temperature and passive ranges.

python3 -m nonslew.crossings [--jobs N]
writes build/crossings/crossings.toml, runs `signoff sim` on it and rewrites doc/crossings.md.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/nonslew.toml")
LIMITS = Path("signoff/nonslew.limits.toml")
RUN_CONFIG = Path("build/crossings/crossings.toml")
RECORD = Path("doc/crossings.md")

# CROSSINGS
# The slow corner is already slow, cold and at low supply with wcs passives.
CROSSINGS = [
    ("fast_low", "fast transistors and hot at low supply",
     {"process": "ff", "vdd": 1.08, "temp": 70, "res": "bcs", "cap": "bcs"}),
    ("fast_passives_wcs", "fast transistors, hot, high supply, wcs passives",
     {"process": "ff", "vdd": 1.32, "temp": 70, "res": "wcs", "cap": "wcs"}),
    ("slow_passives_bcs", "slow transistors, cold, low supply, bcs passives",
     {"process": "ss", "vdd": 1.08, "temp": 0, "res": "bcs", "cap": "bcs"}),
    ("slow_hot", "slow transistors and hot at low supply",
     {"process": "ss", "vdd": 1.08, "temp": 70, "res": "wcs", "cap": "wcs"}),
]
BENCHES = ["stability", "settle", "droop", "monitor", "function"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def run_config():
    """The sign-off configuration's cells and benches at the crossings, with no rows."""
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    parts = [toml_table("", {"kind": "models", "kit": "ihp-sg13g2"}),
             toml_table("[models]", {"no_liberty": "crossing runs, judged in the record"})]
    for name, _, corner in CROSSINGS:
        parts.append(toml_table("[[corner]]", {"name": name, **corner}))
    for key in ("library", "spice"):
        if key in config:
            parts.append(toml_table(f"[{key}]", config[key]))
    for cell in config.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            parts.append(toml_table("[[bench]]", bench))
    RUN_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    RUN_CONFIG.write_text("\n".join(parts))


def limits():
    """Locked bounds by figure, from the rows that bind at any corner."""
    with LIMITS.open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    bounds = {}
    for row in rows:
        if row.get("stretch") or "samples" in row:
            continue
        bench, figure = row["figure"].split(".")
        if bench in BENCHES:
            bounds[bench, figure] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return bounds


def parse(output):
    """Figures from the lines `BENCH CORNER: name=value, ...` that signoff sim prints."""
    figures = {}
    pattern = re.compile(r"^(\w+) (\w+): (.*)$")
    for line in output.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in BENCHES:
            continue
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            figures[match.group(1), match.group(2), name] = float(value)
    return figures


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    # documents do not bear on the run
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":!doc"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def record(figures, netlists, run):
    bounds = limits()
    lines = [
        "# Crossings",
        "",
        "We run the short benches at the crossings of the specification's ranges that the three "
        "sign-off corners leave out. Each figure is held to the bound of the specification's "
        "row on the same figure. The crossings are not part of CI; `make crossings` runs them "
        f"again and rewrites this file. The table below was written by that target from the run "
        f"of {run}. signoff's list of the cells simulated from SPICE netlists was \"{netlists}\", "
        "and every other cell, the drawn core among them, came from its extracted layout.",
        "",
        "| crossing | process, supply, temperature, passives |",
        "|---|---|",
    ]
    for name, _, corner in CROSSINGS:
        lines.append(f"| {name} | {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                     f"res and cap {corner['res']} |")
    lines += ["", "| bench | crossing | figure | value | limit | status |",
              "|---|---|---|---|---|---|"]
    missed = 0
    for (bench, figure), (low, high, unit) in sorted(bounds.items()):
        for crossing, _, _ in CROSSINGS:
            value = figures.get((bench, crossing, figure))
            limit = f"at least {low} {unit}" if low is not None else f"at most {high} {unit}"
            if value is None:
                status = "no figure (the run failed)"
                missed += 1
                shown = ""
            else:
                held = (low is None or value >= low) and (high is None or value <= high)
                status = "met" if held else "missed"
                missed += not held
                shown = f"{value:.4g} {unit}"
            lines.append(f"| {bench} | {crossing} | {figure} | {shown} | {limit} | {status} |")
    RECORD.write_text("\n".join(lines) + "\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    run_config()
    corners = ",".join(name for name, _, _ in CROSSINGS)
    result = subprocess.run(["signoff", "sim", str(RUN_CONFIG), *BENCHES, "--corner", corners,
                             "--samples", "0", "-j", str(args.jobs)],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    netlists = "the schematic"
    for line in result.stdout.splitlines():
        if line.startswith("Not a sign-off."):
            netlists = line.removeprefix("Not a sign-off.").split(";")[0].strip().rstrip(".")
    missed = record(parse(result.stdout), netlists, revision())
    print(f"crossings: {missed} figures missed or absent, recorded in {RECORD}")
    return 1 if result.returncode or missed else 0


if __name__ == "__main__":
    sys.exit(main())
