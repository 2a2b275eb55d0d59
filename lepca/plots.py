"""Datasheet plots of the column, drawn from the run folders that `make plots` records."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lepca import measure, post, rows
from lepca.measure import MeasureError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_lowcap"]
NOISE_TERMS = [("noise_ota_cds_e", "OTA after CDS"),
               ("noise_photodiode_e", "photodiode"),
               ("noise_buffer_e", "buffer"),
               ("read_noise_e", "total")]
ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lepca.limits.toml"
ERROR_SCALE_MV = 3.0
SIZE_IN = (6.0, 4.0)
DPI = 100
BLOCK_NAMES = {"lepca_core": "core", "lepca_cds": "CDS", "lepca_buffer": "buffer"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    """A run folder or file that a plot needs is missing or cannot be read."""


# RUN FOLDERS
def run_folder(runs, bench, corner):
    """Folder of one bench at one corner, as `signoff sim ... --out RUNS/BENCH_CORNER` leaves it."""
    top = pathlib.Path(runs) / f"{bench}_{corner}"
    folder = top / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder (run signoff sim for {bench} at {corner})")
    return top, folder


def netlists(top):
    """How the run simulated each block, from the netlists signoff wrote into it."""
    folder = top / "netlists"
    paths = {path.name.split(".")[0]: path for path in folder.glob("*.spice")}
    if not paths:
        raise PlotError(f"{folder}: no netlists in the run")
    drawn, schematic = [], []
    known = [cell for cell in BLOCK_NAMES if cell in paths]
    for cell in known + sorted(set(paths) - set(known)):
        path, name = paths[cell], BLOCK_NAMES.get(cell, cell)
        if path.name.endswith(".schematic.spice"):
            schematic.append(name)
            continue
        first = path.read_text().splitlines()[:1]
        if not first or "extracted" not in first[0]:
            raise PlotError(f"{path}: neither a schematic nor an extracted netlist")
        drawn.append(name)
    parts = [f"extracted {' and '.join(drawn)}"] if drawn else []
    if schematic:
        parts.append(f"schematic {' and '.join(schematic)}")
    return ", ".join(parts)


def title(run, bench, corner, described):
    return f"{bench} bench at {corner} ({run}), {described}"


def printed_figures(path):
    """Every `name = number` line that a bench printed into its log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: unreadable figure in '{line.strip()}'") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not finite")
    return value


def agrees(drawn, printed, name, path):
    """The figure a plot shows must be the one its bench printed."""
    value = figure(printed, name, path)
    if not math.isclose(drawn, value, rel_tol=1e-4, abs_tol=1e-9):
        raise PlotError(f"{path}: {name} = {value:g}, but the plot measures {drawn:g}")


def row_values(path):
    """Row figures of spec/values.csv, by row name and place."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in ("row", "where", "value") if c not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        values = {}
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unreadable value in row {record.get('row')}") from None
    return values


def row_limit(name, path=LIMITS):
    """The max of one row of the specification's limits file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    found = [spec for spec in specs if spec.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise PlotError(f"{path}: no single row {name} with a max")
    return float(found[0]["max"])


