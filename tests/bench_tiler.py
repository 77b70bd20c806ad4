"""Tiler benchmark (docs/ci-time.md): seconds to place 100 and 1,000 sg13_hv_nmos units.
A benchmark, not a test: it prints name = value and gates nothing.
Run: make bench-tiler   (or: python tests/bench_tiler.py)
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from patlo import primitives as P  # noqa: E402
from patlo.tiler import Tiler  # noqa: E402

# ten rows of ten: each row alternates A and B, each row the last reversed (common centroid)
PATTERN = "/".join(("ABABABABAB" if r % 2 == 0 else "BABABABABA") for r in range(10))


def run(units, tiler):
    desc = P.UnitArray("sg13_hv_nmos", units, PATTERN, 0, name="bench%d" % units, ring="ptap",
                       w=1, l=1)
    t0 = time.perf_counter()
    tiler.place(desc)
    return time.perf_counter() - t0


def main():
    tiler = Tiler()
    run(100, tiler)                     # loads the PCell library once, outside the timing
    t100 = run(100, tiler)
    t1000 = run(1000, tiler)
    print("tile_100_units_s = %.2f" % t100)
    print("tile_1000_units_s = %.2f" % t1000)
    print("ratio_1000_to_100 = %.1f" % (t1000 / t100))


if __name__ == "__main__":
    main()
