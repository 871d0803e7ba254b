import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import assert_fails, figures_of, run_post, write_table  # noqa: E402

TO_HIGH, TO_LOW, STOP = 1e-3, 41e-3, 81e-3


def record(tau_lh=(2e-3, 3e-3), tau_hl=(4e-3, 1e-3), dip=0.5, step=20e-6):
    """ISET1 and ISET2 settling exponentially after each edge, ISET1 with a dip after L to H."""
    t = np.round(np.arange(round(STOP / step) + 1) * step, 9)
    columns = {"time": t}
    for index, share in ((0, 1.0), (1, 0.8)):
        low, high = 0.6e-9 * share, 4.8e-9 * share
        wave = np.full_like(t, low)
        up = t >= TO_HIGH
        wave[up] = high + (low - high) * np.exp(-(t[up] - TO_HIGH) / tau_lh[index])
        if index == 0:
            hole = (t >= TO_HIGH + 0.5e-3) & (t < TO_HIGH + 0.6e-3)
            wave[hole] = dip * low
        down = t >= TO_LOW
        wave[down] = low + (high - low) * np.exp(-(t[down] - TO_LOW) / tau_hl[index])
        columns[f"iset{index + 1}"] = -wave
    columns["v(range)"] = np.where((t >= TO_HIGH) & (t < TO_LOW), 0.6, 0.0)
    return columns


def test_settle_times_and_dip(tmp_path):
    write_table(tmp_path / "bias_range.txt", record())
    figures = figures_of(run_post("post_bias_range.py", tmp_path))
    assert figures["iset1_settle_lh_ms"] == pytest.approx(2.0 * np.log(4.2 / 0.048), rel=0.01)
    assert figures["iset2_settle_lh_ms"] == pytest.approx(3.0 * np.log(4.2 / 0.048), rel=0.01)
    assert figures["iset_settle_lh_ms"] == figures["iset2_settle_lh_ms"]
    assert figures["iset1_settle_hl_ms"] == pytest.approx(4.0 * np.log(4.2 / 0.006), rel=0.01)
    assert figures["iset_settle_hl_ms"] == figures["iset1_settle_hl_ms"]
    assert figures["iset1_dip_lh"] == pytest.approx(0.5)
    assert figures["iset2_dip_lh"] > 1.0


def test_worst_of_both_orders(tmp_path):
    write_table(tmp_path / "bias_range.txt", record(tau_lh=(3e-3, 2e-3), tau_hl=(1e-3, 4e-3)))
    figures = figures_of(run_post("post_bias_range.py", tmp_path))
    assert figures["iset_settle_lh_ms"] == figures["iset1_settle_lh_ms"]
    assert figures["iset_settle_hl_ms"] == figures["iset2_settle_hl_ms"]


def test_fails(tmp_path):
    assert_fails(run_post("post_bias_range.py", tmp_path))
    assert_fails(run_post("post_bias_range.py", None))

    columns = record()
    del columns["iset2"]
    write_table(tmp_path / "bias_range.txt", columns)
    assert_fails(run_post("post_bias_range.py", tmp_path))

    columns = record()
    columns["time"] = columns["time"][::-1].copy()
    write_table(tmp_path / "bias_range.txt", columns)
    assert_fails(run_post("post_bias_range.py", tmp_path))
