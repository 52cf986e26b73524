import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nonslew import measure, model, post
from nonslew.post import US
ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "build/rtl/nonslew_ctrl.vvp"
CONTROLLER_CARD = "$ROOT/build/rtl/nonslew_ctrl.vvp"

# SINE RECORDS
SFDR_SAMPLES = 128
SFDR_FREQUENCY = 1953.125       # 5 cycles in 128 samples
SNDR_SAMPLES = 4096
SNDR_FREQUENCY = 157 / 4096 * 50e3      # prime count of cycles, so no sample repeats
SINE_OFFSET = 0.3
SINE_AMPLITUDE = 0.2
SNDR_SEED = 1

# HOLD SEQUENCE
# Channel held in cycles 0 to 6. Cycle 0 only sets the ADC capacitor. The
# holds at 0.5 V after 0.1 V and 0.1 V after 0.5 V give the full kick each way.
CHANNELS = [0.3, 0.1, 0.5, 0.1, 0.2, 0.4, 0.3]
RISE_CYCLE, FALL_CYCLE = 2, 3
PEDESTAL_BEFORE = 10e-9
PEDESTAL_AFTER = 90e-9
KICK_SPAN = 40e-9               # ADC switch and charge sharing, before the buffer answers
SLEW_SPAN = 20e-9               # slope window of the slew rate
DROOP_START, DROOP_STOP = 8 * US, 12 * US
STATIC_RANGE = (0.1, 0.5)


# DECKS
# every analog block and kit cell that the decks place, from signoff's netlist
CELLS = ["nonslew_core", "nonslew_bias", "nonslew_testmux", "sg13g2_inv_1", "sg13g2_buf_1"]

def includes(top_level):
    """Include lines that stand in for blocks/nonslew_core.sp."""
    folder = run_folder()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.IGNORECASE | re.MULTILINE))
    missing = [cell for cell in CELLS if cell not in {name.lower() for name in defined}]
    if missing:
        raise measure.MeasureError(f"{netlist} does not define {', '.join(missing)}: list them in the bench's cell")
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {netlist}"]
    if top_level:
        # ngspice lowercases the d_cosim card, path and all, so the controller's
        # library is linked into the run folder under a lowercase name
        text = (ROOT / "blocks/nonslew_ctrl.sp").read_text()
        if CONTROLLER_CARD not in text:
            raise measure.MeasureError(f"blocks/nonslew_ctrl.sp no longer names {CONTROLLER_CARD}")
        if not CONTROLLER.is_file():
            raise measure.MeasureError(f"{CONTROLLER} is missing: run make rtl")
        link = folder / CONTROLLER.name
        link.unlink(missing_ok=True)
        link.symlink_to(CONTROLLER)
        controller = folder / "nonslew_ctrl.sp"
        controller.write_text(text.replace(CONTROLLER_CARD, f"./{CONTROLLER.name}"))
        lines += [f".include {ROOT / 'blocks/nonslew_ip.sp'}", f".include {controller}",
                  f".include {ROOT / 'blocks/nonslew.sp'}"]
    lines.append(f".include {ROOT / 'benches/lib/interface.sp'}")
    return "\n".join(lines)


CONTROLS = """\
* SUPPLIES
Vsupply VDDS 0 {vdd}
Rsupply VDDS VDD 1
Vdrive VDRV 0 {vdd}
Xref VDD IREF bench_iref

* CONTROLS
* the switch is held on through THRU so the hold node has a DC level
Vclock CK_N 0 0
Vthru THRU_N 0 0
Vwen WEN_N 0 0
Vpower PD_N 0 {vdd}
Vsout SOUT_N 0 {vdd}
Vsmon SMON_N 0 {vdd}
Xdrive_ck CK CK_N VDRV 0 sg13g2_inv_1
Xdrive_thru THRU THRU_N VDRV 0 sg13g2_inv_1
Xdrive_wen WEN WEN_N VDRV 0 sg13g2_inv_1
Xdrive_pd PD PD_N VDRV 0 sg13g2_inv_1
Xdrive_sout SOUT SOUT_N VDRV 0 sg13g2_inv_1
Xdrive_smon SMON SMON_N VDRV 0 sg13g2_inv_1
"""


# The WTA is off, as the controller sets it in through mode. With it on, the operating
# point at slow once settled on a false state with the pull-up boosted and VOUT 29 mV
# above HOLD, after gmin and source stepping had failed.
THROUGH_CONTROLS = CONTROLS.replace("Vwen WEN_N 0 0", "Vwen WEN_N 0 {vdd}")


