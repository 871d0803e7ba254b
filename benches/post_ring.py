import os

import measure

PULSES = {"w1": (2e-3, "v(hp)"), "w2": (5e-3, "v(bp)"), "w3": (8e-3, "v(w3)")}
PULSE_LENGTH = 6e-6
WINDOW = 2.9e-3
BASELINE = 0.1e-3
STEP = 1e-3
SETTLED = {"l": 80e-3, "h": 20e-3}


def range_figures(suffix):
    folder = measure.run_folder()
    path = os.path.join(folder, f"ring_{suffix}.txt")
    table = measure.read_table(path, ["time"] + [name for _, name in PULSES.values()])
    time = table["time"]
    figures = {}
    for loop, (start, name) in PULSES.items():
        before = (time >= start - BASELINE) & (time < start)
        if not before.any():
            raise ValueError(f"{path}: no points before the pulse at {start:.4g} s")
        baseline = float(table[name][before].mean())
        figures[f"zeta_{loop}_{suffix}"] = measure.ring_damping(
            time, table[name], start + PULSE_LENGTH, start + WINDOW, baseline)
    step = measure.read_table(os.path.join(folder, f"step_{suffix}.txt"), ("time", "v(lp)"))
    figures[f"zeta_step_{suffix}"] = measure.step_damping(step["time"], step["v(lp)"], STEP,
                                                          STEP + SETTLED[suffix])
    return figures


def figures():
    result = {**range_figures("l"), **range_figures("h")}
    loops = {name: value for name, value in result.items() if not name.startswith("zeta_step")}
    steps = {name: value for name, value in result.items() if name.startswith("zeta_step")}
    result["zeta_loop_min"], _ = measure.worst(loops, "min")
    result["zeta_step_min"], _ = measure.worst(steps, "min")
    return result


if __name__ == "__main__":
    measure.report(figures)
