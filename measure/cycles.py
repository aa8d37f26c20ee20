import numpy as np


# a rising crossing of the carrier counts only after a dip of this much below sg, so numerical
# noise on a carrier that is off gives no periods
CARRIER_BAND = 1e-3


class MeasurementError(ValueError):
    pass


def _crossings(t, x, level, band, rising):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float) - level
    if not rising:
        x = -x

    # the signal must go below -band before the next crossing counts, so ripple on a slow
    # edge gives one crossing
    times = []
    below = np.flatnonzero(x < -band)
    above = np.flatnonzero(x >= 0)
    if len(below) == 0 or len(above) == 0:
        return np.array(times)

    index = below[0]
    while True:
        later = above[np.searchsorted(above, index):]
        if len(later) == 0:
            break
        hit = later[0]
        before = hit - 1
        fraction = -x[before] / (x[hit] - x[before])
        times.append(t[before] + fraction * (t[hit] - t[before]))
        later = below[np.searchsorted(below, hit):]
        if len(later) == 0:
            break
        index = later[0]
    return np.array(times)


def rising_crossings(t, x, level=0.0, band=0.0):
    """Interpolated times at which x rises through level, after each dip below level - band."""
    return _crossings(t, x, level, band, rising=True)


def falling_crossings(t, x, level=0.0, band=0.0):
    return _crossings(t, x, level, band, rising=False)


def periods(crossings):
    crossings = np.asarray(crossings, dtype=float)
    return list(zip(crossings[:-1], crossings[1:]))


def whole_periods(t, carrier, start, end, minimum=1):
    """Rising crossings of the carrier within [start, end], bounding at least minimum periods."""
    crossings = rising_crossings(t, carrier, band=CARRIER_BAND)
    if len(crossings) == 0:
        raise MeasurementError("the carrier has no rising crossings")
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    if len(crossings) - 1 < minimum:
        raise MeasurementError(
            f"{max(len(crossings) - 1, 0)} whole carrier periods from {start * 1e6:.3f} to"
            f" {end * 1e6:.3f} us, at least {minimum} are needed")
    return crossings


def mean_between(t, y, start, end):
    """Time average of y over [start, end], with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise MeasurementError(f"interval {start:g} to {end:g} s lies outside the record")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return np.trapezoid(values, times) / (end - start)


def cycle_mean(t, y, crossings):
    """Mean of y over the whole periods from the first crossing to the last."""
    if len(crossings) < 2:
        raise MeasurementError("no whole period to average over")
    return mean_between(t, y, crossings[0], crossings[-1])


def amplitudes(t, carrier, crossings):
    """(max - min) / 2 of the carrier over each whole period."""
    t = np.asarray(t, dtype=float)
    carrier = np.asarray(carrier, dtype=float)
    result = []
    for start, end in periods(crossings):
        inside = carrier[(t >= start) & (t <= end)]
        result.append((inside.max() - inside.min()) / 2)
    return np.array(result)


def half_means(t, carrier, y, start, end, band=0.0):
    """Means of y over the positive and over the negative half periods of the carrier.

    Only halves lying wholly within [start, end] count. A positive half runs from a rising
    crossing of the carrier to the next falling one.
    """
    rises = rising_crossings(t, carrier, band=band)
    falls = falling_crossings(t, carrier, band=band)
    rises = rises[(rises >= start) & (rises <= end)]
    falls = falls[(falls >= start) & (falls <= end)]

    edges = sorted([(time, "rise") for time in rises] + [(time, "fall") for time in falls])
    totals = {"rise": [0.0, 0.0], "fall": [0.0, 0.0]}
    for (begin, kind), (finish, next_kind) in zip(edges[:-1], edges[1:]):
        if kind == next_kind:
            raise MeasurementError(f"two {kind} crossings of the carrier in a row near {begin:g} s")
        totals[kind][0] += mean_between(t, y, begin, finish) * (finish - begin)
        totals[kind][1] += finish - begin

    if totals["rise"][1] == 0 or totals["fall"][1] == 0:
        raise MeasurementError("the carrier has no whole positive and negative half periods")
    positive = totals["rise"][0] / totals["rise"][1]
    negative = totals["fall"][0] / totals["fall"][1]
    return positive, negative