def static_deck():
    """Through-mode DC sweep, noise and loop gain, all closed by Vinject."""
    return f"""nonslew model: through-mode transfer, output noise and loop gain

{includes(False)}

{THROUGH_CONTROLS}
* INPUT AND LOAD
* the source resistor is noiseless, so only the IP's own noise is integrated
Vchannel SOURCE 0 dc 0.3 ac 1
Rsource SOURCE VIN 20k noisy=0
Cmux VIN 0 0.5p
Xadc VOUT VDRV VDRV 0 bench_adc
Xmeter ATB 0 bench_meter

* DEVICE
* The core's input current is read through Vsense. With the switch on, its
* admittance at 1 kHz is the drawn hold capacitance with everything on the node.
Vsense VIN VCORE dc 0
Vinject FB VOUT dc 0 ac 0
Xcore VDD VDD 0 VCORE VOUT FB CK THRU IBT IB2 IBW IBPK WEN 0 0 PD IMON nonslew_core
Xbias VDD 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD 0 VOUT IMON ATB SOUT SMON nonslew_testmux

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vchannel 0.1 0.5 0.005
wrdata model_static.txt v(xcore.hold) v(vout)
noise v(vout) vchannel dec 20 1 100meg
ac lin 1 1k 1k
let onoise_total = noise2.onoise_total
let hold_capacitance = abs(imag(i(vsense) / v(vcore))) / (2 * pi * 1e3)
wrdata model_noise.txt onoise_total hold_capacitance
alter vchannel acmag = 0
alter vinject acmag = 1
ac dec 40 10 100meg
let re_h = real(v(vout)/v(fb))
let im_h = imag(v(vout)/v(fb))
wrdata model_loop.txt re_h im_h
.endc
.end
"""


def wta_deck():
    """The WTA's tail current against its input difference, loop open."""
    return f"""nonslew model: WTA tail current against INP minus FB, loop open

{includes(False)}

{CONTROLS}
Vforce WFORCE_N 0 {{vdd}}
Vforcefb WFORCEFB_N 0 {{vdd}}
Xdrive_force WFORCE WFORCE_N VDRV 0 sg13g2_inv_1
Xdrive_forcefb WFORCEFB WFORCEFB_N VDRV 0 sg13g2_inv_1

* INPUT AND LOAD
Vchannel SOURCE 0 dc 0.3
Xsource SOURCE VIN 0 bench_source
Xadc VOUT VDRV VDRV 0 bench_adc
Xmeter ATB 0 bench_meter

* DEVICE
* VDDT through an ammeter, so the tail units' current is read directly
Vtail VDD VDDT 0
Vfeedback FB 0 dc 0.3
Xcore VDD VDDT 0 VIN VOUT FB CK THRU IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD IMON nonslew_core
Xbias VDD 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD 0 VOUT IMON ATB SOUT SMON nonslew_testmux

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfeedback 0.15 0.45 0.001
let tail = i(vtail)
wrdata model_wta.txt v(xcore.hold) v(fb) tail
.endc
.end
"""


def pwl(points):
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def cycles_deck():
    """Normal cycles through the controller: pedestal, leakage, tracking and the ADC's kick."""
    channel = [(0, CHANNELS[0])]
    for cycle, level in enumerate(CHANNELS[1:]):
        moved = model.FIRST_EDGE + cycle * model.CYCLE + 0.1 * US
        channel += [(moved, CHANNELS[cycle]), (moved + 10e-9, level)]
    stop = model.FIRST_EDGE + (len(CHANNELS) - 1) * model.CYCLE + DROOP_STOP
    return f"""nonslew model: normal cycles over five held levels

{includes(True)}

* SUPPLIES
Xsupply VDD VDRV IREF bench_supply

* PINS
Vtrack TRACK_N 0 pulse({{vdd}} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 {{vdd}}
Vreset RST_N_N 0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.501u 0)
Vmode0 TM0_N 0 {{vdd}}
Vmode1 TM1_N 0 {{vdd}}
Vpower PD_N 0 {{vdd}}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
* each moves to the next channel 100 ns after a hold edge
Vchannel SOURCE 0 pwl({pwl(channel)})
Xsource SOURCE VIN 0 bench_source

* ADC
Vacquire ACQ_S 0 pulse(0 {{vdd}} 9.1u 1n 1n 5.9u 20u)
Xadc VOUT ACQ_S VDRV 0 bench_adc

* DEVICE
Xdut VDD 0 VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew
Xmeter ATB 0 bench_meter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xip.xcore.hold)
tran 10n {stop / US:g}u uic
wrdata model_cycles.txt v(vin) v(vout) v(xdut.xip.xcore.hold)
.endc
.end
"""


