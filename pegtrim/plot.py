"""Channel plots

Draws the start-up and regulation of a channel run (the wrdata file of the
`channel` bench) into a small PNG for the documents.
Usage: python3 -m pegtrim.plot RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pegtrim import measure


def plot_channel(folder, output, enable=9.51e-6):
    time, wave = measure.read_wrdata(Path(folder) / "channel.txt", measure.CHANNEL_COLUMNS)
    starts, means = measure.cycle_means(time, wave["sense"], enable, time[-1])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    top.plot(time * 1e6, wave["vout"], linewidth=0.8, color="tab:red")
    top.set_ylabel("vout (V)")
    top.axvline(enable * 1e6, color="grey", linewidth=0.6, linestyle="--")
    bottom.plot(time * 1e6, wave["sense"], linewidth=0.4, color="tab:blue", label="sense")
    bottom.plot((starts + measure.INPUT_PERIOD / 2) * 1e6, means, linewidth=1.2, color="black",
                label="one-cycle mean")
    bottom.axhspan(0.30, 0.55, color="tab:green", alpha=0.12, label="0.30 to 0.55 V band")
    bottom.set_ylim(0, 1.0)
    bottom.set_ylabel("sense (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print("wrote", output)


if __name__ == "__main__":
    plot_channel(sys.argv[1], sys.argv[2])
