import math

import numpy as np
import pytest

from nonslew import post

US = 1e-6


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def held_wave(values, first_cycle=1, stop=None):
    """Staircase that holds each value from its hold edge to the next."""
    edges = post.edges(first_cycle, len(values))
    stop = stop or edges[-1] + 10 * US
    time = np.linspace(0, stop, 200001)
    wave = np.full_like(time, values[0])
    for edge, value in zip(edges, values):
        wave[time >= edge] = value
    return time, wave


# SETTLING

def settle_wave(tau_rise, tau_fall):
    time = np.linspace(0, 117 * US, 117001)
    hold = np.where(time < 69 * US, 0.5, 0.1) - 2e-6 * time / US
    out = hold + 3e-3
    for edge, tau, kick in ((29 * US, tau_rise, -0.35), (77 * US, tau_fall, 0.35)):
        after = time >= edge + 0.1 * US
        out = out + np.where(after & (time < edge + 40 * US),
                             kick * np.exp(-(time - edge - 0.1 * US) / tau), 0.0)
    return time, out, hold


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_picks_the_slower_event(run, capsys, slow_first):
    fast, slow = 0.3 * US, 0.6 * US
    time, out, hold = settle_wave(slow, fast) if slow_first else settle_wave(fast, slow)
    write(run, "settle.txt", {"time": time, "v(vout)": out, "v(xdut.xip.xcore.hold)": hold})
    post.settle()
    printed = figures(capsys)
    expected = 0.1 + 0.6 * math.log(0.35 / 0.4e-3)
    assert printed["settling_us"] == pytest.approx(expected, rel=0.01)
    assert printed["error_6us_mv"] == pytest.approx(
        350 * math.exp(-5.9 / 0.6), rel=0.02)


# HELD SAMPLES

def test_sfdr_of_held_sine(run, capsys):
    index = np.arange(post.SFDR_SAMPLES)
    values = 0.3 + 0.2 * np.sin(2 * math.pi * 5 * index / 128)
    values += 0.2e-3 * np.sin(2 * math.pi * 10 * index / 128)
    time, wave = held_wave(values)
    write(run, "sfdr.txt", {"time": time, "v(vout)": wave})
    post.sfdr()
    assert figures(capsys)["sfdr_db"] == pytest.approx(60.0, abs=0.05)