def record_deck():
    """The sfdr bench's own deck, pointed at the extracted core."""
    source = ROOT / "benches/sfdr.sp"
    lines = source.read_text().splitlines()
    out = [lines[0]]
    replaced = False
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            name = words[1]
            if name == "blocks/nonslew_core.sp":
                out.append(includes(True))
                replaced = True
            elif name not in ("blocks/nonslew_ip.sp", "blocks/nonslew_ctrl.sp", "blocks/nonslew.sp",
                              "benches/lib/interface.sp"):
                raise measure.MeasureError(f"{source}: unexpected include {name}")
            continue
        if line.strip() == ".control":
            out += [line, "set num_threads=1"]
            continue
        out.append(line)
    if not replaced:
        raise measure.MeasureError(f"{source}: no include of the core to replace")
    return "\n".join(out) + "\n"


# RUNS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|cannot open|unable to open|mismatched xspice",
                     re.IGNORECASE | re.MULTILINE)


def check_log(name, text):
    """Raise on an ngspice log that shows a failed or aborted analysis."""
    found = FAILURE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise measure.MeasureError(f"{name}: ngspice reports '{line.strip()}'")


def start(name, text):
    folder = run_folder()
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(name, job):
    # the log is read while ngspice runs, because a co-simulation that failed to
    # load leaves ngspice running without end
    process, log = job
    path = run_folder() / f"{name}.log"
    while True:
        try:
            code = process.wait(timeout=2)
            break
        except subprocess.TimeoutExpired:
            try:
                check_log(name, path.read_text(errors="replace"))
            except measure.MeasureError:
                process.kill()
                process.wait()
                log.close()
                raise
    log.close()
    text = path.read_text(errors="replace")
    if code != 0:
        raise measure.MeasureError(f"{name}: ngspice exited with {code}")
    check_log(name, text)


def simulate(name, text):
    finish(name, start(name, text))


# EXTRACTION

def fit_static(hold, out):
    """Offset, gain, second and third-order terms of the transfer about the centre."""
    hold = np.asarray(hold, dtype=float)
    out = np.asarray(out, dtype=float)
    inside = (hold >= STATIC_RANGE[0] - 1e-9) & (hold <= STATIC_RANGE[1] + 1e-9)
    if inside.sum() < 8:
        raise measure.MeasureError("fewer than eight points of the transfer in 0.1 to 0.5 V")
    offset = hold[inside] - model.CENTRE
    third, second, gain, constant = np.polyfit(offset, out[inside] - model.CENTRE, 3)
    return {"buffer_offset": constant, "buffer_gain": gain, "buffer_second": second,
            "buffer_third": third}


def fit_levels(levels, values, order):
    """Polynomial in the level about the centre, lowest coefficient first."""
    levels = np.asarray(levels, dtype=float)
    if len(set(np.round(levels, 6))) <= order:
        raise measure.MeasureError(f"an order {order} fit needs {order + 1} distinct levels")
    return np.polyfit(levels - model.CENTRE, np.asarray(values, dtype=float), order)[::-1]


def pedestals(time, hold, edges):
    before = measure.sample(time, hold, np.asarray(edges) - PEDESTAL_BEFORE)
    after = measure.sample(time, hold, np.asarray(edges) + PEDESTAL_AFTER)
    return before, after - before


def tracking_tau(time, hold, start, stop, final):
    """Time constant of the hold node's approach to final.

    The log of the error is fitted from 10% of the step down to 1%, or to the
    end of the window where the switch is too slow to get there.
    """
    time, hold = measure.window(time, hold, start, stop)
    error = np.maximum(np.abs(hold - final), 1e-12)
    step = error[0]
    if step <= 1e-9:
        raise measure.MeasureError("the hold node starts at its final value")
    below = np.nonzero(error <= 0.1 * step)[0]
    if len(below) == 0:
        raise measure.MeasureError("the hold node never comes within 10% of the step")
    first = below[0]
    reached = np.nonzero(error <= 0.01 * step)[0]
    last = reached[0] if len(reached) else len(error) - 1
    if last - first < 2:
        raise measure.MeasureError("fewer than three points between 10% and 1% of the step")
    rate = np.polyfit(time[first:last + 1], np.log(error[first:last + 1]), 1)[0]
    if rate >= 0:
        raise measure.MeasureError("the hold node does not approach its final value")
    return -1 / rate


