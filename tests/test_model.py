import math

import numpy as np
import pytest

from nonslew import measure, model, model_bench
from nonslew.measure import MeasureError
from nonslew.model import ParameterError

US = 1e-6

IDEAL = {
    "track_tau": 1e-12, "track_tau_slope": 0.0,
    "pedestal": 0.0, "pedestal_slope": 0.0, "pedestal_curvature": 0.0,
    "droop_rate": 0.0, "droop_rate_slope": 0.0,
    "buffer_offset": 0.0, "buffer_gain": 1.0, "buffer_second": 0.0, "buffer_third": 0.0,
    "kick_share": 0.0, "slew_rise": 1e9, "slew_fall": 1e9,
    "dead_zone_rise": 0.0, "dead_zone_fall": 0.0, "gbw": 1e9,
    "buffer_noise": 0.0, "hold_capacitance": 4e-12, "temp": 27.0,
}


def ideal(**changes):
    return model.Parameters.load({**IDEAL, **changes})


def edges(count):
    return model.FIRST_EDGE + model.CYCLE * np.arange(count)


def ramp(count):
    """Source that reaches 0.1 V at the first hold edge and 0.5 V at the last."""
    first, last = edges(count)[[0, -1]]
    return lambda time: 0.1 + 0.4 * (np.asarray(time) - first) / (last - first)


# IDEAL TRACK-AND-HOLD

def test_ideal_returns_its_input():
    source = model.sine(0.3, 0.2, 1953.125)
    samples = model.run(ideal(), source, 64)
    assert samples == pytest.approx(source(edges(64)), abs=1e-8)


def test_ideal_noise_is_seeded():
    params = ideal(buffer_noise=100e-6)
    source = model.sine(0.3, 0.2, 1953.125)
    first = model.run(params, source, 32, seed=5)
    assert np.array_equal(first, model.run(params, source, 32, seed=5))
    assert not np.array_equal(first, model.run(params, source, 32, seed=6))
    assert model.run(params, source, 32) == pytest.approx(source(edges(32)), abs=1e-8)


def test_noise_adds_ktc_and_buffer_noise():
    params = ideal(buffer_noise=150e-6, hold_capacitance=4e-12)
    samples = model.run(params, lambda time: np.full_like(np.asarray(time), 0.3), 4000, seed=2)
    expected = math.hypot(150e-6, math.sqrt(measure.BOLTZMANN * 300.15 / 4e-12))
    assert np.std(samples) == pytest.approx(expected, rel=0.05)


# PEDESTAL, DROOP AND GAIN

def test_pedestal_and_gain_give_offset_and_slope():
    params = ideal(pedestal=2e-3, buffer_gain=0.99)
    count = 41
    levels = ramp(count)(edges(count))
    samples = model.run(params, ramp(count), count)
    slope, intercept = np.polyfit(levels - model.CENTRE, samples, 1)
    assert slope == pytest.approx(0.99, abs=1e-9)
    assert intercept == pytest.approx(0.3 + 0.99 * 2e-3, abs=1e-9)


def test_pedestal_follows_the_held_level():
    params = ideal(pedestal=-1e-3, pedestal_slope=0.01, pedestal_curvature=0.05)
    assert model.pedestal(params, 0.5) == pytest.approx(-1e-3 + 0.002 + 0.002, abs=1e-12)
    assert model.pedestal(params, 0.1) == pytest.approx(-1e-3 - 0.002 + 0.002, abs=1e-12)


def test_droop_runs_to_the_sampling_instant():
    params = ideal(droop_rate=-10.0, buffer_offset=1e-3)
    samples = model.run(params, lambda time: np.full_like(np.asarray(time), 0.3), 3)
    assert samples == pytest.approx(0.3 + 1e-3 - 10.0 * 6 * US, abs=1e-12)


