import math
import os
import re

import measure

BAND_HZ = (0.1, 1000.0)
DEVICE = re.compile(r"onoise_total\.m\.(\S+)\.m(sky130_fd_pr__\w+) = (\S+)")
RESISTOR = re.compile(r"onoise_total_(\w+?) = (\S+)")
SUBENTRY = re.compile(r"_(1overf|thermal)$")


def block(path):
    """xdut.xfilter.xddta1.xdda.xm3 -> ddta1_dda, xdut.xfilter.xbias.xmb0 -> bias; others -> other."""
    parts = path.split(".")
    if parts[:2] != ["xdut", "xfilter"] or len(parts) < 3:
        return "other"
    if parts[2].startswith("xddta") and len(parts) > 3:
        return f"{parts[2][1:]}_{parts[3][1:]}"
    return parts[2][1:]


def shares(path):
    """Each block's integrated output noise in V rms, from ngspice's noise2 plot."""
    total, powers = None, {}
    with open(path) as lines:
        for line in lines:
            line = line.strip()
            if line.startswith("onoise_total = "):
                total = float(line.split("=")[1])
            elif match := DEVICE.fullmatch(line):
                name = block(match[1])
                powers[name] = powers.get(name, 0.0) + float(match[3]) ** 2
            elif (match := RESISTOR.fullmatch(line)) and not SUBENTRY.search(match[1]):
                powers["other"] = powers.get("other", 0.0) + float(match[2]) ** 2
    if total is None or not powers:
        raise ValueError(f"{path}: no onoise_total or no device contributions")
    summed = math.sqrt(sum(powers.values()))
    if abs(summed - total) > 0.02 * total:
        raise ValueError(f"{path}: devices add to {summed:.4g} V, onoise_total is {total:.4g} V")
    return {name: math.sqrt(power) for name, power in powers.items()}


def figures():
    folder = measure.run_folder()
    table = measure.read_table(os.path.join(folder, "noise.txt"), ("frequency", "onoise_spectrum"))
    rms = measure.integrated_noise(table["frequency"], table["onoise_spectrum"], *BAND_HZ)
    result = {"lp_uvrms": rms * 1e6}
    for name, value in sorted(shares(os.path.join(folder, "noise_parts.txt")).items()):
        result[f"share_{name}_uv"] = value * 1e6
    return result


if __name__ == "__main__":
    measure.report(figures)
