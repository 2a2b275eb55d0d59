"""Runs the benches at the crossing corners and records what signoff prints."""

import argparse
import pathlib
import subprocess
import sys

CONFIG = "benches/crossings/sim.toml"

# BLOCKS AND COLUMN
# The shortest bench of each block, then the column's own benches.
BENCHES = ["core_dc", "stability", "cds_ron", "cds_droop", "buffer_dc", "readout", "linearity",
           "dark", "memory", "noise", "supply", "crosstalk"]

# Block benches that instantiate a sub-block of the drawn core (lepca_bias, lepca_ota), which
# the extracted netlist does not hold apart, so they run on the schematic.
SCHEMATIC_ONLY = {"core_dc"}

# CROSSINGS
# What the specification's ranges allow beyond the locked corners, with the project corner
# of signoff/lepca.toml, which CI runs too.
CORNERS = {
    "ss_cold_lowcap": "slow devices, -20 C, 1.62 V, high resistance, low capacitance",
    "ss_cold_hv": "slow devices, -20 C, 1.98 V",
    "ff_hot_lv": "fast devices, 85 C, 1.62 V",
    "ss_cold_lowrc": "slow devices, -20 C, 1.62 V, low resistance and capacitance",
    "ss_hot_lowrc": "slow devices, 85 C, 1.62 V, low resistance and capacitance",
    "ff_cold_highrc": "fast devices, -20 C, 1.98 V, high resistance and capacitance",
    "ff_hot_highrc": "fast devices, 85 C, 1.98 V, high resistance and capacitance",
}


def command(benches, corners, out, cores, schematic, config=CONFIG, at=()):
    """signoff's command line; each of `at` is one "NAME=VALUE,VALUE" setting."""
    # nominal devices only: the mismatch rows keep their own corners in CI
    line = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0",
            "--out", str(out), "-j", str(cores)]
    for setting in at:
        line += ["--at", setting]
    if schematic:
        line.append("--schematic")
    return line


def kept(output):
    """Every non-blank line of signoff's output: figures, verdicts, errors and the netlists used."""
    return [line.rstrip() for line in output.splitlines() if line.strip()]


def run_all(lines):
    """Runs each command line once; returns (line, exit status, kept output) for each, and
    whether any failed. None when signoff is not installed."""
    runs, failed = [], False
    for line in lines:
        try:
            result = subprocess.run(line, capture_output=True, text=True)
        except FileNotFoundError:
            print("error: signoff is not installed", file=sys.stderr)
            return None, True
        output = kept(result.stdout + result.stderr)
        if not output:
            output = ["(signoff printed nothing)"]
            failed = True
        failed |= result.returncode != 0
        runs.append((line, result.returncode, output))
        print("\n".join(output))
    return runs, failed


def write(path, head, runs):
    """The record: its head, then each command with its output and exit status."""
    text = list(head)
    for line, status, output in runs:
        text += ["", "```", "$ " + " ".join(line), *output, f"(exit status {status})", "```"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def record(path, runs):
    text = ["# Crossing runs",
            "",
            "Written by `make crossings` (lepca/crossings.py). Each command below ran once; its",
            "output is kept as signoff printed it, misses and errors included. The netlist each",
            "run used (schematic or extracted core) is named in its last line. Devices are",
            "nominal (no mismatch samples). With --corner, signoff judges every row of a bench",
            "at each corner given, also rows that the specification sets at fewer corners",
            "(power at typical only), and adds a row's own temperature and supply variants.",
            "The block bench core_dc instantiates lepca_bias and lepca_ota apart, which the",
            "extracted core does not hold, so it runs on the schematic (--schematic).",
            "",
            "| Corner | Conditions |",
            "|---|---|"]
    text += [f"| {name} | {about} |" for name, about in CORNERS.items()]
    write(path, text, runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the benches at the crossing corners")
    parser.add_argument("--record", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/signoff/crossings"))
    parser.add_argument("--cores", type=int, default=6)
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="only these benches (default: all)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="only these corners (default: all)")
    parser.add_argument("--schematic", action="store_true", help="the schematic core, not the drawn one")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    benches = args.bench or BENCHES
    corners = args.corner or list(CORNERS)

    lines = [command([bench], corners, args.out / bench, args.cores,
                     args.schematic or bench in SCHEMATIC_ONLY) for bench in benches]
    runs, failed = run_all(lines)
    if runs is None:
        return 2
    record(args.record, runs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
