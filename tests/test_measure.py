import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


# HELPERS

def lowpass(freq, fo, q, gain=1.0):
    s = 1j * np.asarray(freq) / fo
    return gain / (s * s + s / q + 1)


def two_pole(freq, dc_gain, pole1, pole2):
    f = np.asarray(freq)
    return dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    """Analytic crossing and phase margin of two_pole."""
    fu = brentq(lambda f: abs(two_pole(f, dc_gain, pole1, pole2)) - 1, pole1, 1e9)
    return 180 - math.degrees(math.atan(fu / pole1) + math.atan(fu / pole2)), fu


def write_table(path, columns):
    """Write name -> column as ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            data += [column.real, column.imag]
        else:
            names.append(name)
            data.append(column)
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in zip(*data):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, *arguments):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result


def figures_of(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and " " not in name, line
        figures[name] = float(value)
    return figures


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


@pytest.fixture
def run_copy(tmp_path):
    for path in CASES.glob("*.txt"):
        shutil.copy(path, tmp_path)
    return tmp_path


# READER

def test_read_complex_vectors():
    table = measure.read_table(CASES / "ac_l.txt", ("frequency", "v(lp)", "v(bp)", "v(hp)"))
    assert list(table) == ["frequency", "v(lp)", "v(bp)", "v(hp)"]
    assert len(table["frequency"]) == 31
    assert not np.iscomplexobj(table["frequency"])
    assert table["v(lp)"][0] == pytest.approx(9.99374586e-01 - 3.53556638e-02j, abs=1e-12)
    assert table["v(hp)"][0] == pytest.approx(-6.24609114e-04 + 2.20972898e-05j, abs=1e-15)


def test_read_header_layouts():
    table = measure.read_table(CASES / "layout_ac.txt")
    assert list(table) == ["frequency", "v(out) * 2", "a_rather_long_vector_name",
                           "mag(v(out))", "v(out)"]
    assert np.iscomplexobj(table["a_rather_long_vector_name"])
    assert not np.iscomplexobj(table["mag(v(out))"])
    assert table["a_rather_long_vector_name"][0].real == pytest.approx(9.99960523e-121)
    assert np.allclose(table["v(out) * 2"], 2 * table["v(out)"])
    assert np.allclose(table["mag(v(out))"], np.abs(table["v(out)"]))


def test_read_fails_on_long_name_with_spaces():
    with pytest.raises(ValueError):
        measure.read_table(CASES / "layout_long.txt")


def test_read_fifteen_digits():
    table = measure.read_table(CASES / "layout_digits.txt", ("v(out)",))
    assert table["v(out)"][2] == 7.169568003248976e-01 - 4.504772433683887e-01j


def test_read_operating_point_and_noise():
    final = measure.read_table(CASES / "final.txt")
    assert list(final) == ["vdd", "i(vdd)", "v(lp)", "v(bp)", "v(hp)"]
    assert final["i(vdd)"][0] == pytest.approx(-1.9e-6)
    noise = measure.read_table(CASES / "noise.txt", ("onoise_spectrum",))
    assert not np.iscomplexobj(noise["onoise_spectrum"])


def test_writer_matches_ngspice_layout(tmp_path):
    for name in ("dda.txt", "startup.txt", "noise.txt"):
        write_table(tmp_path / name, measure.read_table(CASES / name))
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


@pytest.mark.parametrize("damage", [
    "missing", "empty", "header only", "short row", "long row", "garbled", "nan",
    "blank inside", "header short", "missing name"])
def test_read_fails(tmp_path, damage):
    path = tmp_path / "ac_l.txt"
    lines = (CASES / "ac_l.txt").read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "short row":
        lines[5] = lines[5].rsplit(" ", 2)[0]
    elif damage == "long row":
        lines[5] += " 1.00000000e+00"
    elif damage == "garbled":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)
    elif damage == "blank inside":
        lines.insert(5, "")
    elif damage == "header short":
        lines[0] = lines[0].replace("v(hp)           ", "", 1)
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    names = ("frequency", "v(lp)", "v(out)" if damage == "missing name" else "v(hp)")
    with pytest.raises(ValueError):
        measure.read_table(path, names)


def test_read_fails_on_real_vector_written_twice(tmp_path):
    write_table(tmp_path / "startup.txt", {"time": [0.0, 1.0], "v(lp)": [0.0, 1.0]})
    text = (tmp_path / "startup.txt").read_text().splitlines()
    text[0] += " v(lp)          "
    text[1:] = [line + " 0.00000000e+00 " for line in text[1:]]
    (tmp_path / "startup.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "startup.txt")


# FREQUENCY RESPONSE

@pytest.mark.parametrize("q", [0.707, 1.2, 0.5])
@pytest.mark.parametrize("points", [10, 20])
def test_lowpass_fo_q(q, points):
    freq = np.logspace(0, 4, 4 * points + 1)
    fo, measured = measure.lowpass_fo_q(freq, lowpass(freq, 40.0, q, gain=2.5))
    assert fo == pytest.approx(40.0, rel=0.005)
    assert measured == pytest.approx(q, rel=0.005)


def test_lowpass_gains_and_attenuation():
    freq = np.logspace(0, 4, 81)
    lp = lowpass(freq, 40.0, 1.2)
    fo, _ = measure.lowpass_fo_q(freq, lp)
    assert measure.gain_db_at(freq, lp, 40.0) == pytest.approx(20 * math.log10(1.2), abs=0.02)
    expected = 20 * math.log10(abs(lowpass(2.0, 40.0, 1.2)) / abs(lowpass(800.0, 40.0, 1.2)))
    assert expected > 50
    assert measure.lowpass_attenuation_db(freq, lp, fo) == pytest.approx(expected, abs=0.05)


def test_lowpass_fails():
    freq = np.logspace(0, 4, 81)
    with pytest.raises(ValueError):
        measure.lowpass_fo_q(freq, -lowpass(freq, 40.0, 0.707))
    with pytest.raises(ValueError):
        measure.lowpass_fo_q(freq[:20], lowpass(freq[:20], 40.0, 0.707))
    start = freq >= 5.0
    with pytest.raises(ValueError):
        measure.lowpass_fo_q(freq[start], lowpass(freq[start], 40.0, 0.707))
    with pytest.raises(ValueError):
        measure.gain_db_at(freq, lowpass(freq, 40.0, 0.707), 2e4)
    with pytest.raises(ValueError):
        measure.lowpass_fo_q(freq[::-1], lowpass(freq[::-1], 40.0, 0.707))


def test_post_ac(run_copy):
    figures = figures_of(run_post("post_ac.py", run_copy))
    assert set(figures) == {"fo_ratio"} | {
        f"{name}_{suffix}" for suffix in "lh" for name in
        ("q", "lp_gain_db", "bp_gain_db", "hp_gain_db", "lp_att_db")} | {"fo_l_hz", "fo_h_hz"}
    assert figures["fo_l_hz"] == pytest.approx(40.0, rel=0.005)
    assert figures["fo_h_hz"] == pytest.approx(320.0, rel=0.005)
    assert figures["q_l"] == pytest.approx(0.7071, rel=0.005)
    assert figures["q_h"] == pytest.approx(0.7071, rel=0.005)
    assert figures["fo_ratio"] == pytest.approx(8.0, rel=0.005)
    for suffix in "lh":
        assert figures[f"lp_gain_db_{suffix}"] == pytest.approx(0.0, abs=0.01)
        assert figures[f"bp_gain_db_{suffix}"] == pytest.approx(0.0, abs=0.05)
        assert figures[f"hp_gain_db_{suffix}"] == pytest.approx(0.0, abs=0.05)
        assert figures[f"lp_att_db_{suffix}"] == pytest.approx(52.04, abs=0.1)


def test_post_ac_pass_band_gains(run_copy):
    freq = np.logspace(-1, 5, 121)
    for suffix, fo in (("l", 40.0), ("h", 320.0)):
        s = 1j * freq / fo
        lp = lowpass(freq, fo, 0.7071)
        write_table(run_copy / f"ac_{suffix}.txt", {
            "frequency": freq, "v(lp)": lp, "v(bp)": 2.0 * s / 0.7071 * lp, "v(hp)": 0.5 * s / 10})
    figures = figures_of(run_post("post_ac.py", run_copy))
    for suffix in "lh":
        assert figures[f"bp_gain_db_{suffix}"] == pytest.approx(20 * math.log10(2.0), abs=0.05)
        assert figures[f"hp_gain_db_{suffix}"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_post_ac_fails(run_copy):
    (run_copy / "ac_h.txt").unlink()
    assert_fails(run_post("post_ac.py", run_copy))
    assert_fails(run_post("post_ac.py", None))

    table = measure.read_table(CASES / "ac_l.txt")
    table["v(lp)"] = np.abs(table["v(lp)"])
    write_table(run_copy / "ac_h.txt", table)
    assert_fails(run_post("post_ac.py", run_copy))

    lines = (CASES / "ac_l.txt").read_text().splitlines()
    lines[7] = lines[7][:-20]
    (run_copy / "ac_h.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("post_ac.py", run_copy))


# TIME DOMAIN

def test_thd_third_harmonic():
    t = np.linspace(0, 0.6, 3001)
    v = 0.3 + 0.04 * np.sin(2 * np.pi * 5 * t) + 0.0004 * np.sin(2 * np.pi * 15 * t + 0.3)
    assert measure.thd_percent(t, v, 5.0, 2) == pytest.approx(1.0, rel=0.002)


def test_thd_uses_last_periods_and_harmonics_two_to_ten():
    t = np.sort(np.concatenate([np.linspace(0, 0.5, 2001), np.random.default_rng(1).
                                uniform(0, 0.5, 500)]))
    v = np.sin(2 * np.pi * 5 * t) + 0.01 * np.sin(2 * np.pi * 50 * t) \
        + 0.05 * np.sin(2 * np.pi * 55 * t)
    v = np.where(t < 0.1, v + 0.5 * np.sin(2 * np.pi * 10 * t), v)
    assert measure.thd_percent(t, v, 5.0, 2) == pytest.approx(1.0, rel=0.01)


def test_thd_fails():
    t = np.linspace(0, 0.3, 1001)
    v = np.sin(2 * np.pi * 5 * t)
    with pytest.raises(ValueError):
        measure.thd_percent(t, v, 5.0, 2)
    with pytest.raises(ValueError):
        measure.thd_percent(t, np.zeros_like(t), 5.0, 1)
    with pytest.raises(ValueError):
        measure.thd_percent(t, v, 5.0, 1.5)


def test_post_thd(run_copy):
    assert figures_of(run_post("post_thd.py", run_copy))["thd_pct"] == pytest.approx(1.25, rel=0.01)
    assert figures_of(run_post("post_thd.py", run_copy, "5"))["thd_pct"] == pytest.approx(
        1.25, rel=0.01)
    assert_fails(run_post("post_thd.py", run_copy, "4"))
    assert_fails(run_post("post_thd.py", run_copy, "five"))
    (run_copy / "thd.txt").write_text("")
    assert_fails(run_post("post_thd.py", run_copy))


def test_settle_rising_and_falling():
    t = np.linspace(0, 0.02, 20001)
    tau = 1e-3
    assert measure.settle_time(t, 1 - np.exp(-t / tau), 1.0, 0.01) == pytest.approx(
        tau * math.log(100), rel=0.001)
    assert measure.settle_time(t, 0.2 + np.exp(-t / tau), 0.2, 0.01) == pytest.approx(
        tau * math.log(100), rel=0.001)


def test_settle_takes_last_exit():
    t = np.linspace(0, 0.01, 10001)
    v = np.where((t > 3.0e-3) & (t < 3.1e-3), 1.02, 1.005)
    assert measure.settle_time(t, v, 1.0, 0.01) == pytest.approx(3.1e-3, abs=2e-6)


def test_settle_fails():
    t = np.linspace(0, 0.004, 1001)
    v = 1 - np.exp(-t / 1e-3)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 1.0, 0.0)


def test_latest_settle_both_orders():
    t = np.linspace(0, 0.03, 30001)
    fast = (1 - np.exp(-t / 1e-3), 1.0, 0.01)
    slow = (1 - np.exp(-t / 2e-3), 1.0, 0.01)
    for waves in ({"v(lp)": fast, "v(hp)": slow}, {"v(hp)": slow, "v(lp)": fast}):
        time, name = measure.latest_settle_time(t, waves)
        assert name == "v(hp)"
        assert time == pytest.approx(2e-3 * math.log(100), rel=0.001)


def startup_ranges(folder, stretch_l=1.0, stretch_h=1.0):
    """Both ranges' start-up files from the RC case, each with its time axis stretched."""
    for suffix, stretch in (("l", stretch_l), ("h", stretch_h)):
        shutil.copy(CASES / "final.txt", folder / f"final_{suffix}.txt")
        table = measure.read_table(CASES / "startup.txt")
        table["time"] = table["time"] * stretch
        write_table(folder / f"startup_{suffix}.txt", table)