def test_droop_rate_slope_sign():
    params = ideal(droop_rate=1.0, droop_rate_slope=5.0)
    assert model.droop_rate(params, 0.5) == pytest.approx(2.0)
    assert model.droop_rate(params, 0.1) == pytest.approx(0.0)


def test_slow_tracking_leaves_the_step_unfinished():
    params = ideal(track_tau=4 * US)
    samples = model.run(params, lambda time: np.full_like(np.asarray(time), 0.4), 2)
    assert samples[0] == pytest.approx(0.4 * (1 - math.exp(-2)), rel=1e-6)
    assert samples[1] == pytest.approx(0.4 - (0.4 - samples[0]) * math.exp(-2), rel=1e-6)


# HARMONICS

def test_cubic_gives_its_third_harmonic():
    params = ideal(buffer_third=0.5)
    samples = model.run(params, model.sine(0.3, 0.2, 1953.125), 128)
    bins, level = model.spectrum_db(samples)
    fundamental = 0.2 + 0.75 * 0.5 * 0.2 ** 3
    third = 0.5 * 0.2 ** 3 / 4
    assert level[bins == 15][0] == pytest.approx(20 * math.log10(third / fundamental), abs=0.1)
    assert measure.sfdr_db(samples) == pytest.approx(-20 * math.log10(third / fundamental), abs=0.1)


def test_square_term_gives_the_second_harmonic():
    params = ideal(buffer_second=0.02)
    samples = model.run(params, model.sine(0.3, 0.2, 1953.125), 128)
    bins, level = model.spectrum_db(samples)
    second = 0.02 * 0.2 ** 2 / 2
    assert level[bins == 10][0] == pytest.approx(20 * math.log10(second / 0.2), abs=0.1)


# RECOVERY FROM THE KICK

def test_slew_then_linear_settling_rising():
    params = ideal(slew_rise=1e6, dead_zone_rise=0.02, gbw=1e5)
    # 0.28 us of slew to the dead zone, then 5.62 us at a 1.5915 us time constant
    assert model.recover(params, -0.3, 5.9 * US) == pytest.approx(-5.855e-4, rel=1e-3)


def test_slew_then_linear_settling_falling():
    params = ideal(slew_fall=0.5e6, dead_zone_fall=0.03, gbw=1e5)
    # 0.54 us of slew, then 5.36 us
    assert model.recover(params, 0.3, 5.9 * US) == pytest.approx(1.0338e-3, rel=1e-3)


def test_slew_that_does_not_finish():
    params = ideal(slew_rise=1e4, dead_zone_rise=0.02)
    assert model.recover(params, -0.3, 5.9 * US) == pytest.approx(-0.241, rel=1e-9)


def test_error_inside_the_dead_zone_settles_linearly():
    params = ideal(dead_zone_fall=0.05, gbw=1e5)
    expected = 0.01 * math.exp(-2 * math.pi * 1e5 * 2 * US)
    assert model.recover(params, 0.01, 2 * US) == pytest.approx(expected, rel=1e-9)


def test_kick_share_reaches_the_sample():
    params = ideal(kick_share=0.5, slew_rise=1e4, slew_fall=2e4, dead_zone_rise=0.01,
                   dead_zone_fall=0.01)
    levels = [0.1, 0.5, 0.1]
    source = lambda time: np.take(levels, np.searchsorted(edges(3), time).clip(0, 2))  # noqa: E731
    samples = model.run(params, source, 3)
    # the ADC starts at 0 V, then holds each sample
    assert samples[1] - 0.5 == pytest.approx(-(0.5 * (0.5 - samples[0]) - 1e4 * 5.9 * US), rel=1e-6)
    assert samples[2] - 0.1 == pytest.approx(0.5 * (samples[1] - 0.1) - 2e4 * 5.9 * US, rel=1e-6)


# PARAMETERS

def test_missing_parameter_fails():
    values = dict(IDEAL)
    del values["gbw"]
    with pytest.raises(ParameterError, match="gbw"):
        model.Parameters.load(values)


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError, match="gain_db"):
        model.Parameters.load({**IDEAL, "gain_db": 60.0})


