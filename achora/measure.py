import math
from pathlib import Path

import numpy as np

NOMINAL_EDGE_HZ = 1.0e6
REFERENCE_HZ = 10.0e3
RIPPLE_LEVEL_DB = -0.5
STOPBAND_HZ = 3.0e6
SECOND_EDGE_HZ = 2.0e6
SECOND_STOPBAND_HZ = 6.0e6


class MeasureError(ValueError):
    pass


def load_table(path, columns, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def _check_response(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.shape != gain_db.shape or freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("frequency and gain must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, gain_db


def gain_at(freq, gain_db, at_hz):
    freq, gain_db = _check_response(freq, gain_db)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep")
    return float(np.interp(math.log(at_hz), np.log(freq), gain_db))


def relative_gain(freq, gain_db, reference_hz=REFERENCE_HZ):
    freq, gain_db = _check_response(freq, gain_db)
    return gain_db - gain_at(freq, gain_db, reference_hz)


def ripple_edge_hz(freq, gain_db, level_db=RIPPLE_LEVEL_DB, reference_hz=REFERENCE_HZ):
    """Highest frequency at which the gain, relative to the reference, falls through the level."""
    freq, _ = _check_response(freq, gain_db)
    relative = relative_gain(freq, gain_db, reference_hz)
    falling = np.nonzero((relative[:-1] >= level_db) & (relative[1:] < level_db))[0]
    falling = falling[freq[falling] >= reference_hz]
    if len(falling) == 0:
        raise MeasureError(f"the gain never falls through {level_db} dB")
    i = falling[-1]
    fraction = (level_db - relative[i]) / (relative[i + 1] - relative[i])
    log_edge = math.log(freq[i]) + fraction * (math.log(freq[i + 1]) - math.log(freq[i]))
    return math.exp(log_edge)


def edge_error_pct(edge_hz, nominal_hz=NOMINAL_EDGE_HZ):
    return (edge_hz / nominal_hz - 1.0) * 100.0


def ripple_db(freq, gain_db, edge_hz=None, reference_hz=REFERENCE_HZ):
    """Spread of the gain from the reference frequency to the ripple edge."""
    if edge_hz is None:
        edge_hz = ripple_edge_hz(freq, gain_db, reference_hz=reference_hz)
    freq, _ = _check_response(freq, gain_db)
    relative = relative_gain(freq, gain_db, reference_hz)
    inside = (freq >= reference_hz) & (freq <= edge_hz)
    band = np.concatenate([relative[inside], [RIPPLE_LEVEL_DB, 0.0]])
    return float(band.max() - band.min())


def attenuation_db(freq, gain_db, at_hz=STOPBAND_HZ, reference_hz=REFERENCE_HZ):
    return gain_at(freq, gain_db, reference_hz) - gain_at(freq, gain_db, at_hz)


def thd_dbc(samples, sample_rate, tone_hz, harmonics=range(2, 10)):
    """THD of a coherently sampled record, from the harmonics' FFT bins."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("record too short or not finite")
    cycles = tone_hz * count / sample_rate
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"record holds {cycles:.6f} periods, not a whole number")
    tone_bin = int(round(cycles))
    if max(harmonics) * tone_bin >= count // 2:
        raise MeasureError("a harmonic lies above half the sample rate")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[tone_bin]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(spectrum[h * tone_bin] ** 2 for h in harmonics)
    return 10.0 * math.log10(max(power, 1e-30) / fundamental**2)


def rising_edges(time, signal, threshold):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the signal")
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_cycles(clock_edges, start, stop):
    """Clock rising edges after start, up to and including stop."""
    if stop <= start:
        raise MeasureError("the interval ends before it starts")
    edges = np.asarray(clock_edges, dtype=float)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def code_from_levels(levels, threshold):
    """Code from bit levels, most significant first; a level near the threshold is an error."""
    code = 0
    for level in levels:
        if abs(level - threshold) < 0.2 * threshold:
            raise MeasureError(f"bit level {level:g} V is neither high nor low")
        code = 2 * code + int(level > threshold)
    return code


def check_ac_code(code, ac_code):
    if code != ac_code:
        raise MeasureError(f"the AC ran at code {ac_code}, but calibration ended at {code}")
    return ac_code
