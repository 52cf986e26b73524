"""Runs the short benches at the crossings of the supply, temperature and passive ranges,
and with the reference current at the ends of its range.

python3 -m nonslew.crossings [--jobs N]
writes build/crossings/crossings.toml and build/crossings/reference.toml, runs `signoff sim`
on them and rewrites doc/crossings.md.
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
REFERENCE_CONFIG = Path("build/crossings/reference.toml")
INTERFACE = Path("benches/lib/interface.sp")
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

# REFERENCE CURRENT
# The bench reference keeps its 100 MOhm and 1 pF, and only its source current moves.
# Power binds at typical alone, so it runs there. The startup row holds at every
# corner, so the wake runs at all three.
REFERENCE_SOURCE = "Iref VDD IREF 100n"
REFERENCES = [("reference_70n", "70n"), ("reference_130n", "130n")]
REFERENCE_RUNS = [(["stability", "settle"], ["slow", "fast"]), (["power"], ["typical"]),
                  (["startup"], ["typical", "slow", "fast"])]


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


def write_config(path, corners, benches):
    """The sign-off configuration's cells with the given corners and benches, and no rows."""
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    parts = [toml_table("", {"kind": "models", "kit": "ihp-sg13g2"}),
             toml_table("[models]", {"no_liberty": "crossing runs, judged in the record"})]
    for corner in corners:
        parts.append(toml_table("[[corner]]", corner))
    for key in ("library", "spice"):
        if key in config:
            parts.append(toml_table(f"[{key}]", config[key]))
    for cell in config.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    parts += [toml_table("[[bench]]", bench) for bench in benches]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def signoff_benches():
    with CONFIG.open("rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def run_config():
    corners = [{"name": name, **corner} for name, _, corner in CROSSINGS]
    benches = signoff_benches()
    write_config(RUN_CONFIG, corners, [benches[name] for name in BENCHES])


def replaced(text, old, new, where):
    if text.count(old) != 1:
        raise SystemExit(f"crossings: {where} does not hold exactly one '{old}'")
    return text.replace(old, new)


def reference_config():
    """Copies of the benches whose bench reference sources another current, at the sign-off
    corners. Returns the bench names of each run in REFERENCE_RUNS order."""
    with LIMITS.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    benches, runs = [], []
    sign_off = signoff_benches()
    for folder, current in REFERENCES:
        interface = RUN_CONFIG.parent / folder / INTERFACE.name
        interface.parent.mkdir(parents=True, exist_ok=True)
        interface.write_text(replaced(INTERFACE.read_text(), REFERENCE_SOURCE,
                                      REFERENCE_SOURCE.replace("100n", current), str(INTERFACE)))
    for names, corner_names in REFERENCE_RUNS:
        run = []
        for folder, _ in REFERENCES:
            for name in names:
                bench = dict(sign_off[name])
                deck = Path(bench["deck"])
                copy = RUN_CONFIG.parent / folder / deck.name
                copy.write_text(replaced(deck.read_text(), f".include {INTERFACE}",
                                         f".include {copy.parent / INTERFACE.name}", str(deck)))
                bench["name"], bench["deck"] = f"{name}_{folder}", str(copy)
                benches.append(bench)
                run.append(bench["name"])
        runs.append((run, corner_names))
    write_config(REFERENCE_CONFIG, corners, benches)
    return runs


def limits():
    """Locked bounds by figure, from the rows that bind at any corner."""
    with LIMITS.open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    bounds = {}
    for row in rows:
        if row.get("stretch") or "samples" in row:
            continue
        bench, figure = row["figure"].split(".")
        if bench in BENCHES or any(bench in names for names, _ in REFERENCE_RUNS):
            bounds[bench, figure] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return bounds


def parse(output, benches):
    """Figures from the lines `BENCH CORNER: name=value, ...` that signoff sim prints."""
    figures = {}
    pattern = re.compile(r"^(\w+) (\w+): (.*)$")
    for line in output.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in benches:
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


def judge(value, low, high, unit):
    """Shown value, limit and status of one figure against its bounds; the last is 1 for a miss."""
    limit = f"at least {low} {unit}" if low is not None else f"at most {high} {unit}"
    if value is None:
        return "", limit, "no figure (the run failed)", 1
    held = (low is None or value >= low) and (high is None or value <= high)
    return f"{value:.4g} {unit}", limit, "met" if held else "missed", int(not held)


def record(figures, reference_figures, netlists, run):
    bounds = limits()
    lines = [
        "# Crossings",
        "",
        "We run the short benches at the crossings of the specification's ranges that the three "
        "sign-off corners leave out. Each figure is held to the bound of the specification's "
        "row on the same figure. The crossings are not part of CI; `make crossings` runs them "
        f"again and rewrites this file. The tables below were written by that target from the run "
        f"of {run}. {netlists}",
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
        if bench not in BENCHES:
            continue
        for crossing, _, _ in CROSSINGS:
            shown, limit, status, miss = judge(figures.get((bench, crossing, figure)), low, high, unit)
            missed += miss
            lines.append(f"| {bench} | {crossing} | {figure} | {shown} | {limit} | {status} |")

    lines += ["", "## Reference current", "",
              "The benches below run with the bench reference's source at 70 and 130 nA in place "
              "of 100 nA, with its 100 MOhm and 1 pF kept, at the sign-off corners named beside "
              "each figure.",
              "", "| bench | corner | reference | figure | value | limit | status |",
              "|---|---|---|---|---|---|---|"]
    for names, corners in REFERENCE_RUNS:
        for name in names:
            for (bench, figure), (low, high, unit) in sorted(bounds.items()):
                if bench != name:
                    continue
                for corner in corners:
                    for folder, current in REFERENCES:
                        value = reference_figures.get((f"{name}_{folder}", corner, figure))
                        shown, limit, status, miss = judge(value, low, high, unit)
                        missed += miss
                        lines.append(f"| {bench} | {corner} | {current}A | {figure} | {shown} | "
                                     f"{limit} | {status} |")
    RECORD.write_text("\n".join(lines) + "\n")
    return missed


def simulated_from(output):
    """What signoff says that it simulated: its 'Schematic of ...' list, or every listed cell
    from its layout when it prints 'Configured netlists'."""
    for line in output.splitlines():
        if line.startswith("Not a sign-off."):
            said = line.removeprefix("Not a sign-off.").split(";")[0].strip().rstrip(".")
            if said == "Configured netlists":
                return ("signoff simulated every listed cell from its layout (the analog blocks from their "
                        "extractions and the kit's cells from the kit's library GDS), and the controller "
                        "runs as RTL.")
            return (f"signoff's list of the cells simulated from SPICE netlists was \"{said}\", and every "
                    "other cell came from its extracted layout.")
    raise SystemExit("crossings: signoff sim printed no line on the netlists it simulated")


def simulate(config, benches, corners, jobs):
    result = subprocess.run(["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
                             "--samples", "0", "-j", str(jobs)], capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    run_config()
    runs = reference_config()
    results = [simulate(RUN_CONFIG, BENCHES, [name for name, _, _ in CROSSINGS], args.jobs)]
    reference_figures = {}
    for names, corners in runs:
        results.append(simulate(REFERENCE_CONFIG, names, corners, args.jobs))
        reference_figures.update(parse(results[-1].stdout, names))
    netlists = simulated_from(results[0].stdout)
    missed = record(parse(results[0].stdout, BENCHES), reference_figures, netlists, revision())
    print(f"crossings: {missed} figures missed or absent, recorded in {RECORD}")
    return 1 if any(result.returncode for result in results) or missed else 0


if __name__ == "__main__":
    sys.exit(main())
