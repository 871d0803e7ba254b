import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402
from test_measure import write_table  # noqa: E402

FREQ = np.logspace(-1, 4, 101)


# HELPERS

def summer_curve(u, weight, n2, n3, n4=0.0, n5=0.0, offset=1e-3):
    """W - VCM of a summer whose bulk equation is -(W - VCM) = offset + weight u + N(u - (W - VCM))."""
    def balance(out, level):
        d = level - out
        return out + offset + weight * level + n2 * d ** 2 + n3 * d ** 3 + n4 * d ** 4 + n5 * d ** 5

    return np.array([brentq(balance, -weight * level - 0.05, -weight * level + 0.05, args=(level,))
                     for level in np.atleast_1d(u)])


WEIGHTS = {"DDA1_Y1": 1.03, "DDA1_Y2": 0.99, "DDA2_Y1": 1.02, "DDA3_Y2": 0.98}


def synthetic_blocks(folder, gm=(2.2e-8, 1.7e-8), c=(6.8e-12, 14.2e-12), g=(2e-10, 3e-10),
                     ta_poles=(7e3, 6e3), a0=8000.0, dda_poles=(1.4, 1.5, 1.6), vlin=(0.16, 0.12),
                     curve=(0.5, -0.5), compliance=(0.045, 0.035)):
    """Block records of a filter with known parts, as the model bench writes them, in both ranges."""
    s = 2j * math.pi * FREQ
    sweep = np.linspace(-0.2, 0.2, 41)
    write_table(folder / "model_dda.txt", {
        "v-sweep": 0.75 * sweep, "v(y2)": 0.3 + 0.75 * sweep,
        "v(w3)": 0.3 + summer_curve(0.75 * sweep, 0.99, *curve)})
    level = np.linspace(-0.28, 0.28, 15)
    write_table(folder / "model_source.txt", {
        "v-sweep": level, "source": 1.6e-9 * (1 - np.exp(-(0.3 - level) / compliance[0]))})
    write_table(folder / "model_sink.txt", {
        "v-sweep": level, "sink": 1.7e-9 * (1 - np.exp(-(0.3 + level) / compliance[1]))})
    for suffix, scale in (("l", 0.125), ("h", 1.0)):
        gm1 = scale * gm[0] / (1 + 1j * FREQ / (scale * ta_poles[0]))
        gm2 = scale * gm[1] / (1 + 1j * FREQ / (scale * ta_poles[1]))
        y1 = scale * g[0] + s * c[0]
        y2 = scale * g[1] + s * c[1]
        dda = [a0 / (1 + a0 + 1j * FREQ / pole) for pole in dda_poles]
        dda_y2 = WEIGHTS["DDA1_Y2"] * dda[0]
        dda = [weight * h for weight, h in zip([WEIGHTS[name] for name in ("DDA1_Y1", "DDA2_Y1",
                                                                         "DDA3_Y2")], dda)]
        write_table(folder / f"model_ta_{suffix}.txt", {
            "v-sweep": sweep,
            "ta1": scale * gm[0] * vlin[0] * np.tanh(sweep / vlin[0]),
            "ta2": scale * gm[1] * vlin[1] * np.tanh(sweep / vlin[1])})
        w3 = -dda[2]
        hp = dda[0] * w3
        write_table(folder / f"model_lp_{suffix}.txt", {
            "frequency": FREQ, "v(w3)": w3, "v(hp)": hp, "i(vsense1)": gm1 * hp,
            "i(vsense2)": -y2})
        bp = dda[1]
        hp = -dda_y2 * bp
        write_table(folder / f"model_bpc_{suffix}.txt", {
            "frequency": FREQ, "v(bp)": bp, "v(hp)": hp, "i(vsense1)": gm1 * hp - y1,
            "i(vsense2)": gm2 * bp, "loop": a0 / (1 + 1j * FREQ / 1.5)})


def ideal_fit(gm1, gm2, c1, c2):
    """Model parameters of an ideal filter: fast DDAs and TAs, no output conductance."""
    fit = {"A0": 1e5, "DDA_N2": 0.0, "DDA_N3": 0.0, "DDA_N4": 0.0, "DDA_N5": 0.0,
           "TA_S_HI_V": 1e-3, "TA_S_LO_V": 1e-3}
    for number in (1, 2, 3):
        fit[f"FP_DDA{number}_HZ"] = 20.0
    for name in WEIGHTS:
        fit[f"K_{name}"] = 1.0
    for suffix, scale in (("L", 1.0), ("H", 8.0)):
        fit[f"C1EFF_{suffix}_F"] = c1
        fit[f"C2EFF_{suffix}_F"] = c2
        fit[f"GM1_{suffix}_S"] = scale * gm1
        fit[f"GM2_{suffix}_S"] = scale * gm2
        for number in (1, 2):
            fit[f"FP_TA{number}_{suffix}_HZ"] = 1e7
            fit[f"VLIN{number}_{suffix}_V"] = 0.2
            fit[f"G{number}_{suffix}_S"] = 0.0
    return fit


