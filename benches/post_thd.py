import os
import sys

import measure

PERIODS = 2


def figures(f0):
    path = os.path.join(measure.run_folder(), "thd.txt")
    table = measure.read_table(path, ("time", "v(lp)"))
    return {"thd_pct": measure.thd_percent(table["time"], table["v(lp)"], f0, PERIODS)}


def frequency_argument():
    """f0 in hertz from the first argument, 5 Hz without one."""
    if len(sys.argv) > 2:
        raise ValueError("usage: post_thd.py [f0_hz]")
    try:
        f0 = float(sys.argv[1]) if len(sys.argv) == 2 else 5.0
    except ValueError:
        raise ValueError(f"f0 {sys.argv[1]!r} is not a number") from None
    if not 0 < f0 < float("inf"):
        raise ValueError(f"f0 must be positive, not {sys.argv[1]}")
    return f0


if __name__ == "__main__":
    measure.report(lambda: figures(frequency_argument()))
