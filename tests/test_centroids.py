import math
import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import centroids  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def record(kind, payload=b"", datatype=0):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def ascii_payload(name):
    raw = name.encode("ascii")
    return raw + b"\0" * (len(raw) % 2)


def real8(value):
    """GDSII real for the few positive values the tests use."""
    if value == 0:
        return b"\0" * 8
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * (1 << 56)).to_bytes(7, "big")


def gds(instances, unit_um=0.001):
    """A library with one 2 x 2 um box cell and a top cell holding named instances at (x, y) um."""
    out = record(centroids.HEADER, struct.pack(">h", 600))
    out += record(centroids.BGNLIB, b"\0" * 24)
    out += record(centroids.LIBNAME, ascii_payload("t"))
    out += record(centroids.UNITS, real8(unit_um) + real8(unit_um * 1e-6))
    out += record(centroids.BGNSTR, b"\0" * 24) + record(centroids.STRNAME, ascii_payload("box"))
    half = int(1 / unit_um)
    points = [(-half, -half), (half, -half), (half, half), (-half, half), (-half, -half)]
    out += record(centroids.BOUNDARY) + record(0x0D, struct.pack(">h", 1)) + record(0x0E, struct.pack(">h", 0))
    out += record(centroids.XY, b"".join(struct.pack(">ii", x, y) for x, y in points))
    out += record(centroids.ENDEL) + record(centroids.ENDSTR)
    out += record(centroids.BGNSTR, b"\0" * 24) + record(centroids.STRNAME, ascii_payload("top"))
    for name, x, y in instances:
        out += record(centroids.SREF) + record(centroids.SNAME, ascii_payload("box"))
        out += record(centroids.XY, struct.pack(">ii", round(x / unit_um), round(y / unit_um)))
        out += record(centroids.PROPATTR, struct.pack(">h", 61)) + record(centroids.PROPVALUE, ascii_payload(name))
        out += record(centroids.ENDEL)
    out += record(centroids.ENDSTR) + record(centroids.ENDLIB)
    return out


def write(tmp_path, instances):
    path = tmp_path / "t.gds"
    path.write_bytes(gds(instances))
    return str(path)


def test_halves_in_abba_coincide(tmp_path):
    path = write(tmp_path, [("XM5A", 0, 0), ("XM6A", 4, 0), ("XM6B", 8, 0), ("XM5B", 12, 0)])
    centres = centroids.instance_centres(path, "top")
    assert centres["XM6B"] == pytest.approx((8.0, 0.0))
    assert centroids.spreads(centres, {"pair": {"M5": ["XM5"], "M6": ["XM6"]}})["pair"] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [("XM5", "XM6"), ("XM6", "XM5")])
def test_mirror_only_row_is_apart_in_both_orders(tmp_path, order):
    first, second = order
    path = write(tmp_path, [(first + "A", 0, 0), (first + "B", 4, 0), (second + "A", 8, 0), (second + "B", 12, 3)])
    spread = centroids.spreads(centroids.instance_centres(path, "top"),
                               {"pair": {"M5": ["XM5"], "M6": ["XM6"]}})["pair"]
    assert spread == pytest.approx(math.hypot(8.0, 1.5))


def test_units_of_a_mim_array_and_groups(tmp_path):
    path = write(tmp_path, [("XCB1Y1_0", 0, 0), ("XCB1Y1_1", 10, 10), ("XCB2Y2", 5, 5), ("XCB10", 100, 100)])
    centres = centroids.instance_centres(path, "top")
    centre, count = centroids.member_centroid(centres, ["XCB1Y1"])
    assert count == 2 and centre == pytest.approx((5.0, 5.0))


def test_missing_member_fails(tmp_path):
    path = write(tmp_path, [("XM5A", 0, 0)])
    with pytest.raises(ValueError, match="no instance of XM6"):
        centroids.spreads(centroids.instance_centres(path, "top"), {"pair": {"M5": ["XM5"], "M6": ["XM6"]}})


def test_truncated_gds_fails(tmp_path):
    path = tmp_path / "t.gds"
    path.write_bytes(gds([("XM5A", 0, 0)])[:-10])
    with pytest.raises(ValueError):
        centroids.instance_centres(str(path), "top")


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        centroids.instance_centres(write(tmp_path, [("XM5A", 0, 0)]), "other")


PPF1_SETS = ("PPF1 diodes", "PPF1 cross pair", "PPF1 mirror")


def drawn_spreads():
    path = os.path.join(ROOT, "build", "layout", "jesquad_dda.gds")
    result = centroids.spreads(centroids.instance_centres(path, "jesquad_dda"), centroids.DDA_SETS)
    assert set(result) == set(centroids.DDA_SETS)
    return result


def test_drawn_dda_sets_coincide():
    for name, spread in drawn_spreads().items():
        if name not in PPF1_SETS:
            assert spread <= centroids.TOLERANCE_UM, f"{name}: centroids {spread:.3f} um apart"


# Listed miss (signoff/pending, ppf1_common_centroid): PPF1 is drawn as a mirrored row of whole
# devices, so its pairs' centroids lie apart
@pytest.mark.xfail(strict=True, reason="PPF1 is not yet drawn in common centroid")
def test_drawn_ppf1_in_common_centroid():
    result = drawn_spreads()
    for name in PPF1_SETS:
        assert result[name] <= centroids.TOLERANCE_UM, f"{name}: centroids {result[name]:.3f} um apart"
