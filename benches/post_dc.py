import os
import re

import measure


def short_name(node):
    """v(xdut.xfilter.xddta1.xdda.bulk2) -> ddta1_bulk2, v(lp) -> lp."""
    inner = re.fullmatch(r"v\((.*)\)", node)[1]
    parts = [part[1:] if part.startswith("x") and part != "xdut" else part for part in inner.split(".")]
    return "_".join(part for part in parts if part not in ("xdut", "filter", "dda"))


def figures():
    folder = measure.run_folder()
    tables = [measure.read_table(os.path.join(folder, name)) for name in ("dc_gmin15.txt", "dc_gmin16.txt")]
    nodes = [name for name in tables[0] if name.startswith("v(") and name != "v(vdd)"]
    if not nodes or list(tables[1]) != list(tables[0]):
        raise ValueError("the two operating points do not list the same nodes")
    for table in tables:
        if any(len(table[name]) != 1 for name in nodes):
            raise ValueError("an operating point holds more than one row")
    vdd = float(tables[0]["v(vdd)"][0])
    levels = {short_name(node): float(tables[0][node][0]) for node in nodes}
    moves = {short_name(node): abs(float(tables[1][node][0]) - float(tables[0][node][0])) for node in nodes}
    move, _ = measure.worst(moves, "max")

    result = {f"{name}_v": value for name, value in levels.items()}
    for pin in ("iset1", "iset2", "ib1", "ib2", "ib3"):
        result[f"{pin}_vsd_v"] = vdd - levels[pin]
    result["iref_headroom_v"] = vdd - levels["iref"]
    result["lp_offset_mv"] = (levels["lp"] - vdd / 2) * 1e3
    result["gmin_move_mv"] = move * 1e3
    return result


if __name__ == "__main__":
    measure.report(figures)
