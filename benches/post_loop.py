import os
import re

import measure


def figures():
    path = os.path.join(measure.run_folder(), "loop.txt")
    table = measure.read_table(path, ("frequency",))
    loops = sorted((int(match.group(1)), name) for name in table
                   if (match := re.fullmatch(r"t(\d+)", name)))
    if not loops:
        raise ValueError(f"{path}: no loop gain named t1, t2 ...")
    measure.require_complex(table, path, [name for _, name in loops])

    margins, crossings = {}, {}
    for number, name in loops:
        pm, fu = measure.shared_loop_margin(table["frequency"], table[name])
        margins[f"pm{number}_deg"] = pm
        crossings[f"fu{number}_hz"] = fu
    pm_min, _ = measure.worst(margins, "min")
    return {**margins, "pm_min_deg": pm_min, **crossings}


if __name__ == "__main__":
    measure.report(figures)
