import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dr  # noqa: E402
import model_table  # noqa: E402


def sine_record(path, amplitudes, third_share):
    """Index, time, IN and LP rows: LP carries a third harmonic of third_share(amplitude)."""
    rows = []
    t = np.arange(0, 3 / dr.FREQ_HZ, 2e-5)
    for index, amplitude in enumerate(amplitudes):
        wave = 0.3 + amplitude * np.sin(2 * math.pi * dr.FREQ_HZ * t)
        lp = wave + third_share(amplitude) * amplitude * np.sin(6 * math.pi * dr.FREQ_HZ * t)
        rows += [(index, time, x, y) for time, x, y in zip(t, wave, lp)]
    np.savetxt(path, rows)


def test_fundamental_rms():
    t = np.arange(0, 2.5 / dr.FREQ_HZ, 1e-5)
    v = 0.3 + 0.05 * np.sin(2 * math.pi * dr.FREQ_HZ * t + 0.3) + 0.01 * np.sin(4 * math.pi * dr.FREQ_HZ * t)
    assert dr.fundamental_rms(t, v, dr.FREQ_HZ, 2) == pytest.approx(0.05 / math.sqrt(2), rel=1e-3)
    with pytest.raises(ValueError, match="periods"):
        dr.fundamental_rms(t[: len(t) // 2], v[: len(t) // 2], dr.FREQ_HZ, 2)


def test_thd_table_reads_each_amplitude(tmp_path):
    amplitudes = [0.02, 0.08]
    path = tmp_path / "sine.txt"
    sine_record(path, amplitudes, lambda a: a)
    rows = dr.thd_table(str(path), amplitudes)
    assert [row[0] for row in rows] == amplitudes
    assert rows[0][1] == pytest.approx(0.02 / math.sqrt(2), rel=1e-3)
    assert rows[0][2] == pytest.approx(2.0, rel=1e-2)
    assert rows[1][2] == pytest.approx(8.0, rel=1e-2)


def test_thd_table_refuses_missing_or_garbled_records(tmp_path):
    path = tmp_path / "sine.txt"
    sine_record(path, [0.02], lambda a: a)
    with pytest.raises(ValueError, match="no record"):
        dr.thd_table(str(path), [0.02, 0.08])
    with pytest.raises(ValueError):
        dr.thd_table(str(tmp_path / "missing.txt"), [0.02])
    path.write_text("0 0.0 0.3\n")
    with pytest.raises(ValueError):
        dr.thd_table(str(path), [0.02])


def test_output_at_thd_interpolates_log_log():
    rows = [(0.01, 0.01, 0.25), (0.02, 0.02, 0.5), (0.04, 0.04, 2.0)]
    # 1 % lies halfway in log between 0.5 and 2 %: the output is the geometric mean of 0.02 and 0.04
    assert dr.output_at_thd(rows, 1.0) == pytest.approx(math.sqrt(0.02 * 0.04), rel=1e-9)


def test_output_at_thd_refuses_what_does_not_cross():
    with pytest.raises(ValueError, match="stays under"):
        dr.output_at_thd([(0.01, 0.01, 0.1), (0.02, 0.02, 0.2)], 1.0)
    with pytest.raises(ValueError, match="already"):
        dr.output_at_thd([(0.01, 0.01, 2.0), (0.02, 0.02, 3.0)], 1.0)
    with pytest.raises(ValueError, match="grow"):
        dr.output_at_thd([(0.01, 0.02, 0.5), (0.02, 0.01, 2.0)], 1.0)


def test_largest_output_at_the_limit_or_at_the_supply():
    rows = [(0.01, 0.01, 0.25), (0.02, 0.02, 0.5), (0.04, 0.04, 2.0)]
    assert dr.largest_output(rows, 1.0) == (pytest.approx(math.sqrt(0.02 * 0.04), rel=1e-9), False)
    # under the limit everywhere: the largest output, marked as bounded by the supply
    assert dr.largest_output(rows[:2], 1.0) == (0.02, True)
    # over the limit in the middle only: the first crossing counts
    rows = [(0.01, 0.01, 0.5), (0.02, 0.02, 2.0), (0.04, 0.04, 0.8)]
    assert dr.largest_output(rows, 1.0)[1] is False
    with pytest.raises(ValueError, match="grow"):
        dr.largest_output([(0.01, 0.02, 0.5), (0.02, 0.01, 0.6)], 1.0)


def test_model_table(tmp_path):
    for number, corner in enumerate(model_table.CORNERS):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        folder.joinpath("model_figures.txt").write_text(
            "".join(f"{name} = {number + 1}.5\n" for name, _ in model_table.COLUMNS))
    lines = model_table.table(str(tmp_path)).splitlines()
    assert lines[0] == "| figure | tt | ss_cold | ff_hot |"
    assert lines[2] == "| fo error % | 1.5 | 2.5 | 3.5 |"
    (tmp_path / "spec" / "model" / "ff_hot" / "model_figures.txt").write_text("fo_err_pct = x\n")
    with pytest.raises(ValueError, match="not a figure"):
        model_table.table(str(tmp_path))
    (tmp_path / "spec" / "model" / "ff_hot" / "model_figures.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        model_table.table(str(tmp_path))
