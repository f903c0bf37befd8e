import argparse
import json
import math
import sys
from pathlib import Path

TOLERANCE_UM = 0.005


def fail(message):
    sys.exit(f"pin_access_compare: {message}")


# INPUTS
def read_openroad(path):
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path}: not a text file")
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            x, y = float(fields[2]), float(fields[3])
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ValueError
        except ValueError:
            fail(f"{path}:{number}: expected CELL PIN x y, got {line.strip()!r}")
        points.setdefault((fields[0], fields[1]), []).append((x, y))
    if not points:
        fail(f"{path}: no access points")
    return points


def read_checker(path):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except ValueError as error:
        fail(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        fail(f"{path}: expected {{CELL: {{PIN: [[x, y], ...]}}}}")
    points = {}
    for cell, pins in data.items():
        if not isinstance(pins, dict):
            fail(f"{path}: {cell} is not an object of pins")
        for pin, pairs in pins.items():
            if not isinstance(pairs, list):
                fail(f"{path}: {cell} {pin} is not a list of points")
            # meso.access also writes the via name as a third element, which is ignored.
            for pair in pairs:
                if (not isinstance(pair, list) or len(pair) not in (2, 3)
                        or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                   and math.isfinite(value) for value in pair[:2])
                        or (len(pair) == 3 and not isinstance(pair[2], str))):
                    fail(f"{path}: {cell} {pin} has a point that is not [x, y] or [x, y, via]: {pair!r}")
            points[(cell, pin)] = [(float(pair[0]), float(pair[1])) for pair in pairs]
    return points


# MATCHING
def close(first, second):
    return all(abs(a - b) <= TOLERANCE_UM for a, b in zip(first, second))


def compare(ours, theirs):
    both, unmatched = [], list(theirs)
    only_ours = []
    for point in ours:
        match = next((other for other in unmatched if close(point, other)), None)
        if match is None:
            only_ours.append(point)
        else:
            unmatched.remove(match)
            both.append(point)
    return both, only_ours, unmatched


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m meso.access_compare",
                                     description="Compare OpenROAD access points with meso.access.")
    parser.add_argument("checker", type=Path, help="JSON file written by meso.access")
    parser.add_argument("--points", type=Path, default=Path("build/pin_access/openroad_points.txt"))
    args = parser.parse_args(arguments)

    openroad = read_openroad(args.points)
    checker = read_checker(args.checker)

    for cell, pin in sorted(openroad.keys() | checker.keys()):
        both, openroad_only, checker_only = compare(sorted(openroad.get((cell, pin), [])),
                                                    sorted(checker.get((cell, pin), [])))
        print(f"{cell} {pin}: both {len(both)}, OpenROAD only {len(openroad_only)}, "
              f"checker only {len(checker_only)}")
        for label, points in (("both", both), ("openroad", openroad_only), ("checker", checker_only)):
            for x, y in points:
                print(f"  {label:8} {x:7.3f} {y:7.3f}")


if __name__ == "__main__":
    main()
