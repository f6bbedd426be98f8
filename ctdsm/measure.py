# ----------------------------------------------------------------------
# measure.py           Measurements on simulator output
# ----------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    pass


# ---- Tables written by ngspice wrdata --------------------------------

def read_table(path, columns, min_rows=2):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in columns]
    if header != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(data) < min_rows:
        raise MeasureError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(t, y, level, rising=True):
    above = y > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---- Loop gain ---------------------------------------------------------

def loop_margins(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    T is positive and real at low frequency for negative feedback. The
    crossover is the last fall through unity, because the resonator of
    the loop filter can put a notch below unity far under the crossover.
    The phase is read as a lag of 0 to 360 degrees there.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below unity at the first frequency")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError("loop gain is not positive at low frequency")
    falls = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls to unity")
    if magnitude[-1] > 1.0:
        raise MeasureError("loop gain above unity at the last frequency")
    k = falls[-1] + 1
    log_m = np.log10(magnitude[k - 1:k + 1])
    log_f = np.log10(freq[k - 1:k + 1])
    share = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    ugb = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    pair = gain[k - 1:k + 1]
    turn = np.angle(pair[1] / pair[0])
    lag = np.mod(np.degrees(np.angle(pair[0]) + share * turn), -360.0)
    return ugb, 180.0 + lag


# ---- Comparator state --------------------------------------------------

def check_evaluating(left, right, vdd):
    """Both drains of every comparator input pair within a tenth of the supply of ground."""
    left = np.asarray(left, dtype=float)
    right = np.asarray(right, dtype=float)
    if vdd <= 0:
        raise MeasureError("the supply is unknown")
    if len(left) == 0 or len(left) != len(right):
        raise MeasureError("no drain voltages")
    high = np.nonzero(np.maximum(left, right) > vdd / 10)[0]
    if len(high):
        raise MeasureError(f"input pairs of comparators {[int(k) for k in high]} are not evaluating")


# ---- Gain against output swing -----------------------------------------

def gain_curve(vod, vid):
    """Small-signal gain dvod/dvid along a DC sweep, at the midpoints."""
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    step_in = np.diff(vid)
    if np.any(step_in == 0):
        raise MeasureError("input does not move between sweep points")
    gain = np.diff(vod) / step_in
    middle = 0.5 * (vod[1:] + vod[:-1])
    order = np.argsort(middle)
    return middle[order], np.abs(gain[order])


def gain_within(vod, vid, swing):
    """Least gain over |vod| <= swing, and the gain at vod = 0."""
    middle, gain = gain_curve(vod, vid)
    if middle[0] > -swing or middle[-1] < swing:
        raise MeasureError(f"sweep covers {middle[0]:.3f} to {middle[-1]:.3f} V, "
                           f"not +-{swing} V")
    inside = np.abs(middle) <= swing
    return float(np.min(gain[inside])), float(np.interp(0.0, middle, gain))


def gain_at(vod, vid, swing):
    """Lesser of the gains at vod = +swing and vod = -swing."""
    middle, gain = gain_curve(vod, vid)
    if middle[0] > -swing or middle[-1] < swing:
        raise MeasureError(f"sweep covers {middle[0]:.3f} to {middle[-1]:.3f} V, "
                           f"not +-{swing} V")
    least = min(np.interp(swing, middle, gain), np.interp(-swing, middle, gain))
    if least <= 0:
        raise MeasureError(f"no gain at +-{swing} V")
    return float(least)


def monotonic_reach(vod, vid, limit):
    """Largest |vod|, up to limit, inside which vod keeps rising with vid.

    The slope at the sweep point nearest vod = 0 sets the sign. The first
    sweep interval of the other sign on either side ends the reach.
    """
    vod = np.asarray(vod, dtype=float)
    vid = np.asarray(vid, dtype=float)
    middle, _ = gain_curve(vod, vid)
    if middle[0] > -limit or middle[-1] < limit:
        raise MeasureError(f"sweep covers {middle[0]:.3f} to {middle[-1]:.3f} V, "
                           f"not +-{limit} V")
    slope = np.diff(vod) / np.diff(vid)
    centre = 0.5 * (vod[1:] + vod[:-1])
    reference = np.sign(slope[np.argmin(np.abs(centre))])
    reversed_at = np.abs(centre[np.sign(slope) != reference])
    return float(min(limit, reversed_at.min())) if len(reversed_at) else float(limit)


# ---- Settling ---------------------------------------------------------

def settling_time(t, y, start, tolerance, final=None, end=None):
    """Time from start to the last excursion of y beyond final +- tolerance.

    final defaults to the last value inside the window [start, end].
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    end = t[-1] if end is None else end
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the settling window")
    tw, yw = t[window], y[window]
    target = yw[-1] if final is None else final
    outside = np.nonzero(np.abs(yw - target) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(tw) - 1:
        raise MeasureError("still outside the band at the end of the window")
    return tw[last + 1] - start


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values)


# ---- Output codes ------------------------------------------------------

def sample_codes(t, clock, bits, threshold, before=0.2e-9, first_edge=0.0):
    """Codes read from output bits just before each rising clock edge.

    bits is a list of waveforms, most significant first.
    """
    edges = crossings(t, clock, threshold, rising=True)
    edges = edges[(edges > first_edge) & (edges - before > t[0])]
    if len(edges) == 0:
        raise MeasureError("no rising clock edge")
    codes = np.zeros(len(edges), dtype=int)
    for bit in bits:
        level = np.interp(edges - before, t, bit)
        ambiguous = np.abs(level - threshold) < 0.25 * threshold
        if np.any(ambiguous):
            raise MeasureError(f"{np.count_nonzero(ambiguous)} output bits undecided "
                               "at the sampling instant")
        codes = 2 * codes + (level > threshold)
    return edges, codes


def code_mean(codes, skip, count):
    codes = np.asarray(codes)
    if len(codes) < skip + count:
        raise MeasureError(f"{len(codes)} codes, {skip + count} needed")
    return float(np.mean(codes[skip:skip + count]))


# ---- Spectrum ---------------------------------------------------------

def sndr_db(samples, signal_bin, band_bins, halfwidth=1, dc_bins=2):
    """SNDR of a coherently sampled tone, Hann window, noise up to band_bins."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 64:
        raise MeasureError(f"{n} samples are too few for a spectrum")
    if not dc_bins + halfwidth <= signal_bin <= band_bins - halfwidth:
        raise MeasureError("signal bin outside the band")
    window = np.hanning(n + 1)[:n]
    power = np.abs(np.fft.rfft((x - np.mean(x)) * window)) ** 2
    signal = power[signal_bin - halfwidth:signal_bin + halfwidth + 1].sum()
    band = power[dc_bins:band_bins + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise MeasureError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


# ---- DAC edges ---------------------------------------------------------

def window_integrals(t, y, bounds):
    """Integral of y between each pair of consecutive bounds (trapezoids)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if len(bounds) < 2:
        raise MeasureError("fewer than two window bounds")
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("window bounds must rise")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise MeasureError("a window lies outside the record")
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    return np.diff(np.interp(bounds, t, running))


def level_runs(charges):
    """Runs of equal level in per-period charges, as (level, first, last)."""
    charges = np.asarray(charges, dtype=float)
    middle = (np.max(charges) + np.min(charges)) / 2
    high = charges > middle
    runs, first = [], 0
    for k in range(1, len(charges) + 1):
        if k == len(charges) or high[k] != high[first]:
            runs.append((bool(high[first]), first, k - 1))
            first = k
    return runs


def edge_charge_error(charges, spans, least_run=3):
    """Charge of a rising edge plus that of a falling edge, beyond ideal edges.

    Each period's charge belongs to a run of one bit level. A run's excess
    is its total charge less what its last period, where the edge has died
    away, delivers at the same rate over the run's whole span. A common
    delay of both edges cancels in the sum of a rising and a falling run's
    excess, so the sum is the unequal part of the two edges. The first run,
    which starts from reset, is passed over.
    """
    charges = np.asarray(charges, dtype=float)
    spans = np.asarray(spans, dtype=float)
    if len(spans) != len(charges) or np.any(spans <= 0):
        raise MeasureError("each period needs a positive span")
    if len(charges) < 2 * least_run + 1:
        raise MeasureError(f"{len(charges)} periods are too few")
    if np.max(charges) - np.min(charges) <= 1e-3 * np.max(np.abs(charges)):
        raise MeasureError("the bit never changes")
    excess = {True: [], False: []}
    for high, first, last in level_runs(charges)[1:]:
        if last - first + 1 < least_run:
            raise MeasureError(f"a run of {last - first + 1} periods, at least {least_run} needed")
        run = slice(first, last + 1)
        rate = charges[last] / spans[last]
        excess[high].append(np.sum(charges[run]) - rate * np.sum(spans[run]))
    if not excess[True] or not excess[False]:
        raise MeasureError("no rising and falling edge after the first run")
    return float(np.mean(excess[True]) + np.mean(excess[False]))


def switch_delays(t, clock, falling_node, rising_node, clock_level, node_level, span=2e-9):
    """Delays from clock falls to the mean crossing of two switch nodes.

    falling_node and rising_node move in opposite directions at one bit
    edge. Returns the mean delay of edges at which falling_node falls and
    the mean delay of those at which it rises.
    """
    clock_falls = crossings(t, clock, clock_level, rising=False)
    delays = []
    for down in (True, False):
        first = crossings(t, falling_node, node_level, rising=not down)
        other = crossings(t, rising_node, node_level, rising=down)
        found = []
        for instant in first:
            partner = other[np.abs(other - instant) < span]
            before = clock_falls[clock_falls < min(instant, *partner)] if len(partner) else []
            if len(partner) != 1 or len(before) == 0:
                raise MeasureError(f"switch node crossing at {instant * 1e9:.3f} ns has no partner or clock edge")
            found.append((instant + partner[0]) / 2 - before[-1])
        if not found:
            raise MeasureError("no switch edge in that direction")
        delays.append(float(np.mean(found)))
    return delays[0], delays[1]