def wave(path, names):
    try:
        return measure.read_wrdata(path, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def save(fig, out, name, source):
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    fig.savefig(path, dpi=DPI, metadata={"Software": "lepca/plots.py (make plots)", "Source": source})
    plt.close(fig)
    return path


# MEASUREMENTS
def step_window(bench_rows):
    """(start, stop) in s of the output step: acc high in the one extended preset row,
    up to 1 ns before acc falls as the readout figure takes it."""
    steps = [index for index, row in enumerate(bench_rows) if row.preset and row.extended]
    if len(steps) != 1:
        raise MeasureError("the readout rows need exactly one extended preset row")
    start, stop, _ = rows.settle_windows(bench_rows)[steps[0]]
    return start * 1e-9, (stop - 1.0) * 1e-9


def step_error(time, values, start, stop, fit):
    """Time from the step and error against the drifting final value, both as the
    readout figure takes them (a line fitted over the last `fit` s before `stop`)."""
    slope, intercept = measure.drift_line(time, values, stop - fit, stop)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    return t - start, v - (intercept + slope * (t - (stop - fit)))


def loop_curve(path):
    """Frequency, loop gain in dB and phase in deg from a stability bench's wrdata file."""
    frequency, columns = wave(path, ["loopmag", "loopph"])
    if np.any(columns["loopmag"] <= 0):
        raise PlotError(f"{path}: loop gain magnitude must be positive")
    return frequency, 20 * np.log10(columns["loopmag"]), columns["loopph"]


def phase_near_crossing(frequency, phase, crossing_hz):
    """The phase moved by whole turns so that it lies in [-360, 0) deg at the unity crossing.

    The bench unwraps the phase from its lowest frequency, where the testbench's DC paths can
    leave it a turn away from the usual picture, and the margin is the same either way.
    """
    if not frequency[0] <= crossing_hz <= frequency[-1]:
        raise PlotError(f"the crossing at {crossing_hz:g} Hz lies outside the sweep")
    at_crossing = np.interp(math.log(crossing_hz), np.log(frequency), phase)
    return phase - 360.0 * math.floor((at_crossing + 360.0) / 360.0)


def noise_table(runs):
    """Noise terms (rows CORNERS, columns NOISE_TERMS) and the netlists of the noise runs."""
    table = np.zeros((len(CORNERS), len(NOISE_TERMS)))
    described = set()
    for row, corner in enumerate(CORNERS):
        top, folder = run_folder(runs, "noise", corner)
        log = folder / "command.log"
        printed = printed_figures(log)
        for column, (name, _) in enumerate(NOISE_TERMS):
            table[row, column] = figure(printed, name, log)

        # the total must be the one the read_noise row judged
        values_path = top / "spec" / "values.csv"
        judged = row_values(values_path).get(("read_noise", corner))
        if judged is None:
            raise PlotError(f"{values_path}: no read_noise row at {corner}")
        if not math.isclose(judged, table[row, -1], rel_tol=1e-4):
            raise PlotError(f"{values_path}: read_noise {judged:g} e- at {corner}, "
                            f"but {log} prints {table[row, -1]:g} e-")
        described.add(netlists(top))
    if len(described) != 1:
        raise PlotError(f"the noise runs simulated different netlists: {'; '.join(sorted(described))}")
    return table, described.pop()


# PLOTS
def transfer(runs, out):
    bench, corner = "linearity", "tt"
    top, folder = run_folder(runs, bench, corner)
    path = folder / "linearity.txt"
    bench_rows = rows.BENCH_ROWS[bench]
    time, columns = wave(path, ["v(out)"])
    try:
        cds = post._reads(time, columns["v(out)"], bench_rows)[1:]
        charge, output, deviation = measure.endpoint_deviation_pct(
            [row.charge_e for row in bench_rows[1:]], cds)
        inl = measure.endpoint_inl_pct(charge, output)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    agrees(inl, printed_figures(folder / "post.log"), "inl_pct", folder / "post.log")

    fig, left = plt.subplots(figsize=SIZE_IN)
    left.plot(charge / 1e3, output, "o-", color="tab:blue", markersize=4)
    left.set_xlabel("input charge (10$^3$ e$^-$)")
    left.set_ylabel("CDS output at the buffer (V)", color="tab:blue")
    left.grid(True, alpha=0.3)
    right = left.twinx()
    right.plot(charge / 1e3, deviation, "s--", color="tab:red", markersize=3)
    right.axhline(0, color="tab:red", linewidth=0.5)
    right.set_ylabel("endpoint INL (% of span)", color="tab:red")
    limit = max(0.05, 1.2 * inl)
    right.set_ylim(-limit, limit)
    left.set_title(title(top.name, bench, corner, netlists(top)), fontsize=8)
    left.text(0.03, 0.93, f"INL {inl:.3f} % of the {abs(output[-1] - output[0]):.3f} V span",
              transform=left.transAxes, fontsize=8)
    fig.tight_layout()
    return save(fig, out, "transfer.png", str(top))


def settling(runs, out):
    bench, corner = "readout", "tt"
    top, folder = run_folder(runs, bench, corner)
    path = folder / "readout.txt"
    time, columns = wave(path, ["v(xcolumn.vo)"])
    vo = columns["v(xcolumn.vo)"]
    try:
        start, stop = step_window(rows.BENCH_ROWS[bench])
        since, error = step_error(time, vo, start, stop, post.DRIFT_FIT_S)
        settle, _, height = measure.settle_on_drift(time, vo, start, stop, post.SETTLE_BAND_V,
                                                    post.DRIFT_FIT_S)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    agrees(settle * 1e9, printed_figures(folder / "post.log"), "settle_rising_ns", folder / "post.log")
    inside = (time >= start) & (time <= stop)

    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(since * 1e9, vo[inside], color="tab:blue")
    upper.set_ylabel("vo (V)")
    upper.grid(True, alpha=0.3)
    upper.set_title(title(top.name, bench, corner, netlists(top)), fontsize=8)
    upper.text(0.97, 0.08, f"step {height:.3f} V, settled to 0.1 % in {settle * 1e9:.0f} ns",
               transform=upper.transAxes, ha="right", fontsize=8)
    band_mv = post.SETTLE_BAND_V * 1e3
    lower.plot(since * 1e9, error * 1e3, color="tab:blue")
    lower.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.2)
    for edge in (-band_mv, band_mv):
        lower.axhline(edge, color="tab:green", linewidth=0.8)
    lower.axvline(settle * 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    lower.set_ylim(-ERROR_SCALE_MV, ERROR_SCALE_MV)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time from the step (ns)")
    lower.grid(True, alpha=0.3)
    lower.set_xlim(0, (stop - start) * 1e9)
    fig.tight_layout()
    return save(fig, out, "settling.png", str(top))


def loop_gain(runs, out):
    bench, corner = "stability", "tt"
    top, folder = run_folder(runs, bench, corner)
    log = folder / "run.log"
    printed = printed_figures(log)
    modes = [("loop_readout.txt", "readout", "pm_readout_deg", "fc_readout_mhz"),
             ("loop_reset_cr.txt", "reset with C_R", "pm_reset_cr_deg", "fc_reset_cr_mhz")]

    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    for name, label, margin, crossing in modes:
        frequency, gain, phase = loop_curve(folder / name)
        phase = phase_near_crossing(frequency, phase, figure(printed, crossing, log) * 1e6)
        text = (f"{label}: PM {figure(printed, margin, log):.1f} deg"
                f" at {figure(printed, crossing, log):.3g} MHz")
        upper.semilogx(frequency, gain, label=text)
        lower.semilogx(frequency, phase)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=7, loc="lower left")
    upper.grid(True, which="both", alpha=0.3)
    upper.set_title(title(top.name, bench, corner, netlists(top)), fontsize=8)
    lower.axhline(-180, color="black", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    return save(fig, out, "loop_gain.png", str(top))


def noise_corners(runs, out):
    table, described = noise_table(runs)
    limit, stretch = row_limit("read_noise"), row_limit("read_noise_stretch")

    fig, axes = plt.subplots(figsize=SIZE_IN)
    width = 0.8 / len(NOISE_TERMS)
    places = np.arange(len(CORNERS))
    for column, (_, label) in enumerate(NOISE_TERMS):
        axes.bar(places + (column - (len(NOISE_TERMS) - 1) / 2) * width, table[:, column],
                 width, label=label)
    axes.axhline(limit, color="black", linewidth=1, label=f"limit {limit:g} e$^-$")
    axes.axhline(stretch, color="black", linewidth=1, linestyle="--",
                 label=f"stretch {stretch:g} e$^-$")
    axes.set_xticks(places, CORNERS, fontsize=8)
    axes.set_xlabel("corner")
    axes.set_ylabel("read noise (e$^-$ rms)")
    axes.set_ylim(0, 1.35 * max(limit, table.max()))
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(True, axis="y", alpha=0.3)
    axes.set_title(title("noise_CORNER", "noise", "five corners", described), fontsize=8)
    fig.tight_layout()
    return save(fig, out, "noise_corners.png", str(pathlib.Path(runs) / "noise_CORNER"))


# MODEL CURVES
# Curves of the Python model, read from the tables recorded in doc/runs/, are placed here.
BANDWIDTH_RECORD = ROOT / "doc" / "runs" / "model_bandwidth.md"
BANDWIDTH_LEVELS = ["kT (C_in + Cf) (e-)", "kT Cf (e-)"]
BANDWIDTH_SWEEP = ["GBW (MHz)", "read noise, CDS (e-)", "read noise, no CDS (e-)",
                   "frozen reset charge (e-)", "switch share (e-)", "amplifier share (e-)"]
BANDWIDTH_POINTS = ["Cc factor", "GBW (MHz)", "model (e-)", "model sweep (e-)",
                    "estimate (e-)", "model against estimate (%)"]


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def record_table(path, columns):
    """Numbers of the one table in a record whose header row holds exactly `columns`."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.strip().startswith("|") and table_cells(line) == columns]
    if len(starts) != 1:
        raise PlotError(f"{path}: {len(starts)} tables headed '{' | '.join(columns)}', not one")
    start = starts[0]
    rule = lines[start + 1] if start + 1 < len(lines) else ""
    if (len(table_cells(rule)) != len(columns)
            or not all(re.fullmatch(r":?-{3,}:?", cell) for cell in table_cells(rule))):
        raise PlotError(f"{path}: the table headed '{columns[0]} | ...' has no rule line")
    values = []
    for line in lines[start + 2:]:
        if not line.strip().startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(columns):
            raise PlotError(f"{path}: row '{line.strip()}' has {len(cells)} cells, "
                            f"not {len(columns)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise PlotError(f"{path}: unreadable number in row '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}: a value in row '{line.strip()}' is not finite")
        values.append(row)
    if not values:
        raise PlotError(f"{path}: the table headed '{columns[0]} | ...' has no rows")
    return np.array(values)


def bandwidth_tables(record):
    """Levels, model sweep and transistor points of the bandwidth record."""
    levels = record_table(record, BANDWIDTH_LEVELS)
    sweep = record_table(record, BANDWIDTH_SWEEP)
    points = record_table(record, BANDWIDTH_POINTS)
    if len(levels) != 1 or np.any(levels <= 0):
        raise PlotError(f"{record}: the level table needs one row of positive charges")
    if len(sweep) < 3 or np.any(np.diff(sweep[:, 0]) <= 0) or np.any(sweep <= 0):
        raise PlotError(f"{record}: the sweep needs three rising GBW points at least "
                        "and positive values")
    if np.any(points[:, :5] <= 0):
        raise PlotError(f"{record}: a transistor point is not positive")
    return levels[0], sweep, points


def noise_bandwidth(record, out):
    record = pathlib.Path(record)
    levels, sweep, points = bandwidth_tables(record)
    try:
        name = record.resolve().relative_to(ROOT)
    except ValueError:
        name = record.name

    fig, axes = plt.subplots(figsize=SIZE_IN)
    gbw = sweep[:, 0] * 1e6
    axes.loglog(gbw, sweep[:, 1], color="tab:blue", label="model, after CDS")
    axes.loglog(gbw, sweep[:, 2], color="tab:red", label="model, without CDS")
    factors = ", ".join(f"x{factor:g}" for factor in points[:, 0])
    axes.loglog(points[:, 1] * 1e6, points[:, 4], "o", color="black", markersize=5,
                label=f"estimate, extracted core with Cc {factors}")
    axes.loglog(points[:, 1] * 1e6, points[:, 2], "x", color="tab:blue", markersize=7,
                label="model on the same block runs")
    for value, label in zip(levels, ("kT (C$_{in}$ + C$_f$)", "kT C$_f$")):
        axes.axhline(value, color="gray", linestyle="--", linewidth=0.8)
        axes.text(gbw[-1], value * 1.06, f"{label}, {value:.0f} e$^-$", fontsize=7, color="gray",
                  ha="right")
    axes.set_xlabel("gain-bandwidth product (Hz)")
    axes.set_ylabel("read noise (e$^-$ rms)")
    axes.set_ylim(0.5 * min(levels.min(), sweep[:, 1:3].min()), 2 * sweep[:, 1:3].max())
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", framealpha=0.9)
    axes.set_title(f"read noise against the OTA's GBW at tt, from {name}", fontsize=8)
    fig.tight_layout()
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "noise_bandwidth.png"
    fig.savefig(path, dpi=DPI, metadata={"Software": "lepca/plots.py (make records)",
                                         "Source": str(name)})
    plt.close(fig)
    return path


PLOTS = {"transfer": transfer, "settling": settling, "loop_gain": loop_gain,
         "noise_corners": noise_corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from recorded runs")
    parser.add_argument("runs", type=pathlib.Path, help="folder of the run folders (build/plots)")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", help=f"plots to draw (default all: {', '.join(PLOTS)})")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    status = 0
    for name in args.plots or list(PLOTS):
        # A plot that fails leaves no PNG, so no earlier picture passes for its run.
        (args.out / f"{name}.png").unlink(missing_ok=True)
        try:
            path = PLOTS[name](args.runs, args.out)
        except (PlotError, MeasureError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
