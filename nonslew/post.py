"""Figures of the transient and AC benches, printed as name = number.

Run after a deck, in the project root, with SIGNOFF_DIR naming the run folder:
python3 -m nonslew.post BENCH
"""

import os
import sys
from pathlib import Path

import numpy as np

from nonslew import measure

US = 1e-6
BAND = 0.4e-3

# BENCH TIMING
# The decks place hold edges at 9 us plus whole 20 us cycles. The multiplexer
# and the ADC window move 100 ns after an edge, and the window closes at 6 us.
FIRST_EDGE = 9 * US
CYCLE = 20 * US
WINDOW_CLOSE = 6 * US
FUNCTION_CHANNELS = [0.1, 0.5, 0.3, 0.45, 0.15, 0.5, 0.1, 0.3]
SFDR_SAMPLES = 128
PSRR_SAMPLES = 50
PSRR_AMPLITUDE = 20e-3
PSRR_FREQUENCY = 1e3
SETTLE_EVENTS = [(29 * US, 69 * US, 0.1, 0.5), (77 * US, 117 * US, 0.5, 0.1)]  # edge, end, from, to
APERTURE_LEVELS = [0.1, 0.5, 0.1, 0.5]  # held levels of the aperture bench's cycles 1 to 4
APERTURE_SKEW = 0.2e-9
ADC_SETTLED = 0.5 * US      # after the window closes, when the ADC's sample no longer moves
ADC_INSTANT = 6.0015 * US   # after the hold edge, ACQ through mid-supply

# SUPPLY DISTURBANCES
BOUNCE = 20e-3
BOUNCE_PERIOD = 1 / 1.103125e6
BOUNCE_PHASES = 16          # bounced cycles, each a sixteenth of a period later
SUPPLY_STEP = 20e-3
STEP_CHANNELS = [0.5, 0.1, 0.45, 0.15, 0.3, 0.4, 0.2]
STEP_DELAYS = [20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6]  # step before the ADC's instant
STEP_POLARITIES = [("fall", -1), ("rise", 1)]   # cycles 8 to 14, then 15 to 21
STEP_RETURN = 1 * US        # after the ADC's instant
SUPPLY_TOLERANCE = 0.1      # of a step or bounce, on VDD


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def table(name):
    return measure.read_table(run_folder() / name)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def edges(first_cycle, count):
    return FIRST_EDGE + CYCLE * (first_cycle + np.arange(count))


# TRANSIENT ACCURACY

def settle():
    wave = table("settle.txt")
    time = measure.column(wave, "time")
    out = measure.column(wave, "v(vout)")
    hold = measure.column(wave, "v(xdut.xip.xcore.hold)")
    settling, error_6us, peaks = [], [], []
    for edge, end, initial, final in SETTLE_EVENTS:
        # reference is the hold node plus the offset at the end of the long hold
        last = end - 0.1 * US
        offset = measure.sample(time, out, last)[0] - measure.sample(time, hold, last)[0]
        reference = hold + offset
        inside = time <= last
        settling.append(measure.settling_time(time[inside], out[inside], reference[inside],
                                              edge, BAND))
        error = out - reference
        error_6us.append(abs(measure.sample(time, error, edge + WINDOW_CLOSE)[0]))
        peaks.append(measure.overshoot(time[inside], error[inside], 0.0, edge + 0.1 * US,
                                       initial - final))
    emit("settling_us", measure.worst(settling) / US)
    emit("error_6us_mv", measure.worst(error_6us) * 1e3)
    emit("overshoot_mv", measure.worst(peaks) * 1e3)


def held_samples(wave, first_cycle, count, node="v(vout)"):
    time = measure.column(wave, "time")
    return measure.sample(time, measure.column(wave, node),
                          edges(first_cycle, count) + WINDOW_CLOSE)


def sfdr():
    samples = held_samples(table("sfdr.txt"), 1, SFDR_SAMPLES)
    emit("sfdr_db", measure.sfdr_db(samples))


