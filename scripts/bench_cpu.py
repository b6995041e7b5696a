"""Bench CPU report"""

import re
import sys
from pathlib import Path

# Command benches print NAME_cpu_s; the plain decks print no CPU figure
FIGURE = re.compile(r"(?m)^\s*(\w*cpu_s)\s*=\s*([0-9.eE+-]+)\s*$")


def run_cpu(log):
    """Return the CPU seconds that one run's log prints, or None."""
    text = log.read_text(errors="replace")
    found = FIGURE.findall(text)
    if not found:
        return None

    # Take the whole bench's figure, the largest of the running totals printed
    return max(float(value) for _, value in found)


def main(root):
    logs = sorted(path for path in Path(root).glob("*/**/*.log")
                  if path.name in ("command.log", "run.log") and "/spec/" in str(path))
    if not logs:
        sys.exit(f"no bench logs under {root}")
    total = 0.0
    missing = 0
    for log in logs:
        seconds = run_cpu(log)
        where = log.parent.relative_to(root)
        if seconds is None:
            missing += 1
            print(f"  {where}: no CPU figure printed")
            continue
        total += seconds
        print(f"  {where}: {seconds:.0f}")
    print(f"  total over {len(logs) - missing} runs: {total:.0f} s ({total / 60:.0f} min of one thread)")
    if missing:
        print(f"  {missing} runs printed no CPU figure, so the total leaves them out")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
