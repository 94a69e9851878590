#!/usr/bin/env python3
import re
import sys


def main(path):
    points = {}
    for line in open(path):
        match = re.match(r"point\s+(\d+)\s+out\s+(\S+)", line)
        if match:
            points[int(match.group(1))] = float(match.group(2))
    if len(points) != 11:
        print(f"sac: expected 11 points of h(a), found {len(points)}", file=sys.stderr)
        return 1

    values = [points[n] for n in range(11)]
    rises = [later - earlier for earlier, later in zip(values, values[1:])]
    print(f"out_zero_na = {values[0] * 1e9:.4f}")
    print(f"out_full_na = {values[-1] * 1e9:.4f}")
    print(f"min_rise_na = {min(rises) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
