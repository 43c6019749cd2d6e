"""Datasheet plots

Usage: python3 -m pegtrim.plot startup|step|calibration RUN_FOLDER OUTPUT.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pegtrim import measure

# bench timing, in seconds, as set in channel_setup.sp, step.sp and calibration.sp
CHANNEL_PGOOD = 0.51e-6
CHANNEL_ENABLE = 9.51e-6
CHANNEL_STOP = CHANNEL_ENABLE + 15.05e-6
GAP_START = CHANNEL_ENABLE + 8e-6
GAP = 1e-6
STEP_STOP = GAP_START + GAP + 10.05e-6
RECOVERY_END = GAP_START + GAP + 10e-6
RAMP = 9e-6
CALIBRATION_PGOOD = 0.51e-6 + 2 * RAMP
CALIBRATION_SECOND = CALIBRATION_PGOOD + 8e-6
CALIBRATION_STOP = CALIBRATION_SECOND + 2 * RAMP + 0.2e-6
CLOCK_PERIOD = 500e-9
LOGIC_HIGH = 0.9

BAND = (0.30, 0.55)
SIZE = (6.4, 4.0)
DPI = 100

plt.rcParams.update({"font.size": 10, "axes.labelsize": 10, "legend.fontsize": 9,
                     "xtick.labelsize": 9, "ytick.labelsize": 9})


def load(folder, name, columns, stop):
    path = Path(folder) / name
    print("reading", path, flush=True)
    time, wave = measure.read_wrdata(path, columns)

    # a run cut short leaves a waveform that ends early
    if time[-1] < stop - 1e-9:
        raise measure.WaveformError(f"{path} ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    return time, wave


def printed_figure(folder, name):
    """A figure that the bench printed as `name = value` into its log."""
    path = Path(folder) / "run.log"
    found = re.findall(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not found:
        raise measure.WaveformError(f"{path} prints no {name}")
    return float(found[-1])


def edges(time, values, rising, start, stop):
    """Times at which a logic signal crosses half the supply inside the window."""
    above = values > LOGIC_HIGH
    change = np.flatnonzero(above[1:] != above[:-1])
    change = change[above[change + 1] == rising]
    crossings = time[change] + (LOGIC_HIGH - values[change]) / (values[change + 1] - values[change]) \
        * (time[change + 1] - time[change])
    return [float(t) for t in crossings if start <= t <= stop]


def mark(axis, time, text, top=True):
    axis.axvline(time * 1e6, color="grey", linewidth=0.7, linestyle="--")
    if text:
        axis.annotate(text, (time * 1e6, 1.0 if top else 0.0), xycoords=("data", "axes fraction"),
                      xytext=(3, -3 if top else 3), textcoords="offset points",
                      va="top" if top else "bottom", fontsize=9, color="dimgrey")


def save(figure, output):
    figure.tight_layout(pad=0.4, h_pad=0.3)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print("wrote", output, flush=True)


def plot_supply(top, bottom, time, wave, start, stop, sense_top):
    """vout above, sense below, each with its one-cycle means."""
    inside = (time >= start) & (time <= stop)
    starts, vout_means = measure.cycle_means(time, wave["vout"], start, stop)
    _, sense_means = measure.cycle_means(time, wave["sense"], start, stop)
    centres = (starts + measure.INPUT_PERIOD / 2) * 1e6

    top.plot(time[inside] * 1e6, wave["vout"][inside], linewidth=0.6, color="tab:red", label="vout")
    top.plot(centres, vout_means, linewidth=1.0, color="black", label="one-cycle mean")
    top.set_ylabel("vout (V)")
    top.legend(loc="lower right")

    bottom.axhspan(*BAND, color="tab:green", alpha=0.15, label="0.30 to 0.55 V band")
    bottom.plot(time[inside] * 1e6, wave["sense"][inside], linewidth=0.6, color="tab:blue", label="sense")
    bottom.plot(centres, sense_means, linewidth=1.0, color="black", label="one-cycle mean")
    bottom.set_ylim(0, sense_top)
    bottom.set_ylabel("sense (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(start * 1e6, stop * 1e6)


def plot_startup(folder, output):
    time, wave = load(folder, "channel.txt", measure.CHANNEL_COLUMNS, CHANNEL_STOP)
    done = CHANNEL_PGOOD + 1e-6 * printed_figure(folder, "done_us")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    plot_supply(top, bottom, time, wave, 0, CHANNEL_STOP - measure.INPUT_PERIOD, 1.2)
    for axis in (top, bottom):
        axis.axvspan(CHANNEL_PGOOD * 1e6, done * 1e6, color="tab:orange", alpha=0.12)
    mark(top, CHANNEL_PGOOD, "pgood")
    mark(top, done, "done")
    mark(top, CHANNEL_ENABLE, "en")
    mark(bottom, CHANNEL_PGOOD, "")
    mark(bottom, done, "")
    mark(bottom, CHANNEL_ENABLE, "")
    top.text((CHANNEL_PGOOD + done) / 2 * 1e6, 0.5, "calibration", ha="center", va="center",
             transform=top.get_xaxis_transform(), fontsize=9, color="tab:orange")
    top.legend(loc="center right")
    bottom.legend(loc="upper right")
    save(figure, output)


def plot_step(folder, output):
    time, wave = load(folder, "step.txt", measure.STEP_COLUMNS, STEP_STOP)
    release = GAP_START + GAP
    recovery = measure.recovery_time(time, wave["sense"], release, RECOVERY_END, *BAND)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    start = GAP_START - 3.5e-6
    plot_supply(top, bottom, time, wave, start, RECOVERY_END, 1.0)
    for axis in (top, bottom):
        axis.axvspan(GAP_START * 1e6, release * 1e6, color="grey", alpha=0.15)
        axis.axvline((GAP_START + GAP / 2) * 1e6, color="grey", linewidth=0.7, linestyle=":")
    top.annotate("gap", ((GAP_START + GAP / 2) * 1e6, 1.0), xycoords=("data", "axes fraction"),
                 xytext=(0, -3), textcoords="offset points", ha="center", va="top", fontsize=9)
    top.set_ylim(0, 5.2)
    top.annotate("50 uA into 30 kOhm", (GAP_START * 1e6, 0.0), xycoords=("data", "axes fraction"),
                 xytext=(-4, 4), textcoords="offset points", ha="right", va="bottom", fontsize=9)
    top.annotate("into 70 kOhm", (release * 1e6, 0.0), xycoords=("data", "axes fraction"),
                 xytext=(4, 4), textcoords="offset points", ha="left", va="bottom", fontsize=9)

    # recovery arrow from the end of the gap to the first cycle that stays in the band
    height = 0.85
    bottom.annotate("", ((release + recovery) * 1e6, height), (release * 1e6, height),
                    arrowprops={"arrowstyle": "<->", "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
    bottom.text((release + recovery / 2) * 1e6, height + 0.03, f"recovery {recovery * 1e6:.2f} us",
                ha="center", va="bottom", fontsize=9)
    bottom.axvline((release + recovery) * 1e6, color="black", linewidth=0.6, linestyle=":")
    bottom.legend(loc="upper right")
    save(figure, output)


def plot_calibration(folder, output):
    time, wave = load(folder, "calibration.txt", measure.CALIBRATION_COLUMNS, CALIBRATION_STOP)
    difference = 1e3 * (wave["sense"] - wave["vref"])
    done_edges = edges(time, wave["done"], True, CALIBRATION_PGOOD, CALIBRATION_SECOND)
    if not done_edges:
        raise measure.WaveformError("done never rises after pgood")
    done = done_edges[0]
    zoom = (CALIBRATION_PGOOD - 0.5e-6, done + 0.5e-6)

    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(3, 1, height_ratios=[1.5, 1.1, 0.6])
    ramps = figure.add_subplot(grid[0])
    codes = figure.add_subplot(grid[1])
    logic = figure.add_subplot(grid[2], sharex=codes)

    # comparator input over the whole run, with the trip points of each ramp
    high = wave["demand"] > LOGIC_HIGH
    ramps.fill_between(time * 1e6, 0, 1, where=high, transform=ramps.get_xaxis_transform(),
                       color="tab:purple", alpha=0.15, linewidth=0)
    ramps.plot(time * 1e6, difference, linewidth=0.8, color="tab:blue")
    windows = {"reset code": (0.5e-6, 0.5e-6 + 2 * RAMP),
               "trimmed": (CALIBRATION_SECOND, CALIBRATION_SECOND + 2 * RAMP)}
    for label, (start, stop) in windows.items():
        trips = (edges(time, wave["demand"], False, start, stop)[:1]
                 + edges(time, wave["demand"], True, start, stop)[:1])
        if len(trips) != 2:
            raise measure.WaveformError(f"demand does not trip both ways on the {label} ramp")
        values = [np.interp(t, time, difference) for t in trips]
        ramps.plot(np.array(trips) * 1e6, values, "o", markersize=3, color="black")
        text = f"{label}: " + ", ".join(f"{v:+.1f}" for v in values) + " mV"
        ramps.text((start + RAMP) * 1e6, 52, text, ha="center", va="bottom", fontsize=9)
    ramps.axvspan(zoom[0] * 1e6, zoom[1] * 1e6, color="tab:orange", alpha=0.15)
    ramps.text((CALIBRATION_PGOOD + done) / 2 * 1e6, 52, "search", ha="center", va="bottom", fontsize=9,
               color="tab:orange")
    ramps.set_ylim(-50, 72)
    ramps.set_yticks([-40, -20, 0, 20, 40])
    ramps.set_xlim(0, CALIBRATION_STOP * 1e6)
    ramps.set_ylabel("sense - vref (mV)")
    ramps.set_xlabel("time (us)", labelpad=1)
    ramps.text((0.5e-6 + RAMP / 4) * 1e6, 25, "demand\nhigh", ha="center", va="center", fontsize=9, color="tab:purple")

    # Sample the code half a clock period after each rising edge. The thresholded
    # bits glitch through other codes while they change, so the raw sum is not drawn.
    first = int(np.ceil(zoom[0] / CLOCK_PERIOD))
    last = int(np.floor(zoom[1] / CLOCK_PERIOD))
    clock_edges = [k * CLOCK_PERIOD for k in range(first, last + 1)]
    samples = [int(round(np.interp(edge + CLOCK_PERIOD / 2, time, wave["code"]))) for edge in clock_edges]
    initial = int(round(np.interp(zoom[0], time, wave["code"])))
    steps = np.array([zoom[0]] + clock_edges + [zoom[1]]) * 1e6
    codes.step(steps, [initial] + samples + [samples[-1]], where="post", linewidth=1.0, color="tab:orange")
    for edge, value in zip(clock_edges, samples):
        codes.axvline(edge * 1e6, color="lightgrey", linewidth=0.5, zorder=0)
        if edge + CLOCK_PERIOD <= zoom[1]:
            codes.text((edge + CLOCK_PERIOD / 2) * 1e6, value + 1.5, str(value), ha="center", va="bottom",
                       fontsize=9)
    codes.set_ylim(0, 32)
    codes.set_yticks([0, 8, 16, 24, 32])
    codes.set_ylabel("trim code")
    codes.tick_params(labelbottom=False)
    mark(codes, CALIBRATION_PGOOD, "pgood", top=False)
    mark(codes, done, "done", top=False)

    # demand and done during the search
    inside = (time >= zoom[0]) & (time <= zoom[1])
    logic.plot(time[inside] * 1e6, wave["demand"][inside], linewidth=0.8, color="tab:purple")
    logic.plot(time[inside] * 1e6, wave["done"][inside], linewidth=0.8, color="black")
    logic.text(zoom[0] * 1e6 + 0.05, 1.6, "demand", ha="left", va="top", fontsize=9, color="tab:purple")
    logic.text(done * 1e6 - 0.05, 1.6, "done", ha="right", va="top", fontsize=9)
    logic.set_ylim(-0.2, 2.1)
    logic.set_yticks([0, 1.8])
    logic.set_ylabel("(V)")
    logic.set_xlabel("time (us)", labelpad=1)
    logic.set_xlim(zoom[0] * 1e6, zoom[1] * 1e6)
    mark(logic, CALIBRATION_PGOOD, "")
    mark(logic, done, "")
    save(figure, output)


PLOTS = {"startup": plot_startup, "step": plot_step, "calibration": plot_calibration}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__.strip())
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
