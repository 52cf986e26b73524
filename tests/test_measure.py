import math

import numpy as np
import pytest

from nonslew import measure
from nonslew.measure import MeasureError


# WAVEFORM FILES

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "v(out)"], [[0, 0.1], [1e-6, 0.2], [2e-6, 0.3]])
    table = measure.read_table(path)
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][2] == pytest.approx(0.3)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_header_only(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0.1\n1e-6 oops\n2e-6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_short_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0.1\n1e-6\n2e-6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_nan(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(out)\n0 0.1\n1e-6 nan\n2e-6 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_column_of_a_flat_extraction():
    table = {"v(xdut.xip_xcore_hold)": np.ones(3), "v(vout)": np.zeros(3)}
    assert measure.column(table, "v(xdut.xip.xcore.hold)")[0] == 1
    assert measure.column(table, "V(VOUT)")[0] == 0
    with pytest.raises(measure.MeasureError):
        measure.column(table, "v(xdut.xip.xcore.gate)")


def test_column_missing():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(3)}, "v(hold)")


# SAMPLING

def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, 2 * time, [0.5, 1.5]) == pytest.approx([1.0, 3.0])


def test_sample_outside_record():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


# EDGES

def test_delays_follow_each_cause():
    time = np.linspace(0, 10, 10001)
    cause = np.where((time % 5) < 2.5, 1.0, 0.0)
    effect = np.where(((time - 0.3) % 5) < 2.5, 1.0, 0.0)
    assert measure.delays(time, cause, effect, 0.5, 0.5) == pytest.approx([0.3, 0.3], abs=2e-3)
    # swapped, the first delay reads the long way round and the last edge has no follower
    with pytest.raises(MeasureError):
        measure.delays(time, effect, cause, 0.5, 0.5)


