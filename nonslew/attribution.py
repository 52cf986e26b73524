"""Supply-step response of VOUT and the hold node, split into device groups."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nonslew import measure

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "attribution"
START = 25e-6
STEP_AT = START + 13e-6
DELAYS_NS = [20, 50, 100, 200, 500, 1000, 2000]

# DEVICE GROUPS
# Each group names a cell, a device pattern and the terminals (by position after
# the name) that move from VDD to the quiet supply VDDQ. Instance groups move a
# whole block's VDD port. The group's share is the full response less the
# response with that group on VDDQ.
DEVICE_GROUPS = {
    "pair_wells": ("nonslew_buffer", r"XM[12][A-E]", [3]),
    "pullup": ("nonslew_buffer", r"XP\d\d|XP2D", [1, 2, 3]),
    "pullup_cascode": ("nonslew_buffer", r"XPC\d|XCPD|XCPC", [0, 2, 3]),
    "pullup_diode": ("nonslew_buffer", r"XP2D", [2, 3]),
    "pullup_units": ("nonslew_buffer", r"XP\d\d", [2, 3]),
    "cascode_units": ("nonslew_buffer", r"XPC\d", [3]),
    "cascode_diode": ("nonslew_buffer", r"XCPD", [2, 3]),
    "monitor_unit": ("nonslew_buffer", r"XTM", [2, 3]),
    "pair_well_switch": ("nonslew_buffer", r"XWS|XCKP", [2, 3]),
    "tail_and_bias_diodes": ("nonslew_buffer", r"XT\d|XTM|XTD\d", [2, 3]),
    "monitor_cascode": ("nonslew_buffer", r"XMC", [3]),
    "wta": ("nonslew_buffer", r"XW[DT]\d|XWI.|XWF.|XH[UD]\d|XK[DM]\d?|XS[UDP]|XF[UD]|XE\w+|XPD[PN]|XO\w+",
            [0, 1, 2, 3]),
    "switch": ("nonslew_core", r"Xswitch", [0]),
    "buffer_vdd": ("nonslew_core", r"Xbuffer", [0]),
}
# Junction groups leave the supply alone and shrink the drain junctions of the
# devices named instead, which shows what those junctions alone contribute. The
# kit computes every junction unless the source area is given, so the source
# keeps the kit's own single-finger area.
JUNCTION_GROUPS = {
    "pullup_drain_junctions": ("nonslew_buffer", r"XP\d\d"),
    "pair_drain_junctions": ("nonslew_buffer", r"XM[12][A-E]"),
    "cascode_drain_junctions": ("nonslew_buffer", r"XPC\d"),
    "tail_drain_junctions": ("nonslew_buffer", r"XT\d|XTM"),
}
INSTANCE_GROUPS = {
    "tail_units_vddt": "tail",
    "test_mux": "mux",
    "bias_and_reference": "bias",
    "reference": "reference",
    "core_vdd": "core",
    "control_drivers": "drivers",
}


def netlist(corner, schematic, reuse=False):
    """Run signoff's psrr_sweep at the corner and return its header and cells."""
    folder = ROOT / "build/signoff/nonslew.sim.psrr_sweep/spec/psrr_sweep" / corner
    if reuse:
        return header_of(folder), (folder / "cells.spice").read_text()
    command = ["signoff", "sim", "signoff/nonslew.toml", "psrr_sweep", "--corner", corner,
               "--samples", "0"] + (["--schematic"] if schematic else [])
    # signoff exits non-zero when a row of the bench misses, so the run is judged by its figures line
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if f"psrr_sweep {corner}:" not in result.stdout:
        raise SystemExit(f"attribution: signoff gave no netlist\n{result.stdout}{result.stderr}")
    return header_of(folder), (folder / "cells.spice").read_text()


def header_of(folder):
    header = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        header.append(line)
    return "\n".join(header)


