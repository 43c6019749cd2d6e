"""Pulse trains and the efficiency sweep: schedule and per-pulse figures"""

import numpy as np
import pytest

from pegtrim import measure, trains

PERIOD = measure.INPUT_PERIOD


def test_sink_code_matches_the_channel_benches():
    assert [trains.sink_code(current) for current in (30, 50, 60, 95)] == [0, 10, 14, 31]


def alter_vector(lines, name):
    line = next(line for line in lines if line.startswith(f"alter @{name}[pwl]"))
    return [float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]


def test_schedule_opens_each_gap_and_changes_code_and_load_inside_it():
    schedule = [(50, 30), (95, 70)]
    lines = trains.schedule_lines(1.8, schedule)
    stim = alter_vector(lines, "vstim")
    begin, _, middle = trains.pulse_times(1)
    times, levels = stim[0::2], stim[1::2]
    # stim is high just before the gap, low inside it and high again after it
    assert np.interp(begin - trains.GAP - 1e-9, times, levels) == pytest.approx(1.8)
    assert np.interp(middle, times, levels) == pytest.approx(0.0)
    assert np.interp(begin + 2e-9, times, levels) == pytest.approx(1.8)
    # code 10 (01010) before the change, code 31 after it
    for bit in range(5):
        values = alter_vector(lines, f"vcode{bit}")
        before = np.interp(middle - 1e-9, values[0::2], values[1::2])
        after = np.interp(middle + 2e-9, values[0::2], values[1::2])
        assert before == pytest.approx(1.8 * ((10 >> bit) & 1)), bit
        assert after == pytest.approx(1.8), bit
    load = alter_vector(lines, "vload_kohm")
    assert np.interp(middle - 1e-9, load[0::2], load[1::2]) == pytest.approx(30)
    assert np.interp(middle + 2e-9, load[0::2], load[1::2]) == pytest.approx(70)


def train_wave(index, settle_cycles, current_ua, error=0.0):
    """sense at 0.8 V for some cycles after the pulse starts, then at 0.36 V, with the
    programmed load current times (1 + error)."""
    begin, end, _ = trains.pulse_times(index)
    time = np.arange(begin - 20 * PERIOD, end + 2 * PERIOD, PERIOD / 20)
    # settle on a cycle boundary, since one-cycle means are aligned to the input period
    settled = np.ceil((begin + settle_cycles * PERIOD) / PERIOD) * PERIOD
    sense = np.where(time < settled, 0.8, 0.36)
    programmed = (30 + trains.sink_code(current_ua) * 65 / 31) * 1e-6
    iload = np.full_like(time, programmed * (1 + error))
    return time, {"sense": sense, "vout": sense + 3, "iload": iload}


def test_pulse_recovery_band_and_current_of_a_known_pulse():
    time, wave = train_wave(2, 30, 50, error=0.015)
    recover, low, high, error = trains.pulse_figures(time, wave, 2, 50)
    begin = trains.pulse_times(2)[0]
    settled = np.ceil((begin + 30 * PERIOD) / PERIOD) * PERIOD
    assert recover == pytest.approx(settled - begin, rel=1e-6)
    assert 30 * PERIOD <= recover < 31 * PERIOD
    # the first settled cycle holds half a sample of the ramp from 0.8 V
    assert low == pytest.approx(0.36, abs=5e-3)
    assert high == pytest.approx(0.36, abs=5e-3)
    assert error == pytest.approx(1.5, rel=1e-3)


def test_pulse_that_never_recovers_reads_the_whole_pulse():
    time, wave = train_wave(1, 10 ** 6, 95)
    recover, low, high, _ = trains.pulse_figures(time, wave, 1, 95)
    assert recover == pytest.approx(trains.PULSE, rel=1e-3)
    assert low == pytest.approx(0.8, abs=1e-3)


def write_efficiency(folder, sense_level, iload=60e-6):
    """A flat efficiency.txt over the sweep's window, in wrdata's paired columns."""
    from pegtrim import sweep
    time = np.arange(19.0e-6, 21.0e-6, PERIOD / 50)
    columns = {"vout": sense_level + 3.0, "sense": sense_level, "iload": iload, "vin": 5.0, "iin": 100e-6,
               "vdd": 1.8, "ivdd": 30e-6, "programmed": 60e-6}
    rows = []
    for t in time:
        fields = []
        for name in measure.EFFICIENCY_COLUMNS:
            fields += [f"{t:.9e}", f"{columns[name]:.9e}"]
        rows.append(" ".join(fields))
    (folder / "efficiency.txt").write_text("\n".join(rows) + "\n")
    return sweep


def test_sweep_point_inside_the_band(tmp_path):
    sweep = write_efficiency(tmp_path, 0.36)
    figures = sweep.point_figures(tmp_path)
    assert figures["output_pct"] == pytest.approx(100 * 3.0 / 3.36, rel=1e-6)
    assert figures["total_pct"] == pytest.approx(100 * 3.0 * 60e-6 / (5.0 * 100e-6 + 1.8 * 30e-6), rel=1e-6)
    assert figures["in_band"] == 1


def test_sweep_point_below_the_band_or_short_of_current(tmp_path):
    sweep = write_efficiency(tmp_path, 0.25)
    assert sweep.point_figures(tmp_path)["in_band"] == 0
    write_efficiency(tmp_path, 0.36, iload=57e-6)
    figures = sweep.point_figures(tmp_path)
    assert figures["iload_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["in_band"] == 0
