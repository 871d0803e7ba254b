import math
import os
import re
import subprocess
import sys
import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

import measure
import post_ac

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "jesquad_model.sv")
FO_NOMINAL_HZ = {"l": 40.0, "h": 320.0}
TSTEP_S = 2e-6
PULSE_V = 1e-3
PULSE_STEPS = 25
RECORD_PERIODS = 15
TAIL_SHARE = 1e-4
NGSPICE_ERRORS = ("Error", "error:", "could not find", "Simulation interrupted", "Timestep too small")


# SIMULATORS

def compose_deck(source, header, netlist, root=ROOT):
    """A deck of source with the corner's header and netlist after its title, includes made absolute."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{source}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{source}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1).strip('"')):
            line = f".include {os.path.join(root, match.group(1).strip(chr(34)))}"
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in folder; fail on a non-zero exit or an error in its log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        found = [line.strip() for line in handle if any(word in line for word in NGSPICE_ERRORS)]
    if status != 0 or found:
        raise ValueError(f"ngspice {name}: exit {status}; {found[0] if found else 'see ' + log}")


def run_icarus(folder, name, testbench, fit_text, arguments):
    """Compile the model with a testbench and the fitted parameters, run it, fail on any error."""
    include = os.path.join(folder, "model_fit.svh")
    with open(include, "w") as handle:
        handle.write(fit_text)
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        compile_status = subprocess.run(
            ["iverilog", "-g2012", "-I", folder, "-o", binary, MODEL, testbench],
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        if compile_status != 0:
            raise ValueError(f"iverilog {name}: exit {compile_status}, see {log}")
        status = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise ValueError(f"vvp {name}: exit {status}, see {log}")


# FITS

def tanh_curve(v, gm, vlin, v0, i0):
    return i0 + gm * vlin * np.tanh((v - v0) / vlin)


def fit_tanh(v, i):
    """gm, linear range, input and current offsets of i = i0 + gm vlin tanh((v - v0)/vlin)."""
    v, i = measure.check_axis(v, i, "input")
    if len(v) < 8:
        raise ValueError(f"only {len(v)} points on the TA curve")
    slope = np.gradient(i, v)
    centre = int(np.argmax(np.abs(slope)))
    gm0 = slope[centre]
    if not gm0 > 0:
        raise ValueError(f"TA slope {gm0:.4g} S at its steepest: the curve is inverted or flat")
    span = (np.max(i) - np.min(i)) / 2
    if not span > 0:
        raise ValueError("the TA curve is flat")

    # Currents of nanoamperes are scaled to one, so that the fit's tolerances apply.
    # A centre of 1e-17 V, as ngspice writes a sweep's zero, would freeze the offset's step size.
    guess = (gm0 / span, max(span / gm0, 1e-3), round(float(v[centre]), 9),
             (np.max(i) + np.min(i)) / 2 / span)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", OptimizeWarning)
            values, _ = curve_fit(tanh_curve, v, i / span, p0=guess, maxfev=20000)
    except (RuntimeError, OptimizeWarning) as error:
        raise ValueError(f"tanh fit failed: {error}") from None
    values[0] *= span
    values[3] *= span
    gm, vlin, v0, i0 = (float(value) for value in values)
    if not (gm > 0 and vlin > 0):
        raise ValueError(f"tanh fit gave gm {gm:.4g} S and range {vlin:.4g} V")
    residual = np.max(np.abs(tanh_curve(v, *values) - i)) / (gm * vlin)
    if residual > 0.1:
        raise ValueError(f"tanh fit misses the curve by {100 * residual:.1f} % of its swing")
    return gm, vlin, v0, i0


SPLIT_ORDERS = (2, 3, 4, 5)
RAIL_SHARE = 0.8


def fit_bulk_split(u, w, vcm):
    """Terms of the bulk split N(d) = n2 d^2 + n3 d^3 + n4 d^4 + n5 d^5 from a summer's curve.

    The summer holds Y1 = Y3 = VCM and takes u = Y2 - VCM, so its bulk equation reads
    -(W - VCM) = c0 + k u + N(u - (W - VCM)); N is the error of a bulk whose two inputs differ by d,
    and its upper orders carry the bend where W nears a rail. Points where W has come within
    1 - RAIL_SHARE of VCM from a rail are left out: there the output stage has left its range (at
    ss_cold it jumps to VDD). Returns the terms and the largest d of the points kept.
    """
    u, w = measure.check_axis(u, w, "input")
    inside = np.abs(w - vcm) < RAIL_SHARE * vcm
    u, w = u[inside], w[inside]
    if len(u) < 12:
        raise ValueError(f"only {len(u)} points on the DDA curve inside its rails")
    out = w - vcm
    d = u - out
    basis = np.column_stack([np.ones_like(u), u] + [d ** order for order in SPLIT_ORDERS])
    solution, *_ = np.linalg.lstsq(basis, -out, rcond=None)
    k = solution[1]
    if not 0.5 < k < 1.5:
        raise ValueError(f"summer gain {k:.4g}, expected near 1: the curve is inverted or clipped")
    # At ss_cold the lower end bends harder than the fifth order follows: 3.5 mV at 0.26 V.
    residual = np.max(np.abs(basis @ solution + out))
    if residual > 0.02 * np.max(np.abs(u)):
        raise ValueError(f"the bulk split misses the DDA curve by {1e3 * residual:.2f} mV")
    return [float(term) for term in solution[2:]], float(np.max(np.abs(d)))


COMPLIANCE_REACH = 1.4


def compliance_curve(headroom, current, scale, conductance, middle):
    return current * (1 - np.exp(-headroom / scale)) + conductance * (headroom - middle)


def fit_compliance(headroom, current, middle):
    """Scale S of a TA output current that falls as 1 - exp(-headroom / S) towards a rail.

    The curve from the rail to a little past mid-supply is fitted as I (1 - exp(-headroom / S)) +
    g (headroom - middle): the linear part is the output conductance, which the model applies at its
    integrating node, so it must not be counted in S as well.
    """
    headroom, current = measure.check_axis(headroom, current, "headroom")
    if not headroom[0] > 0 or not headroom[0] < middle <= headroom[-1]:
        raise ValueError(f"headroom {headroom[0]:.3g}-{headroom[-1]:.3g} V does not reach "
                         f"from the rail past {middle:.3g} V")
    reference = float(np.interp(middle, headroom, current))
    if not reference > 0:
        raise ValueError(f"TA output current {reference:.3g} A at mid-supply: wrong sign")
    side = headroom < middle
    if np.count_nonzero(current[side] < 0.98 * reference) < 2:
        raise ValueError("fewer than two points where the TA output current falls")

    # Only the rail's half and a little past mid-supply: towards the other rail the other side of
    # the TA leaves its range, which is not this curve's.
    kept = headroom <= COMPLIANCE_REACH * middle
    headroom, current = headroom[kept], current[kept]
    beyond = headroom >= middle
    slope = (float(np.polyfit(headroom[beyond], current[beyond], 1)[0])
             if np.count_nonzero(beyond) > 1 else 0.0)

    # Currents are scaled to one, so that the fit's tolerances apply.
    guess = (1.0, middle / 6, slope / reference)
    try:
        values, _ = curve_fit(lambda h, i, scale, g: compliance_curve(h, i, scale, g, middle),
                              headroom, current / reference, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise ValueError(f"compliance fit failed: {error}") from None
    level, scale, _ = (float(value) for value in values)
    if not (level > 0 and 0 < scale < middle):
        raise ValueError(f"compliance fit gave a current of {level:.3g} and S = {scale:.3g} V")
    residual = np.max(np.abs(compliance_curve(headroom, *values, middle) - current / reference))
    if residual > 0.1 * level:
        raise ValueError(f"compliance fit misses the curve by {100 * residual / level:.1f} %")
    return scale


def pole_from_lag_hz(freq, h, f):
    """The pole of a single-pole response whose lag at f is that of h."""
    lag = measure.phase_lag_deg_at(freq, h, f)
    if not 0 < lag < 90:
        raise ValueError(f"lag of {lag:.3g} deg at {f:.4g} Hz: not a single pole")
    return f / math.tan(math.radians(lag))


def follower_pole_hz(freq, h, a0, f, weight=1.0):
    """Open-loop pole of k A0/(1 + A0 + j f/fp), the follower h closed around that amplifier."""
    freq, h = measure.check_point(freq, h, f)
    inverse = 1 / h
    imaginary = float(np.interp(math.log(f), np.log(freq), inverse.imag))
    if not imaginary > 0:
        raise ValueError(f"follower leads at {f:.4g} Hz: no single pole fits")
    return f / (weight * a0 * imaginary)


def input_weight(freq, h, a0):
    """Weight k of a DDA input whose closed-loop gain at 1 Hz is k A0/(1 + A0)."""
    freq, h = measure.check_point(freq, h, 1.0)
    if not float(np.interp(0.0, np.log(freq), h.real)) > 0:
        raise ValueError("DDA input gain at 1 Hz is inverted")
    return measure.magnitude_at(freq, h, 1.0) * (1 + a0) / a0


def node_admittance(freq, y, f):
    """Capacitance and conductance of an admittance g + j 2 pi f C at f."""
    freq, y = measure.check_point(freq, y, f)
    log_f = math.log(f)
    conductance = float(np.interp(log_f, np.log(freq), y.real))
    capacitance = float(np.interp(log_f, np.log(freq), y.imag)) / (2 * math.pi * f)
    if not capacitance > 0:
        raise ValueError(f"node admittance at {f:.4g} Hz is not capacitive ({capacitance:.4g} F)")
    return capacitance, conductance


def block_parameters(folder):
    """Every fitted model parameter from the block benches' records."""
    fit = {}
    followers = {}
    loops = []
    for suffix, fo in FO_NOMINAL_HZ.items():
        upper = suffix.upper()

        # TA CURVES
        path = os.path.join(folder, f"model_ta_{suffix}.txt")
        curves = measure.read_table(path, ("ta1", "ta2"))
        sweep = curves[next(iter(curves))]
        for number in (1, 2):
            fit[f"VLIN{number}_{upper}_V"] = fit_tanh(sweep, curves[f"ta{number}"])[1]

        # LP EXCITED: DDA3, DDA1 from Y1, TA1, the LP node
        path = os.path.join(folder, f"model_lp_{suffix}.txt")
        names = ("v(w3)", "v(hp)", "i(vsense1)", "i(vsense2)")
        excited_lp = measure.read_table(path, ("frequency",) + names)
        measure.require_complex(excited_lp, path, names)
        freq = excited_lp["frequency"]
        gm1 = excited_lp["i(vsense1)"] / excited_lp["v(hp)"]
        fit[f"GM1_{upper}_S"] = measure.magnitude_at(freq, gm1, 1.0)
        fit[f"FP_TA1_{upper}_HZ"] = pole_from_lag_hz(freq, gm1, fo)
        fit[f"C2EFF_{upper}_F"], fit[f"G2_{upper}_S"] = node_admittance(
            freq, -excited_lp["i(vsense2)"], fo)
        followers["DDA3_Y2", suffix] = -excited_lp["v(w3)"]
        followers["DDA1_Y1", suffix] = excited_lp["v(hp)"] / excited_lp["v(w3)"]

        # C1 NODE EXCITED: DDA2, TA2, the C1 node less TA1's current, the open-loop DDA
        path = os.path.join(folder, f"model_bpc_{suffix}.txt")
        names = ("v(bp)", "v(hp)", "i(vsense1)", "i(vsense2)", "loop")
        excited_bpc = measure.read_table(path, ("frequency",) + names)
        measure.require_complex(excited_bpc, path, names)
        if excited_bpc["frequency"].shape != freq.shape or not np.allclose(excited_bpc["frequency"], freq):
            raise ValueError(f"{path}: frequencies differ from the LP record")
        gm2 = excited_bpc["i(vsense2)"] / excited_bpc["v(bp)"]
        fit[f"GM2_{upper}_S"] = measure.magnitude_at(freq, gm2, 1.0)
        fit[f"FP_TA2_{upper}_HZ"] = pole_from_lag_hz(freq, gm2, fo)
        fit[f"C1EFF_{upper}_F"], fit[f"G1_{upper}_S"] = node_admittance(
            freq, gm1 * excited_bpc["v(hp)"] - excited_bpc["i(vsense1)"], fo)
        followers["DDA2_Y1", suffix] = excited_bpc["v(bp)"]
        followers["DDA1_Y2", suffix] = -excited_bpc["v(hp)"] / excited_bpc["v(bp)"]
        loops.append(measure.magnitude_at(freq, excited_bpc["loop"], freq[0]))

    # DDA: bulk split, gain at the lowest frequency, each follower's pole at fo of range H
    path = os.path.join(folder, "model_dda.txt")
    curve = measure.read_table(path, ("v(y2)", "v(w3)"))
    sweep = curve[next(iter(curve))]
    vcm = float(np.mean(curve["v(y2)"] - sweep))
    terms, fit["DDA_RANGE_V"] = fit_bulk_split(sweep, curve["v(w3)"], vcm)
    for order, term in zip(SPLIT_ORDERS, terms):
        fit[f"DDA_N{order}"] = term
    # TA OUTPUT COMPLIANCE: headroom to VDD when sourcing, to ground when sinking
    for name, key, column in (("model_source.txt", "S_HI_V", "source"), ("model_sink.txt", "S_LO_V", "sink")):
        path = os.path.join(folder, name)
        table = measure.read_table(path, (column,))
        level = vcm + table[next(iter(table))]
        headroom = 2 * vcm - level if column == "source" else level

        # At 0.55 V the sweep passes a rail, where there is no headroom to fit.
        kept = headroom > 0
        order = np.argsort(headroom[kept])
        fit[f"TA_{key}"] = fit_compliance(headroom[kept][order], table[column][kept][order], vcm)

    a0 = fit["A0"] = min(loops)
    for name in ("DDA1_Y1", "DDA1_Y2", "DDA2_Y1", "DDA3_Y2"):
        fit[f"K_{name}"] = input_weight(freq, followers[name, "h"], a0)
    for name in ("DDA1_Y1", "DDA2_Y1", "DDA3_Y2"):
        fit[f"FP_{name[:4]}_HZ"] = follower_pole_hz(freq, followers[name, "h"], a0,
                                                    FO_NOMINAL_HZ["h"], fit[f"K_{name}"])
    return fit