def test_psrr_of_held_ripple(run, capsys):
    instants = post.edges(1, post.PSRR_SAMPLES) + post.WINDOW_CLOSE
    values = 0.3 + 0.2e-3 * np.sin(2 * math.pi * 1e3 * instants)
    time, wave = held_wave(values)
    write(run, "psrr.txt", {"time": time, "v(vout)": wave})
    post.psrr()
    assert figures(capsys)["psrr_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_droop_takes_the_worse_level(run, capsys, worse):
    time = np.linspace(0, 62 * US, 62001)
    rates = {"high": -10.0, "low": 4.0} if worse == "high" else {"high": -4.0, "low": 10.0}
    hold = np.where(time < 49 * US, 0.5 + rates["high"] * time, 0.1 + rates["low"] * time)
    write(run, "droop.txt", {"time": time, "v(xdut.xip.xcore.hold)": hold})
    post.droop()
    assert figures(capsys)["droop_mv"] == pytest.approx(10.0 * 12 * US * 1e3, rel=1e-6)


def test_function_error_and_delay(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    values = np.array(post.FUNCTION_CHANNELS) + 1e-3
    values[4] -= 3.5e-3
    time, wave = held_wave(values)
    edges = post.edges(0, 9)
    track = np.where(np.any([(time >= edge - 8 * US) & (time < edge) for edge in edges], axis=0),
                     1.2, 0.0)
    gate = np.where(np.any([(time >= edge - 8 * US) & (time < edge + 3e-9) for edge in edges],
                           axis=0), 1.6, 0.0)
    write(run, "function.txt", {"time": time, "v(vout)": wave, "v(track)": track,
                                "v(xdut.xip.xcore.xswitch_gate)": gate})
    post.function()
    printed = figures(capsys)
    assert printed["error_mv"] == pytest.approx(2.5, rel=1e-6)
    assert printed["switch_delay_ns"] == pytest.approx(3.0, abs=1.0)


def aperture_wave(held, skew=0.0):
    """Channel steps at the first two hold edges and 100 ns after the next two, 1 ns ramps."""
    edges = post.edges(0, 5)
    ramp = 0.5e-9
    track_points = [(0.0, 0.0)]
    for edge in edges:
        track_points += [(edge - 8 * US, 0.0), (edge - 8 * US + 2 * ramp, 1.2),
                         (edge - ramp, 1.2), (edge + ramp, 0.0)]
    source_points = [(0.0, 0.1)]
    level = 0.1
    for edge, late in zip(edges[1:], (0, 0, 0.1 * US, 0.1 * US)):
        instant = edge + late + skew
        source_points += [(instant - ramp, level), (instant + ramp, 0.6 - level)]
        level = 0.6 - level
    time_out, out = held_wave(held, stop=96 * US)
    time = np.union1d(time_out, [point[0] for point in track_points + source_points])
    return {"time": time,
            "v(source)": np.interp(time, *zip(*source_points)),
            "v(track)": np.interp(time, *zip(*track_points)),
            "v(vout)": np.interp(time, time_out, out)}


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_aperture_errors_and_worse(run, capsys, monkeypatch, worse):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    rise, fall = (1.5e-3, -0.6e-3) if worse == "rise" else (0.6e-3, -1.5e-3)
    held = [0.1 + rise, 0.5 + fall, 0.1 + 0.2e-3, 0.5 - 0.1e-3]
    write(run, "aperture.txt", aperture_wave(held))
    post.aperture()
    printed = figures(capsys)
    assert printed["edge_error_rise_mv"] == pytest.approx(rise * 1e3, abs=1e-3)
    assert printed["edge_error_fall_mv"] == pytest.approx(fall * 1e3, abs=1e-3)
    assert printed["aperture_rise_mv"] == pytest.approx(rise * 1e3 - 0.2, abs=1e-3)
    assert printed["aperture_fall_mv"] == pytest.approx(fall * 1e3 + 0.1, abs=1e-3)
    assert printed["edge_error_mv"] == pytest.approx(1.5, abs=1e-3)
    assert abs(printed["skew_rise_ns"]) < 0.02 and abs(printed["skew_fall_ns"]) < 0.02


def test_aperture_step_off_the_edge_fails(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write(run, "aperture.txt", aperture_wave([0.1, 0.5, 0.1, 0.5], skew=2e-9))
    with pytest.raises(post.measure.MeasureError, match="from the edge"):
        post.aperture()


def test_aperture_garbled_result_fails(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (run / "aperture.txt").write_text("time v(source) v(track) v(vout)\n0 0.1 nan 0.1\n")
    assert post.main(["aperture"]) == 1
    assert "aperture" in capsys.readouterr().err


def test_startup_finds_the_first_settled_sample(run, capsys):
    values = [0.0, 0.25, 0.3002, 0.3001, 0.3, 0.3]
    time, wave = held_wave(values)
    write(run, "startup.txt", {"time": time, "v(vout)": wave})
    post.startup()
    # the third sample (edge at 69 us, read at 75 us) lies 0.2 mV from the last
    assert figures(capsys)["wake_us"] == pytest.approx(55.0)


def test_noise_adds_ktc(run, capsys):
    write(run, "noise.txt", {"frequency": np.array([1e3]),
                             "onoise_total": np.array([100e-6]),
                             "hold_capacitance": np.array([4e-12])})
    post.noise()
    printed = figures(capsys)
    assert printed["ktc_noise_uv"] == pytest.approx(32.2, rel=0.01)
    assert printed["noise_uv"] == pytest.approx(math.hypot(100, 32.2), rel=0.01)


def test_exthold_compares_slopes(run, capsys):
    time = np.linspace(0, 346 * US, 34601)
    hold = 0.5 - 1.0 * time
    bus = 0.5 - 1.2 * time
    write(run, "exthold.txt", {"time": time, "v(xdut.xip.xcore.hold)": hold, "v(atb)": bus})
    post.exthold()
    assert figures(capsys)["leakage_mismatch_pct"] == pytest.approx(20.0, rel=1e-6)


# SUPPLY BOUNCE

BOUNCE_START = 176.949 * US


def square(time, period, start=BOUNCE_START, amplitude=post.BOUNCE):
    """1.2 V with a square wave from start on, high in the first half of each period."""
    phase = np.mod((time - start) / period, 1.0)
    bounce = np.where(phase < 0.5, amplitude / 2, -amplitude / 2)
    return 1.2 + np.where(time >= start, bounce, 0.0)


def bounce_result(folder, sample_change, hold_change, period=post.BOUNCE_PERIOD, **bounce):
    """The function sequence three times, with the last sixteen samples moved by their changes."""
    count = len(post.FUNCTION_CHANNELS)
    time, clean = held_wave(np.tile(post.FUNCTION_CHANNELS, 3))
    columns = {"time": time, "v(vdd)": square(time, period, **bounce)}
    for node, changes in (("v(xadc.sample)", sample_change), ("v(xdut.xip.xcore.hold)", hold_change)):
        _, shift = held_wave(np.concatenate([np.zeros(count), changes]))
        columns[node] = clean + shift
    write(folder, "bounce.txt", columns)


def bounce_changes(worse):
    """Sixteen changes whose largest lies among the bench's phases (even) or the shifted ones."""
    changes = np.array([0.1, -0.2, 0.05, 0.3, -0.15, 0.0, 0.25, -0.1,
                        0.12, -0.05, 0.2, 0.08, -0.3, 0.1, 0.02, -0.04]) * 1e-3
    if worse == "bench":
        changes[6] = -0.55e-3
    else:
        changes[9] = 0.55e-3
    return changes


@pytest.mark.parametrize("worse", ["bench", "shifted"])
def test_bounce_takes_the_worse_phase_set(run, capsys, worse):
    changes = bounce_changes(worse)
    bounce_result(run, changes, -changes / 10)
    post.bounce()
    printed = figures(capsys)
    bench, shifted = (0.55, 0.3) if worse == "bench" else (0.3, 0.55)
    assert printed["bounce_bench_phases_mv"] == pytest.approx(bench, abs=1e-6)
    assert printed["bounce_shifted_phases_mv"] == pytest.approx(shifted, abs=1e-6)
    assert printed["bounce_mv"] == pytest.approx(0.55, abs=1e-6)
    assert printed["hold_bounce_mv"] == pytest.approx(0.055, abs=1e-6)


def test_bounce_compares_with_the_same_channel(run, capsys):
    # every bounced sample reads its channel exactly, so a shifted comparison would show steps
    bounce_result(run, np.zeros(16), np.zeros(16))
    post.bounce()
    assert figures(capsys)["bounce_mv"] == pytest.approx(0.0, abs=1e-9)


def test_bounce_at_eighths_fails(run):
    bounce_result(run, np.zeros(16), np.zeros(16), period=1 / 1.10625e6)
    with pytest.raises(post.measure.MeasureError, match="sixteenth"):
        post.bounce()


def test_bounce_missing_on_vdd_fails(run):
    bounce_result(run, np.zeros(16), np.zeros(16), amplitude=0.0)
    with pytest.raises(post.measure.MeasureError, match="peak to peak"):
        post.bounce()


def test_bounce_in_the_clean_cycles_fails(run):
    bounce_result(run, np.zeros(16), np.zeros(16), start=100 * US)
    with pytest.raises(post.measure.MeasureError, match="clean cycles"):
        post.bounce()


def test_bounce_without_sample_column_fails(run, capsys):
    time, _ = held_wave(np.tile(post.FUNCTION_CHANNELS, 3))
    write(run, "bounce.txt", {"time": time, "v(vdd)": square(time, post.BOUNCE_PERIOD),
                              "v(xdut.xip.xcore.hold)": np.full_like(time, 0.3)})
    assert post.main(["bounce"]) == 1
    assert "no column v(xadc.sample)" in capsys.readouterr().err


def test_bounce_short_record_fails(run, capsys):
    # the old sixteen-cycle record ends before the last bounced sample
    time = np.linspace(0, 336 * US, 336001)
    level = np.full_like(time, 0.3)
    write(run, "bounce.txt", {"time": time, "v(vdd)": square(time, post.BOUNCE_PERIOD),
                              "v(xadc.sample)": level, "v(xdut.xip.xcore.hold)": level})
    assert post.main(["bounce"]) == 1
    assert "outside the record" in capsys.readouterr().err


# SUPPLY STEP

def step_points(signs):
    """PWL of the steps on VDD, one per stepped cycle, each polarity with its own sign."""
    count = len(post.STEP_CHANNELS)
    points = [(0.0, 0.0)]
    for set_index, sign in enumerate(signs):
        stepped = post.edges(1 + count * (set_index + 1), count) + post.ADC_INSTANT
        for instant, delay in zip(stepped, post.STEP_DELAYS):
            level = sign * post.SUPPLY_STEP
            points += [(instant - delay - 1e-9, 0.0), (instant - delay + 1e-9, level),
                       (instant + post.STEP_RETURN - 1e-9, level),
                       (instant + post.STEP_RETURN + 1e-9, 0.0)]
    return points


def step_result(folder, sample_change, hold_change, signs=(-1, 1), stop=440 * US):
    """Seven channels three times on a 10 ns grid, the last fourteen samples moved."""
    count = len(post.STEP_CHANNELS)
    points = step_points(signs)
    time = np.union1d(np.linspace(0, stop, int(round(stop / 10e-9)) + 1),
                      [instant for instant, _ in points if instant <= stop])
    edges = post.edges(1, 3 * count)

    def staircase(values):
        wave = np.full_like(time, values[0])
        for edge, value in zip(edges, values):
            wave[time >= edge] = value
        return wave

    clean = staircase(np.tile(post.STEP_CHANNELS, 3))
    columns = {"time": time, "v(vdd)": 1.2 + np.interp(time, *zip(*points))}
    for node, changes in (("v(xadc.sample)", sample_change), ("v(xdut.xip.xcore.hold)", hold_change)):
        columns[node] = clean + staircase(np.concatenate([np.zeros(count), changes]))
    write(folder, "supply_step.txt", columns)


def step_changes(worse):
    """Fourteen signed changes, falling steps first, with the largest in the given polarity."""
    fall = [-0.31, -0.22, -0.15, -0.08, 0.03, 0.02, -0.01]
    rise = [0.27, 0.2, 0.13, 0.07, -0.04, -0.02, 0.01]
    if worse == "fall":
        fall[1] = -0.45
    else:
        rise[2] = 0.45
    return np.array(fall + rise) * 1e-3


@pytest.mark.parametrize("worse", ["fall", "rise"])
def test_supply_step_signed_changes_and_worst(run, capsys, worse):
    changes = step_changes(worse)
    step_result(run, changes, changes / 5)
    post.supply_step()
    printed = figures(capsys)
    names = ["20ns", "50ns", "100ns", "200ns", "500ns", "1us", "2us"]
    expected = dict(zip([f"step_fall_{name}_mv" for name in names] +
                        [f"step_rise_{name}_mv" for name in names], changes * 1e3))
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-6), name
    assert printed["step_mv"] == pytest.approx(0.45, abs=1e-6)
    assert printed["hold_step_mv"] == pytest.approx(0.09, abs=1e-6)


def test_supply_step_without_steps_fails(run):
    step_result(run, np.zeros(14), np.zeros(14), signs=(0, 0))
    with pytest.raises(post.measure.MeasureError, match="fall 20ns step"):
        post.supply_step()


def test_supply_step_swapped_polarity_fails(run):
    step_result(run, np.zeros(14), np.zeros(14), signs=(1, -1))
    with pytest.raises(post.measure.MeasureError, match="not -20 mV"):
        post.supply_step()


def test_supply_step_short_record_fails(run, capsys):
    # the last stepped sample is read at 435.5 us
    step_result(run, np.zeros(14), np.zeros(14), stop=430 * US)
    assert post.main(["supply_step"]) == 1
    assert "outside the record" in capsys.readouterr().err


def test_supply_step_without_vdd_fails(run, capsys):
    time = np.linspace(0, 440 * US, 4401)
    level = np.full_like(time, 0.3)
    write(run, "supply_step.txt", {"time": time, "v(xadc.sample)": level,
                                   "v(xdut.xip.xcore.hold)": level})
    assert post.main(["supply_step"]) == 1
    assert "no column v(vdd)" in capsys.readouterr().err


# LOOP GAIN

def test_stability_worst_over_levels(run, capsys):
    frequency = np.logspace(1, 8, 281)
    s = 1j * frequency
    for state, second in (("quiescent", 1e6), ("inp", 5e5), ("fb", 3e5), ("bus", 4e5)):
        for level, gain in (("0.1", 1e3), ("0.3", 2e3), ("0.5", 1e3)):
            loop = gain / ((1 + s / 100) * (1 + s / second))
            write(run, f"loop_{state}_{level}.txt",
                  {"frequency": frequency, "re_h": -loop.real, "im_h": -loop.imag})
    post.stability()
    printed = figures(capsys)
    assert printed["pm_peak_deg"] == printed["pm_peak_fb_deg"]
    assert printed["pm_peak_fb_deg"] < printed["pm_peak_inp_deg"] < printed["pm_quiescent_deg"]


# MISSING INPUT

def test_missing_result_fails(run, capsys):
    assert post.main(["sfdr"]) == 1
    assert "no such result file" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["nothing"]) == 2
