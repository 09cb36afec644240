"""Plots of the typical sweep for the documents: gain and input match of all 16 codes."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from syltune import measure  # noqa: E402
from syltune.spicedata import read_wrdata  # noqa: E402

CORNER = "tt_027C_1v80"
OUT = ROOT / "build" / "plots"


def main():
    print(f"running the sweep bench at {CORNER}", flush=True)
    subprocess.run(["signoff", "sim", "signoff/syltune.toml", "sweep", "--corner", CORNER, "--samples", "0",
                    "--out", str(OUT)], cwd=ROOT, check=True)
    folder = OUT / "spec" / "sweep" / CORNER
    figure, (gain_axes, match_axes) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 1, 16))
    for code in range(16):
        data = read_wrdata(folder / f"code{code}_gain.txt")
        freq = data["frequency"] / 1e6
        gain_axes.plot(freq, 20 * np.log10(np.abs(data["v(out)"])), color=colours[code], linewidth=1)
        s11 = measure.s11_db(measure.reflection_from_divider(data["v(in)"]))
        match_axes.plot(freq, s11, color=colours[code], linewidth=1, label=str(code) if code % 5 == 0 else None)
    for axes in (gain_axes, match_axes):
        axes.axvspan(285, 345, color="0.9", zorder=0)
        axes.grid(True, linewidth=0.3)
    gain_axes.set_ylabel("gain from EMF (dB)")
    gain_axes.set_ylim(15, 35)
    match_axes.set_ylabel("S11 (dB)")
    match_axes.set_ylim(-40, 0)
    match_axes.axhline(-10, color="k", linewidth=0.6, linestyle="--")
    match_axes.set_xlabel("frequency (MHz)")
    match_axes.legend(title="code", fontsize=7, title_fontsize=7, loc="lower right")
    figure.suptitle(f"Syltune, extracted core and banks, all 16 codes, {CORNER}", fontsize=10)
    figure.tight_layout()
    path = ROOT / "doc" / "sweep_tt.png"
    figure.savefig(path, dpi=80)
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
