# ============================================================================
#  plot_lock.py  phase error and vctrl of the settling run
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


def main():
    if len(sys.argv) > 1:
        data = sys.argv[1]
    else:
        data = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.dat")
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

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(paired * 1e6, errors * 1e12, lw=0.8)
    # lock band about the detector and pump's static offset
    top.axhspan(static * 1e12 - 5, static * 1e12 + 5, color="0.85", lw=0)
    top.set_ylabel("phase error (ps)")
    top.grid(True, lw=0.3)
    stride = max(1, time_s.size // 20000)
    bottom.plot(time_s[::stride] * 1e6, vectors[2][::stride], lw=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, lw=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
