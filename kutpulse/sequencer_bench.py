"""Command bench of the sequencer: the self-checking cocotb bench and the reset test, each on Icarus.

    python3 -m kutpulse.sequencer_bench [--out DIR]

Prints failures (failed checks of the bench against the reference model and the architecture's rules),
unknown_outputs (outputs still unknown after PD has been high for three CLK cycles from power-up) and wrong_wakes
(power-up states of the registers after which the first wake with MASK = 4 does not mask exactly four rising
edges and then send a pulse). A run that cannot build, crashes or leaves no result exits non-zero.
"""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "sequencer.sv"]
BENCH = ROOT / "rtl" / "bench"


def run_case(runner, build, testcase):
    result = build / f"{testcase}.json"
    result.unlink(missing_ok=True)
    env = {"SEQUENCER_RESULT": str(result)}
    runner.test(test_module="test_sequencer", hdl_toplevel="sequencer", testcase=testcase, build_dir=build,
                test_dir=build, extra_env=env, results_xml=str(build / f"{testcase}.xml"),
                log_file=build / f"{testcase}.log")
    if not result.exists():
        raise SystemExit(f"{testcase}: the bench wrote no result ({build / (testcase + '.log')})")
    return json.loads(result.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutpulse.sequencer_bench")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    args = parser.parse_args(argv)
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator's embedded Python, which must find the bench and the model
    sys.path[:0] = [str(BENCH), str(ROOT)]
    build = Path(args.out).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="sequencer", build_dir=build, build_args=["-g2012"],
                 always=True, log_file=build / "build.log")
    bench = run_case(runner, build, "test_sequences")
    reset = run_case(runner, build, "test_reset")
    powerup = run_case(runner, build, "test_powerup")
    for note in bench["notes"] + reset["notes"] + powerup["notes"]:
        print(f"note: {note}", file=sys.stderr)
    print(f"# {bench['checks']} checks over {bench['cycles']} CLK cycles, seed {bench['seed']}", file=sys.stderr)
    print(f"# known after reset: {reset['values_after_reset']}; first known at (ps): {reset['known_at_ps']}",
          file=sys.stderr)
    print(f"# {powerup['states']} power-up states; rising edges that sent a pulse while PD was high: "
          f"{powerup['reset_pulses']}", file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"wrong_wakes = {powerup['wrong_wakes']}")


if __name__ == "__main__":
    main()