@pytest.mark.parametrize("name, value", [
    ("gbw", "375k"), ("buffer_gain", None), ("pedestal", float("nan")),
    ("droop_rate", float("inf")), ("buffer_offset", True), ("slew_rise", [1e6]),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ParameterError, match=name):
        model.Parameters.load({**IDEAL, name: value})


@pytest.mark.parametrize("name, value", [
    ("gbw", -1e5), ("hold_capacitance", 0.0), ("slew_fall", -1e6), ("track_tau", -1e-7),
    ("dead_zone_rise", -0.01), ("buffer_noise", -1e-6), ("buffer_gain", -1.0),
    ("kick_share", 1.2), ("kick_share", -0.1), ("temp", -300.0),
])
def test_wrong_sign_fails(name, value):
    with pytest.raises(ParameterError, match=name):
        model.Parameters.load({**IDEAL, name: value})


def test_tracking_constant_negative_inside_the_range_fails():
    with pytest.raises(ParameterError):
        model.Parameters.load({**IDEAL, "track_tau": 1e-7, "track_tau_slope": 1e-6})


def test_signed_parameters_may_be_negative():
    params = ideal(pedestal=-1e-3, droop_rate=-1.0, buffer_offset=-2e-3, buffer_third=-0.1)
    assert params.pedestal == -1e-3


# SPECTRA

def test_sndr_of_a_sine_and_one_harmonic():
    index = np.arange(4096)
    samples = 0.3 + np.sin(2 * np.pi * 157 * index / 4096) + 0.01 * np.sin(2 * np.pi * 471 * index / 4096)
    assert model.sndr_db(samples) == pytest.approx(40.0, abs=1e-6)


def test_sndr_counts_the_nyquist_bin_once():
    index = np.arange(4096)
    samples = np.sin(2 * np.pi * 157 * index / 4096) + 0.01 * np.cos(np.pi * index)
    # a full-amplitude tone at Nyquist has twice the power of a sine of that amplitude
    assert model.sndr_db(samples) == pytest.approx(40.0 - 10 * math.log10(2), abs=1e-6)


def test_sndr_of_white_noise():
    index = np.arange(4096)
    noise = np.random.default_rng(3).normal(0.0, 1e-3, 4096)
    samples = 0.2 * np.sin(2 * np.pi * 157 * index / 4096) + noise
    assert model.sndr_db(samples) == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / 1e-3), abs=0.2)


@pytest.mark.parametrize("samples", [[0.1] * 4096, [1.0, float("nan")] * 64, [0.1, 0.2] * 4])
def test_sndr_rejects_a_record_without_a_figure(samples):
    with pytest.raises(MeasureError):
        model.sndr_db(samples)


def test_spectrum_in_db_of_the_largest_bin():
    index = np.arange(128)
    samples = 0.2 * np.sin(2 * np.pi * 5 * index / 128) + 2e-4 * np.sin(2 * np.pi * 10 * index / 128)
    bins, level = model.spectrum_db(samples)
    assert bins[0] == 1 and bins[-1] == 64
    assert level[bins == 5][0] == pytest.approx(0.0)
    assert level[bins == 10][0] == pytest.approx(-60.0, abs=1e-6)


# PARAMETER EXTRACTION

def test_fit_static_recovers_a_cubic():
    hold = np.linspace(0.05, 0.55, 101)
    offset = hold - 0.3
    out = 0.3 - 1e-4 + 0.999 * offset + 6e-4 * offset ** 2 - 5e-4 * offset ** 3
    out = np.where(hold > 0.5, out + 0.05, out)     # outside the range, left out of the fit
    fitted = model_bench.fit_static(hold, out)
    assert fitted["buffer_offset"] == pytest.approx(-1e-4, abs=1e-10)
    assert fitted["buffer_gain"] == pytest.approx(0.999, abs=1e-9)
    assert fitted["buffer_second"] == pytest.approx(6e-4, abs=1e-8)
    assert fitted["buffer_third"] == pytest.approx(-5e-4, abs=1e-7)


