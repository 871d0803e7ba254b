import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
from test_measure import assert_fails, figures_of, run_post, write_table  # noqa: E402


# HELPERS

def impulse_response(t, zeta, f_natural, start=0.0, size=1.0):
    """Free response of a pole pair kicked at start: size e^-a(t-start) sin(wd (t-start))."""
    omega = 2 * math.pi * f_natural
    after = np.clip(t - start, 0.0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    return size * np.exp(-zeta * omega * after) * np.sin(damped * after)


def step_response(t, zeta, f_natural, start=0.0, size=1.0):
    """Unit-gain second-order low pass answering a step at start."""
    omega = 2 * math.pi * f_natural
    after = np.clip(t - start, 0.0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    decay = np.exp(-zeta * omega * after) / math.sqrt(1 - zeta ** 2)
    return size * (1 - decay * np.sin(damped * after + phase))


def ring_record(zeta_by_loop, f_natural=10e3):
    t = np.arange(0.0, 11e-3, 1e-6)
    record = {"time": t}
    for (loop, (start, name)) in zip(("w1", "w2", "w3"), ((2e-3, "v(hp)"), (5e-3, "v(bp)"),
                                                       (8e-3, "v(w3)"))):
        record[name] = 0.3 + impulse_response(t, zeta_by_loop[loop], f_natural, start + 2e-6, 1e-3)
    return record


def step_record(zeta, f_filter, stop):
    t = np.arange(0.0, stop, 20e-6)
    return {"time": t, "v(lp)": 0.3 + step_response(t, zeta, f_filter, 1e-3, 0.01)}


# DAMPING

@pytest.mark.parametrize("zeta", [0.15, 0.3, 0.6])
def test_ring_damping_known_answer(zeta):
    t = np.arange(0.0, 2e-3, 0.5e-6)
    v = 0.3 + impulse_response(t, zeta, 10e3, size=2e-3)
    assert measure.ring_damping(t, v, 5e-6, 2e-3, 0.3) == pytest.approx(zeta, rel=0.01)
    mirrored = 0.3 - impulse_response(t, zeta, 10e3, size=2e-3)
    assert measure.ring_damping(t, mirrored, 5e-6, 2e-3, 0.3) == pytest.approx(zeta, rel=0.01)


def test_ring_damping_bound_without_ringing():
    t = np.arange(0.0, 2e-3, 0.5e-6)
    overdamped = 0.3 + 1e-3 * (np.exp(-t / 50e-6) - np.exp(-t / 5e-6))
    bound = measure.damping_from_ratio(measure.RING_FLOOR)
    assert bound == pytest.approx(0.78, abs=0.005)
    assert measure.ring_damping(t, overdamped, 2e-6, 2e-3, 0.3) == bound


def test_ring_damping_fails():
    t = np.arange(0.0, 1e-3, 1e-6)
    v = 0.3 + impulse_response(t, 0.3, 10e3, size=1e-3)
    with pytest.raises(ValueError):
        measure.ring_damping(t, v, 0.5e-3, 2e-3, 0.3)
    with pytest.raises(ValueError):
        measure.ring_damping(t, v, 10e-6, 15e-6, 0.3)
    with pytest.raises(ValueError):
        measure.ring_damping(t, np.full_like(t, 0.3), 10e-6, 1e-3, 0.3)
    with pytest.raises(ValueError):
        measure.damping_from_ratio(1.5)


@pytest.mark.parametrize("zeta", [0.25, 0.5])
def test_step_damping_known_answer(zeta):
    t = np.arange(0.0, 60e-3, 5e-6)
    rising = 0.3 + step_response(t, zeta, 300.0, 10e-3, 0.01)
    assert measure.step_damping(t, rising, 10e-3, 40e-3) == pytest.approx(zeta, rel=0.01)
    falling = 0.3 - step_response(t, zeta, 300.0, 10e-3, 0.01)
    assert measure.step_damping(t, falling, 10e-3, 40e-3) == pytest.approx(zeta, rel=0.01)


def test_step_damping_fails():
    t = np.arange(0.0, 60e-3, 5e-6)
    with pytest.raises(ValueError):
        measure.step_damping(t, np.full_like(t, 0.3), 10e-3, 40e-3)
    with pytest.raises(ValueError):
        measure.step_damping(t, 0.3 + step_response(t, 0.5, 300.0, 10e-3), 50e-3, 40e-3)


# POST SCRIPT

def test_post_ring_both_orders(tmp_path):
    slow = {"w1": 0.6, "w2": 0.25, "w3": 0.5}
    fast = {"w1": 0.5, "w2": 0.6, "w3": 0.3}
    write_table(tmp_path / "step_l.txt", step_record(0.35, 40.0, 101e-3))
    write_table(tmp_path / "step_h.txt", step_record(0.55, 300.0, 31e-3))
    for low, high in ((slow, fast), (fast, slow)):
        write_table(tmp_path / "ring_l.txt", ring_record(low))
        write_table(tmp_path / "ring_h.txt", ring_record(high))
        figures = figures_of(run_post("post_ring.py", tmp_path))
        for loop in ("w1", "w2", "w3"):
            assert figures[f"zeta_{loop}_l"] == pytest.approx(low[loop], rel=0.02)
            assert figures[f"zeta_{loop}_h"] == pytest.approx(high[loop], rel=0.02)
        assert figures["zeta_step_l"] == pytest.approx(0.35, rel=0.02)
        assert figures["zeta_step_h"] == pytest.approx(0.55, rel=0.02)
        assert figures["zeta_loop_min"] == pytest.approx(0.25, rel=0.02)
        assert figures["zeta_step_min"] == figures["zeta_step_l"]


def test_post_ring_fails(tmp_path):
    zetas = {"w1": 0.5, "w2": 0.5, "w3": 0.5}
    write_table(tmp_path / "ring_l.txt", ring_record(zetas))
    write_table(tmp_path / "step_l.txt", step_record(0.5, 40.0, 101e-3))
    write_table(tmp_path / "ring_h.txt", ring_record(zetas))
    assert_fails(run_post("post_ring.py", tmp_path))
    write_table(tmp_path / "step_h.txt", step_record(0.5, 300.0, 15e-3))
    assert_fails(run_post("post_ring.py", tmp_path))
    write_table(tmp_path / "step_h.txt", step_record(0.5, 300.0, 31e-3))
    record = ring_record(zetas)
    del record["v(w3)"]
    write_table(tmp_path / "ring_h.txt", record)
    assert_fails(run_post("post_ring.py", tmp_path))