def test_post_startup(run_copy):
    tau, ramp = 0.5e6 * 20e-9, 1e-3
    expected = tau * math.log(30 * tau / ramp * (math.exp(ramp / tau) - 1)) * 1e3
    startup_ranges(run_copy)
    figures = figures_of(run_post("post_startup.py", run_copy))
    assert figures == {"t_start_l_ms": pytest.approx(expected, rel=0.005),
                       "t_start_h_ms": pytest.approx(expected, rel=0.005),
                       "t_start_ms": pytest.approx(expected, rel=0.005)}

    # The worse range, in both orders
    for stretch_l, stretch_h in ((2.0, 1.0), (1.0, 2.0)):
        startup_ranges(run_copy, stretch_l, stretch_h)
        figures = figures_of(run_post("post_startup.py", run_copy))
        assert figures["t_start_l_ms"] == pytest.approx(expected * stretch_l, rel=0.005)
        assert figures["t_start_h_ms"] == pytest.approx(expected * stretch_h, rel=0.005)
        assert figures["t_start_ms"] == pytest.approx(expected * 2, rel=0.005)


def test_post_startup_fails(run_copy):
    startup_ranges(run_copy)
    lines = (CASES / "startup.txt").read_text().splitlines()
    (run_copy / "startup_l.txt").write_text("\n".join(lines[:25]) + "\n")
    assert_fails(run_post("post_startup.py", run_copy))

    startup_ranges(run_copy)
    table = measure.read_table(CASES / "startup.txt")
    del table["v(bp)"]
    write_table(run_copy / "startup_h.txt", table)
    assert_fails(run_post("post_startup.py", run_copy))

    startup_ranges(run_copy)
    (run_copy / "final_h.txt").unlink()
    assert_fails(run_post("post_startup.py", run_copy))