# FITS

@pytest.mark.parametrize("gm, vlin", [(2e-8, 0.16), (3e-9, 0.08)])
def test_tanh_fit_finds_slope_and_range(gm, vlin):
    v = np.linspace(-0.2, 0.2, 41)
    i = 1e-11 + gm * vlin * np.tanh((v - 0.01) / vlin)
    found_gm, found_vlin, v0, i0 = model_fit.fit_tanh(v, i)
    assert found_gm == pytest.approx(gm, rel=1e-3)
    assert found_vlin == pytest.approx(vlin, rel=1e-3)
    assert v0 == pytest.approx(0.01, abs=1e-4)


def test_tanh_fit_moves_its_offset_from_a_sweep_zero():
    # ngspice writes the sweep's zero as about 1e-17 V; a coarse sweep puts the steepest point there
    v = np.linspace(-0.2, 0.2, 11)
    v[5] = 1.3877787808e-17
    i = 2e-8 * 0.16 * np.tanh((v - 0.01) / 0.16)
    found_gm, found_vlin, v0, _ = model_fit.fit_tanh(v, i)
    assert v0 == pytest.approx(0.01, abs=1e-4)
    assert found_vlin == pytest.approx(0.16, rel=1e-3)


def test_tanh_fit_refuses_inverted_or_short_curves():
    v = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError, match="inverted"):
        model_fit.fit_tanh(v, -2e-8 * 0.16 * np.tanh(v / 0.16))
    with pytest.raises(ValueError, match="points"):
        model_fit.fit_tanh(v[:5], np.tanh(v[:5]))
    with pytest.raises(ValueError):
        model_fit.fit_tanh(v, np.full_like(v, np.nan))


def test_bulk_split_terms_and_refusals():
    u = np.linspace(-0.15, 0.15, 31)
    terms, extent = model_fit.fit_bulk_split(u, 0.3 + summer_curve(u, 1.01, -0.2, 0.5, 0.4, -0.6), 0.3)
    assert terms == [pytest.approx(value, rel=1e-5) for value in (-0.2, 0.5, 0.4, -0.6)]
    assert 0.25 < extent < 0.35
    railed = 0.3 + summer_curve(u, 1.01, -0.2, 0.5, 0.4, -0.6)
    railed[:3] = 0.6
    terms, extent = model_fit.fit_bulk_split(u, railed, 0.3)
    assert terms == [pytest.approx(value, rel=1e-5) for value in (-0.2, 0.5, 0.4, -0.6)]
    assert 0.25 < extent < 0.35
    with pytest.raises(ValueError, match="inverted"):
        model_fit.fit_bulk_split(u, 0.3 + u, 0.3)
    with pytest.raises(ValueError, match="inside its rails"):
        model_fit.fit_bulk_split(u, np.where(u < 0, 0.6, 0.0), 0.3)
    with pytest.raises(ValueError, match="misses"):
        model_fit.fit_bulk_split(u, 0.3 - np.clip(u, -0.1, 0.1), 0.3)


def test_compliance_scale_and_refusals():
    headroom = np.linspace(0.02, 0.58, 15)
    current = 1.6e-9 * (1 - np.exp(-headroom / 0.04))
    assert model_fit.fit_compliance(headroom, current, 0.3) == pytest.approx(0.04, rel=1e-4)
    assert model_fit.fit_compliance(headroom, 2 * current, 0.3) == pytest.approx(0.04, rel=1e-4)
    with pytest.raises(ValueError, match="wrong sign"):
        model_fit.fit_compliance(headroom, -current, 0.3)
    with pytest.raises(ValueError, match="fewer than two"):
        model_fit.fit_compliance(headroom, np.full_like(headroom, 1e-9), 0.3)
    with pytest.raises(ValueError, match="reach"):
        model_fit.fit_compliance(headroom[:5], current[:5], 0.3)


@pytest.mark.parametrize("scale", [0.03, 0.05, 0.1])
def test_compliance_less_the_output_conductance(scale):
    # the linear slope belongs to the integrating node's conductance, not to the compliance
    headroom = np.linspace(0.02, 0.58, 15)
    current = 1.6e-9 * (1 - np.exp(-headroom / scale)) + 3e-10 * (headroom - 0.3)
    assert model_fit.fit_compliance(headroom, current, 0.3) == pytest.approx(scale, rel=0.02)


