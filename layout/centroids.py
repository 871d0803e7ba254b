"""Centroids of the matched sets in a placed GDS.

Each instance of the top cell carries its schematic name in GDS property 61, as Magic writes it.
A member of a matched set is every instance whose name is the member's name or the name with a
suffix A, B (halves) or _k (MIM units); its centroid is the mean of their bounding-box centres.
"""
import math
import struct
import sys

# matched sets of the DDA leaf: member -> instance names it covers
DDA_SETS = {
    "input pair": {"M1": ["XM1"], "M2": ["XM2"]},
    "PPF2 cross pair": {"M7": ["XM7"], "M8": ["XM8"]},
    "PPF1 diodes": {"M5": ["XM5"], "M6": ["XM6"]},
    "PPF1 cross pair": {"M9": ["XM9"], "M10": ["XM10"]},
    "PPF1 mirror": {"M15": ["XM15"], "M16": ["XM16"]},
    "CB array": {"BULK1": ["XCB1Y1", "XCB1Y3"], "BULK2": ["XCB2Y2", "XCB2FB"]},
}
TOLERANCE_UM = 0.1

# GDSII record types
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x00, 0x01, 0x02, 0x03, 0x04
BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, ENDEL = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x11
XY, SNAME, COLROW = 0x10, 0x12, 0x13
STRANS, MAG, ANGLE = 0x1A, 0x1B, 0x1C
PROPATTR, PROPVALUE = 0x2B, 0x2C
NAME_PROPERTY = 61


def records(data):
    """(type, payload) of every record of a GDSII stream."""
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise ValueError(f"GDS ends inside a record header at byte {offset}")
        length, kind, _ = struct.unpack(">HBB", data[offset:offset + 4])
        if length < 4 or offset + length > len(data):
            raise ValueError(f"GDS record at byte {offset} has a bad length {length}")
        yield kind, data[offset + 4:offset + length]
        if kind == ENDLIB:
            return
        offset += length
    raise ValueError("GDS has no ENDLIB record")


def text(payload):
    return payload.rstrip(b"\0").decode("ascii")


def real8(raw):
    """GDSII's excess-64 base-16 real."""
    sign = -1.0 if raw[0] & 0x80 else 1.0
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:8], "big") / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent


def read_gds(path):
    """Cells as name -> {'shapes': [points], 'refs': [ref]}, and the database unit in um."""
    with open(path, "rb") as handle:
        data = handle.read()
    cells, cell, element, unit_um = {}, None, None, None
    for kind, payload in records(data):
        if kind == UNITS:
            user, meters = real8(payload[0:8]), real8(payload[8:16])
            unit_um = meters * 1e6
        elif kind == BGNSTR:
            cell = {"shapes": [], "refs": []}
        elif kind == STRNAME:
            cells[text(payload)] = cell
        elif kind in (BOUNDARY, PATH, SREF, AREF, TEXT):
            element = {"kind": kind, "angle": 0.0, "mirror": False, "props": {}}
        elif kind == SNAME:
            element["cell"] = text(payload)
        elif kind == XY:
            values = struct.unpack(f">{len(payload) // 4}i", payload)
            element["xy"] = list(zip(values[0::2], values[1::2]))
        elif kind == STRANS:
            element["mirror"] = bool(payload[0] & 0x80)
        elif kind == ANGLE:
            element["angle"] = real8(payload)
        elif kind == PROPATTR:
            element["attr"] = struct.unpack(">h", payload)[0]
        elif kind == PROPVALUE:
            element["props"][element.pop("attr")] = text(payload)
        elif kind == ENDEL:
            if element["kind"] in (BOUNDARY, PATH):
                cell["shapes"].append(element["xy"])
            elif element["kind"] == SREF:
                cell["refs"].append(element)
            elif element["kind"] == AREF:
                raise ValueError("arrays of cells (AREF) are not read")
            element = None
    if unit_um is None:
        raise ValueError(f"{path}: no UNITS record")
    return cells, unit_um


def transform(ref, point):
    x, y = point
    if ref["mirror"]:
        y = -y
    turns = int(round(ref["angle"] / 90.0)) % 4
    for _ in range(turns):
        x, y = -y, x
    origin = ref["xy"][0]
    return x + origin[0], y + origin[1]


def bbox(cells, name, cache):
    """Bounding box of a cell in database units, children included."""
    if name in cache:
        return cache[name]
    if name not in cells:
        raise ValueError(f"cell {name} is referenced but not defined")
    points = [p for shape in cells[name]["shapes"] for p in shape]
    for ref in cells[name]["refs"]:
        x1, y1, x2, y2 = bbox(cells, ref["cell"], cache)
        points += [transform(ref, corner) for corner in ((x1, y1), (x1, y2), (x2, y1), (x2, y2))]
    if not points:
        raise ValueError(f"cell {name} is empty")
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    cache[name] = (min(xs), min(ys), max(xs), max(ys))
    return cache[name]


def instance_centres(path, top):
    """Name -> bounding-box centre in um of every named instance of the top cell."""
    cells, unit_um = read_gds(path)
    if top not in cells:
        raise ValueError(f"{path}: no cell {top}")
    centres, cache = {}, {}
    for ref in cells[top]["refs"]:
        name = ref["props"].get(NAME_PROPERTY)
        if name is None:
            continue
        x1, y1, x2, y2 = bbox(cells, ref["cell"], cache)
        corners = [transform(ref, corner) for corner in ((x1, y1), (x2, y2))]
        centres[name] = tuple((corners[0][k] + corners[1][k]) / 2 * unit_um for k in (0, 1))
    return centres


def covers(base, name):
    if name == base:
        return True
    rest = name[len(base):]
    if not name.startswith(base):
        return False
    return rest in ("A", "B") or (rest.startswith("_") and rest[1:].isdigit())


def member_centroid(centres, bases):
    found = [centres[name] for name in centres for base in bases if covers(base, name)]
    if not found:
        raise ValueError(f"no instance of {', '.join(bases)} in the layout")
    return tuple(sum(p[k] for p in found) / len(found) for k in (0, 1)), len(found)


def spreads(centres, sets):
    """Largest distance in um between the centroids of a set's members, for each set."""
    result = {}
    for set_name, members in sets.items():
        points = [member_centroid(centres, bases)[0] for bases in members.values()]
        result[set_name] = max(math.dist(a, b) for a in points for b in points)
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: centroids.py GDS TOPCELL")
    result = spreads(instance_centres(argv[1], argv[2]), DDA_SETS)
    failed = False
    for set_name, spread in result.items():
        verdict = "ok" if spread <= TOLERANCE_UM else "APART"
        failed |= spread > TOLERANCE_UM
        print(f"{set_name}: centroids within {spread:.3f} um ({verdict})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
