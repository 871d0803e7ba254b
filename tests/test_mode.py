import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_measure import assert_fails, figures_of, run_post, write_table  # noqa: E402

F0, AMPLITUDE = 20.0, 0.04
TO_HIGH, TO_LOW, STOP = 0.15, 0.25, 0.42
TOLERANCE = 0.01 * AMPLITUDE


# SYNTHETIC RUN

def sequence(lp_jump=(0.02, 0.01), lp_tau=(4e-3, 9e-3), iset_tau=((2e-3, 3e-3), (5e-3, 4e-3)),
             ready_after=(0.05, 0.02, 0.09), step=50e-6):
    """A run with exponential settling after start-up and after each change of RANGE.

    lp_jump and lp_tau are LP's error and time constant after the L to H and the H to L change,
    iset_tau the time constants of ISET1 and ISET2 after each change, and ready_after the delay of
    ready after start-up and after each change.
    """
    t = np.round(np.arange(round(STOP / step) + 1) * step, 9)
    omega = 2 * math.pi * F0
    steady_l = 0.3 + AMPLITUDE * 0.9 * np.sin(omega * t - 0.8)
    steady_h = 0.3 + 0.002 + AMPLITUDE * np.sin(omega * t - 0.1)
    high = (t >= TO_HIGH) & (t < TO_LOW)

    # LP: start-up from zero, then an exponential error after each change
    lp = np.where(high, steady_h, steady_l)
    start_tau = 5e-3
    lp = lp - 0.3 * np.exp(-t / start_tau)
    for change, jump, tau in ((TO_HIGH, lp_jump[0], lp_tau[0]), (TO_LOW, lp_jump[1], lp_tau[1])):
        after = t >= change
        lp[after] += jump * np.exp(-(t[after] - change) / tau) * (t[after] < change + 0.08)

    # ISET: 0.6 nA in L, 4.8 nA in H for ISET1, 0.8 of that for ISET2
    currents = {}
    for index, ratio in ((0, 1.0), (1, 0.8)):
        low, top = 0.6e-9 * ratio, 4.8e-9 * ratio
        wave = np.full_like(t, low)
        up = t >= TO_HIGH
        wave[up] = top + (low - top) * np.exp(-(t[up] - TO_HIGH) / iset_tau[0][index])
        down = t >= TO_LOW
        wave[down] = low + (top - low) * np.exp(-(t[down] - TO_LOW) / iset_tau[1][index])
        currents[f"iset{index + 1}"] = wave

    pin = np.where(high, 1.8, 0.0)
    ready = np.zeros_like(t)
    for start, stop, delay in ((0.0, TO_HIGH, ready_after[0]), (TO_HIGH, TO_LOW, ready_after[1]),
                               (TO_LOW, STOP + 1, ready_after[2])):
        ready[(t >= start + delay) & (t < stop)] = 1.8
    return {"time": t, "v(lp)": lp, "v(range)": pin, "v(ready)": ready, **currents}


def expected_settle(jump, tau):
    return tau * math.log(abs(jump) / TOLERANCE)


def run(folder, table, arguments=(str(F0), str(AMPLITUDE))):
    write_table(folder / "mode.txt", table)
    return run_post("post_mode.py", folder, *arguments)


# KNOWN ANSWERS

