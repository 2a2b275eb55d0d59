"""Runs the column benches with the bias pin current at the ends of its tolerance and records
what signoff prints."""

import argparse
import pathlib
import sys

from lepca import crossings

CONFIG = "signoff/lepca.toml"
CURRENTS = ["9u", "11u"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_cold_lowcap"]

# Benches whose decks take the pin current from the parameter i_bias.
BENCHES = ["readout", "dark", "memory", "linearity", "supply", "bias", "stability"]

# ROW VARIANTS
# Rows with their own temperature and supply, which --at would otherwise replace.
VARIANTS = [
    ("readout", "ff_cold", ["temp=85", "vdd=1.62"]),
    ("stability", "ff_cold", ["temp=85", "vdd=1.62"]),
    ("linearity", "ff_cold", ["temp=85", "vdd=1.62,1.98"]),
]

LEFT_OUT = [
    "noise and model: command benches that include the bench supplies after signoff's header, "
    "so the deck's own 10 uA would replace the current set here",
    "crosstalk: its deck has its own 10 uA pin sources",
    "cds_ron and cds_droop: the sample-and-hold alone, with no bias pin",
]


def commands(out, cores, benches=None, currents=None):
    """Every command line of the record, one bench and row variant each."""
    benches = benches or BENCHES
    setting = "i_bias=" + ",".join(currents or CURRENTS)
    lines = [crossings.command([bench], CORNERS, out / bench, cores, False, CONFIG, [setting])
             for bench in benches]
    for bench, corner, at in VARIANTS:
        if bench in benches:
            name = f"{bench}_{corner}_" + "_".join(a.split("=")[0] for a in at)
            lines.append(crossings.command([bench], [corner], out / name, cores, False, CONFIG,
                                           [*at, setting]))
    return lines


def head(command_line):
    text = ["# Bias pin tolerance runs",
            "",
            f"Written by `{command_line}` (lepca/tolerance.py). Each command below ran once",
            "on the extracted core; its output is kept as signoff printed it, misses and errors",
            "included. The bench pin current (the deck parameter i_bias, 10 uA by default) is set",
            "to each end of the pin's +-10% tolerance. Devices are nominal (no mismatch samples).",
            "signoff judges every row of a bench at each corner and current given, also rows that",
            "the specification sets at fewer corners. Power is judged at 10 uA only, so its lines",
            "here are for information. Rows with their own temperature and supply get runs of their",
            "own, because a setting given with --at takes the place of the row's.",
            "",
            "Benches left out:",
            ""]
    text += [f"- {reason}" for reason in LEFT_OUT]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the benches at the ends of the pin current's tolerance")
    parser.add_argument("--record", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/signoff/bias_tolerance"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="only these benches (default: all)")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    runs, failed = crossings.run_all(commands(args.out, args.cores, args.bench))
    if runs is None:
        return 2
    command_line = "make bias-tolerance" if not args.bench else "python3 -m lepca.tolerance " + " ".join(argv or sys.argv[1:])
    crossings.write(args.record, head(command_line), runs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