def quiet_cells(cells, group):
    if group and "+" in group:
        for part in group.split("+"):
            cells = quiet_cells(cells, part)
        return cells
    if group and group.startswith(("cap:", "mos:")):
        return quiet_parasitics(cells, group)
    if group in JUNCTION_GROUPS:
        return small_junctions(cells, *JUNCTION_GROUPS[group])
    if group not in DEVICE_GROUPS:
        return cells
    cell, pattern, terminals = DEVICE_GROUPS[group]

    def change(words):
        moved = [terminal for terminal in terminals if words[1 + terminal].upper() in ("VDD", "VDDT")]
        if not re.fullmatch(pattern, words[0], re.IGNORECASE) or not moved:
            return None
        for terminal in moved:
            words[1 + terminal] = "VDDQ"
        return " ".join(words)

    return changed(cells, cell, change, group)


def changed(cells, cell, change, group=None):
    """cells with change applied to every element line inside cell. change takes the line's words and
    returns the new line or None. A group that changes no line stops the run."""
    lines = cells.splitlines()
    inside = False
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words:
            new = change(words)
            if new is not None:
                lines[index] = new
                count += 1
    if group and not count:
        raise SystemExit(f"attribution: group {group} moved no terminal")
    return "\n".join(lines) + "\n"


def quiet_parasitics(cells, group):
    """cap:CELL:END:NETS moves the END side of each capacitor in CELL between END and NETS onto VDDQ.
    mos:CELL:SUPPLY:GATES[:TERMINALS] moves the SUPPLY terminals (of d, g, s, b) of each transistor
    whose gate matches GATES. Every field after CELL is a regular expression matched whole without case.
    With END on a signal net (IB2) the group takes those capacitors off that net instead."""
    kind, cell, supply, pattern, *rest = group.split(":")
    letters = rest[0] if rest else "dgsb"

    def change(words):
        if kind == "cap" and words[0].upper().startswith("C"):
            for end, other in ((1, 2), (2, 1)):
                if (re.fullmatch(supply, words[end], re.IGNORECASE)
                        and re.fullmatch(pattern, words[other], re.IGNORECASE)):
                    words[end] = "VDDQ"
                    return " ".join(words)
        if kind == "mos" and len(words) > 5 and "mos" in words[5] and re.fullmatch(pattern, words[2], re.IGNORECASE):
            positions = [1 + "dgsb".index(letter) for letter in letters]
            moved = [position for position in positions if re.fullmatch(supply, words[position], re.IGNORECASE)]
            for position in moved:
                words[position] = "VDDQ"
            return " ".join(words) if moved else None
        return None

    return changed(cells, cell, change, group)


def applies(cells, group):
    try:
        quiet_cells(cells, group)
    except SystemExit:
        print(f"attribution: group {group} finds no device with a supply terminal here, left out")
        return False
    return True


