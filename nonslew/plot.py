"""Plots of bench results for the datasheet."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nonslew import measure  # noqa: E402
from nonslew.post import (APERTURE_LEVELS, BAND, CYCLE, FIRST_EDGE,  # noqa: E402
                          SETTLE_EVENTS, STEP_DELAYS, STEP_POLARITIES, US, loop_gain,
                          supply_step_changes)

BAND_MV = BAND * 1e3
PSRR_LIMIT_DB = 40
PSRR_WIDEBAND_DB = 30       # own row, 1 kHz to 10 MHz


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
    save(figure, image)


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
    save(figure, image)


def settle_plot(folders, image, title):
    """Output error after the ADC's kick, both steps of the settle bench, one line per corner."""
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    for folder in folders:
        wave = measure.read_table(Path(folder) / "settle.txt")
        time = measure.column(wave, "time")
        out = measure.column(wave, "v(vout)")
        hold = measure.column(wave, "v(xdut.xip.xcore.hold)")
        for panel, (edge, end, initial, final) in zip(axes, SETTLE_EVENTS):
            # reference as in the settle figure: HOLD plus the offset at the end of the hold
            last = end - 0.1 * US
            offset = measure.sample(time, out, last)[0] - measure.sample(time, hold, last)[0]
            span, error = measure.window(time, out - hold - offset, edge, edge + 8 * US)
            panel.plot((span - edge) / US, error * 1e3, label=Path(folder).name, linewidth=0.8)
            panel.set_title(f"{initial:g} to {final:g} V", fontsize=8)
    for panel in axes:
        for level in (-BAND_MV, BAND_MV):
            panel.axhline(level, color="grey", linewidth=0.5, linestyle="--")
        panel.axvline(6, color="grey", linewidth=0.5)
        panel.set_yscale("symlog", linthresh=1.0)
        panel.set_ylim(-500, 500)
        panel.set_xlabel("time after the hold edge (us)")
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VOUT error (mV)")
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=9)
    save(figure, image)


def psrr_plot(folders, image, title):
    """Supply rejection in through mode, one line per corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for folder in folders:
        wave = measure.read_table(Path(folder) / "psrr_sweep.txt")
        axes.semilogx(measure.column(wave, "frequency"), measure.column(wave, "rejection_db"),
                      label=Path(folder).name, linewidth=0.8)
    axes.plot([1e3], [PSRR_LIMIT_DB], marker="v", color="black", linestyle="none",
              label="specification (1 kHz)")
    axes.plot([1e3, 10e6], [PSRR_WIDEBAND_DB] * 2, color="black", linestyle="--", linewidth=0.8,
              label="own row (1 kHz to 10 MHz)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, VDD to VOUT (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, image)


def supply_step_plot(folders, image, title):
    """Change of the ADC's held sample against the step's lead on its sampling instant,
    both polarities, one colour per corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    delays = np.array(STEP_DELAYS) * 1e9
    markers = {"fall": ("v", "--"), "rise": ("^", "-")}
    for index, folder in enumerate(folders):
        changes = supply_step_changes(measure.read_table(Path(folder) / "supply_step.txt"))
        for polarity, _ in STEP_POLARITIES:
            marker, style = markers[polarity]
            values = [changes[polarity, delay][0] * 1e3 for delay in STEP_DELAYS]
            axes.semilogx(delays, values, marker=marker, linestyle=style, linewidth=0.8,
                          color=f"C{index}", label=f"{Path(folder).name}, VDD {polarity}s")
    for level, label in ((BAND_MV, "0.4 mV band"), (-BAND_MV, None)):
        axes.axhline(level, color="grey", linewidth=0.5, linestyle="--", label=label)
    axes.axhline(0, color="grey", linewidth=0.3)
    axes.set_xlabel("step ahead of the ADC's sampling instant (ns)")
    axes.set_ylabel("change of the held sample (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, image)


def aperture_plot(result, image, title):
    """Pins and HOLD around the two hold edges at which the channel steps."""
    wave = measure.read_table(result)
    time = measure.column(wave, "time")
    track = measure.column(wave, "v(track)")
    pins = measure.falling_crossings(time, track, track.max() / 2)
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), dpi=100, sharex=True)
    # the channel steps at the hold edges of cycles 1 and 2, from the held level to the next
    for column in range(2):
        nominal = FIRST_EDGE + (column + 1) * CYCLE
        level, following = APERTURE_LEVELS[column], APERTURE_LEVELS[column + 1]
        label = f"{level:g} to {following:g} V"
        edge = pins[np.argmin(np.abs(pins - nominal))]
        start, stop = edge - 2e-9, edge + 20e-9
        for name, node in (("source", "v(source)"), ("VIN", "v(vin)"), ("TRACK", "v(track)"),
                           ("switch gate", "v(xdut.xip.xcore.xswitch_gate)")):
            span, value = measure.window(time, measure.column(wave, node), start, stop)
            axes[0, column].plot((span - edge) * 1e9, value, label=name, linewidth=0.8)
        span, hold = measure.window(time, measure.column(wave, "v(xdut.xip.xcore.hold)"),
                                    start, stop)
        axes[1, column].plot((span - edge) * 1e9, (hold - level) * 1e3, linewidth=0.8,
                             color="tab:red")
        axes[0, column].set_title(label, fontsize=8)
        axes[1, column].set_xlabel("time after TRACK falls (ns)")
    axes[0, 0].set_ylabel("voltage (V)")
    axes[1, 0].set_ylabel("HOLD error (mV)")
    axes[0, 1].legend(fontsize=7, loc="center right")
    for panel in axes.ravel():
        panel.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=9)
    save(figure, image)


def spectrum_plot(folder, image, title):
    """Held-sample spectra of the transistors and the model, side by side."""
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    for panel, (name, label) in zip(axes, [("transistor_spectrum.txt", "transistors"),
                                           ("model_spectrum.txt", "model, noise off")]):
        spectrum = measure.read_table(Path(folder) / name)
        bins, level = measure.column(spectrum, "bin"), measure.column(spectrum, "db")
        panel.vlines(bins, -160, level, linewidth=1.2)
        panel.set_title(label, fontsize=8)
        panel.set_xlabel("bin of 128 (fundamental 5)")
        panel.set_ylim(-140, 5)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dB below the fundamental")
    figure.suptitle(title, fontsize=9)
    save(figure, image)


def save(figure, image):
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


# kind: (plot, whether it takes one run folder per corner)
KINDS = {
    "function": (function_plot, False),
    "loop": (loop_plot, False),
    "aperture": (aperture_plot, False),
    "spectrum": (spectrum_plot, False),
    "settle": (settle_plot, True),
    "psrr": (psrr_plot, True),
    "supply_step": (supply_step_plot, True),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("result", type=Path, nargs="+",
                        help="the result file of a function or aperture run, or run folders "
                             "(spec/BENCH/CORNER) of stability, settle, psrr_sweep, supply_step "
                             "and model runs")
    parser.add_argument("image", type=Path)
    parser.add_argument("--title", default="schematic")
    args = parser.parse_args()
    plot, corners = KINDS[args.kind]
    if corners:
        plot(args.result, args.image, args.title)
    elif len(args.result) == 1:
        plot(args.result[0], args.image, args.title)
    else:
        parser.error(f"{args.kind} takes one result")


if __name__ == "__main__":
    main()
