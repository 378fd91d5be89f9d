"""Figures of the flow run: routing violations and worst slack."""

import re
import sys

SLACK = re.compile(r"^corner (\w+) (setup|hold) (\S+)$")
CLOCK = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")
CORNERS = ("slow", "fast")


def route_violations(text):
    """Count the violations listed in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if line.strip().startswith("violation type"):
            count += 1
    return count


def worst_slack(text):
    """Return the worst setup and hold slack in ns over both corners."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            corner, kind, value = match.groups()
            found[(corner, kind)] = float(value)
    expected = {(corner, kind) for corner in CORNERS for kind in ("setup", "hold")}
    missing = expected - found.keys()
    if missing:
        raise ValueError(f"slack log lacks {sorted(missing)}")
    setup = min(found[(corner, "setup")] for corner in CORNERS)
    hold = min(found[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def child_cpu_seconds(text):
    """CPU seconds of the children, from the two lines that the shell's times builtin prints."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise ValueError(f"times output is not two lines of user and system time: {text!r}")
    seconds = 0.0
    for field in lines[1]:
        match = CLOCK.match(field)
        if not match:
            raise ValueError(f"cannot read {field!r} as minutes and seconds")
        seconds += 60 * int(match.group(1)) + float(match.group(2))
    return seconds


def print_time(times_path, wall_seconds):
    """Print the flow's CPU and wall time as every bench does."""
    with open(times_path) as handle:
        cpu = child_cpu_seconds(handle.read())
    print(f"flow: {cpu / 60:.1f} CPU-minutes, {wall_seconds / 60:.1f} minutes wall")


def main(drc_path, slack_path):
    with open(drc_path) as handle:
        violations = route_violations(handle.read())
    with open(slack_path) as handle:
        setup, hold = worst_slack(handle.read())
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "time":
        print_time(sys.argv[2], float(sys.argv[3]))
    else:
        main(sys.argv[1], sys.argv[2])
