"""Figures of the flow run: routing violations and worst slack."""

import re
import sys

SLACK = re.compile(r"^corner (\w+) (setup|hold) (\S+)$")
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


def main(drc_path, slack_path):
    with open(drc_path) as handle:
        violations = route_violations(handle.read())
    with open(slack_path) as handle:
        setup, hold = worst_slack(handle.read())
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
