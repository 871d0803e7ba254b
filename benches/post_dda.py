import math
import os

import numpy as np

import measure

BULK_LOW_HZ = 1.0
BULK_HIGH_HZ = 1e6
MAX_REACTIVE_SHARE = 0.05


def loop_figures(freq, h):
    """Gain at the lowest frequency, and the margin where |h| last falls through 1."""
    phase = math.degrees(math.atan2(h[0].imag, h[0].real))
    if abs(phase) > measure.DC_PHASE_TOLERANCE_DEG:
        raise ValueError(f"phase at {freq[0]:.4g} Hz is {phase:.1f} deg, not near 0: the loop is not negative feedback")
    # At ss_cold the bulk's DC path is weak, so |h| can be below 1 at DC and above it in band:
    # the margin is read where |h| last falls through 1, the gain at the lowest frequency.
    pm, fu = measure.shared_loop_margin(freq, h)
    return {"gain_db": 20 * math.log10(abs(h[0])), "pm_deg": pm, "fu_hz": fu}


def bulk_corner(freq, bulk):
    """Frequency where |bulk| in dB first lies halfway between its 1 Hz and 1 MHz levels.

    The bulk follows its input through the follower pairs at low frequency and through the
    MIM capacitors at high frequency; this is where the one hands over to the other.
    """
    freq, bulk = measure.check_frequency(freq, bulk)
    low = measure.gain_db_at(freq, bulk, BULK_LOW_HZ)
    high = measure.gain_db_at(freq, bulk, BULK_HIGH_HZ)
    if abs(low - high) < 0.1:
        raise ValueError(f"bulk transfer has no step between {BULK_LOW_HZ:g} Hz and "
                         f"{BULK_HIGH_HZ:g} Hz ({low:.2f} and {high:.2f} dB)")
    inside = (freq >= BULK_LOW_HZ) & (freq <= BULK_HIGH_HZ)
    log_f = np.log(freq[inside])
    level = 20 * np.log10(np.abs(bulk[inside]))
    log_corner = measure.crossing(log_f, level, (low + high) / 2, 1 if high > low else -1)
    if log_corner is None:
        raise ValueError("bulk transfer never crosses the middle of its two levels")
    return math.exp(log_corner)


def solve_pair(first, second, node, own, other):
    """Coefficients k, l of node = k*own + l*other, fitted to two excitations."""
    matrix = np.array([[first[own], first[other]], [second[own], second[other]]])
    scale = np.max(np.abs(matrix))
    if scale == 0 or abs(np.linalg.det(matrix)) < 1e-6 * scale ** 2:
        raise ValueError(f"the two excitations do not move {own} and {other} independently")
    solution = np.linalg.solve(matrix, np.array([first[node], second[node]]))
    if np.any(np.abs(solution.imag) > MAX_REACTIVE_SHARE * np.abs(solution.real)):
        raise ValueError(f"node {node} is not resistive at the excitation frequency")
    return solution.real


def ppf_factors(first, second):
    """PPF feedback factors from node voltages under two excitations.

    At each diode node the cross device's transconductance is read against the node's whole
    conductance: for C, -gm11*a = (gm5 + gds)*c + gm9*d, so m1 on C is gm9/(gm5 + gds); for A,
    (gm1 + gds)*a + gm7*b + gmb*bulk1 = 0, so m2 on A is gm7/(gm1 + gds).
    """
    for name, table in (("first", first), ("second", second)):
        for node in ("a", "b", "c", "d", "bulk1", "bulk2"):
            if node not in table:
                raise ValueError(f"{name} excitation: no node voltage {node!r}")
    own_c, cross_c = solve_pair(first, second, "a", "c", "d")
    own_d, cross_d = solve_pair(first, second, "b", "d", "c")
    cross_a, _ = solve_pair(first, second, "a", "b", "bulk1")
    cross_b, _ = solve_pair(first, second, "b", "a", "bulk2")
    factors = {"m1_c": cross_c / own_c, "m1_d": cross_d / own_d,
               "m2_a": -cross_a, "m2_b": -cross_b}
    factors["m1"], _ = measure.worst({"c": factors["m1_c"], "d": factors["m1_d"]}, "max")
    factors["m2"], _ = measure.worst({"a": factors["m2_a"], "b": factors["m2_b"]}, "max")
    return factors


def single_point(path):
    """The one row of an excitation file, as name -> complex value."""
    table = measure.read_table(path, ("frequency",))
    if len(table["frequency"]) != 1:
        raise ValueError(f"{path}: {len(table['frequency'])} rows, expected one frequency")
    names = [name for name in table if name != "frequency"]
    measure.require_complex(table, path, names)
    return {name: complex(table[name][0]) for name in names}


def bulk_headroom_mv(table, path):
    """VDD less the higher bulk, in mV."""
    values = {}
    for name in ("vdd_v", "bulk1_v", "bulk2_v"):
        if name not in table:
            raise ValueError(f"{path}: no operating point {name!r}")
        if len(table[name]) != 1:
            raise ValueError(f"{path}: {name} has {len(table[name])} values, expected one")
        values[name] = float(table[name][0])
    highest, _ = measure.worst({"bulk1": values["bulk1_v"], "bulk2": values["bulk2_v"]}, "max")
    return 1000 * (values["vdd_v"] - highest)


def figures():
    folder = measure.run_folder()
    path = os.path.join(folder, "dda.txt")
    table = measure.read_table(path, ("frequency", "h", "bulk"))
    measure.require_complex(table, path, ("h", "bulk"))
    freq = table["frequency"]
    results = loop_figures(freq, table["h"])
    results["bulk_corner_hz"] = bulk_corner(freq, table["bulk"])

    first = single_point(os.path.join(folder, "ppf_fb.txt"))
    second = single_point(os.path.join(folder, "ppf_y1.txt"))
    results.update(ppf_factors(first, second))

    path = os.path.join(folder, "dda_op.txt")
    results["bulk_headroom_mv"] = bulk_headroom_mv(measure.read_table(path), path)
    return results


if __name__ == "__main__":
    measure.report(figures)
