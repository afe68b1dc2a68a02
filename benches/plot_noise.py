# ============================================================================
#  plot_noise.py  phase noise by source of the model bench
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "doc", "plots", "phase_noise.png")

# closed-loop sources drawn on their own; the tank's groups are summed
SHOWN = ("varactor_bias", "pump", "r1", "r3", "reference", "reference_buffer")


def read(path):
    """(band, {column: values}) of the file that the model bench writes."""
    with open(path) as stream:
        comments = [line[1:].split() for line in stream if line.startswith("#")]
    if len(comments) < 2 or comments[0][:1] != ["band"]:
        raise ValueError(f"{path}: no band and column header")
    band = int(comments[0][1])
    names = comments[1]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2 or not np.isfinite(table).all():
        raise ValueError(f"{path}: expected {len(names)} finite columns")
    return band, {name: table[:, index] for index, name in enumerate(names)}


def main():
    data = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "noise", "phase_noise.dat")
    band, columns = read(data)
    offset = columns["offset_hz"]
    tank = [name for name in columns if name.startswith("closed_osc_")]
    if not tank or any(f"closed_{name}" not in columns for name in SHOWN):
        raise ValueError(f"{data}: a source is missing")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    power = sum(10 ** (columns[name] / 10) for name in tank)
    axes.semilogx(offset, 10 * np.log10(power), lw=1.0, label="oscillator tank sources")
    for name in SHOWN:
        axes.semilogx(offset, columns[f"closed_{name}"], lw=1.0, label=name.replace("_", " "))
    axes.semilogx(offset, columns["closed_total"], "k", lw=1.6, label="total, closed loop")
    axes.semilogx(offset, columns["free_running"], "k--", lw=0.8, label="oscillator free-running")
    axes.set_ylim(-170, -70)
    axes.set_xlim(offset[0], offset[-1])
    axes.set_xlabel("offset from 7.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"phase noise by source, model bench at tt, band {band}"
                   " (estimate from sensitivities and device noise)", fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
