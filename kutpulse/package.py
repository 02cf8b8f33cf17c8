import argparse
import os
import re
import sys
from pathlib import Path

from kutpulse.runs import Run, failures, show, simulate_all, table

CONFIG = "signoff/package/kutpulse_package.toml"
DECK = Path("benches/pulse.sp")
FIGURES = ("vpp_mv", "peak_ghz", "lobe_error_pct", "tail_mv")

# The reference is the committed pulse bench with the default package of the outside network.
CASES = {
    "pulse": {},
    "pulse_bare_pins": {"pin_inductance": "0"},
    "pulse_pad_50f": {"pad_capacitance": "50f"},
    "pulse_pad_200f": {"pad_capacitance": "200f"},
}

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def write_deck(name, values, folder):
    """Copy of the pulse bench with its package overridden after the outside network is read."""
    target = folder / f"{name}.sp"
    lines = []
    for line in DECK.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match or os.path.isabs(match.group(1)):
            lines.append(line)
            continue
        source = (DECK.parent / match.group(1)).resolve()
        lines.append(f".include {os.path.relpath(source, folder.resolve())}")
        if source.name == "outside.spice":
            lines += [f".param {parameter} = {value}" for parameter, value in values.items()]
    target.write_text("\n".join(lines) + "\n")
    return target


def change(values, reference):
    shifts = {f"{value - base:+.3g}" for value, base in zip(values, reference)}
    return " to ".join(sorted(shifts, key=float))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pulse bench at tt with changed package values.")
    parser.add_argument("--out", type=Path, default=Path("build/package"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    decks = args.out / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for name, values in CASES.items():
        if values:
            write_deck(name, values, decks)

    runs = [Run(CONFIG, name, "tt", args.out / name, FIGURES) for name in CASES]
    simulate_all(runs, args.jobs)

    # FIGURES AGAINST THE REFERENCE
    reference = runs[0]
    lines = []
    for run in runs:
        settings = ", ".join(f"{key} = {value}" for key, value in CASES[run.bench].items()) or "default package"
        for name in FIGURES:
            if not run.recorded:
                lines.append([run.bench, settings, name, "failed", ""])
            elif run is reference or not reference.recorded:
                lines.append([run.bench, settings, name, show(run.figures[name]), ""])
            else:
                lines.append([run.bench, settings, name, show(run.figures[name]),
                              change(run.figures[name], reference.figures[name])])
    print()
    print(table(["case", "package", "figure", "value", "change"], lines))

    print()
    for run in runs:
        print(f"{run.bench}: {run.seconds / 60:.1f} min, {' '.join(run.command)}")
    return 1 if failures(runs) else 0


if __name__ == "__main__":
    sys.exit(main())
