import dataclasses
import math
import numbers

import numpy as np

from nonslew import measure
from nonslew.post import CYCLE, FIRST_EDGE, US, WINDOW_CLOSE

# INTERFACE TIMING
TRACK = 8 * US
WINDOW_OPEN = 0.1 * US
CENTRE = 0.3            # middle of the 0.1 to 0.5 V input range
TRACK_STEP = 50e-9


class ParameterError(ValueError):
    """A model parameter that is missing, not a number or of the wrong sign."""


# PARAMETERS
POSITIVE = {"track_tau", "buffer_gain", "slew_rise", "slew_fall", "gbw", "hold_capacitance"}
NOT_NEGATIVE = {"dead_zone_rise", "dead_zone_fall", "buffer_noise"}


@dataclasses.dataclass(frozen=True)
class Parameters:
    track_tau: float            # s, source and switch into the hold capacitor, at CENTRE
    track_tau_slope: float      # s/V
    pedestal: float             # V, step of the hold node at the hold edge, at CENTRE
    pedestal_slope: float       # V/V
    pedestal_curvature: float   # 1/V
    droop_rate: float           # V/s at CENTRE
    droop_rate_slope: float     # 1/s
    buffer_offset: float        # V, output minus input at CENTRE
    buffer_gain: float          # V/V
    buffer_second: float        # 1/V
    buffer_third: float         # 1/V^2
    kick_share: float           # share of the ADC's last sample difference that lands on VOUT
    slew_rise: float            # V/s, WTA at its peak
    slew_fall: float            # V/s
    dead_zone_rise: float       # V, error below which the WTA stays quiescent
    dead_zone_fall: float       # V
    gbw: float                  # Hz, unity-gain frequency of the loop
    buffer_noise: float         # V rms at VOUT, .noise estimate
    hold_capacitance: float     # F
    temp: float                 # C

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ParameterError(f"{field.name} is not a number: {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ParameterError(f"{field.name} is not finite: {value}")
            if field.name in POSITIVE and value <= 0:
                raise ParameterError(f"{field.name} must be positive: {value}")
            if field.name in NOT_NEGATIVE and value < 0:
                raise ParameterError(f"{field.name} must not be negative: {value}")
            object.__setattr__(self, field.name, value)
        if not 0 <= self.kick_share < 1:
            raise ParameterError(f"kick_share must lie in [0, 1): {self.kick_share}")
        if self.temp <= -273.15:
            raise ParameterError(f"temp lies below absolute zero: {self.temp}")
        for level in (0.1, 0.5):
            if self.tau_at(level) <= 0:
                raise ParameterError(f"the tracking time constant is not positive at {level} V")

    @classmethod
    def load(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing:
            raise ParameterError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    def as_dict(self):
        return dataclasses.asdict(self)

    def tau_at(self, level):
        return self.track_tau + self.track_tau_slope * (level - CENTRE)


# EQUATIONS

def track(params, source, start, stop, initial):
    """Hold-node voltage at stop after tracking source from initial since start.

    Each step is solved exactly for an input that is linear across it, so a
    fast switch returns the input at stop without a half-step lag.
    """
    count = max(1, int(math.ceil((stop - start) / TRACK_STEP)))
    time = np.linspace(start, stop, count + 1)
    vin = np.asarray(source(time), dtype=float)
    step = time[1] - time[0]
    value = initial
    for index in range(count):
        tau = params.tau_at(vin[index])
        if tau <= 0:
            raise ParameterError(f"the tracking time constant is not positive at {vin[index]:.3g} V")
        slope = (vin[index + 1] - vin[index]) / step
        decay = math.exp(-step / tau)
        value = vin[index + 1] - slope * tau + (value - vin[index] + slope * tau) * decay
    return value


def pedestal(params, level):
    offset = level - CENTRE
    return params.pedestal + params.pedestal_slope * offset + params.pedestal_curvature * offset ** 2


def droop_rate(params, level):
    return params.droop_rate + params.droop_rate_slope * (level - CENTRE)


def buffer_output(params, level):
    """Static transfer of the buffer in unity gain."""
    offset = level - CENTRE
    return (CENTRE + params.buffer_offset + params.buffer_gain * offset
            + params.buffer_second * offset ** 2 + params.buffer_third * offset ** 3)


def recover(params, error, duration):
    """Output error left after duration, from an error just after the ADC's kick.

    Outside the dead zone the WTA holds the buffer at its peak slew rate.
    Inside it the loop settles linearly at its unity-gain frequency.
    """
    if error == 0:
        return 0.0
    rising = error < 0
    rate = params.slew_rise if rising else params.slew_fall
    dead_zone = params.dead_zone_rise if rising else params.dead_zone_fall
    size = abs(error)
    slewing = max(0.0, (size - dead_zone) / rate)
    if slewing >= duration:
        left = size - rate * duration
    else:
        left = min(size, dead_zone) * math.exp(-(duration - slewing) * 2 * math.pi * params.gbw)
    return -left if rising else left


def ktc(params):
    return measure.ktc_noise(params.temp, params.hold_capacitance)


def run(params, source, cycles, seed=None):
    """ADC samples of cycles 0 to cycles - 1, one per hold.

    seed None leaves the noise out. Both states start from zero, as a
    transient run with uic does.
    """
    if cycles < 1:
        raise ValueError("at least one cycle")
    noise = None if seed is None else np.random.default_rng(seed)
    hold, adc = 0.0, 0.0
    samples = np.empty(cycles)
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * CYCLE

        # TRACK AND HOLD EDGE
        tracked = track(params, source, edge - TRACK, edge, hold)
        held = tracked + pedestal(params, tracked)
        if noise is not None:
            held += noise.normal(0.0, ktc(params))

        # BUFFER AND ADC KICK
        before = buffer_output(params, held + droop_rate(params, held) * WINDOW_OPEN)
        target = buffer_output(params, held + droop_rate(params, held) * WINDOW_CLOSE)
        kick = params.kick_share * (adc - before) + (before - target)
        sample = target + recover(params, kick, WINDOW_CLOSE - WINDOW_OPEN)
        if noise is not None:
            sample += noise.normal(0.0, params.buffer_noise)
        samples[cycle] = sample
        adc = sample

        # DROOP TO THE NEXT TRACK
        hold = held + droop_rate(params, held) * (CYCLE - TRACK)
    return samples


def sine(offset, amplitude, frequency):
    return lambda time: offset + amplitude * np.sin(2 * math.pi * frequency * np.asarray(time))


# SPECTRA

def spectrum_db(samples):
    """Bins 1 to N/2 of a coherent record, in dB relative to its largest bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError("a spectrum needs at least 16 finite samples")
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))[1:len(samples) // 2 + 1]
    if magnitude.max() <= 0:
        raise measure.MeasureError("the record has no signal")
    floor = magnitude.max() * 1e-12
    return np.arange(1, len(magnitude) + 1), 20 * np.log10(np.maximum(magnitude, floor) / magnitude.max())


def sndr_db(samples):
    """Signal to noise and distortion of a coherent record, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError("an SNDR needs at least 16 finite samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if len(samples) % 2 == 0:
        power[-1] /= 2      # the Nyquist bin appears once in a real spectrum
    power = power[1:]
    fundamental = int(np.argmax(power))
    if power[fundamental] <= 0:
        raise measure.MeasureError("the record has no signal")
    rest = float(power.sum() - power[fundamental])
    if rest <= 0:
        raise measure.MeasureError("the record has neither noise nor distortion")
    return 10 * math.log10(power[fundamental] / rest)
