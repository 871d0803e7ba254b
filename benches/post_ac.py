import os

import measure


def range_figures(path, suffix):
    """fo, Q and the gains of one range's ac file."""
    outputs = ("v(lp)", "v(bp)", "v(hp)")
    table = measure.read_table(path, ("frequency",) + outputs)
    measure.require_complex(table, path, outputs)
    freq = table["frequency"]
    lp, bp, hp = (table[name] for name in outputs)
    fo, q = measure.lowpass_fo_q(freq, lp)
    return {
        f"fo_{suffix}_hz": fo,
        f"q_{suffix}": q,
        f"lp_gain_db_{suffix}": measure.gain_db_at(freq, lp, fo / 20),
        f"bp_gain_db_{suffix}": measure.gain_db_at(freq, bp, fo),
        f"hp_gain_db_{suffix}": measure.gain_db_at(freq, hp, 10 * fo),
        f"lp_att_db_{suffix}": measure.lowpass_attenuation_db(freq, lp, fo),
    }


def figures():
    folder = measure.run_folder()
    low = range_figures(os.path.join(folder, "ac_l.txt"), "l")
    high = range_figures(os.path.join(folder, "ac_h.txt"), "h")
    return {**low, **high, "fo_ratio": high["fo_h_hz"] / low["fo_l_hz"]}


if __name__ == "__main__":
    measure.report(figures)
