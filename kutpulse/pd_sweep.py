import argparse
import re
import sys
from pathlib import Path

from kutpulse.runs import Run, failures, simulate_all, table

CONFIG = "signoff/pd_sweep/kutpulse_pd_sweep.toml"
DECK = Path("benches/race.sp")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
FIGURES = ("partial_pulses", "sleep_excursion_mv")

# Leads of PD over the rising edge in ns, three to a deck, as the race bench takes them
DECKS = {
    "race_1": (0.2, 0.4, 0.6),
    "race_2": (0.8, 1.0, 1.2),
    "race_3": (1.4, 1.6, 1.8),
    "race_4": (2.0, 2.2, 2.4),
}
PARAMETERS = ("lead_a", "lead_b", "lead_c")

LEAD_LINE = re.compile(r"^\.param\s+(lead_[abc])\s*=", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
OUTCOME = re.compile(r"^PD (\S+) ns before the edge at (\S+) ns: (.+)$")
SETUP = "pd_setup"


def write_deck(name, leads, folder):
    """Copy of the race bench with its three leads replaced and its includes made absolute."""
    values = dict(zip(PARAMETERS, leads))
    lines, replaced = [], set()
    for line in DECK.read_text().splitlines():
        include = INCLUDE.match(line)
        lead = LEAD_LINE.match(line)
        if include:
            source = (DECK.parent / include.group(1)).resolve()
            line = f".include {source}"
        elif lead:
            parameter = lead.group(1).lower()
            line = f".param {parameter} = {values[parameter]}n"
            replaced.add(parameter)
        lines.append(line)
    if replaced != set(PARAMETERS):
        raise SystemExit(f"{DECK}: the leads {sorted(set(PARAMETERS) - replaced)} are not set by a .param line")
    target = folder / f"{name}.sp"
    target.write_text("\n".join(lines) + "\n")
    return target


def post_log(run):
    logs = sorted(run.out.glob("**/post.log"))
    if len(logs) != 1:
        raise SystemExit(f"{run.bench} {run.corner}: {len(logs)} post logs under {run.out}")
    return logs[0]


def outcomes(run):
    """(lead ns, outcome of each edge from the PD rise) for each PD rise, from the post script's log."""
    log = post_log(run)
    found = [(float(match[1]), match[3].split(", ")) for match in map(OUTCOME.match, log.read_text().splitlines())
             if match]
    if len(found) != len(PARAMETERS):
        raise SystemExit(f"{run.bench} {run.corner}: {len(found)} PD rises in {log}")
    return found


def setup_table(runs):
    lines = []
    for run in runs:
        if not run.recorded:
            lines.append([run.corner, "failed", ""])
            continue
        missed = [line for line in post_log(run).read_text().splitlines() if line.endswith("a period later")]
        lines.append([run.corner, f"{run.figures['setup_ns'][1]:.2f}", missed[-1] if missed else ""])
    return table(["corner", "setup (ns)", "longest lead cleared a period later"], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the race bench with PD leads from 0.2 to 2.4 ns, and the PD "
                                                 "setup bench, at every corner.")
    parser.add_argument("--out", type=Path, default=Path("build/pd_sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--part", choices=("race", "setup", "both"), default="both")
    args = parser.parse_args(argv)

    decks = args.out / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for name, leads in DECKS.items():
        write_deck(name, leads, decks)

    names = ([SETUP] if args.part != "race" else []) + (list(DECKS) if args.part != "setup" else [])
    runs = [Run(CONFIG, name, corner, args.out / name / corner,
                ("setup_ns",) if name == SETUP else FIGURES, schematic=False)
            for corner in CORNERS for name in names]
    simulate_all(runs, args.jobs)

    # PD AGAINST THE FALLING EDGE
    setups = [run for run in runs if run.bench == SETUP]
    if setups:
        print()
        print(setup_table(setups))

    # OUTCOME OF EACH EDGE AFTER PD
    lines = []
    for run in runs:
        if run.bench == SETUP:
            continue
        if not run.recorded:
            lines += [[run.corner, f"{lead:.2f}", "failed", ""] for lead in DECKS[run.bench]]
            continue
        for lead, edges in outcomes(run):
            lines.append([run.corner, f"{lead:.2f}", ", ".join(edges), ""])
        lines[-1][3] = f"{run.figures['sleep_excursion_mv'][1]:.1f} mV at worst over these three"
    if lines:
        print()
        print(table(["corner", "lead (ns)", "edges from the PD rise", "sleep excursion"], lines))

    print()
    for run in runs:
        print(f"{run.bench} {run.corner}: {run.seconds / 60:.1f} min, {' '.join(run.command)}")
    partial = [run for run in runs if run.recorded and run.bench != SETUP and run.figures["partial_pulses"][1] > 0]
    for run in partial:
        print(f"PARTIAL {run.bench} {run.corner}: {run.figures['partial_pulses'][1]:.0f} partial pulses")
    return 1 if failures(runs) or partial else 0


if __name__ == "__main__":
    sys.exit(main())
