import os

import measure

CURRENT_TOLERANCE = 0.05
VOLTAGE_TOLERANCE_V = 0.010
RANGES = ("l", "h")


def settle_time(folder, suffix):
    """Start-up time of one range from final_SUFFIX.txt and startup_SUFFIX.txt."""
    final_path = os.path.join(folder, f"final_{suffix}.txt")
    startup_path = os.path.join(folder, f"startup_{suffix}.txt")
    final = measure.read_table(final_path)
    if len(next(iter(final.values()))) != 1:
        raise ValueError(f"{final_path}: expected one row of operating-point values")

    # The first column is the op plot's own scale, not a requested vector.
    names = list(final)[1:]
    startup = measure.read_table(startup_path, ["time"] + names)
    if not any(name.startswith("i(") for name in names):
        raise ValueError(f"{final_path}: no supply current i(...)")

    waves = {}
    for name in names:
        value = float(final[name][0])
        if name.startswith("i("):
            if value == 0:
                raise ValueError(f"{final_path}: {name} is zero, no relative tolerance")
            tolerance = CURRENT_TOLERANCE * abs(value)
        elif name.startswith("v("):
            tolerance = VOLTAGE_TOLERANCE_V
        else:
            raise ValueError(f"{final_path}: {name!r} is neither i(...) nor v(...)")
        waves[name] = (startup[name], value, tolerance)
    time, _ = measure.latest_settle_time(startup["time"], waves)
    return time


def figures():
    folder = measure.run_folder()
    times = {suffix: settle_time(folder, suffix) for suffix in RANGES}
    worst, _ = measure.worst(times, "max")
    result = {f"t_start_{suffix}_ms": time * 1e3 for suffix, time in times.items()}
    result["t_start_ms"] = worst * 1e3
    return result


if __name__ == "__main__":
    measure.report(figures)
