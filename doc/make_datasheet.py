import csv
import glob
import json
import os
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from corner_table import limit_text  # noqa: E402

CONFIG = "signoff/jesquad.toml"
LIMITS = "signoff/jesquad.limits.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/jesquad"
CORE_RUN = "build/signoff/ddta_core"
DOCS = "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
OUTPUT_COLOUR = {"v(lp)": "C0", "v(bp)": "C1", "v(hp)": "C2"}
FIGURE_SIZE = (7.0, 3.6)

PINS = [
    ("VDD", "supply", "0.55-0.66 V"),
    ("VSS", "ground", ""),
    ("VCM", "input", "mid-supply, VDD/2, from the system; draws no DC current; specified at VDD/2, with no tolerance stated yet"),
    ("IN", "input", "signal about VCM; the benches drive it through 10 kOhm"),
    ("IREF", "input", "PTAT reference current, sourced into the pin's NMOS diode (see below)"),
    ("RANGE", "input", "0 = range L (40 Hz), 1 = range H (320 Hz); CMOS levels at VDD, tolerant of 1.8 V"),
    ("LP", "output", "low-pass, the high-impedance C2 node; 0.5 pF load, no DC path allowed"),
    ("BP", "output", "band-pass, a DDA output; 0.5 pF load"),
    ("HP", "output", "high-pass, a DDA output; 0.5 pF load"),
]

CONTROLLER_PINS = [
    ("clk", "input", "32.768 kHz, 1.8 V domain"),
    ("rst_n", "input", "asynchronous reset, active low"),
    ("range_req", "input", "requested range from the system, asynchronous"),
    ("range", "output", "to the filter's RANGE pin"),
    ("ready", "output", "high once the filter has settled after reset or a range change"),
]


# INPUTS

def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise SystemExit(f"make_datasheet: {path}: {error.strerror}; run make corners first")


def read_values(folder):
    """row -> list of (where, value, unit, netlist) from a run's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"], record["netlist"]))
    return rows


def spec_items(report):
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def pending_rows(path=PENDING):
    rows = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, _, reason = text.partition(" ")
            rows.append((key, " ".join(reason.split())))
    return rows


def reference_current(path="benches/reference.spice"):
    """IREF0 as the benches set it, from its .param line."""
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if len(fields) == 3 and fields[0] == ".param" and fields[1] == "iref0":
                return fields[2]
    raise SystemExit(f"make_datasheet: no .param iref0 in {path}")


def engineering(text):
    """5.1n -> 5.1 n, for a unit that follows."""
    return f"{text[:-1]} {text[-1]}" if text[-1:].isalpha() else text


def git_commit():
    """The last commit outside doc/, which holds everything that the runs read."""
    try:
        last = subprocess.run(["git", "log", "-1", "--format=%h", "--", ".", ":!doc"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{last}, with uncommitted changes" if changed else last


# TABLES

def source_of(row, records, drawn):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "ctl":
        return "logic, Icarus"
    if bench == "flow":
        return "layout, stock flow"
    if bench == "dr":
        return "model, with transistor noise"
    netlists = {record[3] for record in records}
    if netlists == {"layout"}:
        return "extracted"
    if drawn:
        return f"extracted {' and '.join(drawn)}, schematic bias"
    return "schematic"


ONE_RUN_BENCHES = ("ctl", "flow")


def span(records):
    """Least and greatest value of a row's records, and where they were taken."""
    values = [record[1] for record in records]
    places = {record[0].split(",")[0] for record in records}
    where = [corner for corner in CORNERS if corner in places] + sorted(places - set(CORNERS))
    samples = any("samples" in record[0] for record in records)
    return (f"{min(values):.4g}", f"{max(values):.4g}",
            ", ".join(where) + (", 3 sigma of the mismatch samples" if samples else ""))


def stretch_notes(report):
    """Stretch rows are reported as notes: row -> its words."""
    notes = {}
    for note in report["checks"]["spec"]["notes"]:
        if note.startswith("stretch row "):
            name, _, words = note.removeprefix("stretch row ").partition(", ")
            notes[name] = words.split(":")[0].removesuffix(" on the schematic")
    return notes


