import argparse
import sys
from pathlib import Path

from kutpulse.runs import Run, failures, show, simulate_all, table

CONFIG = "signoff/crossings/kutpulse_crossings.toml"
CORNERS = ("ss_hot", "ff_cold", "ff_low_hot", "ss_cold_low", "ff_hot_high")

# Longest first, so that the wake and sleep runs do not start last.
BENCHES = {
    "wake": ("first_pulse_ns", "first_pulse_error_pct", "wake_excursion_mv", "sleep_excursion_mv"),
    "sleep": ("first_pulse_ns", "first_pulse_error_pct", "wake_excursion_mv", "sleep_excursion_mv"),
    "mask0": ("vpp_mv", "peak_ghz", "tail_mv", "idle_departure_mv", "lobe_error_pct", "pulses_correct",
              "wake_excursion_mv"),
    "steps": ("step_skew_ps",),
    "startup": ("settle_ns",),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the short benches once at each crossing outside the corners.")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    runs = [Run(CONFIG, bench, corner, args.out / bench / corner, expected)
            for bench, expected in BENCHES.items() for corner in CORNERS]
    simulate_all(runs, args.jobs)

    # FIGURES
    for bench, expected in BENCHES.items():
        chosen = [run for run in runs if run.bench == bench]
        lines = [[name] + [show(run.figures[name]) if run.recorded else "failed" for run in chosen]
                 for name in expected]
        print(f"\n{bench}")
        print(table(["figure"] + list(CORNERS), lines))

    # ROWS
    lines = [[run.corner, run.bench, name, status, detail]
             for run in runs for name, status, detail in run.rows]
    print()
    print(table(["crossing", "bench", "row", "status", "worst"], lines))

    print()
    for run in runs:
        print(f"{run.bench} {run.corner}: {run.seconds / 60:.1f} min, {' '.join(run.command)}")
    return 1 if failures(runs) else 0


if __name__ == "__main__":
    sys.exit(main())
