import os

import numpy as np

import measure

ISET_TOLERANCE = 0.01
DIP_DELAY_S = 0.2e-3
EDGES_S = {"lh": (1e-3, 41e-3), "hl": (41e-3, 81e-3)}


def figures():
    path = os.path.join(measure.run_folder(), "bias_range.txt")
    table = measure.read_table(path, ("time", "iset1", "iset2", "v(range)"))
    t = np.asarray(table["time"], dtype=float)
    result = {}
    for name, (start, stop) in EDGES_S.items():
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"window {name} holds fewer than ten points")
        before = t < start
        for current in ("iset1", "iset2"):
            wave = np.abs(np.asarray(table[current], dtype=float))
            final = wave[inside][-1]
            settle = measure.settle_time(t[inside], wave[inside], final, ISET_TOLERANCE * final)
            result[f"{current}_settle_{name}_ms"] = (settle - start) * 1e3
            if name == "lh":
                after = (t >= start + DIP_DELAY_S) & inside
                result[f"{current}_dip_lh"] = wave[after].min() / wave[before][-1]
        result[f"iset_settle_{name}_ms"] = max(result[f"iset1_settle_{name}_ms"],
                                               result[f"iset2_settle_{name}_ms"])
    return result


if __name__ == "__main__":
    measure.report(figures)
