import math
import os

import measure


def figures():
    path = os.path.join(measure.run_folder(), "dda.txt")
    table = measure.read_table(path, ("frequency", "h"))
    measure.require_complex(table, path, ("h",))
    freq, h = table["frequency"], table["h"]
    pm, fu = measure.phase_margin(freq, h)
    return {"gain_db": 20 * math.log10(abs(h[0])), "pm_deg": pm, "fu_hz": fu}


if __name__ == "__main__":
    measure.report(figures)