# NOISE

def test_noise_white_and_flicker():
    freq = np.logspace(-2, 4, 61)
    white = measure.integrated_noise(freq, np.full_like(freq, 1e-6), 0.1, 1000)
    assert white == pytest.approx(1e-6 * math.sqrt(999.9), rel=1e-6)
    flicker = measure.integrated_noise(freq, 1e-6 / np.sqrt(freq), 0.1, 1000)
    assert flicker == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)


def test_noise_one_pole_off_grid():
    freq = np.logspace(-1.55, 3.45, 51)
    corner = 10.0
    density = 1e-6 / np.sqrt(1 + (freq / corner) ** 2)
    expected = 1e-6 * math.sqrt(corner * (math.atan(100) - math.atan(0.01)))
    assert measure.integrated_noise(freq, density, 0.1, 1000) == pytest.approx(expected, rel=0.01)


def test_noise_fails():
    freq = np.logspace(0, 4, 41)
    density = np.full_like(freq, 1e-6)
    with pytest.raises(ValueError):
        measure.integrated_noise(freq, density, 0.1, 1000)
    with pytest.raises(ValueError):
        measure.integrated_noise(freq, density, 10, 2e4)
    with pytest.raises(ValueError):
        measure.integrated_noise(freq, -density, 10, 1000)