def test_fit_levels_lowest_first_and_needs_enough_levels():
    levels = [0.1, 0.2, 0.3, 0.4, 0.5]
    values = [2e-3 - 1e-2 * (level - 0.3) + 0.05 * (level - 0.3) ** 2 for level in levels]
    assert model_bench.fit_levels(levels, values, 2) == pytest.approx([2e-3, -1e-2, 0.05])
    with pytest.raises(MeasureError):
        model_bench.fit_levels([0.1, 0.1, 0.5], [0, 0, 1], 2)


def test_pedestals_step_at_each_edge():
    time = np.linspace(0, 60 * US, 60001)
    hold = np.full_like(time, 0.1)
    hold[time >= 29 * US] = 0.5 - 1e-3
    hold[time >= 49 * US] = 0.2 + 2e-3
    hold[(time >= 20 * US) & (time < 29 * US)] = 0.5
    hold[(time >= 40 * US) & (time < 49 * US)] = 0.2
    levels, steps = model_bench.pedestals(time, hold, [29 * US, 49 * US])
    assert levels == pytest.approx([0.5, 0.2])
    assert steps == pytest.approx([-1e-3, 2e-3])


@pytest.mark.parametrize("initial, final", [(0.1, 0.5), (0.5, 0.1)])
def test_tracking_tau_of_an_exponential(initial, final):
    time = np.linspace(0, 8 * US, 8001)
    tau = 0.12 * US
    hold = final + (initial - final) * np.exp(-time / tau)
    assert model_bench.tracking_tau(time, hold, 0.0, 7.5 * US, final) == pytest.approx(tau, rel=1e-3)


def test_tracking_tau_of_a_switch_too_slow_to_finish():
    time = np.linspace(0, 8 * US, 8001)
    tau = 2 * US
    hold = 0.5 - 0.4 * np.exp(-time / tau)
    assert model_bench.tracking_tau(time, hold, 0.0, 7.5 * US, 0.5) == pytest.approx(tau, rel=1e-3)


def test_tracking_tau_without_a_step_fails():
    time = np.linspace(0, 8 * US, 801)
    with pytest.raises(MeasureError):
        model_bench.tracking_tau(time, np.full_like(time, 0.3), 0.0, 7.5 * US, 0.3)


def kicked_wave(before, previous, share, rate):
    edge = 49 * US
    time = np.linspace(edge, edge + 3 * US, 30001)
    opening = edge + model.WINDOW_OPEN
    kicked = before + share * (previous - before)
    direction = 1.0 if before > kicked else -1.0
    moving = np.clip(kicked + direction * rate * (time - opening), min(kicked, before), max(kicked, before))
    return time, edge, np.where(time < opening, before, moving)


