"""Efficiency sweep on the model

As a command bench (one corner): extract the model's parameters from the
block benches, then run the model's efficiency deck over the grid of load
currents and resistances and write sweep.csv in the run folder.
As a report (python3 -m pegtrim.sweep report RUN_FOLDER PNG): merge the
corners' tables into one CSV, draw the curves, and set the model against the
transistor runs of the operating range where a grid point was run on both.
"""

import csv
import os
import sys
from pathlib import Path

from pegtrim import measure
from pegtrim.model_bench import BenchError, Corner, finish

CURRENTS_UA = [30, 45, 60, 75, 95]
LOADS_KOHM = [30, 40, 50, 60, 70]
START, CYCLES = 19.51e-6, 14
PARALLEL = 2
# a point keeps the band when every one-cycle mean is inside it and the load current is within
# the project's own limit of the channel rows
LOAD_CURRENT_PCT = 2.0
COLUMNS = ["corner", "iload_ua", "rload_kohm", "output_pct", "total_pct", "sense_low_v", "sense_high_v",
           "iload_error_pct", "in_band"]

# transistor runs of the operating range, by load point (make range) and the channel row of CI
RANGE_RUNS = {(30, 30): "build/review/range_30u_30k/spec/channel/{corner}_iload_30u_rload_30k",
              (30, 70): "build/review/range_30u_70k/spec/channel/{corner}_iload_30u_rload_70k",
              (60, 70): "build/review/range_60u_70k/spec/channel/{corner}_iload_60u_rload_70k",
              (95, 30): "build/signoff/pegtrim/spec/channel/{corner}"}


def point_figures(folder):
    """Efficiency, band and load current of one model run."""
    time, wave = measure.read_wrdata(Path(folder) / "efficiency.txt", measure.EFFICIENCY_COLUMNS)
    names = measure.EFFICIENCY_COLUMNS[:-1]
    output_pct, total_pct, _ = measure.efficiency(time, *(wave[n] for n in names), START, CYCLES)
    first, stop = measure.cycle_window(START, CYCLES)
    low, high, _ = measure.band(time, wave["sense"], first, stop)
    error = measure.current_error_pct(time, wave["iload"], wave["programmed"], first, stop)
    return {"output_pct": output_pct, "total_pct": total_pct, "sense_low_v": low, "sense_high_v": high,
            "iload_error_pct": error, "in_band": int(low >= 0.30 and high <= 0.55 and error <= LOAD_CURRENT_PCT)}


def run_corner():
    corner = Corner()
    corner.extract()
    name = os.environ.get("SIGNOFF_CORNER", "unknown")
    points = [(i, r) for i in CURRENTS_UA for r in LOADS_KOHM]
    rows = []

    # run the grid a few points at a time
    for first in range(0, len(points), PARALLEL):
        batch = points[first:first + PARALLEL]
        runs = [corner.start(f"model_{i}u_{r}k", "benches/model_efficiency.sp",
                             {"iload": f"{i}u", "rload": f"{r}k"}, model=True) for i, r in batch]
        for (i, r), run in zip(batch, runs):
            finish(run)
            row = {"corner": name, "iload_ua": i, "rload_kohm": r}
            row.update(point_figures(corner.folder / f"model_{i}u_{r}k"))
            rows.append(row)
            print(f"sweep: {i} uA into {r} kOhm, output {row['output_pct']:.2f} %, "
                  f"band {row['sense_low_v']:.3f} to {row['sense_high_v']:.3f} V", flush=True)

    with open(corner.folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    inside = [row["output_pct"] for row in rows if row["in_band"]]
    if not inside:
        raise BenchError("no grid point kept the band")
    measure.report("lowest_output_in_band_pct", min(inside))
    measure.report("points_in_band", len(inside))


def read_figures(path):
    """Figures of a post.log, or None where that run was not made."""
    path = Path(path) / "post.log"
    if not path.is_file():
        return None
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value.split()[0])
    return figures


def report(folder, png):
    """Merge the corners, draw the sweep, and compare with the transistor runs."""
    tables = sorted(Path(folder).glob("spec/sweep/*/sweep.csv"))
    if not tables:
        raise BenchError(f"no sweep.csv under {folder}")
    rows = []
    for table in tables:
        with open(table) as handle:
            rows += list(csv.DictReader(handle))
    merged = Path(folder) / "sweep.csv"
    with open(merged, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print("wrote", merged)

    # lowest output efficiency inside the band, by corner
    for corner in corner_order(rows):
        inside = [row for row in rows if row["corner"] == corner and row["in_band"] == "1"]
        lowest = min(inside, key=lambda row: float(row["output_pct"]))
        print(f"{corner}: {len(inside)} of {sum(row['corner'] == corner for row in rows)} points keep the band, "
              f"lowest output efficiency {float(lowest['output_pct']):.2f} % at {lowest['iload_ua']} uA "
              f"into {lowest['rload_kohm']} kOhm")

    # model against transistors where both ran
    for row in rows:
        key = (int(row["iload_ua"]), int(row["rload_kohm"]))
        if key not in RANGE_RUNS:
            continue
        transistor = read_figures(RANGE_RUNS[key].format(corner=row["corner"]))
        where = f"{row['corner']} {key[0]} uA into {key[1]} kOhm"
        if transistor is None or "output_pct" not in transistor:
            print(f"{where}: no transistor run found, not compared")
            continue
        difference = float(row["output_pct"]) - transistor["output_pct"]
        kept = "" if row["in_band"] == "1" else ", the model outside the band"
        print(f"{where}: model {float(row['output_pct']):.2f} %, transistors {transistor['output_pct']:.2f} %, "
              f"difference {difference:+.2f} points{kept}")
    draw(rows, png)


def corner_order(rows):
    """The corners of the rows, tt first, then slow_cold and fast_hot, then any other by name."""
    order = ["tt", "slow_cold", "fast_hot"]
    names = {row["corner"] for row in rows}
    return [name for name in order if name in names] + sorted(names - set(order))


def draw(rows, png):
    """Output and total efficiency against load current, one column a corner, points that
    keep the band only."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = corner_order(rows)
    figure, axes = plt.subplots(2, len(corners), figsize=(6.4, 4.0), dpi=100, sharex=True, sharey="row",
                                squeeze=False)
    for column, corner in enumerate(corners):
        for load in LOADS_KOHM:
            points = [row for row in rows if row["corner"] == corner and int(row["rload_kohm"]) == load
                      and row["in_band"] == "1"]
            points.sort(key=lambda row: int(row["iload_ua"]))
            current = [int(row["iload_ua"]) for row in points]
            for axis, figure_name in zip(axes[:, column], ("output_pct", "total_pct")):
                axis.plot(current, [float(row[figure_name]) for row in points], "o-", markersize=3,
                          linewidth=0.9, label=f"{load} kOhm")
        axes[0, column].set_title(corner, fontsize=8)
        axes[0, column].axhline(80, color="grey", linewidth=0.6, linestyle="--")
        axes[1, column].axhline(40, color="grey", linewidth=0.6, linestyle="--")
        axes[1, column].set_xlabel("load current (uA)", fontsize=8)
        for axis in axes[:, column]:
            axis.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("output efficiency (%)", fontsize=8)
    axes[1, 0].set_ylabel("total efficiency (%)", fontsize=8)
    axes[0, -1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)
    print("wrote", png)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["report"]:
            report(sys.argv[2], sys.argv[3])
        else:
            run_corner()
    except (BenchError, measure.WaveformError, OSError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
