"""Plot the rounded NTF against the target one."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sdm_reference as reference  # noqa: E402


def main(output):
    frequency = np.logspace(-3, np.log10(0.5), 800)
    _, target = signal.freqz(*reference.target_ntf(), worN=2 * np.pi * frequency)
    _, rounded = signal.freqz(*reference.rounded_ntf(), worN=2 * np.pi * frequency)

    figure, (axes, below) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.3]})
    axes.semilogx(frequency, 20 * np.log10(np.abs(target)), label="target", linewidth=2.5, color="0.75")
    axes.semilogx(frequency, 20 * np.log10(np.abs(rounded)), "--", label="rounded (implemented)", linewidth=1)
    axes.set_ylabel("|NTF| (dB)")
    axes.set_ylim(-100, 25)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title("Modulator NTF from the coefficients (logic/plot_ntf.py)", fontsize=9)

    # the two curves overlap above the notch, so their difference gets its own panel
    below.semilogx(frequency, 20 * np.log10(np.abs(rounded) / np.abs(target)), linewidth=1, color="C3")
    below.set_xlabel("frequency / fref")
    below.set_ylabel("rounded - target (dB)", fontsize=8)
    below.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()

    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    root = Path(__file__).resolve().parents[1]
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else root / "doc" / "plots" / "ntf.png")
