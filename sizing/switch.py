"""Hold-mode leakage of the switch devices at the fast corner, swept with ngspice."""

import argparse
import subprocess
import tempfile
from pathlib import Path

from gmid import MODELS, spiceinit

LENGTHS = [0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6]
OFFSET = 0.01


def deck(width, held, across):
    lines = ["hold leakage", f".lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_ff", ".temp 70"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"XM{index} D{index} 0 S 0 sg13_lv_nmos w={width} l={length}")
        lines.append(f"VD{index} D{index} 0 {held + across}")
    lines.append(f"VS S 0 {held}")
    saves = " ".join(f"i(VD{index})" for index in range(len(LENGTHS)))
    lines += [".control", "op", f"wrdata leak.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(width, held, across):
    """Drain current in A of an off NMOS (gate and bulk on VSS) for each length."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "leak.sp").write_text(deck(width, held, across))
        subprocess.run(["ngspice", "-b", "leak.sp"], cwd=folder, check=True,
                       capture_output=True, text=True)
        values = Path(folder, "leak.txt").read_text().split()
    return [abs(float(value)) for value in values[1::2]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inner-width", type=float, default=0.5e-6)
    parser.add_argument("--outer-width", type=float, default=2e-6)
    args = parser.parse_args()

    # inner device with only the buffer offset across it
    print("inner device, 10 mV across, pA")
    for held in (0.1, 0.5):
        currents = leakage(args.inner_width, held, OFFSET)
        row = "  ".join(f"L={length * 1e6:g}u {current * 1e12:6.2f}"
                        for length, current in zip(LENGTHS, currents))
        print(f"  held {held} V: {row}")

    # outer device with a full-scale step across it, carried by the guard
    currents = leakage(args.outer_width, 0.1, 0.4)
    row = "  ".join(f"L={length * 1e6:g}u {current * 1e12:6.0f}"
                    for length, current in zip(LENGTHS, currents))
    print(f"outer device, 0.4 V across, pA\n  {row}")


if __name__ == "__main__":
    main()
