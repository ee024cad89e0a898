import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import droop, sinc3  # noqa: E402
from meas.wave import MeasureError  # noqa: E402


def main():
    words = ROOT / "build/decim/impulse.words"
    try:
        response, edge_db, _ = droop.measure(words)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    frequency = np.linspace(0, droop.WORD_RATE, 801)[:-1]
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(frequency / 1e3, sinc3.gain_db(frequency), color="k", lw=1, label="golden kernel")
    axis.plot(droop.TABLE[:-1] / 1e3, sinc3.gain_db(droop.TABLE[:-1], response), "o", color="C1", ms=4, label="RTL impulse run")
    axis.axvline(droop.EDGE / 1e3, color="k", lw=0.5, ls=":")
    axis.annotate(f"{edge_db:.2f} dB at 78.125 kHz", (droop.EDGE / 1e3, edge_db), (90, -6), fontsize=8)
    axis.set_xlim(0, droop.WORD_RATE / 1e3)
    axis.set_ylim(-80, 3)
    axis.set_xlabel("frequency, kHz")
    axis.set_ylabel("sinc3/64 gain, dB")
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(lw=0.3)
    fig.suptitle(f"decimator response, RTL in Icarus: {words.relative_to(ROOT)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/sinc3_response.png", dpi=90)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