def kick(time, out, edge, previous):
    """Share of the difference to the ADC's last sample that lands on VOUT, and its instant."""
    opening = edge + model.WINDOW_OPEN
    before = measure.sample(time, out, opening - 5e-9)[0]
    if abs(previous - before) < 1e-3:
        raise measure.MeasureError("the ADC's last sample is too close to VOUT to kick it")
    instants, after = measure.window(time, out, opening, opening + KICK_SPAN)
    direction = 1.0 if previous > before else -1.0
    index = int(np.argmax(direction * after))
    return (after[index] - before) / (previous - before), instants[index]


def slew_rate(time, out, start, stop, rising):
    """Steepest slope of VOUT in one direction, each slope taken over SLEW_SPAN."""
    count = int(round((stop - start) / 5e-9)) + 1
    grid = np.linspace(start, stop, count)
    value = measure.sample(time, out, grid)
    span = int(round(SLEW_SPAN / (grid[1] - grid[0])))
    if span < 1 or len(grid) <= span:
        raise measure.MeasureError("the slew window is shorter than the slope span")
    slopes = (value[span:] - value[:-span]) / (grid[span:] - grid[:-span])
    rate = float(np.max(slopes) if rising else -np.min(slopes))
    if rate <= 0:
        raise measure.MeasureError("VOUT does not move in the expected direction")
    return rate


def dead_zones(difference, tail):
    """INP minus FB at which the tail current is halfway to its peak, on each side."""
    difference = np.asarray(difference, dtype=float)
    tail = np.abs(np.asarray(tail, dtype=float))
    order = np.argsort(difference)
    difference, tail = difference[order], tail[order]
    if difference[0] >= 0 or difference[-1] <= 0:
        raise measure.MeasureError("the sweep does not cross zero difference")
    quiescent = float(np.interp(0.0, difference, tail))
    zones = {}
    for name, side in (("dead_zone_rise", difference > 0), ("dead_zone_fall", difference < 0)):
        size, current = np.abs(difference[side]), tail[side]
        order = np.argsort(size)
        size, current = size[order], current[order]
        peak = float(current.max())
        if peak < 2 * quiescent:
            raise measure.MeasureError(f"{name}: the tail is never boosted")
        threshold = (quiescent + peak) / 2
        index = int(np.nonzero(current >= threshold)[0][0])
        if index == 0:
            zones[name] = float(size[0])
            continue
        fraction = (threshold - current[index - 1]) / (current[index] - current[index - 1])
        zones[name] = float(size[index - 1] + fraction * (size[index] - size[index - 1]))
    return quiescent, zones


# BENCH

def emit(name, value):
    print(f"{name} = {value:.6g}")


def cycle_edges(count):
    return model.FIRST_EDGE + model.CYCLE * np.arange(count)


def extract(folder):
    """Model parameters from the three block runs in folder."""
    params = {}

    # STATIC TRANSFER
    static = measure.read_table(folder / "model_static.txt")
    params.update(fit_static(measure.column(static, "v(xcore.hold)"), measure.column(static, "v(vout)")))

    # NOISE AND HOLD CAPACITANCE
    noise = measure.read_table(folder / "model_noise.txt")
    params["buffer_noise"] = float(measure.column(noise, "onoise_total")[-1])
    params["hold_capacitance"] = float(measure.column(noise, "hold_capacitance")[-1])
    params["temp"] = float(environment("SIGNOFF_TEMP"))

    # LOOP GAIN
    frequency, loop = post.loop_gain(measure.read_table(folder / "model_loop.txt"))
    params["gbw"] = measure.unity_frequency(frequency, loop.real, loop.imag)
    extras = {"loop_gain_db": 20 * math.log10(abs(loop[0])),
              "pm_deg": measure.phase_margin(frequency, loop.real, loop.imag)}

    # WTA DEAD ZONE
    wta = measure.read_table(folder / "model_wta.txt")
    quiescent, zones = dead_zones(measure.column(wta, "v(xcore.hold)") - measure.column(wta, "v(fb)"),
                                  measure.column(wta, "tail"))
    params.update(zones)
    extras["tail_quiescent_na"] = quiescent * 1e9

    # HOLDS
    cycles = measure.read_table(folder / "model_cycles.txt")
    time = measure.column(cycles, "time")
    hold = measure.column(cycles, "v(xdut.xip.xcore.hold)")
    out = measure.column(cycles, "v(vout)")
    edges = cycle_edges(len(CHANNELS))
    levels, steps = pedestals(time, hold, edges[1:])
    params["pedestal"], params["pedestal_slope"], params["pedestal_curvature"] = fit_levels(levels, steps, 2)
    rates = [measure.slope(time, hold, edge + DROOP_START, edge + DROOP_STOP) for edge in edges[1:]]
    params["droop_rate"], params["droop_rate_slope"] = fit_levels(levels, rates, 1)

    # TRACKING
    taus = []
    for cycle in (RISE_CYCLE, FALL_CYCLE):
        begin = edges[cycle] - model.TRACK
        taus.append(tracking_tau(time, hold, begin, edges[cycle] - 0.5 * US, levels[cycle - 1]))
    (params["track_tau"], params["track_tau_slope"]) = fit_levels(
        [CHANNELS[RISE_CYCLE], CHANNELS[FALL_CYCLE]], taus, 1)

    # KICK AND SLEW
    shares = []
    for cycle, rising in ((RISE_CYCLE, True), (FALL_CYCLE, False)):
        previous = measure.sample(time, out, edges[cycle - 1] + model.WINDOW_CLOSE)[0]
        share, instant = kick(time, out, edges[cycle], previous)
        shares.append(share)
        name = "slew_rise" if rising else "slew_fall"
        params[name] = slew_rate(time, out, instant, instant + 2 * US, rising)
    params["kick_share"] = float(np.mean(shares))
    return model.Parameters.load({name: float(value) for name, value in params.items()}), extras


