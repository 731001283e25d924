# Loop and waveform measurements

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(*arrays, points=2):
    found = [np.asarray(array) for array in arrays]
    length = len(found[0])
    for array in found:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("array holds nan or inf")
    if length < points:
        raise MeasureError(f"need at least {points} points, got {length}")
    return found


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq


def _times(time):
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    return time


def _crossing(y, level, falling):
    for index in range(len(y) - 1):
        before, after = y[index] - level, y[index + 1] - level
        crossed = before >= 0 > after if falling else before <= 0 < after
        if crossed:
            return index, before / (before - after)
    return None


def _at(y, index, fraction):
    return y[index] + fraction * (y[index + 1] - y[index])


# Measure the loop gain

def loop_phase_deg(loop):
    # Shift by whole turns so that the phase at the lowest frequency lies in (-180, 180]
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop, dtype=complex))))
    turns = math.ceil((phase[0] - 180.0) / 360.0)
    return phase - 360.0 * turns


def magnitude_db(response):
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    return 20.0 * np.log10(magnitude)


def unity_gain_frequency(freq, loop):
    """Frequency where |T| first falls through 1, interpolated in log frequency; raises if it never does."""
    freq, loop = _arrays(_frequencies(freq), loop)
    gain = magnitude_db(loop)
    found = _crossing(gain, 0.0, falling=True)
    if found is None:
        raise MeasureError("loop gain never falls through unity in the swept range")
    return 10.0 ** _at(np.log10(freq), *found)


def phase_margin(freq, loop):
    """180 deg plus the phase where |T| first falls through 1; raises if it never does.

    T is the return ratio with the feedback inversion taken out, so its phase starts near 0 deg.
    """
    freq, loop = _arrays(_frequencies(freq), loop)
    found = _crossing(magnitude_db(loop), 0.0, falling=True)
    if found is None:
        raise MeasureError("loop gain never falls through unity in the swept range")
    return 180.0 + _at(loop_phase_deg(loop), *found)


def gain_margin(freq, loop, missing=None):
    """-|T| in dB where the phase first falls through -180 deg.

    With no such crossing in the sweep it raises, unless the caller gives the value to return in `missing`.
    """
    freq, loop = _arrays(_frequencies(freq), loop)
    found = _crossing(loop_phase_deg(loop), -180.0, falling=True)
    if found is None:
        if missing is None:
            raise MeasureError("loop phase never falls through -180 deg in the swept range")
        return missing
    return -_at(magnitude_db(loop), *found)


def loop_margins(freq, loop):
    return {
        "pm_deg": phase_margin(freq, loop),
        "gm_db": gain_margin(freq, loop),
        "ugf_hz": unity_gain_frequency(freq, loop),
    }


def dc_gain_db(freq, response):
    """Gain in dB at the lowest swept frequency."""
    freq, response = _arrays(_frequencies(freq), response)
    return float(magnitude_db(response[:1])[0])


def magnitude_db_at(freq, response, frequency):
    """|response| in dB at one frequency, interpolated in log frequency."""
    freq, response = _arrays(_frequencies(freq), response)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(frequency), np.log10(freq), magnitude_db(response)))


# Measure waveforms

def _window(time, signal, start, stop):
    time, signal = _arrays(_times(time), signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], signal[inside], [ends[1]])),
    )


def window_mean(time, signal, start, stop):
    time, signal = _window(time, signal, start, stop)
    return float(np.trapezoid(signal, time) / (stop - start))


def peak_to_peak(time, signal, start, stop):
    time, signal = _window(time, signal, start, stop)
    return float(signal.max() - signal.min())


def supply_current(time, branch_current, start, stop):
    """Mean current drawn from a supply source, positive, from the branch current that ngspice reports."""
    return -window_mean(time, branch_current, start, stop)


def settling_time(time, signal, start, band, final=None, relative=True):
    """Time from start to the last exit from final +- band, or 0 if the signal never leaves it.

    The band is a fraction of the final value unless relative is False. The final value is the last
    sample unless given. Raises if the last sample lies outside the band.
    """
    time, signal = _arrays(_times(time), signal)
    if final is None:
        final = float(signal[-1])
    width = abs(final) * band if relative else band
    if width <= 0:
        raise MeasureError("settling band must be wider than zero")
    error = np.abs(signal - final)
    if error[-1] > width:
        raise MeasureError("signal ends outside its settling band")

    # Walk back from the end to the last sample outside the band
    after = time >= start
    outside = np.nonzero((error > width) & after)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    fraction = (error[index] - width) / (error[index] - error[index + 1])
    exit_time = time[index] + fraction * (time[index + 1] - time[index])
    return float(max(exit_time - start, 0.0))


def overshoot_pct(time, signal, start, final=None):
    """Peak above the final value after start, in percent of the final value; 0 without overshoot."""
    time, signal = _arrays(_times(time), signal)
    if final is None:
        final = float(signal[-1])
    if final == 0:
        raise MeasureError("overshoot is undefined for a final value of zero")
    peak = signal[time >= start].max()
    return float(max(peak - final, 0.0) / abs(final) * 100.0)


# Read what ngspice wrote

def read_wrdata(path, vectors, complex_values=False):
    """Read a wrdata file of `vectors` vectors; return the scale and a list of the vectors as arrays.

    wrdata writes the scale before every vector, and a complex vector as real and imaginary columns.
    A missing, empty, short or non-numeric file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    width = 3 if complex_values else 2
    if table.shape[0] == 0 or table.shape[1] != width * vectors:
        raise MeasureError(f"{path} holds {table.shape[1]} columns, expected {width * vectors}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds nan or inf")
    scale = table[:, 0]
    columns = []
    for index in range(vectors):
        first = index * width + 1
        if complex_values:
            columns.append(table[:, first] + 1j * table[:, first + 1])
        else:
            columns.append(table[:, first])
    return scale, columns


def require(printed, name):
    """A figure that ngspice printed, by name; raises if it is absent."""
    key = name.lower()
    if key not in printed:
        raise MeasureError(f"ngspice printed no value for {name}")
    value = printed[key]
    if isinstance(value, complex) or not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not a finite real number")
    return float(value)