def status_text(item, pending_keys):
    if item is None:
        return "not run"
    if "words" in item:
        return f"stretch, {item['words']}"
    name = item["name"]
    if item["status"] == "pass":
        return "met"
    if f"jesquad:spec:{name}" in pending_keys:
        return "open (pending)"
    return item["status"]


def spec_table(limits, values, items, drawn, pending_keys, stretch):
    lines = ["| row | limit | least | greatest | corners | from | status |",
             "|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        if bool(row.get("stretch")) != stretch:
            continue
        records = values.get(row["name"], [])
        item = items.get(row["name"])
        if records:
            least, greatest, where = span(records)
            if row["figure"].split(".")[0] in ONE_RUN_BENCHES:
                where = "one run"
        else:
            least = greatest = where = ""
        lines.append(f"| {row.get('about', row['name'])} ({row['name']}) | {limit_text(row)} | "
                     f"{least} | {greatest} | {where} | {source_of(row, records, drawn)} | "
                     f"{status_text(item, pending_keys)} |")
    return "\n".join(lines)


def own_table(config, values, items, drawn, pending_keys):
    lines = ["| row | limit | least | greatest | from | status |", "|---|---|---|---|---|---|"]
    for row in config.get("spec", []):
        records = values.get(row["name"], [])
        if not records:
            continue
        least, greatest, _ = span(records)
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | {least} | "
                     f"{greatest} | {source_of(row, records, drawn)} | "
                     f"{status_text(items.get(row['name']), pending_keys)} |")
    return "\n".join(lines)


def pin_table(pins):
    lines = ["| pin | direction | notes |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {notes} |" for name, direction, notes in pins]
    return "\n".join(lines)


# PLOTS

def run_file(bench, corner, name):
    path = os.path.join(RUN, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise SystemExit(f"make_datasheet: {path} is missing; run make corners first")
    return path


def plot_responses(png):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    outputs = ("v(lp)", "v(bp)", "v(hp)")
    for axis, (suffix, title) in zip(axes, (("l", "range L"), ("h", "range H"))):
        for corner in CORNERS:
            table = measure.read_table(run_file("ac", corner, f"ac_{suffix}.txt"),
                                       ("frequency",) + outputs)
            for name in outputs:
                gain = 20 * measure.np.log10(abs(table[name]))
                label = f"{name[2:4].upper()} {corner}" if suffix == "l" else None
                axis.semilogx(table["frequency"], gain, CORNER_STYLE[corner],
                              color=OUTPUT_COLOUR[name], label=label, linewidth=1)
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-60, 10)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=6, ncol=3, loc="lower left")
    save(figure, png)


def plot_tuning(png):
    folder = os.path.join(RUN, "spec", "sweep", "tt")
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for code, name in (("0", "range L"), ("1", "range H")):
        scales = (0.5, 1, 2)
        fo = []
        for scale in scales:
            path = run_file("sweep", "tt", f"sweep_r{code}_i{scale:g}_t.txt")
            table = measure.read_table(path, ("frequency", "v(lp)"))
            fo.append(measure.lowpass_fo_q(table["frequency"], table["v(lp)"]))
        left.loglog(scales, [f for f, _ in fo], "o-", label=f"fo, {name}")
        temps = (0, 27, 70)
        by_temp = []
        for celsius in temps:
            label = "t" if celsius == 27 else f"t{celsius}"
            path = os.path.join(folder, f"sweep_r{code}_i1_{label}.txt")
            table = measure.read_table(path, ("frequency", "v(lp)"))
            by_temp.append(measure.lowpass_fo_q(table["frequency"], table["v(lp)"]))
        right.plot(temps, [f / by_temp[1][0] for f, _ in by_temp], "o-", label=f"fo, {name}")
        right.plot(temps, [q / 0.7071 for _, q in by_temp], "s--", label=f"Q/0.707, {name}")
    left.set_xlabel("IREF / IREF0")
    left.set_ylabel("fo (Hz)")
    left.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("temperature (C), PTAT IREF")
    right.set_ylabel("relative to 27 C")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    save(figure, png)


def plot_noise(png):
    table = measure.read_table(run_file("noise", "tt", "noise.txt"),
                               ("frequency", "onoise_spectrum"))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.loglog(table["frequency"], table["onoise_spectrum"] * 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("LP noise (uV/rtHz)")
    axis.set_title("LP output noise, range H, tt (.noise)")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, png)


