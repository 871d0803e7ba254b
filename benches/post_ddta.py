import math
import os

import measure

FO_HZ = {"l": 40.0, "h": 320.0}


def figures():
    folder = measure.run_folder()
    result = {}
    for suffix, fo in FO_HZ.items():
        path = os.path.join(folder, f"ddta_{suffix}.txt")
        table = measure.read_table(path, ("frequency", "gm_ta", "gm_ddta"))
        measure.require_complex(table, path, ("gm_ta", "gm_ddta"))
        freq = table["frequency"]
        result[f"ta_phase_{suffix}_deg"] = measure.phase_lag_deg_at(freq, table["gm_ta"], fo)
        result[f"ddta_phase_{suffix}_deg"] = measure.phase_lag_deg_at(freq, table["gm_ddta"], fo)
        result[f"ta_gm_{suffix}_ns"] = 1e9 * measure.magnitude_at(freq, table["gm_ta"], fo)
        path = os.path.join(folder, f"ddta_dc_{suffix}.txt")
        table = measure.read_table(path, ("frequency", "ta_gain"))
        measure.require_complex(table, path, ("ta_gain",))
        gain = abs(complex(table["ta_gain"][0]))
        if not gain > 0:
            raise ValueError(f"{path}: TA gain is zero")
        result[f"ta_dc_gain_db_{suffix}"] = 20 * math.log10(gain)
    return result


if __name__ == "__main__":
    measure.report(figures)
