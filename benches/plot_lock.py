# ============================================================================
#  plot_lock.py  settling run and step response of the loop bench
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from namlc import measure  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "plots", "lock_transient.png")


def settling_panels(data, top, middle):
    time_s, vectors = measure.read_wrdata(data)
    with open(data + ".offset") as handle:
        static = float(handle.read())
    level = 0.5 * (np.max(vectors[0]) + np.min(vectors[0]))

    # waveform columns: ref_ck, fb, vctrl
    ref = measure.crossings(time_s, vectors[0], level, "rise")
    fb = measure.crossings(time_s, vectors[1], level, "rise")
    errors = np.array([measure.phase_error(ref[k:k + 1], fb)[0] for k in range(ref.size)])
    period = np.median(np.diff(ref))
    keep = np.abs(errors) < period / 2
    paired, errors = ref[keep], errors[keep]

    top.plot(paired * 1e6, errors * 1e12, lw=0.8)
    # lock band about the detector and pump's static offset
    top.axhspan(static * 1e12 - 5, static * 1e12 + 5, color="0.85", lw=0)
    top.set_ylabel("phase error (ps)")
    top.set_title("settling run, behavioural oscillator and dividers", fontsize=9)
    top.grid(True, lw=0.3)
    stride = max(1, time_s.size // 20000)
    middle.plot(time_s[::stride] * 1e6, vectors[2][::stride], lw=0.6)
    middle.set_ylabel("vctrl (V)")
    middle.set_xlabel("time (us)")
    middle.grid(True, lw=0.3)


def step_panel(path, bottom):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 1 or not np.isfinite(table).all():
        raise ValueError(f"{path}: expected rows of cycle, transistor and model vctrl")
    cycle, transistor, model = table.T
    bottom.plot(cycle, transistor, "o-", ms=3, lw=0.8, label="transistor run")
    bottom.plot(cycle, model, "s--", ms=3, lw=0.8, label="model")
    bottom.set_ylabel("vctrl step (mV)")
    bottom.set_xlabel("reference cycle after the 30 ps step")
    bottom.set_title("answer to the reference step, whole deck at tt", fontsize=9)
    bottom.legend(fontsize=8)
    bottom.grid(True, lw=0.3)


def main():
    if len(sys.argv) > 1:
        data = sys.argv[1]
    else:
        data = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.dat")
    step = data + ".step"
    rows = 3 if os.path.isfile(step) else 2
    figure = plt.figure(figsize=(6, 2.2 * rows + 0.5), dpi=100)
    top = figure.add_subplot(rows, 1, 1)
    middle = figure.add_subplot(rows, 1, 2, sharex=top)
    settling_panels(data, top, middle)
    if rows == 3:
        step_panel(step, figure.add_subplot(rows, 1, 3))
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
