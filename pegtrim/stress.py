"""Device voltages and junction bias

Reads the flattened channel of a bench run and its binary ngspice raw file,
and reports the worst voltage across each class of device against its
rating, with the device that sets it, and the forward bias of the switch's
p+ junctions to its n-well (vmax).
Usage: python3 -m pegtrim.stress RAW_FILE ENABLE_TIME (in $SIGNOFF_DIR)
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

# kit ratings across any pair of terminals
RATINGS = {
    "nfet_g5v0d10v5": 5.5,
    "pfet_g5v0d10v5": 5.5,
    "nfet_01v8": 1.98,
    "pfet_01v8": 1.98,
    "pfet_01v8_lvt": 1.98,
    "pfet_01v8_hvt": 1.98,
    "nfet_01v8_lvt": 1.98,
}
TOP_INSTANCE = "xchannel"

# A voltage counts against the rating once it is held this long. Edges of the
# logic overshoot the rails for tens of ps, which the rating does not cover.
HOLD = 1e-9
GRID = 0.05e-9

# A node that couples a few mV past a supply at the rating is not counted.
TOLERANCE = 0.005


class StressError(ValueError):
    """A netlist or raw file that cannot be read."""


def read_raw(path):
    """Names and values of a real binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"missing raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} is complex, a transient was expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n"))
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(paths):
    """Subcircuits as name -> (ports, instances), and the top-level instances."""
    subcircuits = {}
    top = []
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif keyword[0] == "x":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                instance = (keyword, nodes[:-1], nodes[-1])
                (current[2] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, name, nodes, model, prefix=""):
    """Kit transistors below one instance as (path, model, [d, g, s, b] node names)."""
    path = f"{prefix}{name}"
    if model in subcircuits:
        ports, instances = subcircuits[model]
        if len(ports) != len(nodes):
            raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        mapping = dict(zip(ports, nodes))
        devices = []
        for child, child_nodes, child_model in instances:
            local = [mapping.get(n, n if n == "0" else f"{path}.{n}") for n in child_nodes]
            devices += flatten(subcircuits, child, local, child_model, f"{path}.")
        return devices
    kind = model.removeprefix("sky130_fd_pr__")
    if kind in RATINGS:
        return [(path, kind, nodes)]
    return []


def voltage(wave, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in wave:
        raise StressError(f"node {node} is not in the raw file")
    return wave[key]


def held(values, width):
    """Lowest value over every window of width samples."""
    if len(values) <= width:
        raise StressError("the run is shorter than the hold time")
    return np.lib.stride_tricks.sliding_window_view(values, width).min(axis=1)


def worst_stress(devices, wave, hold=HOLD, grid=GRID):
    """Worst held |Vgs|, |Vgd|, |Vds| and bulk-junction voltage of every device class,
    each with the device, the time and the peak of that class on the resampling grid."""
    time = wave["time"]
    uniform = np.arange(time[0], time[-1], grid)
    width = max(1, int(round(hold / grid)))

    # resample each node once, because many devices share a node
    nodes = {n for _, _, terminals in devices for n in terminals}
    resampled = {n: np.interp(uniform, time, voltage(wave, n) * np.ones_like(time)) for n in nodes}

    pairs = {"vgs": (1, 2), "vgd": (1, 0), "vds": (0, 2), "vbulk": None}
    worst = {}
    for path, kind, terminals in devices:
        v = [resampled[n] for n in terminals]
        for label, pair in pairs.items():
            if pair:
                stress = np.abs(v[pair[0]] - v[pair[1]])
            else:
                stress = np.maximum.reduce([np.abs(v[3] - v[k]) for k in (0, 1, 2)])
            level = held(stress, width)
            index = int(np.argmax(level))
            key = (kind, label)
            previous = worst.get(key)
            peak = max(float(stress.max()), previous[3] if previous else 0.0)
            if previous is None or level[index] > previous[0]:
                worst[key] = (float(level[index]), path, float(uniform[index]), peak)
            else:
                worst[key] = previous[:3] + (peak,)
    return worst


def junction_bias(wave, enable):
    """Highest vin - vmax and vout - vmax before and after enable, and the peak of vmax."""
    time = wave["time"]
    vmax = voltage(wave, f"{TOP_INSTANCE}.vmax")
    vin = voltage(wave, "vin_pin")
    vout = voltage(wave, "vout")
    before, after = time < enable, time >= enable
    if not before.any() or not after.any():
        raise StressError("the run does not reach past enable")
    return {
        "vmax_peak_v": float(vmax.max()),
        "vmax_over_vin_peak_v": float(vmax.max() - vin.max()),
        "vin_over_vmax_start_v": float((vin - vmax)[before].max()),
        "vout_over_vmax_start_v": float((vout - vmax)[before].max()),
        "vin_over_vmax_run_v": float((vin - vmax)[after].max()),
        "vout_over_vmax_run_v": float((vout - vmax)[after].max()),
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    raw_name, enable = argv[0], float(argv[1])
    print("reading", folder / raw_name, flush=True)
    wave = read_raw(folder / raw_name)
    subcircuits, top = read_netlist([folder / "cells.spice", folder / "run.sp"])
    channel = [i for i in top if i[0] == TOP_INSTANCE]
    if len(channel) != 1:
        raise StressError(f"no single instance {TOP_INSTANCE} in run.sp")
    devices = flatten(subcircuits, *channel[0])
    if not devices:
        raise StressError("the channel holds no kit transistor")
    print(f"{len(devices)} transistors", flush=True)

    over = 0
    for (kind, label), (value, path, when, peak) in sorted(worst_stress(devices, wave).items()):
        rating = RATINGS[kind]
        name = re.sub(r"[^a-z0-9]+", "_", f"{kind}_{label}")
        flag = "over" if value > rating + TOLERANCE else "within"
        over += value > rating + TOLERANCE
        print(f"{name}_v = {value:.4g}")
        print(f"  held {HOLD * 1e9:g} ns, {flag} the {rating} V rating (+{TOLERANCE * 1e3:g} mV), {path} from {when * 1e6:.3f} us;"
              f" peak of the class on a {GRID * 1e12:g} ps grid {peak:.3g} V")
    print(f"devices_over_rating = {over}")
    for name, value in junction_bias(wave, enable).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
