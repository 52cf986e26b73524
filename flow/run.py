import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/nonslew_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# SDC objects that match nothing leave a constraint out without an error
UNMATCHED = re.compile(r"\[WARNING STA-(0363|0473)\].*")


class ReportError(Exception):
    pass


# REPORT PARSERS

def parse_corner_slack(text):
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and fields[0] == "corner" and fields[1] in CORNERS:
            corner = fields[1]
            continue
        if len(fields) == 2 and fields[0] in CHECKS and corner is not None:
            try:
                value = float(fields[1])
            except ValueError:
                raise ReportError(f"line {number}: slack '{fields[1]}' is not a number") from None
            # STA gives about 1e30 when no path is timed at all
            if not abs(value) < 1e20:
                raise ReportError(f"line {number}: slack '{fields[1]}' has no timed path behind it")
            if (corner, fields[0]) in slack:
                raise ReportError(f"line {number}: {corner} {fields[0]} given twice")
            slack[(corner, fields[0])] = value
            continue
        raise ReportError(f"line {number}: not understood: {line.strip()}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return slack


def parse_route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"routing metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"routing metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def figures(violations, slack):
    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.3f}")
    return lines


# FLOW RUN

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name an OpenROAD flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ReportError("flow failed, last lines of " + str(log) + ":\n" + "\n".join(tail))


def read_reports(work):
    for log in sorted((work / "logs" / DESIGN).glob("*.log")):
        match = UNMATCHED.search(log.read_text(errors="replace"))
        if match:
            raise ReportError(f"{log.name}: {match.group(0)}")
    paths = {
        "slack": work / "reports" / DESIGN / "6_finish_corners.rpt",
        "route": work / "logs" / DESIGN / "5_2_route.json",
    }
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"missing report {path}")
    slack = parse_corner_slack(paths["slack"].read_text())
    violations = parse_route_violations(paths["route"].read_text())
    return violations, slack


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    start = time.monotonic()
    try:
        run_flow(work)
        violations, slack = read_reports(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(violations, slack)))
    print(f"flow run in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