def test_mode_figures(tmp_path):
    figures = figures_of(run(tmp_path, sequence()))
    lh, hl = expected_settle(0.02, 4e-3), expected_settle(0.01, 9e-3)
    start = expected_settle(0.3, 5e-3)
    assert figures["lp_settle_start_ms"] == pytest.approx(start * 1e3, rel=0.01)
    assert figures["lp_settle_lh_ms"] == pytest.approx(lh * 1e3, rel=0.01)
    assert figures["lp_settle_hl_ms"] == pytest.approx(hl * 1e3, rel=0.01)
    assert figures["lp_settle_ms"] == pytest.approx(hl * 1e3, rel=0.01)
    assert figures["lp_excursion_lh_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["lp_excursion_hl_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["lp_excursion_mv"] == pytest.approx(20.0, rel=0.01)

    # ISET within 1 % of final: tau ln(swing / (0.01 final))
    assert figures["iset1_settle_lh_ms"] == pytest.approx(2 * math.log(4.2 / 0.048), rel=0.01)
    assert figures["iset2_settle_lh_ms"] == pytest.approx(3 * math.log(4.2 / 0.048), rel=0.01)
    assert figures["iset_settle_lh_ms"] == figures["iset2_settle_lh_ms"]
    assert figures["iset1_settle_hl_ms"] == pytest.approx(5 * math.log(4.2 / 0.006), rel=0.01)
    assert figures["iset_settle_hl_ms"] == figures["iset1_settle_hl_ms"]

    # ready after LP has settled
    assert figures["ready_margin_start_ms"] == pytest.approx((0.05 - start) * 1e3, abs=0.1)
    assert figures["ready_margin_lh_ms"] == pytest.approx((0.02 - lh) * 1e3, abs=0.1)
    assert figures["ready_margin_hl_ms"] == pytest.approx((0.09 - hl) * 1e3, abs=0.1)
    assert figures["ready_margin_ms"] == pytest.approx((0.02 - lh) * 1e3, abs=0.1)


def test_mode_worst_in_both_orders(tmp_path):
    slow_lh = figures_of(run(tmp_path, sequence(lp_jump=(0.01, 0.02), lp_tau=(9e-3, 4e-3))))
    slow_hl = figures_of(run(tmp_path, sequence(lp_jump=(0.02, 0.01), lp_tau=(4e-3, 9e-3))))
    assert slow_lh["lp_settle_ms"] == pytest.approx(slow_lh["lp_settle_lh_ms"])
    assert slow_hl["lp_settle_ms"] == pytest.approx(slow_hl["lp_settle_hl_ms"])
    assert slow_lh["lp_excursion_mv"] == pytest.approx(slow_lh["lp_excursion_hl_mv"])
    assert slow_hl["lp_excursion_mv"] == pytest.approx(slow_hl["lp_excursion_lh_mv"])

    late_start = figures_of(run(tmp_path, sequence(ready_after=(0.03, 0.04, 0.09))))
    assert late_start["ready_margin_ms"] == pytest.approx(late_start["ready_margin_start_ms"])
    late_hl = figures_of(run(tmp_path, sequence(ready_after=(0.05, 0.04, 0.02))))
    assert late_hl["ready_margin_ms"] == pytest.approx(late_hl["ready_margin_hl_ms"])

    swapped = figures_of(run(tmp_path, sequence(iset_tau=((3e-3, 2e-3), (4e-3, 5e-3)))))
    assert swapped["iset_settle_lh_ms"] == swapped["iset1_settle_lh_ms"]
    assert swapped["iset_settle_hl_ms"] == swapped["iset2_settle_hl_ms"]


def test_mode_early_ready_is_negative(tmp_path):
    figures = figures_of(run(tmp_path, sequence(ready_after=(0.05, 0.002, 0.09))))
    assert figures["ready_margin_lh_ms"] < -10

    # ready that never drops at a change counts from the change itself
    table = sequence()
    table["v(ready)"][table["time"] >= 0.05] = 1.8
    figures = figures_of(run(tmp_path, table))
    lh = expected_settle(0.02, 4e-3)
    assert figures["ready_margin_lh_ms"] == pytest.approx(-lh * 1e3, abs=0.1)


# INPUTS THAT MUST FAIL

def test_mode_fails(tmp_path):
    assert_fails(run_post("post_mode.py", tmp_path, str(F0), str(AMPLITUDE)))

    table = sequence()
    write_table(tmp_path / "mode.txt", table)
    lines = (tmp_path / "mode.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "mode.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("post_mode.py", tmp_path, str(F0), str(AMPLITUDE)))

    without = dict(sequence())
    del without["iset2"]
    assert_fails(run(tmp_path, without))

    late = sequence()
    late["v(ready)"][late["time"] >= TO_LOW] = 0.0
    assert_fails(run(tmp_path, late))

    twice = sequence()
    twice["v(range)"][(twice["time"] > 0.3) & (twice["time"] < 0.31)] = 1.8
    assert_fails(run(tmp_path, twice))

    unsettled = sequence()
    unsettled["v(lp)"][(unsettled["time"] >= TO_LOW) & (unsettled["time"] < 0.39)] += 0.002
    assert_fails(run(tmp_path, unsettled))

    assert_fails(run(tmp_path, sequence(), arguments=(str(F0),)))
    assert_fails(run(tmp_path, sequence(), arguments=("1", str(AMPLITUDE))))


def test_mode_repeated_time_point(tmp_path):
    table = sequence()
    expected = figures_of(run(tmp_path, table))
    index = int(np.searchsorted(table["time"], TO_HIGH))
    repeated = {name: np.insert(column, index, column[index - 1]) for name, column in table.items()}
    repeated["time"][index] = repeated["time"][index - 1]
    assert figures_of(run(tmp_path, repeated)) == pytest.approx(expected, rel=1e-6)

    backwards = {name: column.copy() for name, column in table.items()}
    backwards["time"][index] = backwards["time"][index - 2]
    assert_fails(run(tmp_path, backwards))
