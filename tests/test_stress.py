"""Device stress readout"""

import numpy as np
import pytest

from pegtrim import stress

NETLIST = """\
* two levels of subcircuits
.subckt inner a b vss
xn a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 $ comment
+ ad=0.29 as=0.29
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner
.subckt chip top mid vss
xone top mid vss inner
xp mid top top top sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends chip
xchannel vtop vmid 0 chip
"""


def write_raw(path, names, columns):
    """A binary ngspice raw file of a transient."""
    points = len(columns[0])
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_continuations_and_comments_are_joined():
    lines = stress.logical_lines(NETLIST)
    assert lines[0] == ".subckt inner a b vss"
    assert lines[1].endswith("ad=0.29 as=0.29")
    assert "comment" not in lines[1]


def test_flatten_keeps_only_rated_transistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    subcircuits, top = stress.read_netlist([netlist])
    assert [i[0] for i in top] == ["xchannel"]
    devices = stress.flatten(subcircuits, *top[0])
    assert sorted(devices) == [
        ("xchannel.xone.xn", "nfet_g5v0d10v5", ["vtop", "vmid", "0", "0"]),
        ("xchannel.xp", "pfet_01v8", ["vmid", "vtop", "vtop", "vtop"]),
    ]


def test_port_count_mismatch_is_an_error(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("xchannel vtop vmid 0 chip", "xchannel vtop 0 chip"))
    subcircuits, top = stress.read_netlist([netlist])
    with pytest.raises(stress.StressError):
        stress.flatten(subcircuits, *top[0])


def test_short_spike_is_not_held():
    time = np.linspace(0, 10e-9, 1001)
    spike = np.where((time > 4e-9) & (time < 4.5e-9), 7.0, 1.0)
    wave = {"time": time, "v(d)": spike, "v(g)": np.zeros_like(time)}
    devices = [("x", "nfet_01v8", ["d", "g", "0", "0"])]
    worst = stress.worst_stress(devices, wave)
    level, path, _, peak = worst[("nfet_01v8", "vds")]
    assert level == pytest.approx(1.0)
    assert peak == pytest.approx(7.0)
    assert path == "x"


def test_long_excess_is_held_and_named():
    time = np.linspace(0, 10e-9, 1001)
    step = np.where((time > 2e-9) & (time < 6e-9), 2.5, 0.5)
    wave = {"time": time, "v(a)": step, "v(b)": np.zeros_like(time)}
    devices = [
        ("quiet", "pfet_01v8", ["b", "b", "0", "0"]),
        ("loud", "pfet_01v8", ["a", "b", "0", "0"]),
    ]
    level, path, when, _ = stress.worst_stress(devices, wave)[("pfet_01v8", "vds")]
    assert level == pytest.approx(2.5)
    assert path == "loud"
    assert 2e-9 <= when <= 5e-9


def test_bulk_takes_the_worst_terminal():
    time = np.linspace(0, 5e-9, 501)
    wave = {"time": time, "v(s)": np.full_like(time, 5.0), "v(w)": np.full_like(time, 4.2)}
    devices = [("mp", "pfet_g5v0d10v5", ["0", "0", "s", "w"])]
    level = stress.worst_stress(devices, wave)[("pfet_g5v0d10v5", "vbulk")][0]
    assert level == pytest.approx(4.2)


def test_missing_node_is_an_error():
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(stress.StressError):
        stress.worst_stress([("x", "nfet_01v8", ["nowhere", "0", "0", "0"])], {"time": time})


def test_run_shorter_than_hold_is_an_error():
    time = np.linspace(0, 0.5e-9, 11)
    wave = {"time": time, "v(a)": np.ones_like(time)}
    with pytest.raises(stress.StressError):
        stress.worst_stress([("x", "nfet_01v8", ["a", "0", "0", "0"])], wave)


def test_raw_file_round_trip(tmp_path):
    raw = tmp_path / "run.raw"
    time = np.linspace(0, 1e-6, 5)
    write_raw(raw, ["time", "v(vout)"], [time, 2 * time])
    wave = stress.read_raw(raw)
    assert np.allclose(wave["v(vout)"], 2 * time)


def test_raw_file_with_a_bad_value_is_an_error(tmp_path):
    raw = tmp_path / "run.raw"
    time = np.linspace(0, 1e-6, 5)
    write_raw(raw, ["time", "v(vout)"], [time, np.array([0, 1, np.nan, 1, 0])])
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_missing_raw_file_is_an_error(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "none.raw")


def test_junction_bias_before_and_after_enable():
    time = np.linspace(0, 2e-6, 201)
    vin = np.where(time < 0.5e-6, 3.0, 5.0)
    vmax = np.where(time < 0.5e-6, 2.0, 4.8)
    wave = {
        "time": time,
        "v(xchannel.vmax)": vmax,
        "v(vin_pin)": vin,
        "v(vout)": np.full_like(time, 4.0),
    }
    bias = stress.junction_bias(wave, 1e-6)
    assert bias["vin_over_vmax_start_v"] == pytest.approx(1.0)
    assert bias["vin_over_vmax_run_v"] == pytest.approx(0.2)
    assert bias["vout_over_vmax_start_v"] == pytest.approx(2.0)
    assert bias["vmax_peak_v"] == pytest.approx(4.8)