def test_post_noise(run_copy):
    figures = figures_of(run_post("post_noise.py", run_copy))
    assert figures["lp_uvrms"] == pytest.approx(6.408921e-08 * 1e6, rel=1e-4)
    assert figures["lp_uvrms"] == pytest.approx(0.064301, rel=0.005)
    assert figures["share_ddta1_dda_uv"] == pytest.approx(0.030)
    assert figures["share_ddta2_ta_uv"] == pytest.approx(0.040)
    assert figures["share_other_uv"] == pytest.approx(0.040093)
    write_table(run_copy / "noise.txt", {"frequency": [0.1, 1000.0], "inoise_spectrum": [1.0, 1.0]})
    assert_fails(run_post("post_noise.py", run_copy))


def test_post_noise_parts_must_add_up(run_copy):
    parts = (run_copy / "noise_parts.txt").read_text()
    (run_copy / "noise_parts.txt").write_text(parts.replace("4.0000000000e-08\n", "8.0000000000e-08\n", 1))
    assert_fails(run_post("post_noise.py", run_copy))
    (run_copy / "noise_parts.txt").unlink()
    assert_fails(run_post("post_noise.py", run_copy))


# STABILITY

def test_loop_margin_one_pole():
    freq = np.logspace(-2, 5, 141)
    pm, fu = measure.shared_loop_margin(freq, 1000 / (1 + 1j * freq / 1.0))
    assert fu == pytest.approx(math.sqrt(1000 ** 2 - 1), rel=0.005)
    assert pm == pytest.approx(180 - math.degrees(math.atan(fu)), abs=0.1)