def test_delays_without_effect_fail():
    time = np.linspace(0, 10, 1001)
    cause = np.where(time < 5, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.delays(time, cause, np.ones_like(time), 0.5, 0.5)


# SETTLING

def exponential_step(tau, start=1e-6, amplitude=0.4, stop=40e-6):
    time = np.linspace(0, stop, 40001)
    value = np.where(time < start, 0.0, amplitude * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_exponential():
    tau = 0.5e-6
    time, value = exponential_step(tau)
    expected = tau * math.log(0.4 / 0.4e-3)
    result = measure.settling_time(time, value, 0.4, 1e-6, 0.4e-3)
    assert result == pytest.approx(expected, rel=0.01)


def test_settling_reports_a_slow_tail():
    # 1.3 us time constant is still 0.85 mV off at 6 us, so it must not pass 6 us
    time, value = exponential_step(1.3e-6)
    assert measure.settling_time(time, value, 0.4, 1e-6, 0.4e-3) > 6e-6


def test_settling_never_inside_reports_whole_record():
    time, value = exponential_step(0.5e-6)
    result = measure.settling_time(time, value + 1e-3, 0.4, 1e-6, 0.4e-3)
    assert result == pytest.approx(time[-1] - 1e-6)


def test_settling_against_reference_trace():
    # a drooping reference followed exactly counts as settled
    time, value = exponential_step(0.5e-6)
    droop = -1e-3 * time / time[-1]
    result = measure.settling_time(time, value + droop, 0.4 + droop, 1e-6, 0.4e-3)
    assert result == pytest.approx(0.5e-6 * math.log(1e3), rel=0.01)


def test_settling_falling_step():
    time, value = exponential_step(0.5e-6, amplitude=-0.4)
    result = measure.settling_time(time, value, -0.4, 1e-6, 0.4e-3)
    assert result == pytest.approx(0.5e-6 * math.log(1e3), rel=0.01)


def test_overshoot_sign():
    time = np.linspace(0, 1, 101)
    value = np.where(time < 0.5, 0.0, 0.42)
    value[-1] = 0.4
    assert measure.overshoot(time, value, 0.4, 0.0, 0.0) == pytest.approx(0.02)
    # a falling step that goes below its final value
    assert measure.overshoot(time, -value, -0.4, 0.0, 0.0) == pytest.approx(0.02)
    # a step that stops short of its final value has none
    short = np.where(time < 0.5, 0.0, 0.38)
    short[-1] = 0.4
    assert measure.overshoot(time, short, 0.4, 0.0, 0.0) == pytest.approx(0.0)


# SPECTRA AND FITS

def coherent_sine(harmonic_db, cycles=5, count=128):
    index = np.arange(count)
    fundamental = 0.2 * np.sin(2 * math.pi * cycles * index / count)
    third = 0.2 * 10 ** (-harmonic_db / 20) * np.sin(2 * math.pi * 3 * cycles * index / count)
    return 0.3 + fundamental + third


def test_sfdr_known_harmonic():
    assert measure.sfdr_db(coherent_sine(70)) == pytest.approx(70, abs=0.01)
    assert measure.sfdr_db(coherent_sine(55)) == pytest.approx(55, abs=0.01)


def test_sfdr_rejects_short_or_garbled():
    with pytest.raises(MeasureError):
        measure.sfdr_db([0.1, 0.2, 0.3])
    samples = coherent_sine(70)
    samples[3] = np.nan
    with pytest.raises(MeasureError):
        measure.sfdr_db(samples)


def test_sine_amplitude_with_trend():
    time = np.arange(50) * 20e-6
    value = 0.3 + 2e-3 * np.sin(2 * math.pi * 1e3 * time + 0.7) + 5.0 * time
    assert measure.sine_amplitude(time, value, 1e3) == pytest.approx(2e-3, rel=1e-6)


def test_slope_sign_and_scale():
    time = np.linspace(0, 20e-6, 201)
    value = 0.5 - 10.0 * time
    assert measure.slope(time, value, 8e-6, 12e-6) == pytest.approx(-10.0)


def test_slope_window_outside():
    with pytest.raises(MeasureError):
        measure.slope([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 3.0)


def test_rejection():
    assert measure.rejection_db(20e-3, 0.2e-3) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(20e-3, 0.0)


# LOOP GAIN

def two_pole_loop(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_poles():
    frequency = np.logspace(0, 8, 801)
    loop = two_pole_loop(1e4, 10.0, 1e5, frequency)
    # crossing near 1e5 * 0.786: the textbook result for a ratio of one is 51.8 degrees
    crossing = measure.unity_frequency(frequency, loop.real, loop.imag)
    expected = 180 - math.degrees(math.atan(crossing / 10.0) + math.atan(crossing / 1e5))
    result = measure.phase_margin(frequency, loop.real, loop.imag)
    assert result == pytest.approx(expected, abs=0.2)
    assert 45 < result < 60


def test_phase_margin_of_inverted_response_fails():
    # the amplifier's own H = -L has gain below zero: passing it unchanged must not read as stable
    frequency = np.logspace(0, 8, 801)
    loop = two_pole_loop(1e4, 10.0, 1e5, frequency)
    result = measure.phase_margin(frequency, loop.real, loop.imag)
    inverted = measure.phase_margin(frequency, -loop.real, -loop.imag)
    assert abs(inverted - result) == pytest.approx(180, abs=0.5)


def test_phase_margin_without_crossing():
    frequency = np.logspace(0, 3, 31)
    loop = two_pole_loop(1e4, 1e6, 1e7, frequency)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


# NOISE

def test_ktc_of_four_picofarads():
    assert measure.ktc_noise(27, 4e-12) == pytest.approx(32.2e-6, rel=0.01)
    assert measure.ktc_noise(27, 1e-12) == pytest.approx(2 * 32.2e-6, rel=0.01)


def test_total_noise():
    assert measure.total_noise(3e-6, 4e-6) == pytest.approx(5e-6)


# WORST CASE

@pytest.mark.parametrize("figures", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_any_order(figures):
    assert measure.worst(figures) == 3.0
    assert measure.worst(figures, larger_is_worse=False) == 1.0


def test_worst_rejects_nan():
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(MeasureError):
        measure.worst([])
