"""Pulse trains on the model

A command bench for one corner: extract the model's parameters from the
block benches, run trains of 100 us pulses with 1 us gaps in which the
load current and resistance change, and print the recovery, the band and
the load current of every pulse.
"""

import os
import sys

import numpy as np

from pegtrim import measure
from pegtrim.model_bench import BenchError, Corner, finish, start

# (load current in uA, load in kOhm) of each pulse
SCHEDULE = [(50, 30), (50, 70), (50, 30), (30, 70), (95, 30), (60, 50), (30, 30), (60, 70), (95, 30)]
PULSE, GAP = 100e-6, 1e-6
ENABLE = 9.51e-6
MARKER = "* pulse schedule"
COLUMNS = ["sense", "vout", "iload"]


def sink_code(current_ua):
    """Sink code nearest to a load current, as the channel benches choose it."""
    return max(0, min(31, int((current_ua - 30) / (65 / 31) + 0.5)))


def pulse_times(index):
    """Start and end of a pulse, and the middle of the gap before it."""
    begin = ENABLE + index * (PULSE + GAP)
    return begin, begin + PULSE, begin - GAP / 2


def schedule_lines(vdd, schedule=SCHEDULE):
    """alter lines that step stim, the code bits and the load at each gap."""
    stim = [0.0, 0.0, ENABLE, 0.0, ENABLE + 1e-9, vdd]
    bits = {bit: [0.0, vdd * ((sink_code(schedule[0][0]) >> bit) & 1)] for bit in range(5)}
    load = [0.0, float(schedule[0][1])]
    for index, (current, resistance) in enumerate(schedule[1:], start=1):
        begin, _, middle = pulse_times(index)
        stim += [begin - GAP, vdd, begin - GAP + 1e-9, 0.0, begin, 0.0, begin + 1e-9, vdd]
        for bit in range(5):
            level = vdd * ((sink_code(current) >> bit) & 1)
            bits[bit] += [middle, bits[bit][-1], middle + 1e-9, level]
        load += [middle, load[-1], middle + 1e-9, float(resistance)]
    vector = lambda values: "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"
    lines = [f"alter @vstim[pwl] = {vector(stim)}"]
    lines += [f"alter @vcode{bit}[pwl] = {vector(values)}" for bit, values in bits.items()]
    lines.append(f"alter @vload_kohm[pwl] = {vector(load)}")
    return lines


def pulse_figures(time, wave, index, current_ua):
    """Recovery, band after recovery and load current of one pulse."""
    begin, end, _ = pulse_times(index)

    # Cut the record to the pulse first: the one-cycle means scan the arrays they are given.
    first, last = np.searchsorted(time, [begin - 2 * measure.INPUT_PERIOD, end + 2 * measure.INPUT_PERIOD])
    time = time[first:last]
    wave = {name: values[first:last] for name, values in wave.items()}
    recover = measure.recovery_time(time, wave["sense"], begin, end, 0.30, 0.55)
    settled = begin + recover
    if settled + measure.INPUT_PERIOD < end:
        low, high, _ = measure.band(time, wave["sense"], settled, end)
    else:
        low, high, _ = measure.band(time, wave["sense"], begin, end)
    programmed = np.full_like(time, (30 + sink_code(current_ua) * 65 / 31) * 1e-6)
    error = measure.current_error_pct(time, wave["iload"], programmed, begin + 1e-6, end)
    return recover, low, high, error


def main():
    corner = Corner()
    corner.extract()
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = pulse_times(len(SCHEDULE) - 1)[1] + 50e-9
    deck = corner.deck("benches/model_trains.sp", {"tstop": f"{stop:.6g}"}, model=True)
    if MARKER not in deck.splitlines():
        raise BenchError(f"the trains deck has no line {MARKER}")
    deck = deck.replace(MARKER, "\n".join(schedule_lines(vdd)))
    finish(start("model_trains", deck, corner.folder, corner.root / "build/model/pegtrim_channel.osdi"))

    time, wave = measure.read_wrdata(corner.folder / "model_trains" / "trains.txt", COLUMNS)
    worst = 0.0
    for index, (current, resistance) in enumerate(SCHEDULE):
        recover, low, high, error = pulse_figures(time, wave, index, current)
        worst = max(worst, recover)
        before = f"after {SCHEDULE[index - 1][0]} uA into {SCHEDULE[index - 1][1]} kOhm" if index else "from enable"
        print(f"pulse {index + 1}: {current} uA into {resistance} kOhm {before}: recovery {recover * 1e6:.2f} us, "
              f"band {low:.3f} to {high:.3f} V, load current {error:.2f} % from programmed", flush=True)
        measure.report(f"pulse{index + 1}_recover_us", recover * 1e6)
        measure.report(f"pulse{index + 1}_low_v", low)
        measure.report(f"pulse{index + 1}_high_v", high)
        measure.report(f"pulse{index + 1}_iload_error_pct", error)
    measure.report("worst_recover_us", worst * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveformError, OSError, KeyError) as error:
        print(f"trains failed: {error}", file=sys.stderr)
        sys.exit(1)
