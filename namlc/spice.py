# ============================================================================
#  spice.py  ngspice runs of the block benches
# ============================================================================

import os
import subprocess

from namlc.measure import read_wrdata


def simulate(name, text, outputs):
    folder = os.environ["SIGNOFF_DIR"]
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, f"{name}.sp"), "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp")
    return [read_wrdata(os.path.join(folder, output)) for output in outputs]
