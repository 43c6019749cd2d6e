"""Waveform measurements

One-cycle means, regulation band, load-step recovery and efficiency,
taken from the waveform files that the channel benches write with
ngspice's wrdata.  Every figure is aligned to the input period.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

INPUT_PERIOD = 1 / 13.56e6
CHANNEL_COLUMNS = ["sense", "ivdd", "vout", "iload", "programmed"]
STEP_COLUMNS = ["sense", "vout", "iload", "programmed"]
CALIBRATION_COLUMNS = ["sense", "vref", "demand", "done", "code"]
EFFICIENCY_COLUMNS = ["vout", "sense", "iload", "vin", "iin", "vdd", "ivdd", "programmed"]

# output capacitor and the vout pad at nominal, for the stored-charge correction
OUTPUT_CAPACITANCE = 102e-12


class WaveformError(ValueError):
    """A waveform file is missing, garbled or too short for the window."""


def read_wrdata(path, names):
    """Read a wrdata file into a time vector and one array per name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"missing waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: expected {2 * len(names)} columns, found {len(fields)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def integral(time, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    # allow for rounding of cycle boundaries that are computed from the period
    if time[-1] < stop <= time[-1] + 1e-15:
        stop = time[-1]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def cycle_starts(start, stop, period=INPUT_PERIOD):
    """Input-cycle boundaries (multiples of the period) whose whole cycle lies in start..stop."""
    first = math.ceil(start / period - 1e-9)
    last = math.floor(stop / period + 1e-9) - 1
    if last < first:
        raise WaveformError("the window holds no whole input cycle")
    return [k * period for k in range(first, last + 1)]


def cycle_window(start, cycles, period=INPUT_PERIOD):
    """First cycle boundary at or after start, and the end of that many whole cycles."""
    first = cycle_starts(start, start + period * (cycles + 1), period)[0]
    return first, first + cycles * period


def cycle_means(time, values, start, stop, period=INPUT_PERIOD):
    """Start time and mean of every whole input cycle inside the window."""
    starts = cycle_starts(start, stop, period)
    return np.array(starts), np.array([mean(time, values, t, t + period) for t in starts])


def band(time, sense, start, stop, period=INPUT_PERIOD):
    """Lowest and highest one-cycle mean, and the mean over the whole cycles."""
    starts, means = cycle_means(time, sense, start, stop, period)
    return float(means.min()), float(means.max()), float(means.mean())


def recovery_time(time, sense, release, stop, low, high, period=INPUT_PERIOD):
    """Time from release to the start of the first input cycle after which every
    one-cycle mean stays within low..high; the whole window if that never happens."""
    starts, means = cycle_means(time, sense, release, stop, period)
    inside = (means >= low) & (means <= high)
    if not inside[-1]:
        return stop - release
    outside = np.flatnonzero(~inside)
    settled = outside[-1] + 1 if len(outside) else 0
    return float(starts[settled] - release)


def efficiency(time, vout, sense, iload, vin, iin, vdd, ivdd, start, cycles, period=INPUT_PERIOD):
    """Output and total efficiency in percent over whole input cycles from start.

    iload is the current from vout through the load into sense, iin the current
    into the vin pin and ivdd the current drawn from the control supply."""
    first, stop = cycle_window(start, cycles, period)
    load_power = mean(time, (vout - sense) * iload, first, stop)
    input_power = mean(time, vin * iin, first, stop) + mean(time, vdd * ivdd, first, stop)
    if input_power <= 0:
        raise WaveformError("the input power is not positive")
    return (output_efficiency(time, vout, sense, iload, first, stop),
            100 * load_power / input_power, mean(time, iload, first, stop))


def output_efficiency(time, vout, sense, iload, start, stop):
    """Load power over output power, in percent."""
    output_power = mean(time, vout * iload, start, stop)
    if output_power <= 0:
        raise WaveformError("the output power is not positive")
    return 100 * mean(time, (vout - sense) * iload, start, stop) / output_power


def current_error_pct(time, iload, programmed, start, stop, period=INPUT_PERIOD):
    """Distance of the mean load current from the programmed sink current, in percent,
    over the whole input cycles inside the window."""
    starts = cycle_starts(start, stop, period)
    start, stop = starts[0], starts[-1] + period
    target = mean(time, programmed, start, stop)
    if target <= 0:
        raise WaveformError("the programmed current is not positive")
    return 100 * abs(mean(time, iload, start, stop) - target) / target


def overhead(time, vout, iload, iin, start, cycles, capacitance=OUTPUT_CAPACITANCE, period=INPUT_PERIOD):
    """Mean input current that does not reach the load over whole input cycles from start.

    The charge that the output capacitance gains over the window is counted as
    delivered, so a window that ends higher on the ripple is not read as a loss."""
    first, stop = cycle_window(start, cycles, period)
    stored = capacitance * (np.interp(stop, time, vout) - np.interp(first, time, vout))
    return mean(time, iin, first, stop) - mean(time, iload, first, stop) - stored / (stop - first)


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  {unit}" if unit else ""), flush=True)


def channel_figures(folder, enable):
    """Figures of the channel bench: band of sense 10 to 15 us after enable."""
    time, wave = read_wrdata(Path(folder) / "channel.txt", CHANNEL_COLUMNS)
    low, high, _ = band(time, wave["sense"], enable + 10e-6, enable + 15e-6)
    report("sense_low_v", low)
    report("sense_high_v", high)
    report("sense_mean_v", mean(time, wave["sense"], enable + 10e-6, enable + 15e-6))
    report("ivdd_avg_ua", 1e6 * mean(time, wave["ivdd"], enable + 10e-6, enable + 15e-6))
    report("iload_error_pct", current_error_pct(time, wave["iload"], wave["programmed"],
                                                enable + 10e-6, enable + 15e-6))
    first, stop = cycle_window(enable + 10e-6, int(5e-6 / INPUT_PERIOD))
    report("output_pct", output_efficiency(time, wave["vout"], wave["sense"], wave["iload"], first, stop))


def step_figures(folder, release, stop):
    """Recovery after the gap, and the load current from 1 us after it."""
    time, wave = read_wrdata(Path(folder) / "step.txt", STEP_COLUMNS)
    report("recover_us", 1e6 * recovery_time(time, wave["sense"], release, stop, 0.30, 0.55))
    report("iload_error_pct", current_error_pct(time, wave["iload"], wave["programmed"],
                                                release + 1e-6, stop))


def efficiency_figures(folder, start, cycles):
    time, wave = read_wrdata(Path(folder) / "efficiency.txt", EFFICIENCY_COLUMNS)
    names = EFFICIENCY_COLUMNS[:-1]
    output_pct, total_pct, iload = efficiency(time, *(wave[n] for n in names), start, cycles)
    first, stop = cycle_window(start, cycles)
    report("output_pct", output_pct)
    report("total_pct", total_pct)
    report("iload_ua", 1e6 * iload)
    report("iload_error_pct", current_error_pct(time, wave["iload"], wave["programmed"], first, stop))
    report("overhead_ua", 1e6 * overhead(time, wave["vout"], wave["iload"], wave["iin"], start, cycles))


def main(argv):
    """Entry point of a bench's post script: BENCH and its timing arguments in seconds."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench, *times = argv
    times = [float(x) for x in times]
    if bench == "channel":
        channel_figures(folder, *times)
    elif bench == "step":
        step_figures(folder, *times)
    elif bench == "efficiency":
        efficiency_figures(folder, times[0], int(times[1]))
    else:
        raise SystemExit(f"unknown bench {bench}")


if __name__ == "__main__":
    main(sys.argv[1:])