# MODEL RESPONSE

def fit_macro(fit, vcm):
    """The model's parameter overrides as one macro, with VCM for the testbench."""
    names = sorted(fit)
    overrides = ", ".join(f".{name}({fit[name]:.9g})" for name in names)
    return (f"`define JESQUAD_VCM {vcm:.9g}\n"
            f"`define JESQUAD_FIT .VCM({vcm:.9g}), .TSTEP_S({TSTEP_S:.9g}), {overrides}\n")


def response(t, x, y, freq):
    """Transfer function from two sampled records of an input pulse and the answer to it."""
    t, x = measure.check_axis(t, x, "time")
    _, y = measure.check_axis(t, y, "time")
    tail = np.abs(y[int(0.9 * len(y)):])
    if np.max(tail) > TAIL_SHARE * np.max(np.abs(y)):
        raise ValueError("the answer has not died away by the end of the record")
    spectrum = []
    for f in freq:
        kernel = np.exp(-2j * math.pi * f * t)
        spectrum.append(np.dot(y, kernel) / np.dot(x, kernel))
    return np.array(spectrum)


def model_figures(folder, fit, vcm, testbench):
    """fo and Q of the model's LP in each range, from its answer to a short pulse on IN."""
    figures = {}
    freq = np.logspace(math.log10(0.5), math.log10(5e3), 241)
    for number, suffix in enumerate(FO_NOMINAL_HZ):
        record = os.path.join(folder, f"model_pulse_{suffix}.txt")
        periods = RECORD_PERIODS / FO_NOMINAL_HZ[suffix]
        steps = int(round(periods / TSTEP_S))
        run_icarus(folder, f"model_pulse_{suffix}", testbench, fit_macro(fit, vcm),
                   [f"+range={number}", f"+steps={steps}", f"+pulse_steps={PULSE_STEPS}",
                    f"+pulse_v={PULSE_V}", f"+out={record}"])
        try:
            data = np.loadtxt(record)
        except (OSError, ValueError) as error:
            raise ValueError(f"{record}: {error}") from None
        if data.ndim != 2 or data.shape[1] != 3 or len(data) != steps:
            raise ValueError(f"{record}: expected {steps} rows of time, in, lp")
        lp = response(data[:, 0], data[:, 1] - vcm, data[:, 2] - vcm, freq)
        fo, q = measure.lowpass_fo_q(freq, lp)
        figures[f"fo_{suffix}_hz"] = fo
        figures[f"q_{suffix}"] = q
    figures["fo_ratio"] = figures["fo_h_hz"] / figures["fo_l_hz"]
    return figures