@pytest.mark.parametrize("before, previous, rate", [(0.5, 0.1, 1e6), (0.1, 0.5, 4e6)])
def test_kick_share_and_slew_rate(before, previous, rate):
    time, edge, out = kicked_wave(before, previous, 0.88, rate)
    share, instant = model_bench.kick(time, out, edge, previous)
    assert share == pytest.approx(0.88, abs=1e-3)
    assert instant == pytest.approx(edge + model.WINDOW_OPEN, abs=2e-9)
    rising = before > previous
    assert model_bench.slew_rate(time, out, instant, instant + 2 * US, rising) == pytest.approx(rate, rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.slew_rate(time, out, instant, instant + 2 * US, not rising)


def test_kick_needs_a_difference():
    time, edge, out = kicked_wave(0.3, 0.3, 0.88, 1e6)
    with pytest.raises(MeasureError):
        model_bench.kick(time, out, edge, 0.3)


def test_dead_zones_on_each_side():
    difference = np.linspace(-0.15, 0.15, 301)
    quiescent, peak = 250e-9, 2.7e-6
    tail = np.where(difference > 0.04, peak, quiescent)
    tail = np.where(difference < -0.03, 2.0e-6, tail)
    found, zones = model_bench.dead_zones(difference, -tail)
    assert found == pytest.approx(quiescent)
    assert zones["dead_zone_rise"] == pytest.approx(0.0405, abs=1e-3)
    assert zones["dead_zone_fall"] == pytest.approx(0.0305, abs=1e-3)


def test_dead_zones_without_a_boost_fail():
    difference = np.linspace(-0.15, 0.15, 301)
    with pytest.raises(MeasureError):
        model_bench.dead_zones(difference, np.full_like(difference, 250e-9))


# NGSPICE LOGS

CLEAN_LOG = """Circuit: nonslew model: normal cycles over five held levels

Reducing trtol to 1 for xspice 'A' devices
Instance: a.xdut.xip.xctrl.actrl   Message: WARNING: output scheduled with impossible delay
No. of Data Rows : 17286
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    model_bench.check_log("cycles", CLEAN_LOG)


@pytest.mark.parametrize("line", [
    "Error: no such vector onoise_total",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05, timestep = 1.25e-20",
    "tran simulation(s) aborted",
    "Error on line 12 :",
    "/run/build/rtl/nonslew_ctrl.vvp: Unable to open input file.",
    "Instance: a.xdut.xip.xctrl.actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.",
])
def test_failed_log_fails(line):
    with pytest.raises(MeasureError, match="cycles"):
        model_bench.check_log("cycles", CLEAN_LOG + line + "\n")


def signoff_netlist(folder, cells=model_bench.CELLS):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in cells))
    return netlist


def test_record_deck_keeps_the_sfdr_conditions(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    netlist = signoff_netlist(tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    controller = tmp_path / "build" / "nonslew_ctrl.vvp"
    controller.parent.mkdir()
    controller.write_text("")
    monkeypatch.setattr(model_bench, "CONTROLLER", controller)
    deck = model_bench.record_deck()
    assert deck.splitlines()[0].startswith("nonslew sfdr")
    assert "blocks/nonslew_core.sp" not in deck
    assert ".include /run/header.spice" in deck and f".include {netlist}" in deck
    assert "blocks/nonslew_bias.sp" not in deck and "blocks/nonslew_testmux.sp" not in deck
    assert "sin(0.3 0.2 1953.125)" in deck and "tran 100n 2576u uic" in deck
    assert "set num_threads=1" in deck
    card = (tmp_path / "nonslew_ctrl.sp").read_text()
    assert "$ROOT" not in card and 'sim_args=["./nonslew_ctrl.vvp"]' in card
    assert (tmp_path / "nonslew_ctrl.vvp").resolve() == controller


def test_record_deck_needs_the_built_controller(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(tmp_path)))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(model_bench, "CONTROLLER", tmp_path / "missing.vvp")
    with pytest.raises(MeasureError, match="make rtl"):
        model_bench.record_deck()


def test_record_deck_needs_the_controller_card(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(tmp_path)))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "nonslew_ctrl.sp").write_text(".subckt nonslew_ctrl VDD VSS\n.ends nonslew_ctrl\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no longer names"):
        model_bench.includes(True)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        model_bench.environment("SIGNOFF_HEADER")


def test_decks_need_every_block_from_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    cells = [cell for cell in model_bench.CELLS if cell != "nonslew_bias"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(tmp_path, cells)))
    with pytest.raises(MeasureError, match="nonslew_bias"):
        model_bench.static_deck()


def test_static_deck_turns_the_wta_off(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_netlist(tmp_path)))
    deck = model_bench.static_deck()
    assert "Vwen WEN_N 0 {vdd}" in deck and "Vwen WEN_N 0 0" not in deck
    assert "Vwen WEN_N 0 0" in model_bench.wta_deck()