def test_pole_from_lag():
    h = 1 / (1 + 1j * FREQ / 5000.0)
    assert model_fit.pole_from_lag_hz(FREQ, h, 320.0) == pytest.approx(5000.0, rel=2e-3)
    with pytest.raises(ValueError, match="single pole"):
        model_fit.pole_from_lag_hz(FREQ, 1 + 1j * FREQ / 5000.0, 320.0)


def test_follower_pole_and_weight():
    h = 3000.0 / (1 + 3000.0 + 1j * FREQ / 2.0)
    assert model_fit.follower_pole_hz(FREQ, h, 3000.0, 320.0) == pytest.approx(2.0, rel=1e-3)
    assert model_fit.follower_pole_hz(FREQ, 1.05 * h, 3000.0, 320.0, 1.05) == \
        pytest.approx(2.0, rel=1e-3)
    assert model_fit.input_weight(FREQ, 1.05 * h, 3000.0) == pytest.approx(1.05, rel=1e-4)
    with pytest.raises(ValueError, match="inverted"):
        model_fit.input_weight(FREQ, -1.05 * h, 3000.0)
    with pytest.raises(ValueError, match="leads"):
        model_fit.follower_pole_hz(FREQ, np.conj(h), 3000.0, 320.0)


def test_node_admittance():
    y = 1e-10 + 2j * math.pi * FREQ * 6.8e-12
    c, g = model_fit.node_admittance(FREQ, y, 40.0)
    assert c == pytest.approx(6.8e-12, rel=1e-3)
    assert g == pytest.approx(1e-10, rel=1e-3)
    with pytest.raises(ValueError, match="capacitive"):
        model_fit.node_admittance(FREQ, np.conj(y), 40.0)
    with pytest.raises(ValueError, match="outside"):
        model_fit.node_admittance(FREQ, y, 1e6)


def test_block_parameters_recover_the_parts(tmp_path):
    synthetic_blocks(tmp_path)
    fit = model_fit.block_parameters(str(tmp_path))
    assert fit["C1EFF_H_F"] == pytest.approx(6.8e-12, rel=1e-3)
    assert fit["C2EFF_H_F"] == pytest.approx(14.2e-12, rel=1e-3)
    assert fit["C1EFF_L_F"] == pytest.approx(6.8e-12, rel=1e-3)
    assert fit["G1_H_S"] == pytest.approx(2e-10, rel=1e-2)
    assert fit["G2_L_S"] == pytest.approx(0.125 * 3e-10, rel=1e-2)
    assert fit["GM1_H_S"] == pytest.approx(2.2e-8, rel=1e-3)
    assert fit["GM2_L_S"] == pytest.approx(0.125 * 1.7e-8, rel=1e-3)
    assert fit["FP_TA1_H_HZ"] == pytest.approx(7e3, rel=1e-2)
    assert fit["FP_TA2_L_HZ"] == pytest.approx(750.0, rel=1e-2)
    assert fit["VLIN1_H_V"] == pytest.approx(0.16, rel=1e-3)
    assert fit["VLIN2_L_V"] == pytest.approx(0.12, rel=1e-3)
    assert fit["A0"] == pytest.approx(8000.0 / abs(1 + 0.1j / 1.5), rel=1e-4)
    for number, pole in ((1, 1.4), (2, 1.5), (3, 1.6)):
        assert fit[f"FP_DDA{number}_HZ"] == pytest.approx(pole, rel=1e-2)
    for name, weight in WEIGHTS.items():
        assert fit[f"K_{name}"] == pytest.approx(weight, rel=1e-4)
    assert fit["DDA_N2"] == pytest.approx(0.5, rel=1e-3)
    assert fit["DDA_N3"] == pytest.approx(-0.5, rel=1e-3)
    assert abs(fit["DDA_N4"]) < 1e-3 and abs(fit["DDA_N5"]) < 1e-3
    assert fit["TA_S_HI_V"] == pytest.approx(0.045, rel=1e-3)
    assert fit["TA_S_LO_V"] == pytest.approx(0.035, rel=1e-3)
    assert 0.25 < fit["DDA_RANGE_V"] < 0.35


