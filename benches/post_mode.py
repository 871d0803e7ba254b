import math
import os
import sys

import numpy as np

import measure

LOGIC_THRESHOLD_V = 0.9
HARMONICS = 3
LP_TOLERANCE = 0.01
ISET_TOLERANCE = 0.01
READY_GUARD_S = 1e-3
NAMES = ("time", "v(lp)", "v(range)", "v(ready)", "iset1", "iset2")


# EDGES

def crossings(t, v, level, direction):
    """Interpolated times where v crosses level going up (+1) or down (-1)."""
    above = (np.asarray(v) - level) * direction > 0
    times = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        v0, v1 = v[index], v[index + 1]
        times.append(float(t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)))
    return times


def range_changes(t, pin):
    """Times of the one L to H and the one H to L change of the RANGE pin, in that order."""
    rises = crossings(t, pin, LOGIC_THRESHOLD_V, +1)
    falls = crossings(t, pin, LOGIC_THRESHOLD_V, -1)
    if pin[0] > LOGIC_THRESHOLD_V:
        raise ValueError("RANGE starts high: the sequence must start in range L")
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"RANGE changes {len(rises)} times to H and {len(falls)} times to L, "
                         f"expected once each")
    if not rises[0] < falls[0]:
        raise ValueError("RANGE returns to L before it goes to H")
    return rises[0], falls[0]


# STEADY RESPONSE

def steady_fit(t, v, f0, start, stop):
    """Least-squares DC plus harmonics 1 to HARMONICS of f0 over start to stop, as a function."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4 * (2 * HARMONICS + 1):
        raise ValueError(f"only {np.count_nonzero(inside)} points in the steady window "
                         f"{start * 1e3:.1f}-{stop * 1e3:.1f} ms")

    def basis(time):
        columns = [np.ones_like(time)]
        for order in range(1, HARMONICS + 1):
            phase = 2 * math.pi * order * f0 * time
            columns += [np.sin(phase), np.cos(phase)]
        return np.column_stack(columns)

    weights, *_ = np.linalg.lstsq(basis(t[inside]), v[inside], rcond=None)
    return lambda time: basis(np.asarray(time, dtype=float)) @ weights


def segment(t, start, stop):
    """Mask of the samples from start to stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples from {start * 1e3:.2f} to {stop * 1e3:.2f} ms")
    return inside


def ready_time(t, ready, start, stop):
    """When ready last rises between start and stop; start if it never fell there.

    ready falls with the next change, a driver delay before the pin does, so the segment's last
    READY_GUARD_S is left out.
    """
    stop -= READY_GUARD_S
    inside = segment(t, start, stop)
    high = ready[inside] > LOGIC_THRESHOLD_V
    if not high[-1]:
        raise ValueError(f"ready is still low at {stop * 1e3:.1f} ms")
    if high.all():
        return start
    rises = crossings(t[inside], ready[inside], LOGIC_THRESHOLD_V, +1)
    return rises[-1]


# FIGURES

def last_of_repeats(table):
    """Drop each sample whose time repeats in the next one, keeping the last solution there.

    XSPICE writes a time point twice where a digital event falls on it.
    """
    t = table["time"]
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    keep = np.append(np.diff(t) > 0, True)
    return {name: column[keep] for name, column in table.items()}


def figures(f0, amplitude):
    path = os.path.join(measure.run_folder(), "mode.txt")
    table = last_of_repeats(measure.read_table(path, NAMES))
    t = table["time"]
    for name in NAMES[1:]:
        measure.check_axis(t, table[name])
    lp, ready = table["v(lp)"], table["v(ready)"]

    to_high, to_low = range_changes(t, table["v(range)"])
    period = 1.0 / f0
    starts = {"start": float(t[0]), "lh": to_high, "hl": to_low}
    stops = {"start": to_high, "lh": to_low, "hl": float(t[-1])}
    result = {}
    for name, start in starts.items():
        stop = stops[name]
        window = stop - period
        if window <= start:
            raise ValueError(f"segment {name} is shorter than one period of {f0:g} Hz")

        # LP against its steady response in the new range
        steady = steady_fit(t, lp, f0, window, stop)
        inside = segment(t, start, stop)
        error = lp[inside] - steady(t[inside])
        settled = measure.settle_time(t[inside], error, 0.0, LP_TOLERANCE * amplitude)
        if settled > window:
            raise ValueError(f"LP in segment {name} settles at {settled * 1e3:.1f} ms, inside "
                             f"its steady window from {window * 1e3:.1f} ms")
        result[f"lp_settle_{name}_ms"] = (settled - start) * 1e3
        result[f"ready_margin_{name}_ms"] = (ready_time(t, ready, start, stop) - settled) * 1e3
        if name == "start":
            continue
        result[f"lp_excursion_{name}_mv"] = float(np.max(np.abs(error))) * 1e3

        # ISET1 and ISET2 against their mean over the steady window
        in_window = segment(t, window, stop)
        for current in ("iset1", "iset2"):
            wave = table[current][inside]
            final = float(np.mean(table[current][in_window]))
            if not final > 0:
                raise ValueError(f"{current} is {final:.3g} A in segment {name}, not a current out of the bias")
            settle = measure.settle_time(t[inside], wave, final, ISET_TOLERANCE * final)
            result[f"{current}_settle_{name}_ms"] = (settle - start) * 1e3
        result[f"iset_settle_{name}_ms"] = max(result[f"iset1_settle_{name}_ms"],
                                               result[f"iset2_settle_{name}_ms"])

    result["lp_excursion_mv"], _ = measure.worst(
        {name: result[f"lp_excursion_{name}_mv"] for name in ("lh", "hl")}, "max")
    result["lp_settle_ms"], _ = measure.worst(
        {name: result[f"lp_settle_{name}_ms"] for name in ("lh", "hl")}, "max")
    result["ready_margin_ms"], _ = measure.worst(
        {name: result[f"ready_margin_{name}_ms"] for name in starts}, "min")
    return result


def arguments():
    """f0 in hertz and the input amplitude in volts, from the two arguments."""
    if len(sys.argv) != 3:
        raise ValueError("usage: post_mode.py f0_hz amplitude_v")
    try:
        f0, amplitude = float(sys.argv[1]), float(sys.argv[2])
    except ValueError:
        raise ValueError(f"arguments {sys.argv[1:]} are not numbers") from None
    if not (0 < f0 < math.inf and 0 < amplitude < math.inf):
        raise ValueError("f0 and amplitude must be positive")
    return f0, amplitude


if __name__ == "__main__":
    measure.report(lambda: figures(*arguments()))
