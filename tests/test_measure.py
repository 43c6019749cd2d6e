"""Measurement tests on waveforms of known answer"""

from pathlib import Path

import numpy as np
import pytest

from pegtrim import measure

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = measure.INPUT_PERIOD


def load(name, names=("sense",)):
    return measure.read_wrdata(CASES / name, list(names))


def test_cycle_mean_of_ripple():
    time, wave = load("channel.txt", measure.CHANNEL_COLUMNS)
    starts, means = measure.cycle_means(time, wave["sense"], 5 * PERIOD, 25 * PERIOD)
    assert len(means) == 20
    # a mean over the pulse alone (0.6) or of peak and floor halves (0.5) would be wrong
    assert np.allclose(means, 0.45, atol=1e-6)


def test_cycle_means_are_aligned_to_input_period():
    time, wave = load("channel.txt", measure.CHANNEL_COLUMNS)
    starts, means = measure.cycle_means(time, wave["sense"], 5.5 * PERIOD, 25 * PERIOD)
    assert starts[0] == pytest.approx(6 * PERIOD)
    assert len(means) == 19


def test_band_picks_low_and_high_in_either_order():
    for name in ("band_up.txt", "band_down.txt"):
        time, wave = load(name)
        low, high, average = measure.band(time, wave["sense"], 10 * PERIOD, 70 * PERIOD)
        assert low == pytest.approx(0.35, abs=3e-3), name
        assert high == pytest.approx(0.45, abs=3e-3), name
        assert average == pytest.approx(0.40, abs=3e-3), name


def test_recovery_from_above_and_below():
    for name in ("recover_high.txt", "recover_low.txt"):
        time, wave = load(name)
        release = 10 * PERIOD
        value = measure.recovery_time(time, wave["sense"], release, 80 * PERIOD, 0.30, 0.55)
        assert value == pytest.approx(20 * PERIOD, rel=1e-6), name


def test_recovery_that_never_settles_reads_the_whole_window():
    time, wave = load("never_settles.txt")
    value = measure.recovery_time(time, wave["sense"], 10 * PERIOD, 80 * PERIOD, 0.30, 0.55)
    assert value == pytest.approx(70 * PERIOD)


def test_recovery_already_in_band():
    time, wave = load("recover_high.txt")
    value = measure.recovery_time(time, wave["sense"], 40 * PERIOD, 80 * PERIOD, 0.30, 0.55)
    assert value == pytest.approx(0.0, abs=1e-12)


def test_efficiency_of_known_powers():
    names = ("vout", "sense", "iload", "vin", "iin", "vdd", "ivdd")
    time, wave = load("efficiency.txt", names)
    output_pct, total_pct, iload = measure.efficiency(
        time, *(wave[n] for n in names), 2 * PERIOD, 14)
    # load power 2.85 V * 95 uA; output power 3.2 V * 95 uA; input 400 uW + 36 uW
    assert output_pct == pytest.approx(100 * 2.85 / 3.2, rel=1e-9)
    assert total_pct == pytest.approx(100 * 2.85 * 95e-6 / (400e-6 + 36e-6), rel=1e-9)
    assert iload == pytest.approx(95e-6)


def test_efficiency_window_beyond_waveform_fails():
    names = ("vout", "sense", "iload", "vin", "iin", "vdd", "ivdd")
    time, wave = load("efficiency.txt", names)
    with pytest.raises(measure.WaveformError):
        measure.efficiency(time, *(wave[n] for n in names), 10 * PERIOD, 14)


def test_missing_waveform_fails():
    with pytest.raises(measure.WaveformError):
        load("no_such_file.txt")


def test_garbled_waveform_fails():
    with pytest.raises(measure.WaveformError):
        load("garbled.txt", measure.CHANNEL_COLUMNS)


def test_cut_line_fails():
    with pytest.raises(measure.WaveformError):
        load("cut.txt", measure.CHANNEL_COLUMNS)


def test_channel_figures_print_every_figure(tmp_path, capsys):
    (tmp_path / "channel.txt").write_text((CASES / "channel.txt").read_text())
    measure.channel_figures(tmp_path, enable=-10e-6 + 2 * PERIOD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["sense_low_v"].split()[0]) == pytest.approx(0.45, abs=1e-6)
    assert float(printed["sense_mean_v"].split()[0]) == pytest.approx(0.45, abs=1e-3)
    assert float(printed["ivdd_avg_ua"].split()[0]) == pytest.approx(20, rel=1e-6)