def test_block_parameters_need_every_record(tmp_path):
    synthetic_blocks(tmp_path)
    (tmp_path / "model_bpc_h.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        model_fit.block_parameters(str(tmp_path))


def test_block_parameters_refuse_a_garbled_record(tmp_path):
    synthetic_blocks(tmp_path)
    path = tmp_path / "model_lp_l.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        model_fit.block_parameters(str(tmp_path))


# MODEL RESPONSE

def test_response_of_a_sampled_first_order_lag():
    step = 2e-6
    t = step * np.arange(200000)
    x = np.where(np.arange(len(t)) < 25, 0.01, 0.0)
    decay = math.exp(-2 * math.pi * 50.0 * step)
    y = np.zeros_like(t)
    for index in range(1, len(t)):
        y[index] = decay * y[index - 1] + (1 - decay) * x[index - 1]
    h = model_fit.response(t, x, y, np.array([1.0, 50.0]))
    assert abs(h[0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(h[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-2)
    assert math.degrees(np.angle(h[1])) == pytest.approx(-45.0, abs=0.5)
    with pytest.raises(ValueError, match="died away"):
        model_fit.response(t[:2000], x[:2000], y[:2000], np.array([1.0]))


def test_model_fo_and_q_of_an_ideal_filter(tmp_path):
    gm1, gm2, c1, c2 = 2.5e-9, 2.5e-9, 6e-12, 12e-12
    figures = model_fit.model_figures(str(tmp_path), ideal_fit(gm1, gm2, c1, c2), 0.3,
                                      str(ROOT / "benches" / "model_ac_tb.sv"))
    fo = math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)
    q = math.sqrt(gm2 * c1 / (gm1 * c2))
    assert figures["fo_l_hz"] == pytest.approx(fo, rel=0.01)
    assert figures["fo_h_hz"] == pytest.approx(8 * fo, rel=0.01)
    assert figures["q_l"] == pytest.approx(q, rel=0.02)
    assert figures["q_h"] == pytest.approx(q, rel=0.02)


def test_fo_error_takes_the_worse_range():
    transistors = {"fo_l_hz": 41.0, "fo_h_hz": 310.0}
    assert model_fit.fo_error_pct({"fo_l_hz": 40.0, "fo_h_hz": 300.0}, transistors) == \
        pytest.approx(100 * 10 / 310, rel=1e-9)
    assert model_fit.fo_error_pct({"fo_l_hz": 44.0, "fo_h_hz": 311.0}, transistors) == \
        pytest.approx(100 * 3 / 41, rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.fo_error_pct({"fo_l_hz": 40.0, "fo_h_hz": 300.0},
                               {"fo_l_hz": 0.0, "fo_h_hz": 310.0})


# DECKS AND THE BENCH

def test_compose_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include design/a.spice\n.include /abs/b.spice\n.control\nop\n.endc\n.end\n")
    lines = model_fit.compose_deck(str(deck), "/h.spice", "/n.spice", "/root").splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert ".include /root/design/a.spice" in lines
    assert ".include /abs/b.spice" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    deck.write_text(".include a\n")
    with pytest.raises(ValueError, match="title"):
        model_fit.compose_deck(str(deck), "/h.spice", "/n.spice")
    with pytest.raises(ValueError, match="cannot read"):
        model_fit.compose_deck(str(tmp_path / "missing.sp"), "/h.spice", "/n.spice")


def test_bench_fails_without_its_corner(tmp_path):
    env = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        env.pop(name, None)
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "benches/model_fit.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


def model_thd(folder, fit, amplitudes):
    """THD of the model's LP at 20 Hz in range H, as the dr bench runs it."""
    import dr
    amplitude_path = folder / "amplitudes.txt"
    np.savetxt(amplitude_path, amplitudes)
    record = folder / "sine.txt"
    model_fit.run_icarus(str(folder), "sine", str(ROOT / "benches" / "model_sine_tb.sv"),
                         model_fit.fit_macro(fit, 0.3),
                         ["+range=1", f"+freq_hz={dr.FREQ_HZ}", "+settle_periods=2",
                          "+record_periods=3", "+decimate=10", f"+amplitudes={amplitude_path}",
                          f"+out={record}"])
    return [row[2] for row in dr.thd_table(str(record), amplitudes)]


def test_model_distortion_comes_from_its_ta_curve(tmp_path):
    # with the DDA split at zero, the TAs' tanh is the model's only curve at these amplitudes
    gm, c1, c2 = 2.1e-9, 6e-12, 12e-12
    amplitudes = [0.04, 0.16]
    wide = model_thd(tmp_path, ideal_fit(gm, gm, c1, c2), amplitudes)
    narrow_fit = ideal_fit(gm, gm, c1, c2)
    for name in [key for key in narrow_fit if key.startswith("VLIN")]:
        narrow_fit[name] = 0.01
    narrow = model_thd(tmp_path, narrow_fit, amplitudes)
    assert narrow[0] > 4 * wide[0]
    assert narrow[1] > 2 * narrow[0]
