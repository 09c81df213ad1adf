"""Phase noise at 4.0 GHz by source, from the model run at one corner, as a PNG."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import figures  # noqa: E402
from .loop import Gains  # noqa: E402
from .noise import phase_noise_dbc  # noqa: E402
from .params import load  # noqa: E402

LABELS = {"total": "total", "dco_white": "DCO white FM", "dco_flicker": "DCO flicker FM",
          "detector": "detector", "dither": "dithering and limit cycle (no noise)"}


def log_bins(frequencies, density, per_decade=24, low=1e5, high=1.25e8):
    """Mean density in bins of equal width in log f, for a readable plot."""
    edges = np.geomspace(low, high, int(np.log10(high / low) * per_decade) + 1)
    index = np.digitize(frequencies, edges)
    centres, means = [], []
    for k in range(1, edges.size):
        inside = index == k
        if inside.any():
            centres.append(np.sqrt(edges[k - 1] * edges[k]))
            means.append(density[inside].mean())
    return np.array(centres), np.array(means)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("output")
    parser.add_argument("--beta", type=float, default=Gains().beta)
    parser.add_argument("--run", default="make phase-noise")
    args = parser.parse_args()

    params = load(args.params)
    gains = Gains(args.beta)
    jitter = figures.jitter(params, gains)
    scale = (2 * np.pi * figures.F_OUT) ** 2 / 2

    figure, axes = plt.subplots(figsize=(8, 5))
    for source in figures.SOURCES:
        centres, density = log_bins(jitter.frequencies, jitter.density[source])
        level = 10 * np.log10(scale * density)
        rms = jitter.rms_s[source] * 1e12
        axes.semilogx(centres, level,
                      linewidth=2.0 if source == "total" else 1.0,
                      label=f"{LABELS[source]}: {rms:.2f} ps rms")
    offsets = np.geomspace(1e5, 1.25e8, 200)
    axes.semilogx(offsets, [phase_noise_dbc(params.white_fm, params.flicker_fm, offset,
                                            figures.F_OUT) for offset in offsets],
                  color="0.4", linestyle="--", linewidth=1.0,
                  label="free-running DCO, white and flicker FM")
    axes.axvspan(figures.JITTER_LOW, figures.JITTER_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 4.0 GHz, {params.corner} corner, tracking beta {args.beta:g} LSB\n"
                   "Model estimate from simulated sensitivities and device noise", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.01, f"{args.run}: {args.params}, {jitter.cycles} reference cycles, "
                f"seed {jitter.seed}, averaged in bins of 1/24 decade\n"
                "jitter integrated from 100 kHz to 100 MHz (shaded)", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.output, dpi=120)
    for source in figures.SOURCES:
        print(f"rj_{source}_ps = {jitter.rms_s[source] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
