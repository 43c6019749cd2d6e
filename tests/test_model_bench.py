"""Model bench: figure parsing, deck assembly and parameter extraction"""

import math

import pytest

from pegtrim import model_bench


def block_figures():
    """Block figures of a known channel, in the units that the decks print."""
    return {
        "switch_ron": {"ron_ohm": 340.0},
        "current_limit": {"i_peak_ma": 5.4},
        "driver_delay": {"delay_on_ns": 2.4, "delay_off_ns": 0.3},
        "window_off": {"delay_ns": 2.1, "delay_on_ns": 1.5},
        "comparator_delay": {"delay_fall_ns": 1.5, "delay_rise_ns": 1.7},
        "trim_step": {"offset16_mv": -1.4, "step_mv": 3.2, "hysteresis_mv": 3.0},
        "comparator": {"ivdd_ua": 30.0, "hysteresis_mv": 2.6},
        "sink": {"zero_scale_ua": 30.0, "fullscale_ua": 92.0, "high31_ua": 95.0, "low31_ua": 94.05,
                 "ivdd_ua": 3.0, "sense_cap_ff": 110.0},
        "power_path": {"iin_ua": 26.0, "iin_idle_ua": 17.0, "ivdd_ua": 1.0, "t_window_on_ns": 2.8},
        "output_cap": {"capacitance_pf": 100.0},
    }


def test_figures_are_read_by_name_and_last_value():
    text = "ron_ohm = 3.4e2\nnote = none\ndelay_ns = 1\ndelay_ns = 2.5\nnot a figure\n"
    assert model_bench.read_figures(text) == {"ron_ohm": 340.0, "delay_ns": 2.5}


def test_override_replaces_one_parameter_of_a_shared_line():
    deck = "title\n.param vout_hold=3.92 period=73n\nvvout vout 0 {vout_hold}\n"
    text = model_bench.override(deck, {"vout_hold": "1.25"})
    assert ".param vout_hold=1.25 period=73n" in text
    assert "{vout_hold}" in text


def test_override_of_a_missing_parameter_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.override("title\n.param iload=60u\n", {"rload": "50k"})


def test_compose_keeps_the_title_first_and_writes_in_project_includes(tmp_path):
    (tmp_path / "harness.sp").write_text("sim_args=[\"$ROOT/build/rtl/trim_cal\"]\n")
    deck = "Deck title\n.include $ROOT/harness.sp\n.include /kit/models.spice\n.end\n"
    text = model_bench.compose(deck, tmp_path, "/run/header.spice", "/run/cells.spice", "reltol=1e-3")
    lines = text.splitlines()
    assert lines[0] == "Deck title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".options reltol=1e-3"]
    # ngspice does not place $ROOT inside an included file, so the include is written in
    assert f'sim_args=["{tmp_path}/build/rtl/trim_cal"]' in lines
    assert ".include /kit/models.spice" in lines


def test_compose_replaces_whole_lines_only():
    deck = "title\n.include $ROOT/model/parameters_tt.inc\n.end\n"
    text = model_bench.compose(deck, "/project", "h", "n", replace={
        ".include $ROOT/model/parameters_tt.inc": ".include /run/model_parameters.inc"})
    assert ".include /run/model_parameters.inc" in text.splitlines()
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(deck, "/project", "h", "n", replace={".include parameters": "x"})


def test_parameters_of_a_known_channel():
    values = model_bench.parameters(block_figures())
    assert values["ron"] == pytest.approx(340.0)
    assert values["ilim"] == pytest.approx(5.4e-3)
    # the threshold crosses the reference half a step below code 16
    assert values["offset"] == pytest.approx(-1.4e-3 - 1.6e-3)
    assert values["trim_step"] == pytest.approx(3.2e-3)
    assert values["i_step"] == pytest.approx(2e-6)
    assert values["i_zero"] == pytest.approx(30e-6)
    # 1 % short at 0.25 V: tanh(0.25 / knee) = 0.99
    assert values["v_knee"] == pytest.approx(0.25 / math.atanh(0.99))
    assert values["hyst"] == pytest.approx(2.6e-3)
    assert values["c_sense"] == pytest.approx(110e-15)
    # comparator time constants scale with the delay at 100 mV/ns from the tt fit
    assert values["tau_amp"] == pytest.approx(10e-9 * 1.5 / 1.51)
    assert values["t_cmp"] == pytest.approx(0.4e-9 * 1.5 / 1.51)
    # the driver's turn-on is the power path's less the window's own
    assert values["t_win_on"] == pytest.approx(1.5e-9)
    assert values["t_drv_on"] == pytest.approx(1.3e-9)
    assert values["i_vdd"] == pytest.approx(34e-6)
    assert values["c_out"] == pytest.approx(100e-12)


def test_turn_on_and_turn_off_delays_are_not_swapped():
    figures = block_figures()
    figures["window_off"] = {"delay_ns": 3.0, "delay_on_ns": 1.0}
    figures["driver_delay"] = {"delay_on_ns": 4.0, "delay_off_ns": 0.5}
    values = model_bench.parameters(figures)
    assert values["t_win_off"] == pytest.approx(3e-9)
    assert values["t_win_on"] == pytest.approx(1e-9)
    assert values["t_drv_off"] == pytest.approx(0.5e-9)
    assert values["t_drv_on"] == pytest.approx(1.8e-9)


def test_a_power_path_faster_than_its_window_fails():
    figures = block_figures()
    figures["power_path"]["t_window_on_ns"] = 1.0
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(figures)


def test_a_missing_figure_fails():
    figures = block_figures()
    del figures["switch_ron"]["ron_ohm"]
    with pytest.raises(model_bench.BenchError, match="switch_ron.ron_ohm"):
        model_bench.parameters(figures)


def test_a_figure_that_is_not_finite_fails():
    figures = block_figures()
    figures["trim_step"]["step_mv"] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(figures)


def test_a_sink_with_no_current_at_the_low_point_fails():
    figures = block_figures()
    figures["sink"]["low31_ua"] = 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(figures)