def fo_error_pct(model, transistors):
    """Worse range of |fo_model / fo_transistors - 1| in percent."""
    errors = {}
    for suffix in FO_NOMINAL_HZ:
        key = f"fo_{suffix}_hz"
        if not transistors[key] > 0:
            raise ValueError(f"transistor {key} is {transistors[key]}")
        errors[suffix] = 100 * abs(model[key] / transistors[key] - 1)
    return measure.worst(errors, "max")[0]


# BENCH

def corner_inputs():
    folder = measure.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not os.path.isfile(value):
            raise ValueError(f"{name} names no file ({value!r})")
    try:
        vcm = float(vdd) / 2
    except (TypeError, ValueError):
        raise ValueError(f"SIGNOFF_VDD is {vdd!r}") from None
    return folder, header, netlist, vcm


def write_parameters(folder, fit):
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name in sorted(fit):
            handle.write(f"{name} = {fit[name]:.9g}\n")


def fitted_model(folder, header, netlist):
    """Run the block decks at this corner, write the fitted parameters and return them."""
    for deck in ("model_curves", "model_blocks"):
        run_ngspice(folder, deck, compose_deck(os.path.join(ROOT, "benches", f"{deck}.sp"), header,
                                               netlist))
    fit = block_parameters(folder)
    write_parameters(folder, fit)
    return fit


