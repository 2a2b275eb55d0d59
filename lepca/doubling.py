"""Check that the DC path across Cf does not move the noise estimate.

Runs the noise bench at one corner with the normal DC path and with twice its
resistance, and writes the two estimates and their change to a record.
"""

import argparse
import pathlib
import subprocess
import sys

LIMIT_PCT = 2.0
CONFIG = "signoff/lepca.toml"


def read_noise(corner, bench):
    # an own folder, so that a run of the same bench elsewhere is not emptied under it
    out = pathlib.Path(f"build/signoff/doubling-{bench}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out),
                             "-j", "2"], capture_output=True, text=True)
    log = out / "spec" / bench / corner / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise RuntimeError(f"{bench} at {corner} did not run:\n{result.stdout}{result.stderr}")
    for line in log.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "read_noise_e":
            return float(value)
    raise RuntimeError(f"{log}: no read_noise_e")


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise estimate with the DC path doubled")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        normal = read_noise(args.corner, "noise")
        doubled = read_noise(args.corner, "noise_doubled")
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    change = abs(doubled - normal) / normal * 100.0
    verdict = "met" if change < LIMIT_PCT else "missed"
    text = f"| {args.corner} | {normal:.2f} | {doubled:.2f} | {change:.2f} | {verdict} |\n"
    args.record.parent.mkdir(parents=True, exist_ok=True)
    if not args.record.is_file():
        args.record.write_text(
            "# Noise estimate against the DC path across Cf\n\n"
            "Written by `make noise-doubling` (lepca/doubling.py), which runs the noise bench\n"
            "with the 10 GOhm DC path and with 20 GOhm, on the schematic.\n\n"
            f"| corner | 10 GOhm (e-) | 20 GOhm (e-) | change (%) | below {LIMIT_PCT:g}% |\n"
            "|---|---|---|---|---|\n")
    with args.record.open("a") as record:
        record.write(text)
    print(text, end="")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
