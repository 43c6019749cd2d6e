"""Model bench

Runs the block benches at the corner that the sign-off command sets, turns
their figures into the parameters of the Verilog-A model, and runs the model
and the transistor channel at one load point.  Nothing is kept between runs:
every figure comes from the simulations of this call.
"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from pegtrim import measure

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CONFIG = "signoff/pegtrim.toml"
OSDI = "build/model/pegtrim_channel.osdi"
# the model decks' default parameters, replaced by the extracted ones
MODEL_DEFAULTS = ".include $ROOT/model/parameters_tt.inc"

# block runs: deck and the deck parameters that differ from its defaults
BLOCK_RUNS = {
    "switch_ron": ("benches/switch_ron.sp", {}),
    "driver_delay": ("benches/driver_delay.sp", {}),
    "window_off": ("benches/window_off.sp", {}),
    "comparator_delay": ("benches/comparator_delay.sp", {}),
    "trim_step": ("benches/trim_step.sp", {}),
    "comparator": ("benches/comparator.sp", {}),
    "sink": ("benches/sink.sp", {}),
    "power_path": ("benches/power_path.sp", {}),
    "current_limit": ("benches/power_path.sp", {"vout_hold": "1.25"}),
    "output_cap": ("benches/output_cap.sp", {}),
}

# figures that each parameter needs, as run.figure
NEEDED = [
    "switch_ron.ron_ohm",
    "current_limit.i_peak_ma",
    "driver_delay.delay_off_ns",
    "window_off.delay_ns", "window_off.delay_on_ns",
    "power_path.t_window_on_ns", "power_path.iin_ua", "power_path.ivdd_ua",
    "comparator_delay.delay_fall_ns",
    "trim_step.offset16_mv", "trim_step.step_mv",
    "comparator.hysteresis_mv", "comparator.ivdd_ua",
    "sink.zero_scale_ua", "sink.fullscale_ua", "sink.high31_ua", "sink.low31_ua", "sink.ivdd_ua",
    "sink.sense_cap_ff",
    "output_cap.capacitance_pf",
]

# sense levels of the sink bench's compliance points
SINK_LOW_V = 0.25

# The comparator's first stage was fitted at tt to the delays of model/comparator_ramp.sp and
# model/comparator_lead.sp over 1 to 100 mV/ns (doc/model.md). At another corner its time
# constants scale with the comparator's delay at 100 mV/ns, and its shape stays.
COMPARATOR_FIT = {"delay_ns": 1.51, "tau_amp": 10e-9, "t_cmp": 0.4e-9, "v_lin": 4e-3, "c_pair": 0.15e-12}

# design values of the feed-forward in headroom_comparator (xfeed_c, xfeed_r), and the model's
# own constants for the drive charge and the share of the input peak that draws the overhead
FIXED = {"c_ff": 1e-12, "r_ff": 40e3, "q_drv": 0.27e-12, "vin_on": 0.8}


class BenchError(RuntimeError):
    """A simulation failed, or a figure that the model needs is missing."""


def read_figures(text):
    """Figures printed as name = number, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def override(deck, parameters):
    """Deck text with the named .param defaults replaced."""
    lines = []
    found = set()
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in parameters.items():
                line, count = re.subn(rf"(?<![\w.]){name}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        lines.append(line)
    missing = set(parameters) - found
    if missing:
        raise BenchError(f"the deck sets no .param {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def inline(text, root, depth=0):
    """Text with $ROOT placed and the project's own includes written in, since
    ngspice does not place $ROOT inside an included file."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(root)):
            if depth > 4:
                raise BenchError(f"includes nest too deep at {words[1]}")
            lines.append(f"* {words[1]}")
            lines.append(inline(Path(words[1]).read_text(), root, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, root, header, netlist, options="", parameters=None, includes=(), replace=None):
    """A runnable deck: title, corner header, block netlist, then the deck's body.

    replace maps whole lines of the deck to the lines that stand in their place."""
    deck = override(deck, parameters or {})
    for old, new in (replace or {}).items():
        if old not in deck.splitlines():
            raise BenchError(f"the deck has no line {old}")
        deck = "\n".join(new if line == old else line for line in deck.splitlines()) + "\n"
    title, _, body = deck.partition("\n")
    head = [title, f".include {header}", f".include {netlist}"]
    head += [f".include {path}" for path in includes]
    if options:
        head.append(f".options {options}")
    return "\n".join(head) + "\n" + inline(body, root) + "\n"


def spice_options(root):
    """The [spice] options of the sign-off configuration, which its own decks get."""
    with open(Path(root) / CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def start(name, deck_text, folder, osdi=None):
    """Start one ngspice run in a folder of its own."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)

    # The kit's models need ngspice's HSPICE compatibility, which a plain run does not select.
    init = ["set ngbehavior=hsa"] + ([f"osdi {osdi}"] if osdi else [])
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    log = open(folder / "run.log", "w")
    print(f"model bench: {name} started", flush=True)
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, folder, log


def finish(run):
    """Wait for a run and return its figures; a failed run raises."""
    process, folder, log = run
    code = process.wait()
    log.close()
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{folder.name}: ngspice exited with {code}, see {folder / 'run.log'}")
    if re.search(r"^error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{folder.name}: the deck reported an error, see {folder / 'run.log'}")
    print(f"model bench: {folder.name} done", flush=True)
    return read_figures(text)


def need(figures, key):
    """One figure by run.name, which must exist and be finite."""
    run, name = key.split(".")
    value = figures.get(run, {}).get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"the block runs printed no {key}")
    return value


def parameters(figures):
    """Model parameters in SI units from the block figures."""
    for key in NEEDED:
        need(figures, key)
    value = lambda key: need(figures, key)

    step = 1e-3 * value("trim_step.step_mv")
    full = 1e-6 * value("sink.fullscale_ua")
    zero = 1e-6 * value("sink.zero_scale_ua")

    # knee of tanh(v/knee) through the sink's currents at 0.25 V and 1 V
    ratio = value("sink.low31_ua") / value("sink.high31_ua")
    if ratio <= 0:
        raise BenchError("the sink's current at 0.25 V is not positive")
    knee = SINK_LOW_V / math.atanh(min(ratio, 1 - 1e-6))

    # time constants of the comparator, scaled from the tt fit
    scale = value("comparator_delay.delay_fall_ns") / COMPARATOR_FIT["delay_ns"]

    # The window's own turn-on delay is part of the power path's, and the rest is the driver.
    t_win_on = 1e-9 * value("window_off.delay_on_ns")
    t_drv_on = 1e-9 * value("power_path.t_window_on_ns") - t_win_on
    if t_drv_on <= 0:
        raise BenchError("the power path turns on sooner than the window alone")

    values = {
        "ron": value("switch_ron.ron_ohm"),
        "ilim": 1e-3 * value("current_limit.i_peak_ma"),
        "t_win_on": t_win_on,
        "t_win_off": 1e-9 * value("window_off.delay_ns"),
        "t_cmp": scale * COMPARATOR_FIT["t_cmp"],
        "tau_amp": scale * COMPARATOR_FIT["tau_amp"],
        "v_lin": COMPARATOR_FIT["v_lin"],
        "c_pair": COMPARATOR_FIT["c_pair"],
        "offset": 1e-3 * value("trim_step.offset16_mv") - step / 2,
        "trim_step": step,
        "hyst": 1e-3 * value("comparator.hysteresis_mv"),
        "t_drv_on": t_drv_on,
        "t_drv_off": 1e-9 * value("driver_delay.delay_off_ns"),
        "i_zero": zero,
        "i_step": (full - zero) / 31,
        "v_knee": knee,
        "c_sense": 1e-15 * value("sink.sense_cap_ff"),
        "c_out": 1e-12 * value("output_cap.capacitance_pf"),
        "i_vdd": 1e-6 * (value("comparator.ivdd_ua") + value("sink.ivdd_ua") + value("power_path.ivdd_ua")),
        "i_vin": 1e-6 * value("power_path.iin_ua"),
    }
    values.update(FIXED)
    return values


def parameter_file(values, path):
    """The model's .param lines, one a parameter."""
    lines = ["* Model parameters from the block runs at this corner (written by pegtrim.model_bench)"]
    lines += [f".param model_{name}={value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def output_efficiency(folder, start, cycles):
    """Output and total efficiency of one efficiency run, in percent."""
    time, wave = measure.read_wrdata(Path(folder) / "efficiency.txt", measure.EFFICIENCY_COLUMNS)
    names = measure.EFFICIENCY_COLUMNS[:-1]
    output_pct, total_pct, _ = measure.efficiency(time, *(wave[n] for n in names), start, cycles)
    return output_pct, total_pct


class Corner:
    """The corner of one sign-off run: its header, its block netlist and a run folder."""

    def __init__(self, folder=None):
        self.root = Path.cwd()
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/model_bench")).resolve()
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the blocks")
        self.options = spice_options(self.root)
        self.parameter_path = self.folder / "model_parameters.inc"

    def deck(self, path, parameters=None, model=False):
        """A deck of the project, ready to run at this corner."""
        text = (self.root / path).read_text()
        replace = {MODEL_DEFAULTS: f".include {self.parameter_path}"} if model else None
        return compose(text, self.root, self.header, self.netlist, self.options, parameters,
                       replace=replace)

    def start(self, name, path, parameters=None, model=False):
        osdi = self.root / OSDI if model else None
        if model and not osdi.is_file():
            raise BenchError(f"{OSDI} is missing; make model builds it")
        return start(name, self.deck(path, parameters, model), self.folder, osdi)

    def extract(self):
        """Run every block bench, one at a time, and write the model's parameter file."""
        figures = {}
        for name, (deck, overrides) in BLOCK_RUNS.items():
            figures[name] = finish(self.start(name, deck, overrides))
        values = parameters(figures)
        parameter_file(values, self.parameter_path)
        return values


def main(argv):
    """Entry point of the command bench: the load point as iload and rload."""
    iload, rload = (argv + ["60u", "50k"])[:2]
    load = {"iload": iload, "rload": rload}
    corner = Corner()
    start_time, cycles = 19.51e-6, 14

    # start the transistor channel first, the longest run, and extract beside it
    transistor = corner.start("transistor_channel", "benches/efficiency.sp", load)
    try:
        values = corner.extract()
        model = finish(corner.start("model_channel", "benches/model_efficiency.sp", load, model=True))
    except BaseException:
        transistor[0].kill()
        raise
    for name, value in values.items():
        measure.report(f"model_{name}", value)

    # model channel at the same load point
    for name in ("done_us", "trim_code"):
        if name in model:
            measure.report(f"model_{name}", model[name])
    model_output, model_total = output_efficiency(corner.folder / "model_channel", start_time, cycles)
    finish(transistor)
    transistor_output, transistor_total = output_efficiency(corner.folder / "transistor_channel",
                                                            start_time, cycles)

    measure.report("model_output_pct", model_output)
    measure.report("model_total_pct", model_total)
    measure.report("transistor_output_pct", transistor_output)
    measure.report("transistor_total_pct", transistor_total)
    measure.report("efficiency_error_pts", abs(model_output - transistor_output))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.WaveformError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
