import math
import os

import measure

SCALES = {"0.5": "half", "1": "nominal", "2": "double"}
TEMPS = ("0", "70")
RANGES = {"0": "l", "1": "h"}


def lowpass(folder, name):
    path = os.path.join(folder, name)
    table = measure.read_table(path, ("frequency", "v(lp)"))
    measure.require_complex(table, path, ("v(lp)",))
    return measure.lowpass_fo_q(table["frequency"], table["v(lp)"])


def range_figures(folder, code, suffix):
    figures = {}
    fo = {}
    for scale, label in SCALES.items():
        fo[scale], q = lowpass(folder, f"sweep_r{code}_i{scale}_t.txt")
        figures[f"fo_{suffix}_{label}_hz"] = fo[scale]
        figures[f"q_{suffix}_{label}"] = q
    figures[f"iref_exponent_{suffix}"] = math.log(fo["2"] / fo["0.5"]) / math.log(4.0)

    drift = []
    for celsius in TEMPS:
        fo_t, q_t = lowpass(folder, f"sweep_r{code}_i1_t{celsius}.txt")
        figures[f"fo_{suffix}_{celsius}c_hz"] = fo_t
        figures[f"q_{suffix}_{celsius}c"] = q_t
        drift.append(abs(fo_t / fo["1"] - 1.0) * 100.0)
    figures[f"temp_drift_pct_{suffix}"] = max(drift)
    return figures


def figures():
    folder = measure.run_folder()
    result = {}
    for code, suffix in RANGES.items():
        result.update(range_figures(folder, code, suffix))
    return result


if __name__ == "__main__":
    measure.report(figures)
