"""Generates doc/phase_noise.png: the output phase noise by source from a spectra table of model/budget.py."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"pump": "charge pump", "bias": "bias cell, through pump and tail", "filter": "loop filter",
          "oscillator": "oscillator", "dividers_pfd": "dividers and PFD (estimate)", "total": "total",
          "oscillator_free_running": "oscillator, free running"}


def main(table, out, run=""):
    with open(table) as f:
        header = [next(f).lstrip("# ").strip() for _ in range(3)]
    names = header[2].split()[1:]
    words = header[1].split()
    corner = words[1]
    fs = dict(zip(words[2::2], (float(w) for w in words[3::2])))
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise SystemExit(f"{table}: expected {len(names) + 1} columns")
    f = data[:, 0]

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for k, name in enumerate(names, start=1):
        style = dict(color="black", lw=2) if name == "total" else dict(lw=1.2)
        if name == "oscillator_free_running":
            style = dict(color="grey", lw=1, ls="--")
        label = LABELS.get(name, name) + (f", {fs[name]:.0f} fs" if name in fs else "")
        ax.semilogx(f, data[:, k], label=label, **style)
    ax.set_xlim(f[0], f[-1])
    top = np.max(data[:, 1:-1])
    ax.set_ylim(top - 60, top + 10)
    ax.set_xlabel("offset from 5.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    title = f"Output phase noise at {corner}, jitter 10 kHz-40 MHz in fs rms (estimate from device noise)"
    ax.set_title(title if not run else f"{title}\n{run}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py SPECTRA.txt OUT.png [RUN]")
    main(*sys.argv[1:])
