import os

import measure

BAND_HZ = (0.1, 1000.0)


def figures():
    path = os.path.join(measure.run_folder(), "noise.txt")
    table = measure.read_table(path, ("frequency", "onoise_spectrum"))
    rms = measure.integrated_noise(table["frequency"], table["onoise_spectrum"], *BAND_HZ)
    return {"lp_uvrms": rms * 1e6}


if __name__ == "__main__":
    measure.report(figures)