@pytest.mark.parametrize("pole2", [300.0, 1000.0, 5000.0])
def test_loop_margin_two_pole_and_sign(pole2):
    freq = np.logspace(-2, 6, 161)
    h = two_pole(freq, 1000, 1.0, pole2)
    expected_pm, expected_fu = two_pole_margin(1000, 1.0, pole2)
    pm, fu = measure.shared_loop_margin(freq, h)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert fu == pytest.approx(expected_fu, rel=0.01)
    pm_inverted, fu_inverted = measure.shared_loop_margin(freq, -h)
    assert pm_inverted == pytest.approx(pm - 180, abs=0.01)
    assert fu_inverted == pytest.approx(fu)


def test_loop_margin_fails():
    freq = np.logspace(-2, 2, 41)
    with pytest.raises(ValueError):
        measure.shared_loop_margin(freq, two_pole(freq, 1000, 1.0, 1000.0))
    with pytest.raises(ValueError):
        measure.shared_loop_margin(freq, two_pole(freq, 0.5, 1.0, 1000.0))


def test_post_loop(run_copy):
    figures = figures_of(run_post("post_loop.py", run_copy))
    assert list(figures) == ["pm1_deg", "pm2_deg", "pm3_deg", "pm_min_deg",
                             "fu1_hz", "fu2_hz", "fu3_hz"]
    for number, pole2 in ((1, 500.0), (2, 1000.0), (3, 3000.0)):
        pm, fu = two_pole_margin(1000, 1.0, pole2)
        assert figures[f"pm{number}_deg"] == pytest.approx(pm, abs=0.5)
        assert figures[f"fu{number}_hz"] == pytest.approx(fu, rel=0.02)
    assert figures["pm_min_deg"] == figures["pm1_deg"]


def test_post_loop_minimum_both_orders(tmp_path):
    freq = np.logspace(-1, 5, 61)
    low, high = two_pole(freq, 1000, 1.0, 300.0), two_pole(freq, 1000, 1.0, 5000.0)
    for first, second in ((low, high), (high, low)):
        write_table(tmp_path / "loop.txt", {"frequency": freq, "t1": first, "t2": second})
        figures = figures_of(run_post("post_loop.py", tmp_path))
        assert figures["pm_min_deg"] == pytest.approx(two_pole_margin(1000, 1.0, 300.0)[0],
                                                      abs=0.5)
        assert figures["pm_min_deg"] == min(figures["pm1_deg"], figures["pm2_deg"])
    write_table(tmp_path / "loop.txt", {"frequency": freq, "h": low})
    assert_fails(run_post("post_loop.py", tmp_path))


PPF_GAINS = {"g5": 1.0, "g9": 0.5, "g11": 2.0, "g6": 1.0, "g10": 0.7, "g12": 2.0,
             "g1": 1.0, "g7": 0.6, "gb1": 0.3, "g2": 1.0, "g8": 0.4, "gb2": 0.3}


