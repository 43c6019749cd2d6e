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
    names = measure.EFFICIENCY_COLUMNS[:-1]
    time, wave = load("efficiency.txt", measure.EFFICIENCY_COLUMNS)
    output_pct, total_pct, iload = measure.efficiency(
        time, *(wave[n] for n in names), 2 * PERIOD, 14)
    # load power 2.85 V * 95 uA; output power 3.2 V * 95 uA; input 400 uW + 36 uW
    assert output_pct == pytest.approx(100 * 2.85 / 3.2, rel=1e-9)
    assert total_pct == pytest.approx(100 * 2.85 * 95e-6 / (400e-6 + 36e-6), rel=1e-9)
    assert iload == pytest.approx(95e-6)


def test_efficiency_window_beyond_waveform_fails():
    names = measure.EFFICIENCY_COLUMNS[:-1]
    time, wave = load("efficiency.txt", measure.EFFICIENCY_COLUMNS)
    with pytest.raises(measure.WaveformError):
        measure.efficiency(time, *(wave[n] for n in names), 10 * PERIOD, 14)


def test_load_current_below_programmed():
    time, wave = load("channel.txt", measure.CHANNEL_COLUMNS)
    error = measure.current_error_pct(time, wave["iload"], wave["programmed"], 5 * PERIOD, 25 * PERIOD)
    # the pulse counts a quarter of its height; reading its peak or floor would give 11 or 5 %
    assert error == pytest.approx(2.0, rel=1e-6)


def test_load_current_above_programmed():
    time, wave = load("efficiency.txt", measure.EFFICIENCY_COLUMNS)
    error = measure.current_error_pct(time, wave["iload"], wave["programmed"], 2 * PERIOD, 16 * PERIOD)
    # against the programmed 90 uA, not against the measured 95 uA (5.3 %)
    assert error == pytest.approx(100 * 5 / 90, rel=1e-9)


def test_load_current_without_a_programmed_current_fails():
    time = np.linspace(0, 10 * PERIOD, 201)
    with pytest.raises(measure.WaveformError):
        measure.current_error_pct(time, np.full_like(time, 95e-6), np.zeros_like(time), 0, 5 * PERIOD)


def test_overhead_of_constant_currents():
    time, wave = load("efficiency.txt", measure.EFFICIENCY_COLUMNS)
    value = measure.overhead(time, wave["vout"], wave["iload"], wave["iin"], 2 * PERIOD, 14)
    assert value == pytest.approx(5e-6, rel=1e-9)


def test_overhead_counts_charge_stored_in_the_output():
    # vout rises 10 mV per cycle; the input carries the load, that charge and 4 uA more
    time = np.linspace(0, 20 * PERIOD, 401)
    vout = 3.2 + 0.01 * time / PERIOD
    charging = measure.OUTPUT_CAPACITANCE * 0.01 / PERIOD
    iload = np.full_like(time, 60e-6)
    iin = iload + charging + 4e-6
    value = measure.overhead(time, vout, iload, iin, 2 * PERIOD, 14)
    assert value == pytest.approx(4e-6, rel=1e-6)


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
    assert float(printed["iload_error_pct"].split()[0]) == pytest.approx(2.0, rel=1e-4)
    # The pulse carries a quarter of each cycle: 2.6 V at 102.4 uA, else 2.8 V at 90 uA.
    # Load power 252 + (266.24 - 252) / 4 uW over an output power of 3.2 V * 93.1 uA.
    load = 252e-6 + (266.24e-6 - 252e-6) / 4
    assert float(printed["output_pct"].split()[0]) == pytest.approx(100 * load / (3.2 * 93.1e-6), rel=1e-5)


def test_step_figures_read_the_step_columns(tmp_path, capsys):
    (tmp_path / "step.txt").write_text((CASES / "step.txt").read_text())
    measure.step_figures(tmp_path, 10 * PERIOD, 80 * PERIOD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["recover_us"]) == pytest.approx(1e6 * 20 * PERIOD, rel=1e-5)
    # vout at 3.0 V in the second column must not be read as the load current
    assert float(printed["iload_error_pct"]) == pytest.approx(2.0, rel=1e-5)
