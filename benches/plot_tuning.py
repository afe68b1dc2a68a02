# ============================================================================
#  plot_tuning.py  tuning curves of the band bench
# ============================================================================

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from namlc import tuning  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "plots", "tuning_curves.png")
TARGET_GHZ = (7.32, 7.68)


def commit():
    """Short commit of the tree, marked when it holds uncommitted changes."""
    def git(*words):
        return subprocess.run(["git", "-C", ROOT, *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "-uno") else "")


def main():
    data = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "tuning", "tuning.dat")
    levels, curves = tuning.read(data)

    figure, axes = plt.subplots(figsize=(9, 5), dpi=100)
    axes.axhspan(*TARGET_GHZ, color="0.88", lw=0, label="7.32 to 7.68 GHz")
    for band, (vctrl, ghz) in curves.items():
        axes.plot(vctrl, ghz, "o-", ms=3, lw=1.0, label=f"band {band}")

    # window comparator's trip points and the search voltage
    low, high = levels["trip_lo_v"], levels["trip_hi_v"]
    for name, text, style in (("trip_lo_v", "trip point", "--"), ("vmid_v", "vmid", ":"),
                              ("trip_hi_v", "trip point", "--")):
        axes.axvline(levels[name], color="0.3", ls=style, lw=0.8)
        axes.annotate(f"{text} {levels[name]:.3f} V", (levels[name], 1), (-2, -3),
                      xycoords=("data", "axes fraction"), textcoords="offset points",
                      rotation=90, ha="right", va="top", fontsize=7)

    bottom = min(ghz.min() for _, ghz in curves.values())
    top = max(ghz.max() for _, ghz in curves.values())
    axes.set_xlim(low - 0.05, high + 0.05)
    axes.set_ylim(min(bottom, TARGET_GHZ[0]) - 0.03, max(top, TARGET_GHZ[1]) + 0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(f"tuning curves, vco_bands at tt on the extracted core, commit {commit()}",
                   fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
