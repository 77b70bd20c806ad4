"""Tiler benchmark (doc/ci-time.md): time per unit to place a two-row array of sg13_hv_nmos
units with a ptap ring, at 256, 1,024 and 4,096 units. A benchmark, not a test: it prints
name = value and gates nothing.
Run: make bench-tiler   (or: python tests/bench_tiler.py)
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from patlo import primitives as P  # noqa: E402
from patlo.tiler import Tiler  # noqa: E402

SIZES = (256, 1024, 4096)


def run(units, tiler, repeat=3):
    """Least of `repeat` placements, in seconds."""
    desc = P.UnitArray("sg13_hv_nmos", units, "AB/BA", 0, name="bench%d" % units, ring="ptap",
                       w=1, l=1)
    best = None
    for _ in range(repeat):
        t0 = time.perf_counter()
        tiler.place(desc)
        t = time.perf_counter() - t0
        best = t if best is None else min(best, t)
    return best


def main():
    tiler = Tiler()
    run(16, tiler, 1)                  # loads the PCell library once, outside the timing
    per = {}
    for n in SIZES:
        t = run(n, tiler)
        per[n] = t / n
        print("tile_%d_units_s = %.3f" % (n, t))
        print("per_unit_%d_ms = %.3f" % (n, 1e3 * per[n]))
    print("per_unit_ratio_%d_to_%d = %.2f" % (SIZES[-1], SIZES[0], per[SIZES[-1]] / per[SIZES[0]]))


if __name__ == "__main__":
    main()
