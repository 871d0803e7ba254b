import math
import os

import numpy as np

import measure
import model_fit
import post_noise

FREQ_HZ = 20.0
THD_LIMIT_PCT = 1.0
SMALLEST_V = 0.01
RAIL_GAP_V = 0.01
POINTS = 17
SETTLE_PERIODS = 2
RECORD_PERIODS = 3
THD_PERIODS = 2
DECIMATE = 10
RANGE_H = 1


def thd_table(path, amplitudes):
    """Input amplitude, LP fundamental in V rms and LP THD for each amplitude of a sine record."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 4:
        raise ValueError(f"{path}: expected index, time, IN and LP on each row")
    rows = []
    for index, amplitude in enumerate(amplitudes):
        chunk = data[data[:, 0] == index]
        if len(chunk) < 16:
            raise ValueError(f"{path}: no record for amplitude {amplitude:.4g} V")
        t, lp = chunk[:, 1], chunk[:, 3]
        thd = measure.thd_percent(t, lp, FREQ_HZ, THD_PERIODS)
        rows.append((amplitude, fundamental_rms(t, lp, FREQ_HZ, THD_PERIODS), thd))
    return rows


def fundamental_rms(t, v, f0, periods):
    """rms of the component at f0 over the last whole periods of a record."""
    t, v = measure.check_axis(t, v, "time")
    span = periods / f0
    inside = t >= t[-1] - span
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"record holds {(t[-1] - t[0]) * f0:.3f} periods, needs {periods}")
    time, value = t[inside], v[inside]
    weights = np.gradient(time)
    phasor = 2 * np.sum(weights * value * np.exp(-2j * math.pi * f0 * time)) / np.sum(weights)
    return abs(phasor) / math.sqrt(2)


def check_rows(rows):
    if len(rows) < 2:
        raise ValueError("fewer than two amplitudes")
    levels = [row[1] for row in rows]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("LP amplitude does not grow with the input")


def output_at_thd(rows, limit):
    """LP rms where the THD first rises through limit, log-log between the two amplitudes about it."""
    check_rows(rows)
    for (_, low, thd_low), (_, high, thd_high) in zip(rows, rows[1:]):
        if thd_low <= limit < thd_high:
            share = math.log(limit / thd_low) / math.log(thd_high / thd_low)
            return math.exp(math.log(low) + share * math.log(high / low))
    if rows[0][2] > limit:
        raise ValueError(f"THD is {rows[0][2]:.3g} % already at the smallest amplitude")
    raise ValueError(f"THD stays under {limit} % up to {rows[-1][0]:.3g} V: widen the amplitudes")


def largest_output(rows, limit):
    """LP rms at limit % THD, or at the largest amplitude if THD stays under it everywhere.

    The largest amplitude takes IN to within RAIL_GAP_V of each rail, so a THD still under the limit
    there leaves the supply, not distortion, to bound the output: the second value says so.
    """
    check_rows(rows)
    if all(row[2] <= limit for row in rows):
        return rows[-1][1], True
    return output_at_thd(rows, limit), False


def write_thd_table(path, rows):
    with open(path, "w") as handle:
        handle.write("in_amplitude_v lp_rms_v thd_pct\n")
        for amplitude, rms, thd in rows:
            handle.write(f"{amplitude:.6g} {rms:.6g} {thd:.6g}\n")


def figures():
    folder, header, netlist, vcm = model_fit.corner_inputs()
    print("dr: THD from the real-number model fitted to this corner's transistor blocks; "
          "noise from this corner's transistor .noise", flush=True)

    # NOISE on transistors
    model_fit.run_ngspice(folder, "noise", model_fit.compose_deck(
        os.path.join(model_fit.ROOT, "benches", "noise.sp"), header, netlist))
    table = measure.read_table(os.path.join(folder, "noise.txt"), ("frequency", "onoise_spectrum"))
    noise = measure.integrated_noise(table["frequency"], table["onoise_spectrum"], *post_noise.BAND_HZ)

    # DISTORTION on the model
    parameters = model_fit.fitted_model(folder, header, netlist)
    amplitudes = np.geomspace(SMALLEST_V, vcm - RAIL_GAP_V, POINTS)
    amplitude_path = os.path.join(folder, "dr_amplitudes.txt")
    np.savetxt(amplitude_path, amplitudes, fmt="%.9g")
    record = os.path.join(folder, "dr_sine.txt")
    model_fit.run_icarus(folder, "dr_sine", os.path.join(model_fit.ROOT, "benches", "model_sine_tb.sv"),
                         model_fit.fit_macro(parameters, vcm),
                         [f"+range={RANGE_H}", f"+freq_hz={FREQ_HZ}",
                          f"+settle_periods={SETTLE_PERIODS}", f"+record_periods={RECORD_PERIODS}",
                          f"+decimate={DECIMATE}", f"+amplitudes={amplitude_path}", f"+out={record}"])
    rows = thd_table(record, amplitudes)
    write_thd_table(os.path.join(folder, "dr_thd.txt"), rows)
    largest, bounded = largest_output(rows, THD_LIMIT_PCT)
    if bounded:
        print(f"dr: THD stays under {THD_LIMIT_PCT} % up to {amplitudes[-1]:.3g} V, IN "
              f"{1e3 * RAIL_GAP_V:.0f} mV from each rail: dr_db is bounded by the supply, a lower "
              f"bound", flush=True)
    return {
        "dr_db": 20 * math.log10(largest / noise),
        "lp_max_mvrms": 1e3 * largest,
        "lp_noise_uvrms": 1e6 * noise,
        "dr_supply_bound": 1.0 if bounded else 0.0,
    }


if __name__ == "__main__":
    measure.report(figures)