def ppf_nodes(bulk1, bulk2, gains, reactive=0.0):
    """Node voltages of the two PPF pairs for given bulk voltages, all turned by one phase.

    A: g1*a + g7*b + gb1*bulk1 = 0; B: g2*b + g8*a + gb2*bulk2 = 0;
    C: g5*c + g9*d + g11*a = 0; D: g6*d + g10*c + g12*b = 0. A capacitor on C turns its own
    conductance by reactive.
    """
    g = gains
    a, b = np.linalg.solve([[g["g1"], g["g7"]], [g["g8"], g["g2"]]],
                           [-g["gb1"] * bulk1, -g["gb2"] * bulk2])
    c, d = np.linalg.solve([[g["g5"] * complex(1, reactive), g["g9"]], [g["g10"], g["g6"]]],
                           [-g["g11"] * a, -g["g12"] * b])
    turn = complex(0.2, 1.0)
    return {"frequency": [10.0], **{name: [value * turn] for name, value in
                                    zip(("a", "b", "c", "d", "bulk1", "bulk2"),
                                        (a, b, c, d, bulk1, bulk2))}}


def write_dda_run(folder, gains=PPF_GAINS, second_bulks=(1.0, 0.2), reactive=0.0,
                  operating_point=(0.55, 0.50, 0.52)):
    write_table(folder / "ppf_fb.txt", ppf_nodes(0.01, 1.0, gains, reactive))
    write_table(folder / "ppf_y1.txt", ppf_nodes(*second_bulks, gains, reactive))
    vdd, bulk1, bulk2 = operating_point
    write_table(folder / "dda_op.txt", {"vdd": [vdd], "vdd_v": [vdd], "bulk1_v": [bulk1],
                                        "bulk2_v": [bulk2]})


def test_post_dda(run_copy):
    write_dda_run(run_copy)
    pm, fu = two_pole_margin(3000, 0.1, 520.0)
    figures = figures_of(run_post("post_dda.py", run_copy))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["fu_hz"] == pytest.approx(fu, rel=0.02)
    # lag step of the case: pole 1 kHz, zero 2 kHz, so the middle in dB lies at their geometric mean
    assert figures["bulk_corner_hz"] == pytest.approx(math.sqrt(1e3 * 2e3), rel=0.02)
    assert figures["m1_c"] == pytest.approx(0.5, rel=1e-3)
    assert figures["m1_d"] == pytest.approx(0.7, rel=1e-3)
    assert figures["m2_a"] == pytest.approx(0.6, rel=1e-3)
    assert figures["m2_b"] == pytest.approx(0.4, rel=1e-3)
    assert figures["m1"] == figures["m1_d"]
    assert figures["m2"] == figures["m2_a"]
    assert figures["bulk_headroom_mv"] == pytest.approx(30.0)


def test_post_dda_worst_side_both_orders(run_copy):
    swapped = dict(PPF_GAINS, g9=0.7, g10=0.5, g7=0.4, g8=0.6)
    write_dda_run(run_copy, gains=swapped, operating_point=(0.55, 0.52, 0.50))
    figures = figures_of(run_post("post_dda.py", run_copy))
    assert figures["m1"] == figures["m1_c"] == pytest.approx(0.7, rel=1e-3)
    assert figures["m2"] == figures["m2_b"] == pytest.approx(0.6, rel=1e-3)
    assert figures["bulk_headroom_mv"] == pytest.approx(30.0)


