"""Datasheet plots from a sign-off run

Writes the PNG files in doc/plots from the run folders that `signoff run` leaves in
build/signoff/argrim/spec. Each plot names the run and says which netlists it comes from.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.source import commit_of  # noqa: E402
from meas.waves import MeasureError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"


def source_note(run):
    revision = commit_of(run.parent)
    return f"schematic netlists, comparator core extracted; signoff run at commit {revision} ({run.relative_to(ROOT)})"


def shaper_pulses(run):
    folders = {corner: run / "tran" / corner for corner in ("tt", "ss_cold", "ff_hot")}
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, folder in folders.items():
        table = read_table(folder / "tran.dat")
        t, vsh = table["time"], table["v(xafe.vsh)"]
        inside = (t > 24e-6) & (t < 29e-6)
        axis.plot(1e6 * (t[inside] - 25e-6), 1e3 * (vsh[inside] - vsh[inside][0]), label=corner)
    axis.set_xlabel("time after a 10 fC charge (us)")
    axis.set_ylabel("shaper output above baseline (mV)")
    axis.grid(alpha=0.3)
    axis.legend()
    axis.set_title(source_note(run), fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "shaper_pulse.png", dpi=90)


def noise_spectrum(run):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        table = read_table(run / "noise" / corner / "noise.dat")
        axis.loglog(table["frequency"], 1e9 * np.abs(table["onoise_spectrum"]), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise at vsh (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    axis.set_title(source_note(run), fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "noise_spectrum.png", dpi=90)


def trim_transfer(run):
    from meas.trim import trip

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = run / "trim" / corner
        trips = [1e3 * (trip(folder / f"trip_{code}") - 0.8) for code in range(32)]
        axis.plot(range(32), trips, marker=".", label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip point above VTH (mV)")
    axis.grid(alpha=0.3)
    axis.legend()
    axis.set_title(source_note(run), fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "trim_transfer.png", dpi=90)


def main():
    run = ROOT / "build" / "signoff" / "argrim" / "spec"
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (shaper_pulses, noise_spectrum, trim_transfer):
        print(f"plotting {plot.__name__}")
        try:
            plot(run)
        except MeasureError as error:
            print(f"Error: {error}")
            sys.exit(1)


if __name__ == "__main__":
    main()
