import math
import os
import sys

import numpy as np

DC_PHASE_TOLERANCE_DEG = 45.0


# FILES

def read_table(path, names=()):
    """Read one wrdata file (wr_singlescale, wr_vecnames) into name -> column."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the data")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(values)} values, expected {len(rows[0])}")
        rows.append(values)
    data = np.array(rows)

    # Names are padded to the number width (numdgt + 7), so a short name may hold spaces.
    mantissa = lines[1].split()[0].lstrip("+-").split("e")[0].split("E")[0]
    digits = len(mantissa.split(".")[1]) if "." in mantissa else 0
    header_names = split_header(lines[0], digits + 7)
    if len(header_names) != data.shape[1]:
        raise ValueError(f"{path}: {len(header_names)} names in the header, "
                         f"{data.shape[1]} columns of data")

    # Complex vectors come as two columns of one name, real then imaginary.
    scale_name = header_names[0]
    table = {scale_name: data[:, 0]}
    column = 1
    while column < len(header_names):
        name = header_names[column]
        pair = column + 1 < len(header_names) and header_names[column + 1] == name
        if pair and scale_name != "frequency":
            raise ValueError(f"{path}: {name!r} written twice in a real plot")
        if name in table:
            raise ValueError(f"{path}: {name!r} written twice")
        if pair:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    for name in names:
        if name not in table:
            raise ValueError(f"{path}: no vector {name!r} (has {', '.join(table)})")
    return table


def require_complex(table, path, names):
    """Fail unless each named vector was written as a complex one."""
    for name in names:
        if not np.iscomplexobj(table[name]):
            raise ValueError(f"{path}: {name!r} is real, expected a complex vector")


def split_header(header, width):
    """Split a wrdata header whose names are left-aligned in fields of width plus one space."""
    text = header.rstrip()
    names = []
    position = 1 if text.startswith(" ") else 0
    while position < len(text):
        end = position + width
        # A name longer than the field runs on to the next space.
        while end < len(text) and text[end] != " ":
            end += 1
        name = text[position:end].strip()
        if not name:
            raise ValueError(f"empty name in header {header!r}")
        names.append(name)
        position = end + 1
    return names


def run_folder():
    """The run folder named by SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise ValueError(f"SIGNOFF_DIR {folder!r} is not a folder")
    return folder


