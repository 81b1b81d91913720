#!/usr/bin/env python3
"""Plot code against input for the ramp bench: python3 benches/plot_ramp.py RUN_DIR VDD OUT.png
(RUN_DIR holds ramp.txt, written by benches/ramp.sp). Used by `make`."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.conversions import _load, _valid  # noqa: E402


def main(run_dir, vdd, out):
    c = _load(os.path.join(run_dir, "ramp.txt"), float(vdd))
    idx = _valid(c, 0, 200, "ramp")
    vd, code = c["vd"][idx], c["code"][idx]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.step(vd * 1e3, code, where="post", lw=1.2, label="transistors (gf_core + gf_backend)")
    ideal = np.clip(np.floor(vd / 0.05 + 8), 0, 15)
    ax.plot(vd * 1e3, ideal, "--", lw=0.8, color="gray", label="ideal")
    ax.set_xlabel("Vd at the sampling edge (mV)")
    ax.set_ylabel("D")
    ax.set_title(f"ramp bench, tt: {len(set(code.tolist()))} of 16 codes", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
