"""Deck CPU report"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^deck CPU time ([0-9.]+) s\s*$")


def deck_cpu(folder):
    """Return (deck, CPU seconds) of every ngspice log in a run folder, in the order the decks ran."""
    found = []
    for log in Path(folder).glob("*.log"):
        times = LINE.findall(log.read_text(errors="replace"))
        if times:
            deck = log.with_suffix(".sp")
            started = deck.stat().st_mtime if deck.exists() else log.stat().st_mtime
            found.append((started, log.stem, float(times[-1])))
    return [(name, seconds) for _, name, seconds in sorted(found)]


def main(folder):
    rows = deck_cpu(folder)
    if not rows:
        sys.exit(f"no deck CPU times in {folder}")
    for name, seconds in rows:
        print(f"  {name:24s} {seconds:8.1f} s")
    print(f"  {len(rows)} decks: {sum(seconds for _, seconds in rows):.0f} s")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: deck_cpu.py RUN_FOLDER")
    main(sys.argv[1])
