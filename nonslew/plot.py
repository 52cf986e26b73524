"""Plots of bench results for the datasheet."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nonslew import measure  # noqa: E402
from nonslew.post import loop_gain  # noqa: E402


def function_plot(result, image, title):
    wave = measure.read_table(result)
    time = measure.column(wave, "time") * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time, measure.column(wave, "v(vin)"), label="VIN", linewidth=0.8)
    axes.plot(time, measure.column(wave, "v(xdut.xip.xcore.hold)"), label="HOLD", linewidth=0.8)
    axes.plot(time, measure.column(wave, "v(vout)"), label="VOUT", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


def loop_plot(folder, image, title, level="0.3"):
    """Loop gain magnitude and phase of the stability bench's four states."""
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100,
                                                        sharex=True)
    labels = {"quiescent": "WTA quiescent", "inp": "INP-wins peak", "fb": "FB-wins peak",
              "bus": "test bus on"}
    for state, label in labels.items():
        frequency, loop = loop_gain(measure.read_table(Path(folder) / f"loop_{state}_{level}.txt"))
        magnitude_axes.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label,
                                linewidth=0.8)
        phase_axes.semilogx(frequency, measure.loop_phase(loop), linewidth=0.8)
    magnitude_axes.axhline(0, color="grey", linewidth=0.5)
    phase_axes.axhline(-180, color="grey", linewidth=0.5)
    magnitude_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.set_title(title, fontsize=9)
    magnitude_axes.legend(fontsize=7)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["function", "loop"])
    parser.add_argument("result", type=Path,
                        help="function.txt of a function run, or the run folder of a stability run")
    parser.add_argument("image", type=Path)
    parser.add_argument("--title", default="schematic")
    args = parser.parse_args()
    if args.kind == "function":
        function_plot(args.result, args.image, args.title)
    else:
        loop_plot(args.result, args.image, args.title)


if __name__ == "__main__":
    main()
