"""Figures of the column benches, from the waveforms their decks write."""

import argparse
import os
import pathlib
import sys

import numpy as np

from lepca import measure, rows
from lepca.measure import MeasureError

IBIAS = 10e-6
SETTLE_BAND_V = 0.6e-3


def _reads(time, out, bench_rows):
    """CDS output of every row: signal read minus reset read at the buffer."""
    values = []
    for reset, signal in rows.read_times(bench_rows):
        values.append(measure.value_at(time, out, signal * 1e-9)
                      - measure.value_at(time, out, reset * 1e-9))
    return values


def readout(folder, vdd):
    bench_rows = rows.BENCH_ROWS["readout"]
    time, wave = measure.read_wrdata(folder / "readout.txt",
                                     ["v(out)", "v(xcolumn.vo)", "v(pd)", "i(vdd)"])
    vo = wave["v(xcolumn.vo)"]
    cds = _reads(time, wave["v(out)"], bench_rows)
    starts, _ = rows.row_starts(bench_rows)
    windows = [[t * 1e-9 for t in window] for window in rows.settle_windows(bench_rows)]

    # main step: rows 3 (dark to full scale) and 4 (full scale to dark) hold acc 1 us
    # longer, so each settles against its value just before acc falls
    rising = measure.settle_time(time, vo, windows[3][0], windows[3][1] - 1e-9, SETTLE_BAND_V)
    falling = measure.settle_time(time, vo, windows[4][0], windows[4][1] - 1e-9, SETTLE_BAND_V)

    # kick of acc falling, against the value 2 us later when the long shs opens
    kick = max(measure.settle_time(time, vo, windows[row][1], windows[row][2], SETTLE_BAND_V)
               for row in (3, 4))

    # what each normal row's sample misses: rows 1 and 3 follow a dark row, rows 2 and 4 a
    # full-scale row, and only 3 and 4 have time to settle
    sample_error = max(abs(measure.value_at(time, vo, windows[normal][2])
                           - measure.value_at(time, vo, windows[long][2]))
                       for normal, long in ((1, 3), (2, 4)))

    # power over the full-scale row of normal length
    first, last = starts[1] * 1e-9, starts[2] * 1e-9
    inside = (time >= first) & (time <= last)
    supply = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (last - first)
    power = vdd * supply + vdd * IBIAS

    # full-scale photodiode between the end of light and acc rising, where leakage shows
    light_end = (starts[1] + rows.PHOTO_NS[1] + 2 * rows.EDGE_NS) * 1e-9
    pd_droop = (measure.value_at(time, wave["v(pd)"], windows[1][0] - 1e-9)
                - measure.value_at(time, wave["v(pd)"], light_end))

    return [
        ("cds_fs_v", cds[1]),
        ("cds_dark_v", cds[2]),
        ("settle_ns", max(rising, falling) * 1e9),
        ("settle_rising_ns", rising * 1e9),
        ("settle_falling_ns", falling * 1e9),
        ("settle_acc_fall_ns", kick * 1e9),
        ("sample_error_mv", sample_error * 1e3),
        ("pd_droop_mv", pd_droop * 1e3),
        ("power_mw", power * 1e3),
        ("supply_ua", supply * 1e6),
        ("vo_reset_sample_v", measure.value_at(time, vo, (starts[1] + rows.RESET_SAMPLE_NS) * 1e-9)),
        ("vo_signal_sample_v", measure.value_at(time, vo, windows[1][2])),
    ]


def dark(folder, vdd):
    time, wave = measure.read_wrdata(folder / "dark.txt", ["v(out)"])
    cds = _reads(time, wave["v(out)"], rows.BENCH_ROWS["dark"])
    return [("offset_mv", cds[1] * 1e3), ("flush_cds_mv", cds[0] * 1e3)]


def linearity(folder, vdd):
    bench_rows = rows.BENCH_ROWS["linearity"]
    time, wave = measure.read_wrdata(folder / "linearity.txt", ["v(out)"])
    cds = _reads(time, wave["v(out)"], bench_rows)[1:]
    charge = [row.charge_e for row in bench_rows[1:]]
    return [("inl_pct", measure.endpoint_inl_pct(charge, cds)),
            ("cds_zero_v", cds[0]), ("cds_full_v", cds[-1])]


BENCHES = {"readout": readout, "dark": dark, "linearity": linearity}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one column bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=pathlib.Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if folder is None or vdd is None:
        print("error: give --folder and --vdd, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](pathlib.Path(folder), float(vdd))
    except (MeasureError, ValueError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
