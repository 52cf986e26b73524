"""Plots of bench results for the datasheet."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nonslew import measure  # noqa: E402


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", type=Path, help="function.txt of a function bench run")
    parser.add_argument("image", type=Path)
    parser.add_argument("--title", default="function bench, schematic")
    args = parser.parse_args()
    function_plot(args.result, args.image, args.title)


if __name__ == "__main__":
    main()
