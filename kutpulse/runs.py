import math
import os
import re
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

# A run that signoff has not ended by then is stopped and counts as failed. signoff's own limit for a
# simulation is 60 minutes, which is longer than this target may take.
RUN_TIMEOUT = 45 * 60  # s

PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


class RunError(RuntimeError):
    pass


@dataclass
class Run:
    config: str
    bench: str
    corner: str
    out: Path
    expected: tuple
    status: int = None
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    fault: str = ""
    schematic: bool = True  # every cell from its schematic, or clkbuf and bias from their extractions

    @property
    def command(self):
        view = ["--schematic"] if self.schematic else []
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0", *view,
                "--out", str(self.out)]

    @property
    def log(self):
        return self.out.parent / f"{self.out.name}.log"

    @property
    def recorded(self):
        return not self.fault

    def misses(self):
        return [row for row in self.rows if row[1].startswith("missed")]


# ONE RUN

def parse_range(text):
    low, _, high = text.partition("..")
    high = re.sub(r"\(.*$", "", high)
    values = (float(low), float(high or low))
    if not all(map(math.isfinite, values)):
        raise ValueError(text)
    return values


def read_output(run, text):
    label = f"{run.bench} {run.corner}: "
    lines = [line[len(label):] for line in text.splitlines() if line.startswith(label)]
    if not lines:
        raise RunError("signoff printed no figures")
    for name, value in PAIR.findall(lines[0]):
        try:
            run.figures[name] = parse_range(value)
        except ValueError:
            raise RunError(f"{name} has no number ({value}): {lines[0][:300]}") from None
    missing = [name for name in run.expected if name not in run.figures]
    if missing:
        raise RunError(f"no value of {', '.join(missing)}: {lines[0][:300]}")

    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            run.rows.append(match.groups())
    unmeasured = [row for row in run.rows if not row[1].startswith(("met", "missed", "measured"))]
    if unmeasured:
        raise RunError("; ".join(f"row {name} {status}: {detail}" for name, status, detail in unmeasured))


def descendants(pid):
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        children.setdefault(int(fields[1]), []).append(int(entry.name))
    found, waiting = [], [pid]
    while waiting:
        for child in children.get(waiting.pop(), []):
            found.append(child)
            waiting.append(child)
    return found


def stop(process):
    # signoff starts ngspice in a session of its own, so the whole tree is stopped by process id.
    for pid in [process.pid] + descendants(process.pid):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def simulate(run):
    run.out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    process = subprocess.Popen(run.command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        text, _ = process.communicate(timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        stop(process)
        text, _ = process.communicate()
        run.fault = f"stopped after {RUN_TIMEOUT / 60:.0f} minutes"
    run.status = process.returncode
    run.seconds = time.monotonic() - start
    run.log.write_text(" ".join(run.command) + "\n" + text)

    if not run.fault:
        try:
            read_output(run, text)
        except RunError as error:
            run.fault = str(error)
    return run


def simulate_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run in pool.map(simulate, runs):
            state = "failed: " + run.fault if run.fault else f"{len(run.misses())} rows missed"
            print(f"{run.bench} {run.corner}: {run.seconds / 60:.1f} min, {state}", flush=True)
    return runs


# TABLES

def show(values, digits=4):
    low, high = values
    if f"{low:.{digits}g}" == f"{high:.{digits}g}":
        return f"{low:.{digits}g}"
    return f"{low:.{digits}g} to {high:.{digits}g}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("-" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def failures(runs):
    broken = [run for run in runs if not run.recorded]
    for run in broken:
        print(f"FAILED {run.bench} {run.corner}: {run.fault} (log {run.log})")
    return broken
