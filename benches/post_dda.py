import math
import os

import measure


def figures():
    path = os.path.join(measure.run_folder(), "dda.txt")
    table = measure.read_table(path, ("frequency", "h"))
    measure.require_complex(table, path, ("h",))
    freq, h = table["frequency"], table["h"]
    phase = math.degrees(math.atan2(h[0].imag, h[0].real))
    if abs(phase) > measure.DC_PHASE_TOLERANCE_DEG:
        raise ValueError(f"phase at {freq[0]:.4g} Hz is {phase:.1f} deg, not near 0: the loop is not negative feedback")
    # At ss_cold the bulk's DC path is weak, so |h| can be below 1 at DC and above it in band:
    # the margin is read where |h| last falls through 1, the gain at the lowest frequency.
    pm, fu = measure.shared_loop_margin(freq, h)
    return {"gain_db": 20 * math.log10(abs(h[0])), "pm_deg": pm, "fu_hz": fu}


if __name__ == "__main__":
    measure.report(figures)
