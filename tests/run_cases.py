#!/usr/bin/env python3
"""Runs the decks in tests/cases through ngspice and holds each printed figure to the deck's expectations.

A deck states what it expects in comment lines:
  * expect NAME VALUE TOLERANCE   the figure NAME must be printed, within TOLERANCE of VALUE
  * expect error                  ngspice must fail or print no figure
Cases named in tests/cases/misses.txt are known misses: they are run and printed, and do not fail.
"""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def expectations(text):
    expected, wants_error = {}, False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "*" and words[1] == "expect":
            if words[2:] == ["error"]:
                wants_error = True
            elif len(words) == 5:
                expected[words[2]] = (float(words[3]), float(words[4]))
            else:
                raise ValueError(f"unreadable expectation: {line!r}")
    return expected, wants_error


def run(deck):
    text = deck.read_text()
    expected, wants_error = expectations(text)
    if not expected and not wants_error:
        return [f"{deck.name}: states no expectation"]
    with tempfile.TemporaryDirectory() as folder:
        copy = pathlib.Path(folder) / deck.name
        copy.write_text(text.replace("$ROOT", str(ROOT)))
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = done.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE)
    if wants_error:
        return [] if failed or not figures else [f"{deck.name}: ran cleanly where it must fail"]
    if failed:
        return [f"{deck.name}: ngspice failed"]
    problems = []
    for name, (value, tolerance) in expected.items():
        if name not in figures:
            problems.append(f"{deck.name}: {name} not printed")
        elif abs(figures[name] - value) > tolerance:
            problems.append(f"{deck.name}: {name} = {figures[name]:g}, expected {value:g} +/- {tolerance:g}")
    return problems


def main(names):
    cases = ROOT / "tests" / "cases"
    misses_file = cases / "misses.txt"
    misses = set(misses_file.read_text().split()) if misses_file.exists() else set()
    decks = [cases / name for name in names] if names else sorted(cases.glob("*.sp"))
    if not decks:
        print("no test decks found")
        return 1
    failures = 0
    for deck in decks:
        problems = run(deck)
        listed = deck.name in misses
        for problem in problems:
            print(("known miss: " if listed else "FAIL: ") + problem)
        if problems and not listed:
            failures += 1
        if not problems:
            print(f"pass: {deck.name}" + (" (listed as a miss, now passing)" if listed else ""))
    print(f"{len(decks)} decks, {failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
