#!/usr/bin/env python3
"""Fails a leaf netlist that xschem wrote with a missing symbol or an unlabelled net."""

import re
import sys


def problems(text):
    found = []
    if not re.search(r"(?m)^\.subckt\s+\S+", text):
        found.append("no .subckt line")
    for line in text.splitlines():
        if "IS MISSING" in line:
            found.append(line.strip("* "))
    for net in sorted(set(re.findall(r"(?m)(?<=\s)(net\d+)(?=\s)", text))):
        found.append(f"unlabelled net {net}: a device pin is not on a label")
    return found


def main(paths):
    failed = False
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        for problem in problems(text):
            print(f"{path}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