def psrr():
    wave = table("psrr.txt")
    instants = edges(1, PSRR_SAMPLES) + WINDOW_CLOSE
    samples = held_samples(wave, 1, PSRR_SAMPLES)
    response = measure.sine_amplitude(instants, samples, PSRR_FREQUENCY)
    emit("psrr_db", measure.rejection_db(PSRR_AMPLITUDE, response))
    emit("psrr_response_uv", response * 1e6)


def droop():
    wave = table("droop.txt")
    time = measure.column(wave, "time")
    hold = measure.column(wave, "v(xdut.xip.xcore.hold)")
    figures = []
    for name, edge in (("high", 29 * US), ("low", 49 * US)):
        rate = measure.slope(time, hold, edge + 8 * US, edge + 12 * US)
        figures.append(abs(rate) * 12 * US)
        emit(f"droop_{name}_mv", figures[-1] * 1e3)
    emit("droop_mv", measure.worst(figures) * 1e3)


def noise():
    wave = table("noise.txt")
    buffer_rms = float(measure.column(wave, "onoise_total")[-1])
    capacitance = float(measure.column(wave, "hold_capacitance")[-1])
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temp):
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    sampled = measure.ktc_noise(temp, capacitance)
    emit("buffer_noise_uv", buffer_rms * 1e6)
    emit("ktc_noise_uv", sampled * 1e6)
    emit("noise_uv", measure.total_noise(buffer_rms, sampled) * 1e6)


# WHOLE CIRCUIT

def function():
    wave = table("function.txt")
    # cycle 0 tracks the last channel, so every measured sample follows a step
    samples = held_samples(wave, 1, len(FUNCTION_CHANNELS))
    errors = np.abs(samples - np.array(FUNCTION_CHANNELS))
    emit("error_mv", measure.worst(errors) * 1e3)

    # TRACK pin to the switch gate, both through mid-supply
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    time = measure.column(wave, "time")
    delay = measure.delays(time, measure.column(wave, "v(track)"),
                           measure.column(wave, "v(xdut.xip.xcore.xswitch_gate)"),
                           vdd / 2, vdd / 2)
    emit("switch_delay_ns", measure.worst(delay) * 1e9)


def bounce_phases(time, vdd, level, instants):
    """Phase of the bounce at each instant, in periods after VDD last rose through level."""
    rises = measure.falling_crossings(time, -vdd, -level)
    phases = []
    for instant in instants:
        earlier = rises[(rises <= instant) & (rises > instant - 1.1 * BOUNCE_PERIOD)]
        if len(earlier) == 0:
            raise measure.MeasureError(f"no rising edge of the bounce in the period before "
                                       f"{instant / US:g} us")
        phases.append((instant - earlier[-1]) / BOUNCE_PERIOD)
    return np.array(phases)


def bounce():
    """Held samples of the bounced cycles against the same channels in the clean cycles."""
    wave = table("bounce.txt")
    time = measure.column(wave, "time")
    vdd = measure.column(wave, "v(vdd)")
    count = len(FUNCTION_CHANNELS)
    clean_instants = edges(1, count) + WINDOW_CLOSE + ADC_SETTLED
    bounced_instants = edges(1 + count, BOUNCE_PHASES) + WINDOW_CLOSE + ADC_SETTLED

    # VDD quiet in the clean cycles, bounced in the others
    _, quiet = measure.window(time, vdd, FIRST_EDGE, clean_instants[-1])
    if np.ptp(quiet) > BOUNCE / 4:
        raise measure.MeasureError(f"VDD moves by {np.ptp(quiet) * 1e3:.3g} mV in the clean cycles")
    _, bounced = measure.window(time, vdd, bounced_instants[0] - CYCLE, bounced_instants[-1])
    if abs(np.ptp(bounced) - BOUNCE) > SUPPLY_TOLERANCE * BOUNCE:
        raise measure.MeasureError(f"the bounce on VDD is {np.ptp(bounced) * 1e3:.3g} mV "
                                   f"peak to peak, not {BOUNCE * 1e3:g} mV")

    # sixteen phases a sixteenth apart, at the ADC's instants
    middle = 0.5 * (bounced.max() + bounced.min())
    phases = bounce_phases(time, vdd, middle, edges(1 + count, BOUNCE_PHASES) + ADC_INSTANT)
    drift = phases - phases[0] - np.arange(BOUNCE_PHASES) / BOUNCE_PHASES
    if np.max(np.abs(drift - np.round(drift))) > 0.02:
        raise measure.MeasureError("the bounced samples do not step by a sixteenth of a period")

    repeats = BOUNCE_PHASES // count
    for name, node in (("bounce", "v(xadc.sample)"), ("hold_bounce", "v(xdut.xip.xcore.hold)")):
        values = measure.column(wave, node)
        clean = np.tile(measure.sample(time, values, clean_instants), repeats)
        change = np.abs(measure.sample(time, values, bounced_instants) - clean)
        if name == "bounce":
            bench, shifted = measure.worst(change[0::2]), measure.worst(change[1::2])
            emit("bounce_bench_phases_mv", bench * 1e3)
            emit("bounce_shifted_phases_mv", shifted * 1e3)
        emit(f"{name}_mv", measure.worst(change) * 1e3)