def figures():
    folder, header, netlist, vcm = corner_inputs()
    fit = fitted_model(folder, header, netlist)

    # TRANSISTOR FILTER
    run_ngspice(folder, "ac", compose_deck(os.path.join(ROOT, "benches", "ac.sp"), header, netlist))
    transistors = {}
    for suffix in FO_NOMINAL_HZ:
        transistors.update(post_ac.range_figures(os.path.join(folder, f"ac_{suffix}.txt"), suffix))

    # MODEL
    model = model_figures(folder, fit, vcm, os.path.join(ROOT, "benches", "model_ac_tb.sv"))
    result = {"fo_err_pct": fo_error_pct(model, transistors)}
    result.update(model)
    result["c1eff_pf"] = 1e12 * fit["C1EFF_H_F"]
    result["c2eff_pf"] = 1e12 * fit["C2EFF_H_F"]
    result["c1eff_l_pf"] = 1e12 * fit["C1EFF_L_F"]
    result["c2eff_l_pf"] = 1e12 * fit["C2EFF_L_F"]
    for suffix in FO_NOMINAL_HZ:
        result[f"tr_fo_{suffix}_hz"] = transistors[f"fo_{suffix}_hz"]
        result[f"tr_q_{suffix}"] = transistors[f"q_{suffix}"]
    with open(os.path.join(folder, "model_figures.txt"), "w") as handle:
        for name, value in result.items():
            handle.write(f"{name} = {value:.9g}\n")
    return result


if __name__ == "__main__":
    measure.report(figures)