def report(compute, *arguments):
    """Print compute()'s figures as name = number, or exit 1 with one line on stderr."""
    script = os.path.basename(sys.argv[0])
    try:
        figures = compute(*arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite ({value})")
    except (ValueError, OSError) as error:
        fail(script, str(error))
    except Exception as error:
        fail(script, f"{type(error).__name__}: {error}")
    for name, value in figures.items():
        print(f"{name} = {float(value):.9g}")


def fail(script, message):
    """One line on stderr, then exit 1."""
    print(f"{script}: {' '.join(message.split())}", file=sys.stderr)
    sys.exit(1)


# CHECKS

def check_axis(axis, values, label="scale"):
    """Arrays of one length, axis finite, strictly increasing and at least two points."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or values.shape != axis.shape:
        raise ValueError(f"{label} and data differ in shape")
    if len(axis) < 2:
        raise ValueError(f"fewer than two points on the {label}")
    if not np.all(np.isfinite(axis)) or not np.all(np.isfinite(values)):
        raise ValueError(f"non-finite value on the {label} or in the data")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{label} is not strictly increasing")
    return axis, values


def check_frequency(freq, h):
    """As check_axis, and the frequencies positive."""
    freq, h = check_axis(freq, h, "frequency")
    if freq[0] <= 0:
        raise ValueError("frequency must be positive for log interpolation")
    return freq, h


def crossing(x, y, level, direction):
    """Interpolated x where y first crosses level going down (-1) or up (+1), or None."""
    sign = np.sign((np.asarray(y) - level) * direction)
    for index in range(len(x) - 1):
        if sign[index] < 0 and sign[index + 1] >= 0:
            y0, y1 = y[index], y[index + 1]
            return x[index] + (level - y0) * (x[index + 1] - x[index]) / (y1 - y0)
    return None


def phase_deg(h):
    """Unwrapped phase in degrees, starting from the principal value."""
    return np.degrees(np.unwrap(np.angle(h)))


# FREQUENCY RESPONSE

def check_point(freq, h, f):
    """As check_frequency, with f inside the data and no zero magnitude."""
    freq, h = check_frequency(freq, h)
    if not freq[0] * (1 - 1e-9) <= f <= freq[-1] * (1 + 1e-9):
        raise ValueError(f"{f:.4g} Hz lies outside the data ({freq[0]:.4g}-{freq[-1]:.4g} Hz)")
    if np.any(np.abs(h) <= 0):
        raise ValueError("zero magnitude in the data")
    return freq, h


def magnitude_at(freq, h, f):
    """|h| at f, interpolated log-log."""
    freq, h = check_point(freq, h, f)
    return float(np.exp(np.interp(math.log(f), np.log(freq), np.log(np.abs(h)))))


def gain_db_at(freq, h, f):
    """20 log10 |h| at f."""
    return 20 * math.log10(magnitude_at(freq, h, f))


def phase_lag_deg_at(freq, h, f):
    """Phase lag of h at f in degrees, positive for a delay; h must start within 90 deg of 0."""
    freq, h = check_point(freq, h, f)
    # A transconductor into a capacitor leads at low frequency, through its output conductance.
    phase = phase_deg(h)
    if abs(phase[0]) >= 90.0:
        raise ValueError(f"phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg: the sign is inverted")
    return -float(np.interp(math.log(f), np.log(freq), phase))


def lowpass_fo_q(freq, lp):
    """fo where the LP phase crosses -90 deg, and Q = |LP(fo)| / |LP(fo/20)|."""
    freq, lp = check_frequency(freq, lp)
    phase = phase_deg(lp)
    if abs(phase[0]) > DC_PHASE_TOLERANCE_DEG:
        raise ValueError(f"LP phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg, not near 0")
    log_fo = crossing(np.log(freq), phase, -90.0, -1)
    if log_fo is None:
        raise ValueError("LP phase never crosses -90 deg")
    fo = math.exp(log_fo)
    q = magnitude_at(freq, lp, fo) / magnitude_at(freq, lp, fo / 20)
    return fo, q


def lowpass_attenuation_db(freq, lp, fo):
    """How far |LP| at 20 fo lies below |LP| at fo/20, in positive dB."""
    return gain_db_at(freq, lp, fo / 20) - gain_db_at(freq, lp, 20 * fo)


def shared_loop_margin(freq, h):
    """Phase margin at the highest frequency where |h| falls through 1.

    For a loop opened inside a larger circuit, where other loops through the same amplifier hold
    the return ratio below 1 at low frequencies.
    """
    freq, h = check_frequency(freq, h)
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError("zero magnitude in the data")
    level = np.log(magnitude)
    falls = [index for index in range(len(freq) - 1) if level[index] >= 0 > level[index + 1]]
    if not falls:
        raise ValueError("|h| never falls through 1")
    index = falls[-1]
    log_f = np.log(freq)
    log_fu = log_f[index] + level[index] * (log_f[index + 1] - log_f[index]) / (level[index] - level[index + 1])
    phase = float(np.interp(log_fu, log_f, phase_deg(h)))
    pm = (180.0 + phase + 180.0) % 360.0 - 180.0
    return pm, math.exp(log_fu)

# TIME DOMAIN

def thd_percent(t, v, f0, periods):
    """THD of harmonics 2 to 10 over the last whole periods of a record, in percent."""
    t, v = check_axis(t, v, "time")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods must be a whole number, not {periods}")
    periods = int(periods)
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise ValueError(f"record holds {(t[-1] - t[0]) * f0:.3f} periods, "
                         f"needs {periods}")

    # At least 256 points a period, and no fewer than the record has there.
    inside = np.count_nonzero(t >= start)
    count = max(256 * periods, 2 * inside)
    grid = start + span * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    fundamental = spectrum[periods]
    if fundamental <= 1e-12 * max(np.max(spectrum), 1e-300):
        raise ValueError(f"no fundamental at {f0:.4g} Hz")
    harmonics = spectrum[[order * periods for order in range(2, 11)]]
    return 100.0 * math.sqrt(np.sum(harmonics ** 2)) / fundamental


def settle_time(t, v, final, tol):
    """First time after which |v - final| <= tol to the end of the record."""
    t, v = check_axis(t, v, "time")
    if not tol > 0:
        raise ValueError(f"tolerance must be positive, not {tol}")
    error = v - final
    outside = np.abs(error) > tol
    if outside[-1]:
        raise ValueError(f"not settled at the end of the record ({error[-1]:+.4g} from final, "
                         f"tolerance {tol:.4g})")
    if not outside.any():
        return float(t[0])
    last = int(np.flatnonzero(outside)[-1])
    bound = math.copysign(tol, error[last])
    e0, e1 = error[last], error[last + 1]
    return float(t[last] + (bound - e0) * (t[last + 1] - t[last]) / (e1 - e0))


def latest_settle_time(t, waves):
    """Latest settle time over name -> (v, final, tol); returns the time and its name."""
    times = {}
    for name, (v, final, tol) in waves.items():
        try:
            times[name] = settle_time(t, v, final, tol)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    return worst(times, "max")


# DAMPING

RING_FLOOR = 0.02


def damping_from_ratio(ratio):
    """Damping factor of a pole pair whose successive swings of opposite sign have this ratio."""
    if not 0 < ratio < 1:
        raise ValueError(f"swing ratio must lie between 0 and 1, not {ratio:.4g}")
    log_ratio = math.log(ratio)
    return -log_ratio / math.sqrt(math.pi ** 2 + log_ratio ** 2)


def ring_damping(t, v, start, stop, baseline):
    """Damping of the ringing about baseline from start to stop, after a kick.

    The first swing is the largest excursion against the sign that v has at start, the second the
    largest one back after it. Where either stays under RING_FLOOR of the one before, the figure is
    the bound that the floor gives (0.78): the ringing is at least that well damped.
    """
    t, v = check_axis(t, v, "time")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g}-{stop:.4g} s lies outside the record "
                         f"({t[0]:.4g}-{t[-1]:.4g} s)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16:
        raise ValueError(f"only {np.count_nonzero(inside)} points from {start:.4g} to {stop:.4g} s")
    time, excursion = t[inside], v[inside] - baseline
    kick = excursion[0]
    if kick == 0:
        raise ValueError(f"v equals its baseline at {start:.4g} s: no kick to ring from")

    against = -math.copysign(1.0, kick) * excursion
    first_index = int(np.argmax(against))
    first = against[first_index]
    if first <= RING_FLOOR * abs(kick):
        return damping_from_ratio(RING_FLOOR)
    second = float(np.max(-against[first_index:]))
    return damping_from_ratio(max(second / first, RING_FLOOR))


def step_damping(t, v, step_time, settled_from):
    """Damping of a second-order step response from its overshoot.

    The initial level is v at step_time, the final one the mean of v from settled_from to the end.
    An overshoot under RING_FLOOR of the step gives the bound that the floor gives.
    """
    t, v = check_axis(t, v, "time")
    if not t[0] <= step_time < settled_from < t[-1]:
        raise ValueError(f"step at {step_time:.4g} s and settling from {settled_from:.4g} s "
                         f"do not fit the record ({t[0]:.4g}-{t[-1]:.4g} s)")
    initial = float(np.interp(step_time, t, v))
    final = float(np.mean(v[t >= settled_from]))
    size = final - initial
    if abs(size) <= 1e-9 * max(abs(initial), abs(final)):
        raise ValueError("the response has no step")
    after = v[t >= step_time]
    overshoot = float(np.max((after - final) / size))
    return damping_from_ratio(max(overshoot, RING_FLOOR))


# NOISE

def integrated_noise(freq, density, f_lo, f_hi):
    """rms of a noise density (per root hertz) over f_lo to f_hi."""
    freq, density = check_frequency(freq, density)
    if not 0 < f_lo < f_hi:
        raise ValueError(f"bad band {f_lo:.4g}-{f_hi:.4g} Hz")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"data ({freq[0]:.4g}-{freq[-1]:.4g} Hz) do not cover "
                         f"{f_lo:.4g}-{f_hi:.4g} Hz")
    if np.any(density < 0):
        raise ValueError("negative noise density")

    # Power law between points, as the PSD of a log sweep is.
    power = density ** 2
    inside = (freq > f_lo) & (freq < f_hi)
    edges = [power_at(freq, power, f_lo), power_at(freq, power, f_hi)]
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    p = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    total = 0.0
    for index in range(len(f) - 1):
        total += power_segment(f[index], f[index + 1], p[index], p[index + 1])
    return math.sqrt(total)


def power_at(freq, power, f):
    """PSD at f, log-log between neighbours (linear where a value is zero)."""
    upper = int(np.searchsorted(freq, f))
    if upper < len(freq) and freq[upper] == f:
        return float(power[upper])
    lower = max(upper - 1, 0)
    upper = min(upper, len(freq) - 1)
    f0, f1, p0, p1 = freq[lower], freq[upper], power[lower], power[upper]
    if f0 == f1:
        return float(p0)
    if p0 > 0 and p1 > 0:
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        return float(p0 * (f / f0) ** slope)
    return float(p0 + (p1 - p0) * (f - f0) / (f1 - f0))


def power_segment(f0, f1, p0, p1):
    """Integral of a power-law PSD from f0 to f1 (trapezoid where a value is zero)."""
    if f1 <= f0:
        return 0.0
    if p0 <= 0 or p1 <= 0:
        return 0.5 * (p0 + p1) * (f1 - f0)
    slope = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(slope + 1) < 1e-9:
        return p0 * f0 * math.log(f1 / f0)
    return p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)


# FIGURES

def worst(figures, mode):
    """The lowest (min) or highest (max) of name -> value; returns the value and its name."""
    if mode not in ("min", "max"):
        raise ValueError(f"mode must be min or max, not {mode!r}")
    if not figures:
        raise ValueError("no figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")
    pick = min if mode == "min" else max
    name = pick(figures, key=figures.get)
    return figures[name], name