def plot_startup(png):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 4.4), sharex=True, sharey="row")
    for column, (suffix, title) in enumerate((("l", "range L"), ("h", "range H"))):
        top, bottom = axes[0][column], axes[1][column]
        for corner in CORNERS:
            table = measure.read_table(run_file("startup", corner, f"startup_{suffix}.txt"))
            time_ms = table["time"] * 1e3
            top.plot(time_ms, -table["i(vdd)"] * 1e6, CORNER_STYLE[corner], label=corner)
            bottom.plot(time_ms, table["v(lp)"], CORNER_STYLE[corner], label=corner)
        top.set_title(title)
        bottom.set_xlim(0, 80)
        bottom.set_xlabel("time (ms)")
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("supply current (uA)")
    axes[0][0].set_ylim(0, 3)
    axes[1][0].set_ylabel("LP (V)")
    axes[0][0].legend(fontsize=7)
    save(figure, png)


def plot_thd(png):
    path = run_file("dr", "tt", "dr_thd.txt")
    try:
        data = measure.np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"make_datasheet: {path}: {error}")
    if data.shape[1] != 3 or len(data) < 2:
        raise SystemExit(f"make_datasheet: {path}: expected three columns of amplitude sweep")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.loglog(data[:, 1] * 1e3, data[:, 2], "o-")
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("LP output (mV rms)")
    axis.set_ylabel("THD (%)")
    axis.set_title("LP THD against amplitude, 20 Hz, range H, tt (model)")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, png)


def plot_mode_change(png):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7.0, 5.4), sharex=True)
    for corner in CORNERS:
        table = measure.read_table(run_file("mode", corner, "mode.txt"))
        time_ms = table["time"] * 1e3
        style = CORNER_STYLE[corner]
        top.plot(time_ms, table["v(lp)"], style, linewidth=0.8, label=corner)
        middle.semilogy(time_ms, measure.np.maximum(table["iset1"], 1e-12) * 1e9, style,
                        linewidth=0.8, label=corner)
        bottom.plot(time_ms, table["v(range)"], style, color="C0", linewidth=0.8,
                    label=f"RANGE {corner}")
        bottom.plot(time_ms, table["v(ready)"], style, color="C3", linewidth=0.8,
                    label=f"ready {corner}")
    top.set_ylabel("LP (V)")
    middle.set_ylabel("ISET1 (nA)")
    middle.set_ylim(0.1, 100)
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (ms)")
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=6, ncol=3)
    bottom.legend(fontsize=6, ncol=3)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


# DOCUMENT

