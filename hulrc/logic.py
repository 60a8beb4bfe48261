"""Runs and readers for the logic's benches and its stock-flow run."""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

COUNT_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TIMING_LINE = re.compile(r"^slack_ns\s+(setup|hold)\s+(\w+)\s+(\S+)\s*$")


class ToolError(RuntimeError):
    """A tool that could not build or run."""


def work_folder(name):
    """The bench's own folder under $SIGNOFF_DIR, or a fresh temporary one."""
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        folder = Path(base) / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    return Path(tempfile.mkdtemp(prefix=f"hulrc_{name}_"))


def run(command, log, cwd=None, env=None, timeout=600):
    """Run a tool, keep its output in log, and return it; a failed run raises."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as expired:
        raise ToolError(f"{command[0]} ran past {timeout} s") from expired
    except FileNotFoundError as missing:
        raise ToolError(f"{command[0]} is not installed") from missing
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise ToolError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return result.stdout


def read_counts(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def read_slacks(text, corners=("slow", "fast")):
    """Setup and hold slack at each corner from timing.tcl's 'slack_ns CHECK CORNER VALUE' lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack_ns"):
            continue
        match = TIMING_LINE.match(line)
        if not match:
            raise ValueError(f"unread timing line: {line!r}")
        check, corner, value = match.groups()
        slack = float(value)
        if not math.isfinite(slack):
            raise ValueError(f"{check} slack at {corner} is {value}")
        if (check, corner) in slacks:
            raise ValueError(f"{check} slack at {corner} printed twice")
        slacks[(check, corner)] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (check, corner) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks):
    """The key and value of the least slack."""
    if not slacks:
        raise ValueError("no slacks")
    key = min(slacks, key=slacks.get)
    return key, slacks[key]


def read_metrics(path, keys):
    """Numbers from an ORFS metrics JSON; a missing file, key or number raises."""
    with open(path) as stream:
        metrics = json.load(stream)
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ValueError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(path):
    """Detailed-route DRC errors plus nets with antenna violations."""
    values = read_metrics(path, ROUTE_KEYS)
    for key, value in values.items():
        if value < 0 or value != int(value):
            raise ValueError(f"{path}: {key} is {value}, not a count")
    return int(sum(values.values()))


def bench(name, main):
    """Run a bench's main; a failed run prints its reason and exits non-zero."""
    try:
        main()
    except (ToolError, ValueError, OSError, KeyError) as failure:
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
