#!/usr/bin/env python3
"""RF curves for the README"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import rfmeas

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RUNS = pathlib.Path("build/signoff/ditvlna/spec")


def main():
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # plot each corner's Sdd21, Sdd11 and NF
    for corner in CORNERS:
        path = RUNS / "sparam" / corner / "sparam.dat"
        print(f"plots: reading {path}")
        _, freq, vectors = rfmeas.read_wrdata(str(path))
        sdd, _ = rfmeas.mixed_mode(freq, rfmeas.s_matrix(vectors, str(path)))
        line, = gain_axis.plot(freq / 1e9, rfmeas.db(sdd[:, 1, 0]), label=f"Sdd21 {corner}")
        gain_axis.plot(freq / 1e9, rfmeas.db(sdd[:, 0, 0]), "--", color=line.get_color())

        path = RUNS / "noise" / corner / "noise.dat"
        print(f"plots: reading {path}")
        _, freq, vectors = rfmeas.read_wrdata(str(path))
        noise_axis.plot(freq / 1e9, rfmeas.noise_figure_db(rfmeas.need_vector(vectors, "inoise_spectrum", str(path))), label=corner)

    # mark the band and the limits
    gain_axis.axvspan(58, 64, color="0.9")
    gain_axis.axhline(12, color="k", lw=0.6)
    gain_axis.axhline(-8, color="k", lw=0.6)
    gain_axis.set(xlim=(40, 80), ylim=(-30, 25), xlabel="frequency (GHz)", ylabel="dB", title="Sdd21 (solid), Sdd11 (dashed)")
    gain_axis.legend(fontsize=7)
    noise_axis.axhline(7, color="k", lw=0.6)
    noise_axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="noise figure, 290 K source")
    noise_axis.legend(fontsize=7)
    figure.tight_layout()

    output = pathlib.Path("doc/img/rf_corners.png")
    figure.savefig(output)
    print(f"plots: wrote {output}")


if __name__ == "__main__":
    main()
