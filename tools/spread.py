#!/usr/bin/env python3
"""Spread of named figures over the sample lines of a recorded run: tools/spread.py FILE NAME..."""
import re
import statistics
import sys


def main():
    path, names = sys.argv[1], sys.argv[2:]
    values = {name: [] for name in names}
    with open(path) as record:
        for line in record:
            if not re.match(r"^tt_sample_\d+:", line):
                continue
            for name in names:
                found = re.search(rf"\b{name} = (\S+)", line)
                if found is None:
                    sys.exit(f"{path}: sample line without {name}: {line.strip()}")
                values[name].append(float(found.group(1)))

    for name in names:
        if len(values[name]) < 2:
            sys.exit(f"{path}: fewer than two samples of {name}")
        figures = values[name]
        print(f"{name} over {len(figures)} samples: min {min(figures):.3f}, max {max(figures):.3f}, "
              f"mean {statistics.mean(figures):.3f}, standard deviation {statistics.stdev(figures):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