def block_runs(beside=False):
    """The short decks, two at a time, or one at a time beside the long record."""
    if beside:
        simulate("model_cycles", cycles_deck())
        simulate("model_static", static_deck())
        simulate("model_wta", wta_deck())
        return
    first = start("model_cycles", cycles_deck())
    try:
        simulate("model_static", static_deck())
        simulate("model_wta", wta_deck())
    except BaseException:
        first[0].kill()
        first[0].wait()
        raise
    finish("model_cycles", first)


def held_record(params, frequency, count, seed=None):
    source = model.sine(SINE_OFFSET, SINE_AMPLITUDE, frequency)
    return model.run(params, source, count + 1, seed=seed)[1:]


def write_spectrum(path, samples):
    bins, level = model.spectrum_db(samples)
    lines = ["bin db"] + [f"{index} {value:.4f}" for index, value in zip(bins, level)]
    path.write_text("\n".join(lines) + "\n")


def report(params, extras):
    for name, value in params.as_dict().items():
        emit(name, value)
    for name, value in extras.items():
        emit(name, value)
    emit("ktc_noise_uv", model.ktc(params) * 1e6)
    emit("noise_uv", measure.total_noise(params.buffer_noise, model.ktc(params)) * 1e6)


def fit():
    folder = run_folder()
    block_runs()
    params, extras = extract(folder)
    report(params, extras)
    samples = held_record(params, SFDR_FREQUENCY, SFDR_SAMPLES)
    write_spectrum(folder / "model_spectrum.txt", samples)
    emit("sfdr_db", measure.sfdr_db(samples))
    emit("sndr_db", model.sndr_db(held_record(params, SNDR_FREQUENCY, SNDR_SAMPLES, SNDR_SEED)))


def compare():
    folder = run_folder()
    record = start("model_record", record_deck())
    try:
        block_runs(beside=True)
        params, extras = extract(folder)
    except BaseException:
        # the record runs for minutes, so it is stopped rather than left behind
        record[0].kill()
        record[0].wait()
        raise
    finish("model_record", record)

    # the record deck writes sfdr.txt like the sfdr bench
    transistors = post.held_samples(measure.read_table(folder / "sfdr.txt"), 1, SFDR_SAMPLES)
    modelled = held_record(params, SFDR_FREQUENCY, SFDR_SAMPLES)
    write_spectrum(folder / "model_spectrum.txt", modelled)
    write_spectrum(folder / "transistor_spectrum.txt", transistors)

    report(params, extras)
    model_sfdr = measure.sfdr_db(modelled)
    transistor_sfdr = measure.sfdr_db(transistors)
    emit("sfdr_db", model_sfdr)
    emit("transistor_sfdr_db", transistor_sfdr)
    emit("sfdr_error_db", abs(model_sfdr - transistor_sfdr))
    emit("sndr_db", model.sndr_db(held_record(params, SNDR_FREQUENCY, SNDR_SAMPLES, SNDR_SEED)))


COMMANDS = {"fit": fit, "compare": compare}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m nonslew.model_bench {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]]()
    except (measure.MeasureError, model.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
