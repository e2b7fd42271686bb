import numpy as np


class EyeError(ValueError):
    pass


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name}: not numeric ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise EyeError(f"{name}: expected a non-empty 1-d sequence")
    if not np.all(np.isfinite(array)):
        raise EyeError(f"{name}: contains a non-finite value")
    return array


def sample(time, waveform, instants):
    """Waveform values at the sampling instants, by linear interpolation."""
    time = _vector("time", time)
    waveform = _vector("waveform", waveform)
    instants = _vector("instants", instants)
    if time.size != waveform.size:
        raise EyeError(f"time and waveform differ in length ({time.size} and {waveform.size})")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise EyeError("time must rise strictly and hold at least two points")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EyeError(f"sampling instants {instants.min():.4g} to {instants.max():.4g} "
                       f"leave the waveform's span {time[0]:.4g} to {time[-1]:.4g}")
    return np.interp(instants, time, waveform)


def eye_height(time, waveform, instants, bits):
    """Smallest sampled one minus largest sampled zero, over the compared bits.

    Negative when the eye is closed. Units are those of the waveform.
    """
    values = sample(time, waveform, instants)
    bits = _vector("bits", bits)
    if bits.size != values.size:
        raise EyeError(f"{bits.size} bits for {values.size} sampling instants")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be 0 or 1")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise EyeError("the compared bits need at least one 1 and one 0")
    return float(ones.min() - zeros.max())
