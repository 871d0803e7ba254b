import os
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = (
    ("fo_err_pct", "fo error %"),
    ("fo_l_hz", "model fo L Hz"),
    ("tr_fo_l_hz", "transistor fo L Hz"),
    ("fo_h_hz", "model fo H Hz"),
    ("tr_fo_h_hz", "transistor fo H Hz"),
    ("fo_ratio", "model fo ratio"),
    ("q_l", "model Q L"),
    ("tr_q_l", "transistor Q L"),
    ("q_h", "model Q H"),
    ("tr_q_h", "transistor Q H"),
    ("c1eff_pf", "C1eff pF"),
    ("c2eff_pf", "C2eff pF"),
)


def read_figures(path):
    """name = number lines of one corner's model_figures.txt."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a figure: {line!r}") from None
        if not equals:
            raise ValueError(f"{path}:{number}: not a figure: {line!r}")
    return figures


def table(run_folder):
    """Markdown table of the model bench's figures, one column a corner."""
    figures = {corner: read_figures(os.path.join(run_folder, "spec", "model", corner,
                                                 "model_figures.txt")) for corner in CORNERS}
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label in COLUMNS:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise ValueError(f"{corner}: no figure {name}")
            cells.append(f"{figures[corner][name]:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_table.py RUN_FOLDER")
    try:
        print(table(sys.argv[1]))
    except ValueError as error:
        sys.exit(f"model_table.py: {error}")