def test_post_dda_ppf_sign(run_copy):
    write_dda_run(run_copy, gains=dict(PPF_GAINS, g9=-0.5, g7=-0.6))
    figures = figures_of(run_post("post_dda.py", run_copy))
    assert figures["m1_c"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["m2_a"] == pytest.approx(-0.6, rel=1e-3)


def test_post_dda_bulk_step_up(run_copy):
    write_dda_run(run_copy)
    table = measure.read_table(CASES / "dda.txt")
    freq = table["frequency"]
    table["bulk"] = 0.3 * (1 + 1j * freq / 50.0) / (1 + 1j * freq / 200.0)
    write_table(run_copy / "dda.txt", table)
    figures = figures_of(run_post("post_dda.py", run_copy))
    assert figures["bulk_corner_hz"] == pytest.approx(100.0, rel=0.02)


@pytest.mark.parametrize("damage", [
    "negative loop", "flat bulk", "no bulk", "dependent excitations", "reactive nodes",
    "missing node", "missing excitation", "two rows", "missing operating point"])
def test_post_dda_fails(run_copy, damage):
    write_dda_run(run_copy)
    table = measure.read_table(CASES / "dda.txt")
    if damage == "negative loop":
        table["h"] = -table["h"]
    elif damage == "flat bulk":
        table["bulk"] = np.full(len(table["frequency"]), 0.5 + 0j)
    elif damage == "no bulk":
        del table["bulk"]
    elif damage == "dependent excitations":
        write_dda_run(run_copy, second_bulks=(0.02, 2.0))
    elif damage == "reactive nodes":
        write_dda_run(run_copy, reactive=0.5)
    elif damage == "missing node":
        nodes = measure.read_table(run_copy / "ppf_y1.txt")
        del nodes["d"]
        write_table(run_copy / "ppf_y1.txt", nodes)
    elif damage == "missing excitation":
        (run_copy / "ppf_fb.txt").unlink()
    elif damage == "two rows":
        nodes = measure.read_table(run_copy / "ppf_fb.txt")
        write_table(run_copy / "ppf_fb.txt", {name: np.repeat(values, 2) * (
            [1, 2] if name == "frequency" else 1) for name, values in nodes.items()})
    elif damage == "missing operating point":
        (run_copy / "dda_op.txt").unlink()
    write_table(run_copy / "dda.txt", table)
    assert_fails(run_post("post_dda.py", run_copy))


# FIGURES

def test_worst_both_orders():
    for figures in ({"pm1_deg": 50.0, "pm2_deg": 62.0}, {"pm2_deg": 62.0, "pm1_deg": 50.0}):
        assert measure.worst(figures, "min") == (50.0, "pm1_deg")
        assert measure.worst(figures, "max") == (62.0, "pm2_deg")


def test_worst_fails():
    with pytest.raises(ValueError):
        measure.worst({}, "min")
    with pytest.raises(ValueError):
        measure.worst({"a": 1.0, "b": float("nan")}, "max")
    with pytest.raises(ValueError):
        measure.worst({"a": 1.0}, "lowest")


def shared_loop(freq, fu_pole):
    """Return ratio that outer loops hold below 1 at low frequency, then one pole and a second."""
    s = 1j * freq
    return (s / 10.0) / (1 + s / 10.0) * 1e3 / (1 + s / 30.0) / (1 + s / fu_pole)


def test_shared_loop_margin_takes_the_last_crossing():
    freq = np.logspace(-3, 6, 901)
    pm, fu = measure.shared_loop_margin(freq, shared_loop(freq, 3e4))
    expected = 180 + np.degrees(np.angle(shared_loop(np.array([fu]), 3e4)))[0]
    assert fu == pytest.approx(3e4 * 0.786, rel=0.02)
    assert pm == pytest.approx(expected, abs=0.5)
    assert 45 < pm < 60


def test_shared_loop_margin_sign_and_pole_order():
    freq = np.logspace(-3, 6, 901)
    pm_far, _ = measure.shared_loop_margin(freq, shared_loop(freq, 3e5))
    pm_near, _ = measure.shared_loop_margin(freq, shared_loop(freq, 3e3))
    assert pm_far > 80 and pm_near < 30
    with pytest.raises(ValueError):
        measure.shared_loop_margin(freq, 1e-3 * shared_loop(freq, 3e4))


# TRANSCONDUCTANCE PHASE

def one_pole(freq, gain, pole):
    return gain / (1 + 1j * np.asarray(freq) / pole)


def test_phase_lag_one_pole_and_sign():
    freq = np.logspace(0, 5, 101)
    assert measure.phase_lag_deg_at(freq, one_pole(freq, 2e-9, 2000.0), 40.0) == pytest.approx(
        math.degrees(math.atan(40.0 / 2000.0)), abs=0.005)
    lead = 2e-9 * (1 + 1j * freq / 2000.0)
    assert measure.phase_lag_deg_at(freq, lead, 320.0) == pytest.approx(
        -math.degrees(math.atan(320.0 / 2000.0)), abs=0.02)


def test_phase_lag_fails():
    freq = np.logspace(0, 5, 101)
    with pytest.raises(ValueError):
        measure.phase_lag_deg_at(freq, -one_pole(freq, 2e-9, 2000.0), 40.0)
    with pytest.raises(ValueError):
        measure.phase_lag_deg_at(freq, one_pole(freq, 2e-9, 2000.0), 2e5)
    with pytest.raises(ValueError):
        measure.phase_lag_deg_at(freq[::-1], one_pole(freq[::-1], 2e-9, 2000.0), 40.0)


def write_ddta(folder, poles=(2000.0, 8000.0), dc_gains=(100.0, 300.0)):
    freq = np.logspace(0, 5, 101)
    for suffix, gain, pole, dc_gain in (("l", 2e-9, poles[0], dc_gains[0]),
                                         ("h", 17e-9, poles[1], dc_gains[1])):
        write_table(folder / f"ddta_{suffix}.txt", {
            "frequency": freq, "gm_ta": one_pole(freq, gain, pole),
            "gm_ddta": one_pole(freq, gain, pole / 2)})
        write_table(folder / f"ddta_dc_{suffix}.txt", {
            "frequency": np.array([1e-3]), "ta_gain": np.array([-dc_gain + 0.5j])})


def test_post_ddta(tmp_path):
    write_ddta(tmp_path)
    figures = figures_of(run_post("post_ddta.py", tmp_path))
    assert figures["ta_phase_l_deg"] == pytest.approx(math.degrees(math.atan(40 / 2000)), abs=0.01)
    assert figures["ta_phase_h_deg"] == pytest.approx(math.degrees(math.atan(320 / 8000)), abs=0.01)
    assert figures["ddta_phase_h_deg"] == pytest.approx(math.degrees(math.atan(320 / 4000)), abs=0.02)
    assert figures["ta_gm_l_ns"] == pytest.approx(2.0, rel=0.01)
    assert figures["ta_gm_h_ns"] == pytest.approx(17.0, rel=0.01)
    assert figures["ta_dc_gain_db_l"] == pytest.approx(40.0, abs=0.01)
    assert figures["ta_dc_gain_db_h"] == pytest.approx(20 * math.log10(300.0), abs=0.01)


def test_post_ddta_ranges_not_swapped(tmp_path):
    write_ddta(tmp_path, poles=(8000.0, 2000.0), dc_gains=(300.0, 100.0))
    figures = figures_of(run_post("post_ddta.py", tmp_path))
    assert figures["ta_dc_gain_db_l"] == pytest.approx(20 * math.log10(300.0), abs=0.01)
    assert figures["ta_dc_gain_db_h"] == pytest.approx(40.0, abs=0.01)
    assert figures["ta_phase_l_deg"] == pytest.approx(math.degrees(math.atan(40 / 8000)), abs=0.01)
    assert figures["ta_phase_h_deg"] == pytest.approx(math.degrees(math.atan(320 / 2000)), abs=0.01)


def test_post_ddta_fails(tmp_path):
    write_ddta(tmp_path)
    (tmp_path / "ddta_h.txt").unlink()
    assert_fails(run_post("post_ddta.py", tmp_path))
    assert_fails(run_post("post_ddta.py", None))

    write_ddta(tmp_path)
    (tmp_path / "ddta_dc_l.txt").unlink()
    assert_fails(run_post("post_ddta.py", tmp_path))

    write_ddta(tmp_path)
    write_table(tmp_path / "ddta_dc_h.txt", {"frequency": np.array([1e-3]), "ta_gain": np.array([0.0])})
    assert_fails(run_post("post_ddta.py", tmp_path))

    write_ddta(tmp_path)
    table = measure.read_table(tmp_path / "ddta_l.txt")
    table["gm_ta"] = np.abs(table["gm_ta"])
    write_table(tmp_path / "ddta_l.txt", table)
    assert_fails(run_post("post_ddta.py", tmp_path))

    write_ddta(tmp_path)
    lines = (tmp_path / "ddta_l.txt").read_text().splitlines()
    lines[5] = lines[5][:-20]
    (tmp_path / "ddta_l.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run_post("post_ddta.py", tmp_path))
