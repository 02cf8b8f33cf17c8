"""Command bench of the sequencer's layout flow: the kit's stock OpenROAD flow (ORFS, sky130_fd_sc_hd) from RTL to
routed layout, then its own timing at the slow and the fast Liberty corner with a 5 % derate.

    python3 -m kutpulse.flow [--out DIR]

Prints setup_slack_ns and hold_slack_ns (worst over both corners) and violations (routing DRC plus antenna
violations of the routed design). A flow that fails, or a report line that is missing, exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIB = "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
TIMEOUT = 1800  # s, for the whole flow


class FlowError(Exception):
    pass


def last_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the flow's reports")
    return float(found[-1])


def run(out):
    work = out / "orfs"
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_DIR={FLOW}",
               f"WORK_HOME={work}"]
    with open(out / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=TIMEOUT)
    if done.returncode:
        raise FlowError(f"the flow exited with {done.returncode}; see {out / 'flow.log'}")
    base = "sky130hd/kutpulse_sequencer/base"
    results, logs = work / "results" / base, work / "logs" / base
    env.update(RESULTS=str(results),
               SLOW_LIB_FILE=LIB.format(pdk=os.environ["PDK_ROOT"], corner=CORNERS["slow"]),
               FAST_LIB_FILE=LIB.format(pdk=os.environ["PDK_ROOT"], corner=CORNERS["fast"]))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], capture_output=True,
                          text=True, env=env, timeout=600)
    (out / "report.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"the timing report exited with {done.returncode}; see {out / 'report.log'}")
    report = done.stdout
    setup = [last_number(report, rf"setup_slack_{c} = (-?[\d.]+)", f"setup slack at {c}") for c in CORNERS]
    hold = [last_number(report, rf"hold_slack_{c} = (-?[\d.]+)", f"hold slack at {c}") for c in CORNERS]
    antenna = (last_number(report, r"Found (\d+) net violations", "antenna net count")
               + last_number(report, r"Found (\d+) pin violations", "antenna pin count"))
    drc = last_number((logs / "5_2_route.log").read_text(), r"Number of violations = (\d+)", "routing DRC count")
    return min(setup), min(hold), int(drc + antenna), setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kutpulse.flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        setup, hold, violations, each_setup, each_hold = run(out)
    except (FlowError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, s, h in zip(CORNERS, each_setup, each_hold):
        print(f"# {corner} ({CORNERS[corner]}): setup {s:.4f} ns, hold {h:.4f} ns", file=sys.stderr)
    print("# a path into a latch that borrows time from its open phase is reported as met at zero setup slack",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