def delay_name(delay):
    return f"{delay / US:g}us" if delay >= US else f"{delay * 1e9:g}ns"


def supply_step_changes(wave):
    """Changes of the ADC's sample and of the hold node in each stepped cycle against its
    clean cycle, by polarity and delay. VDD must show each step where the deck puts it."""
    time = measure.column(wave, "time")
    vdd = measure.column(wave, "v(vdd)")
    count = len(STEP_CHANNELS)
    clean = edges(1, count)
    changes = {}
    for set_index, (polarity, sign) in enumerate(STEP_POLARITIES):
        stepped = edges(1 + count * (set_index + 1), count)
        for clean_edge, edge, delay in zip(clean, stepped, STEP_DELAYS):
            name = f"{polarity} {delay_name(delay)}"

            # VDD before, during and after the step, against the clean cycle
            checks = ((-1.5 * delay, 0.0), (-0.5 * delay, sign * SUPPLY_STEP),
                      (STEP_RETURN + ADC_SETTLED, 0.0))
            for offset, expected in checks:
                instants = np.array([clean_edge, edge]) + ADC_INSTANT + offset
                clean_vdd, stepped_vdd = measure.sample(time, vdd, instants)
                if abs(stepped_vdd - clean_vdd - expected) > SUPPLY_TOLERANCE * SUPPLY_STEP:
                    raise measure.MeasureError(
                        f"VDD of the {name} step is {(stepped_vdd - clean_vdd) * 1e3:.3g} mV "
                        f"from the clean cycle {offset / US:g} us from the ADC's instant, "
                        f"not {expected * 1e3:g} mV")

            instants = np.array([clean_edge, edge]) + WINDOW_CLOSE + ADC_SETTLED
            changes[polarity, delay] = tuple(
                np.diff(measure.sample(time, measure.column(wave, node), instants))[0]
                for node in ("v(xadc.sample)", "v(xdut.xip.xcore.hold)"))
    return changes


def supply_step():
    changes = supply_step_changes(table("supply_step.txt"))
    for (polarity, delay), (sample_change, _) in changes.items():
        emit(f"step_{polarity}_{delay_name(delay)}_mv", sample_change * 1e3)
    emit("hold_step_mv", measure.worst([abs(hold) for _, hold in changes.values()]) * 1e3)
    emit("step_mv", measure.worst([abs(sample) for sample, _ in changes.values()]) * 1e3)