def datasheet(limits, config, report, values, core_report, core_values):
    items = spec_items(report)
    items.update(spec_items(core_report))
    for name, words in stretch_notes(report).items():
        items[name] = {"name": name, "status": "stretch", "words": words}
    values = {**values, **core_values}
    drawn = [cell["name"].removeprefix("jesquad_").upper()
             for cell in config.get("cell", []) if "layout" in cell]
    pending = pending_rows()
    pending_keys = {key for key, _ in pending}
    core_checks = core_report["checks"]

    plots = {
        "datasheet_response.png": plot_responses,
        "datasheet_tuning.png": plot_tuning,
        "datasheet_noise.png": plot_noise,
        "datasheet_startup.png": plot_startup,
        "datasheet_thd.png": plot_thd,
        "datasheet_mode.png": plot_mode_change,
    }
    for name, draw in plots.items():
        draw(os.path.join(DOCS, name))

    run_line = (f"`signoff run {CONFIG}` (report version {report.get('version')}, verdict "
                f"{report['verdict']}) and `signoff run signoff/ddta_core.toml` (verdict "
                f"{core_report['verdict']}), at commit {git_commit()}")
    drc = "; ".join(f"{item['name']}: {item['text']}" for item in core_checks["drc"]["items"])
    lvs = "; ".join(f"{item['name']}: {item['text']}" for item in core_checks["lvs"]["items"])

    open_rows = [f"- `{key}`: {reason}" for key, reason in pending
                 if not key.startswith("bulk_bias") and not key.startswith("crossings")]
    departures = [reason for key, reason in pending if key == "bulk_bias"]

    text = f"""<!-- Generated by doc/make_datasheet.py (make datasheet) from the latest sign-off runs; edit the generator, not this file. -->
# jesquad datasheet

jesquad is a 0.6 V second-order gm-C filter for the ECG channel of a wearable monitor, on SKY130
(sky130A) at transistor level. One input gives low-pass, band-pass and high-pass outputs, Q is 0.707,
and a range pin moves fo between 40 Hz (range L, monitoring) and 320 Hz (range H, diagnostic
capture). Within a range, fo follows the PTAT reference current IREF.

The filter is built from three DDTAs and two MIM capacitors (C1 = 6 pF, C2 = 12 pF). Each DDTA is a
bulk-driven multiple-input DDA with two partial-positive-feedback loads and a Miller-compensated
output stage, followed by a bulk-driven transconductor. A PMOS bias tree switches the
transconductors' tails 1:8 with RANGE. A small controller (`rtl/jesquad_ctl.sv`) drives RANGE and
tells the system when the outputs are valid.

Every figure below comes from {run_line}. The DDA and TA are simulated as extracted from their
drawn layout and the bias tree as its schematic, unless a row says otherwise.

## Pins

{pin_table(PINS)}

Controller (1.8 V digital domain):

{pin_table(CONTROLLER_PINS)}

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 0.55 to 0.66 V, 0.60 V typical |
| temperature | 0 to 70 C |
| VCM | VDD/2 |
| IREF | IREF0 x T/300.15 K, IREF0 = {engineering(reference_current())}A |
| output load | 0.5 pF on each of LP, BP and HP |
| corners | tt (0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C, high R and C), ff_hot (ff, 0.66 V, 70 C, low R and C) |
| mismatch | 30 fixed-seed samples, mean and 3 sigma |

## Specification

Least and greatest are taken over the corners and, for mismatch rows, over mean - 3 sigma and
mean + 3 sigma.

{spec_table(limits, values, items, drawn, pending_keys, stretch=False)}

Stretch rows, printed and gating nothing:

{spec_table(limits, values, items, drawn, pending_keys, stretch=True)}

## Further figures

These are the project's own rows, beyond the specification's.

{own_table(config, values, items, drawn, pending_keys)}

## Curves

LP, BP and HP responses in both ranges at the three corners (ac bench):

![responses](datasheet_response.png)

fo against the reference current and temperature at tt (sweep bench); Q is shown against 0.707:

![tuning](datasheet_tuning.png)

LP output noise density in range H at tt, from `.noise` (ngspice gives the junctions no shot
noise):

![noise](datasheet_noise.png)

Start-up from a zero state with a 1 ms supply ramp, in each range (startup bench):

![startup](datasheet_startup.png)

LP THD against output amplitude at 20 Hz in range H, tt, from the real-number model fitted to that
corner's transistor blocks (dr bench); the model's large-signal limits are the TA's output compliance,
the DDA outputs' rails and the summer's static curve, so the figure near the rails is the model's:

![thd](datasheet_thd.png)

Range change with the controller in the loop (mode bench): start-up in range L, a request for range H
at 150 ms and for range L at 250 ms, a 20 Hz, 40 mV sine on IN, the controller in Icarus through
d_cosim driving RANGE through two 1.8 V inverters:

![mode change](datasheet_mode.png)

## Drawn core

One DDTA (DDA and TA with their MIM capacitors) is drawn by `layout/jesquad_ddta.tcl`.
DRC: {drc}. LVS: {lvs}.

![drawn core](ddta_core_layout.png)

## Departures from the specification

{chr(10).join('- ' + reason for reason in departures) or '- none'}

## Open items

These rows stand on the project's pending list, each with its best figure:

{chr(10).join(open_rows)}
"""
    with open(os.path.join(DOCS, "datasheet.md"), "w") as handle:
        handle.write(text)


def main():
    limits = read_toml(LIMITS)
    config = read_toml(CONFIG)
    report = read_report(RUN)
    core_report = read_report(CORE_RUN)
    datasheet(limits, config, report, read_values(RUN), core_report, read_values(CORE_RUN))


if __name__ == "__main__":
    main()