def replaced_cell(cells, text):
    """Swap each subcircuit defined in text for signoff's copy of the same name."""
    for match in re.finditer(r"^\.subckt (\S+).*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        name = match.group(1)
        pattern = re.compile(rf"^\.subckt {re.escape(name)}\b.*?^\.ends\b.*?$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not pattern.search(cells):
            raise SystemExit(f"attribution: no subcircuit {name} to replace")
        cells = pattern.sub(lambda _: match.group(0), cells, count=1)
    return cells


def added(cells, cell, line):
    """A what-if element placed inside a cell, just before its .ends."""
    pattern = re.compile(rf"(^\.subckt {re.escape(cell)}\b.*?)(^\.ends\b)", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not pattern.search(cells):
        raise SystemExit(f"attribution: no subcircuit {cell} for {line}")
    return pattern.sub(lambda match: match.group(1) + line + "\n" + match.group(2), cells, count=1)


def small_junctions(cells, cell, pattern):
    def change(words):
        if not re.fullmatch(pattern, words[0], re.IGNORECASE):
            return None
        line = " ".join(words)
        width = float(re.search(r"w=([0-9.]+)u", line).group(1)) * 1e-6
        return line + f" as={width * 0.34e-6:.4g} ps={2 * (width + 0.34e-6):.4g}" + " ad=1e-16 pd=1e-9"

    return changed(cells, cell, change)


def deck(header, group, step, probes=(), channel=0.3):
    quiet = [INSTANCE_GROUPS.get(part) for part in (group or "").split("+")]
    supply = {name: "VDDQ" if name in quiet else "VDD" for name in ("tail", "mux", "bias", "drivers", "reference", "core")}
    # The supplies ramp from zero and the deck waits START, so that the bias's wake bypass has
    # ended and every bias line has settled before the cycle that is measured.
    edge = (f"pwl(0 0 0.2u {{vdd}} {STEP_AT} {{vdd}} {STEP_AT + 2e-9} {{vdd{step:+}}})" if step
            else "pwl(0 0 0.2u {vdd})")
    return f"""{header}
.include cells.spice
.include {ROOT}/benches/lib/interface.sp
.global VDDQ
Vquiet VDDQ 0 pwl(0 0 0.2u {{vdd}})
Vsupply VDDS 0 {edge}
Rsupply VDDS VDD 1
Vdrive VDRV 0 pwl(0 0 0.2u {{vdd}})
Xref {supply['reference'] if 'reference' in quiet else supply['bias']} IREF bench_iref
Vck CK_RTL 0 pwl(0 0 {START + 1e-6} 0 {START + 1.001e-6} {{vdd}} {START + 9e-6} {{vdd}} {START + 9.001e-6} 0)
Vthru THRU_RTL 0 0
Vwen WEN_RTL 0 pwl(0 0 0.2u {{vdd}})
Vsmon SMON_RTL 0 0
Vsout SOUT_RTL 0 0
Xdrive_ck CK CK_RTL {supply['drivers']} 0 sg13g2_buf_1
Xdrive_thru THRU THRU_RTL {supply['drivers']} 0 sg13g2_buf_1
Xdrive_wen WEN WEN_RTL {supply['drivers']} 0 sg13g2_buf_1
Xdrive_smon SMON SMON_RTL {supply['drivers']} 0 sg13g2_buf_1
Xdrive_sout SOUT SOUT_RTL {supply['drivers']} 0 sg13g2_buf_1
Vpower PD_N 0 pwl(0 0 0.2u {{vdd}})
Xdrive_pd PD PD_N VDRV 0 sg13g2_inv_1
Vchannel SOURCE 0 {channel}
Xsource SOURCE VIN 0 bench_source
Vacquire ACQ_S 0 pulse(0 {{vdd}} {START + 9.1e-6} 1n 1n 5.9u 20u)
Xadc VOUT ACQ_S VDRV 0 bench_adc
Xmeter ATB 0 bench_meter
Xcore {supply['core']} {supply['tail']} 0 VIN VOUT VOUT CK THRU IBT IB2 IBW IBPK WEN 0 0 PD IMON nonslew_core
Xbias {supply['bias']} 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux {supply['mux']} 0 VOUT IMON ATB SOUT SMON nonslew_testmux
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xadc.sample) v(xcore.hold) {" ".join(f"v({probe})" for probe in probes)}
tran 2n {STEP_AT + 2.2e-6} uic
wrdata step.txt v(vout) v(xadc.sample) v(xcore.hold) {" ".join(f"v({probe})" for probe in probes)}
.endc
.end
"""


def run(folder, header, cells, group, step, probes=(), channel=0.3, cached=False):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(header, group, step, probes, channel)
    if (cached and (folder / "step.txt").exists() and (folder / "cells.spice").read_text() == cells
            and (folder / "run.sp").read_text() == text):
        return measure.read_table(folder / "step.txt")
    (folder / "step.txt").unlink(missing_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(
        (Path(subprocess.run(["sh", "-c", "echo $PDK_ROOT"], capture_output=True, text=True).stdout.strip())
         / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**__import__("os").environ, "PDK": "ihp-sg13g2"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "step.txt").exists():
        raise SystemExit(f"attribution: ngspice failed in {folder}")
    return measure.read_table(folder / "step.txt")


def response(wave, clean):
    time = measure.column(wave, "time")
    values = {}
    for node in ("v(xadc.sample)", "v(xcore.hold)"):
        stepped = measure.column(wave, node)
        reference = np.interp(time, measure.column(clean, "time"), measure.column(clean, node))
        change = stepped - reference
        values[node] = [float(np.interp(STEP_AT + delay * 1e-9, time, change)) * 1e3 for delay in DELAYS_NS]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--extracted", action="store_true", help="whole response only, on the extraction")
    parser.add_argument("--step", type=float, default=-0.02)
    parser.add_argument("--channel", type=float, default=0.3)
    parser.add_argument("--replace", nargs="*", default=[], help="netlists whose subcircuits replace signoff's")
    parser.add_argument("--add", nargs="*", default=[], help="CELL:LINE elements added inside a cell")
    parser.add_argument("--reuse", action="store_true", help="the netlist of the last psrr_sweep run")
    parser.add_argument("--name", default="", help="run folder suffix")
    parser.add_argument("--probe", nargs="*", default=[], help="nodes to print just before the step")
    parser.add_argument("--groups", nargs="*",
                        help="only these groups, each NAME or LABEL=NAME, with cap: and mos: groups "
                             "for extracted elements (see quiet_parasitics)")
    parser.add_argument("--cached", action="store_true",
                        help="keep a run whose deck and netlist are unchanged")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    header, cells = netlist(args.corner, not args.extracted, args.reuse)
    for path in args.replace:
        cells = replaced_cell(cells, Path(path).read_text())
    for addition in args.add:
        cell, line = addition.split(":", 1)
        cells = added(cells, cell, line)
    if args.groups == ["none"]:
        groups = []
    elif args.extracted:
        # flat extractions keep only the instance groups and the groups of extracted elements
        groups = [group for group in args.groups or []
                  if group.split("=")[-1] in INSTANCE_GROUPS or group.split("=")[-1].startswith(("cap:", "mos:"))]
    elif args.groups:
        groups = args.groups
    else:
        # every group that finds its devices in this netlist
        groups = [group for group in list(DEVICE_GROUPS) + list(JUNCTION_GROUPS) + list(INSTANCE_GROUPS)
                  if applies(cells, group)]
    base = WORK / ("extracted" if args.extracted else "schematic") / (args.corner + args.name)
    specs = dict(group.split("=", 1) if "=" in group else (group, group) for group in groups)
    groups = list(specs)
    jobs = [("clean", None, 0), ("full", None, args.step)] + [(group, specs[group], args.step) for group in groups]
    with ThreadPoolExecutor(args.jobs) as pool:
        waves = dict(zip([name for name, _, _ in jobs], pool.map(
            lambda job: run(base / job[0], header, quiet_cells(cells, job[1]), job[1], job[2], args.probe,
                            args.channel, args.cached), jobs)))

    for probe in args.probe:
        time = measure.column(waves["clean"], "time")
        value = float(np.interp(STEP_AT - 1e-7, time, measure.column(waves["clean"], f"v({probe})")))
        print(f"{probe} = {value:.4f} V")
    full = response(waves["full"], waves["clean"])
    print(f"step {args.step * 1e3:+.0f} mV at {args.corner}, "
          f"{'extracted' if args.extracted else 'schematic'}; change in mV at each delay (ns)")
    print("| group | node | " + " | ".join(str(delay) for delay in DELAYS_NS) + " |")
    print("|---|---|" + "---|" * len(DELAYS_NS))
    for node, label in (("v(xadc.sample)", "sample"), ("v(xcore.hold)", "hold")):
        print(f"| all | {label} | " + " | ".join(f"{value:.3f}" for value in full[node]) + " |")
        for group in groups:
            quiet = response(waves[group], waves["clean"])[node]
            print(f"| {group} | {label} | "
                  + " | ".join(f"{whole - part:.3f}" for whole, part in zip(full[node], quiet)) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