def aperture():
    wave = table("aperture.txt")
    time = measure.column(wave, "time")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is not set")

    # the first two steps must fall at the TRACK pin's edge
    source = measure.column(wave, "v(source)")
    middle = np.mean(APERTURE_LEVELS[:2])
    steps = np.sort(np.concatenate([measure.falling_crossings(time, source, middle),
                                    measure.falling_crossings(time, -source, -middle)]))
    pins = measure.falling_crossings(time, measure.column(wave, "v(track)"), vdd / 2)
    for name, edge in zip(("rise", "fall"), edges(1, 2)):
        step = [instant for instant in steps if abs(instant - edge) < 0.1 * US]
        pin = [instant for instant in pins if abs(instant - edge) < 0.1 * US]
        if len(step) != 1 or len(pin) != 1:
            raise measure.MeasureError(f"no single step and TRACK edge near {edge / US:g} us")
        skew = step[0] - pin[0]
        if abs(skew) > APERTURE_SKEW:
            raise measure.MeasureError(f"the {name} step lies {skew * 1e9:.3g} ns from the edge")
        emit(f"skew_{name}_ns", skew * 1e9)

    # steps at the edge against their 100 ns late references
    samples = held_samples(wave, 1, len(APERTURE_LEVELS))
    errors = samples[:2] - np.array(APERTURE_LEVELS[:2])
    emit("edge_error_rise_mv", errors[0] * 1e3)
    emit("edge_error_fall_mv", errors[1] * 1e3)
    emit("aperture_rise_mv", (samples[0] - samples[2]) * 1e3)
    emit("aperture_fall_mv", (samples[1] - samples[3]) * 1e3)
    emit("edge_error_mv", measure.worst(np.abs(errors)) * 1e3)


def startup():
    wave = table("startup.txt")
    release = 20 * US
    count = 6
    samples = held_samples(wave, 1, count)
    settled = np.abs(samples - samples[-1]) <= BAND
    if not settled[-2]:
        raise measure.MeasureError("the held samples had not settled by the end of the run")
    first = count - 1
    while first > 0 and settled[first - 1]:
        first -= 1
    instants = edges(1, count) + WINDOW_CLOSE
    emit("wake_us", (instants[first] - release) / US)


# PRODUCTION TEST MODES

def exthold():
    wave = table("exthold.txt")
    time = measure.column(wave, "time")
    hold = measure.column(wave, "v(xdut.xip.xcore.hold)")
    bus = measure.column(wave, "v(atb)")
    normal_edge, extended_edge = 49 * US, 89 * US
    normal = measure.slope(time, hold, normal_edge + 8 * US, normal_edge + 12 * US)
    extended = measure.slope(time, bus, extended_edge + 8 * US, extended_edge + 256 * US)
    if normal == 0:
        raise measure.MeasureError("the normal hold shows no leakage to compare")
    emit("normal_slope_uv_per_us", normal * 1e6 * US)
    emit("extended_slope_uv_per_us", extended * 1e6 * US)
    emit("leakage_mismatch_pct", abs(extended - normal) / abs(normal) * 100)


def loop_gain(wave):
    """Frequency and loop gain of a stability file, minus the response from FB to OUT."""
    response = measure.column(wave, "re_h") + 1j * measure.column(wave, "im_h")
    return measure.column(wave, "frequency"), -response


def stability():
    cases = {}
    for state in ("quiescent", "inp", "fb", "bus"):
        for level in ("0.1", "0.3", "0.5"):
            frequency, loop = loop_gain(table(f"loop_{state}_{level}.txt"))
            cases[state, level] = (measure.phase_margin(frequency, loop.real, loop.imag),
                                   measure.unity_frequency(frequency, loop.real, loop.imag))
    worst = {state: measure.worst([cases[state, level][0] for level in ("0.1", "0.3", "0.5")],
                                  larger_is_worse=False)
             for state in ("quiescent", "inp", "fb", "bus")}
    emit("pm_quiescent_deg", worst["quiescent"])
    emit("pm_peak_inp_deg", worst["inp"])
    emit("pm_peak_fb_deg", worst["fb"])
    emit("pm_peak_deg", min(worst["inp"], worst["fb"]))
    emit("pm_test_bus_deg", worst["bus"])
    emit("unity_quiescent_khz", cases["quiescent", "0.3"][1] / 1e3)


BENCHES = {name: globals()[name] for name in (
    "settle", "sfdr", "psrr", "droop", "noise", "function", "startup", "exthold", "stability",
    "aperture", "bounce", "supply_step")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nonslew.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except measure.MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
