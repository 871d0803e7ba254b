import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import assert_fails, figures_of, lowpass, run_post, write_table  # noqa: E402

FREQ = np.logspace(math.log10(0.5), math.log10(20e3), 200)


def write_sweep(folder, fo_of, q=0.707):
    """One file a range, scale and temperature, fo_of(range, scale, celsius)."""
    for code in ("0", "1"):
        for scale in ("0.5", "1", "2"):
            fo = fo_of(code, float(scale), 27)
            write_table(folder / f"sweep_r{code}_i{scale}_t.txt",
                        {"frequency": FREQ, "v(lp)": lowpass(FREQ, fo, q)})
        for celsius in ("0", "70"):
            fo = fo_of(code, 1.0, int(celsius))
            write_table(folder / f"sweep_r{code}_i1_t{celsius}.txt",
                        {"frequency": FREQ, "v(lp)": lowpass(FREQ, fo, q)})


def test_post_sweep_known_answer(tmp_path):
    # fo = 40 Hz * scale^0.9 in L, 320 Hz * scale in H; L drifts -2 % at 0 C and +5 % at 70 C
    drift = {0: 0.98, 27: 1.0, 70: 1.05}
    base = {"0": 40.0, "1": 320.0}
    exponent = {"0": 0.9, "1": 1.0}
    write_sweep(tmp_path, lambda code, scale, celsius:
                base[code] * scale ** exponent[code] * (drift[celsius] if code == "0" else 1.0))
    figures = figures_of(run_post("post_sweep.py", tmp_path))
    assert figures["iref_exponent_l"] == pytest.approx(0.9, abs=0.01)
    assert figures["iref_exponent_h"] == pytest.approx(1.0, abs=0.01)
    assert figures["fo_h_double_hz"] == pytest.approx(640.0, rel=0.01)
    assert figures["temp_drift_pct_l"] == pytest.approx(5.0, abs=0.2)
    assert figures["temp_drift_pct_h"] == pytest.approx(0.0, abs=0.2)
    assert figures["q_l_nominal"] == pytest.approx(0.707, rel=0.01)


def test_post_sweep_drift_both_signs(tmp_path):
    # the larger move wins whichever end of the range it is at
    drift = {0: 0.93, 27: 1.0, 70: 1.02}
    write_sweep(tmp_path, lambda code, scale, celsius: 40.0 * scale * drift[celsius])
    figures = figures_of(run_post("post_sweep.py", tmp_path))
    assert figures["temp_drift_pct_l"] == pytest.approx(7.0, abs=0.2)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_post_sweep_fails(tmp_path, damage):
    write_sweep(tmp_path, lambda code, scale, celsius: 40.0 * scale)
    victim = tmp_path / "sweep_r1_i2_t.txt"
    if damage == "missing":
        victim.unlink()
    else:
        victim.write_text(victim.read_text().replace("e", "x", 40))
    assert_fails(run_post("post_sweep.py", tmp_path))
