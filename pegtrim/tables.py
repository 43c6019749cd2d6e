"""Device tables

Sweeps the kit's transistors in ngspice at tt and writes gm/ID and
inverter-delay tables as small CSV files in pegtrim/tables/.
Run it with `make tables` (or `python3 -m pegtrim.tables`).
"""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "tables"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

WIDTH_UM = 5.0
GMID_STEP_V = 0.05

# device, polarity, supply, lengths in um
DEVICES = [
    ("nfet_01v8", "n", 1.8, [0.15, 0.25, 0.5, 1.0, 2.0]),
    ("pfet_01v8", "p", 1.8, [0.15, 0.25, 0.5, 1.0, 2.0]),
    ("pfet_01v8_lvt", "p", 1.8, [0.35, 0.5, 1.0, 2.0]),
    ("nfet_g5v0d10v5", "n", 5.0, [0.5, 1.0, 2.0, 4.0]),
    ("pfet_g5v0d10v5", "p", 5.0, [0.5, 1.0, 2.0, 4.0]),
]

# inverter families: name, nfet, pfet, supply, length, nmos widths, p/n ratio
INVERTERS = [
    ("1v8", "nfet_01v8", "pfet_01v8", 1.8, 0.15, [0.5, 1.0, 2.0, 4.0], 2.0),
    ("5v0", "nfet_g5v0d10v5", "pfet_g5v0d10v5", 5.0, 0.5, [1.0, 2.0, 4.0, 8.0, 16.0], 2.5),
]
LOADS_FF = [5, 20, 50, 200, 1000]


def junctions(width):
    """Drain and source area and perimeter of one finger with 0.29 um diffusion."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def run_ngspice(deck, workdir):
    """Run a batch deck and fail loudly on any simulator error."""
    path = Path(workdir) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log:
        sys.stderr.write(log[-3000:])
        raise RuntimeError("ngspice failed on the device-table deck")
    return log


def read_columns(path, names):
    """Read a wrdata file whose columns alternate sweep value and vector."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        if len(values) != 2 * len(names):
            raise ValueError(f"unexpected column count in {path}: {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"no data in {path}")
    return [[row[0]] + row[1::2] for row in rows]


def gmid_table(device, polarity, supply, lengths, workdir):
    """Sweep Vgs at |Vds| = supply/2 for each length and return table rows."""
    vds = supply / 2
    lines = [f"gm/ID sweep {device}", f'.lib "{LIB}" tt', ".option temp=27"]
    if polarity == "n":
        lines += [f"vd d 0 {vds}", "vg g 0 0"]
    else:
        lines += [f"vs s 0 {supply}", f"vd d 0 {supply - vds}", f"vg g 0 {supply}"]
    probes = []
    for index, length in enumerate(lengths):
        if polarity == "n":
            lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
        else:
            lines.append(f"xm{index} d g s s sky130_fd_pr__{device} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        probes.append([f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vth")])
    if polarity == "n":
        sweep = f"dc vg 0 {supply} {GMID_STEP_V}"
    else:
        sweep = f"dc vg {supply} 0 -{GMID_STEP_V}"
    saves = " ".join(p for group in probes for p in group)
    lines += [".control", "set num_threads=1", f"save {saves}", sweep]
    files = []
    for index, group in enumerate(probes):
        name = f"l{index}.txt"
        files.append(name)
        lines.append(f"wrdata {name} " + " ".join(group))
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir)

    rows = []
    for index, length in enumerate(lengths):
        for sweep_v, drain, gm, gds, cgg, vth in read_columns(Path(workdir) / files[index], range(5)):
            vgs = sweep_v if polarity == "n" else supply - sweep_v
            drain = abs(drain)
            if drain < 1e-12 or vgs < 0.1:
                continue
            cgg = abs(cgg)
            ft = gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")
            rows.append([device, length, round(vgs, 4), vds, drain / WIDTH_UM,
                         gm / drain, abs(gds) / drain, ft, cgg / WIDTH_UM, abs(vth)])
    return rows


def delay_table(name, nfet, pfet, supply, length, widths, ratio, workdir):
    """Step each inverter size into each load and return its delays."""
    stop_ns = 60.0 if supply > 3 else 30.0
    lines = [f"inverter delay {name}", f'.lib "{LIB}" tt', ".option temp=27",
             f"vdd vdd 0 {supply}",
             f"vin in 0 pulse(0 {supply} 0.2n 50p 50p {stop_ns / 2 - 0.3}n {stop_ns}n)"]
    cases = []
    for wn in widths:
        wp = wn * ratio
        for load in LOADS_FF:
            tag = f"n{len(cases)}"
            lines.append(f"xp{tag} {tag} in vdd vdd sky130_fd_pr__{pfet} w={wp} l={length} {junctions(wp)}")
            lines.append(f"xn{tag} {tag} in 0 0 sky130_fd_pr__{nfet} w={wn} l={length} {junctions(wn)}")
            lines.append(f"c{tag} {tag} 0 {load}f")
            cases.append((tag, wn, wp, load))
    half = supply / 2
    lines += [".control", "set num_threads=1", f"tran 5p {stop_ns}n"]
    for tag, *_ in cases:
        lines.append(f"meas tran fall_{tag} trig v(in) val={half} rise=1 targ v({tag}) val={half} fall=1")
        lines.append(f"meas tran rise_{tag} trig v(in) val={half} fall=1 targ v({tag}) val={half} rise=1")
        lines.append(f'echo "case {tag} $&fall_{tag} $&rise_{tag}"')
    lines += [".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", workdir)

    found = {}
    for line in log.split("\n"):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "case":
            found[fields[1]] = (float(fields[2]), float(fields[3]))
    rows = []
    for tag, wn, wp, load in cases:
        if tag not in found:
            raise RuntimeError(f"delay of {name} case {tag} was not measured")
        fall, rise = found[tag]
        if fall <= 0 or rise <= 0:
            raise RuntimeError(f"delay of {name} case {tag} is not positive")
        rows.append([name, nfet, pfet, supply, length, wn, wp, load, fall * 1e12, rise * 1e12])
    return rows


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write("# generated by pegtrim/tables.py from ngspice sweeps at tt, 27 C\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{v:.5g}" if isinstance(v, float) else str(v) for v in row) + "\n")


def main():
    OUT.mkdir(exist_ok=True)
    for device, polarity, supply, lengths in DEVICES:
        print(f"sweeping {device}", flush=True)
        with tempfile.TemporaryDirectory() as workdir:
            rows = gmid_table(device, polarity, supply, lengths, workdir)
        write_csv(OUT / f"gmid_{device}.csv",
                  ["device", "l_um", "vgs_v", "vds_v", "id_a_per_um", "gm_id", "gds_id",
                   "ft_hz", "cgg_f_per_um", "vth_v"], rows)
    for family in INVERTERS:
        print(f"timing {family[0]} inverters", flush=True)
        with tempfile.TemporaryDirectory() as workdir:
            rows = delay_table(*family, workdir)
        write_csv(OUT / f"delay_{family[0]}.csv",
                  ["family", "nfet", "pfet", "supply_v", "l_um", "wn_um", "wp_um", "load_ff",
                   "tphl_ps", "tplh_ps"], rows)
    print("device tables written to", OUT)


if __name__ == "__main__":
    main()
