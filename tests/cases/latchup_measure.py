# Bounds of the latch-up measure on literal areas

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rules"))
import latchup  # noqa: E402

# Count the splits that measure makes
splits = 0
halves = latchup.halves


def counted(cell):
    global splits
    splits += 1
    return halves(cell)


latchup.halves = counted

# Two ties that end at x = 0 and x = 100 and a 60 x 10 area between them, whose farthest point
# lies 50 from both, measured to a tolerance of 5
ENDS = ([db.DBox(25, 0, 85, 10)], [db.DBox(-10, 0, 0, 10), db.DBox(100, 0, 110, 10)], 5, 0.001)

# A 4000 x 2 strip whose one near tie lies at its left end
STRIP = ([db.DBox(0, 0, 4000, 2)], [db.DBox(-10, 0, 0, 2), db.DBox(5000, 0, 5010, 2)], 1e-4, 1e-6)


def ridge(length):
    """An area in nm whose middle line lies exactly 20 um from two long ties, one below it and one
    above, as main() hands it to measure."""
    area = db.DBox(0, 0, length * 1000, 2000)
    ties = [db.DBox(-100000, -30000, length * 1000 + 100000, -18850),
            db.DBox(-100000, 21150, length * 1000 + 100000, 40000)]
    return [area], ties, latchup.TOLERANCE / 0.001, latchup.VERDICT_TOLERANCE / 0.001


CASES = {
    "ends_50.5": (ENDS, 50.5),
    "ends_49.5": (ENDS, 49.5),
    "strip": (STRIP, 20),
    "ridge_10um": (ridge(10), latchup.LIMIT / 0.001),
    "ridge_100um": (ridge(100), latchup.LIMIT / 0.001),
}


def main(name):
    (pieces, ties, tolerance, verdict_tolerance), limit = CASES[name]
    try:
        low, high, x, y = latchup.measure(pieces, ties, limit, tolerance, verdict_tolerance)
    except latchup.MeasureError as error:
        print(f"{name}: error {error} after {splits} splits of at most {latchup.SPLITS}")
        return 1
    verdict = "fails" if latchup.fails(low, high, limit, verdict_tolerance) else "passes"
    print(f"{name}: low {low!r} high {high!r} at ({x!r}, {y!r}) limit {limit!r} {verdict} "
          f"after {splits} splits of at most {latchup.SPLITS}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
