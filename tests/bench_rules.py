import os
import sys
import tempfile
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from patlo import primitives as P  # noqa: E402
from patlo import rules  # noqa: E402
from patlo.kit import Kit  # noqa: E402
from patlo.tiler import Tiler  # noqa: E402

# the arrays of bench_tiler.py, measured by patlo check rules; a benchmark, not a test
SIZES = (256, 1024, 4096)


def run(units, tiler, kit, folder, repeat=3):
    """Least of `repeat` measures, in seconds, and the result."""
    name = "bench%d" % units
    desc = P.UnitArray("sg13_hv_nmos", units, "AB/BA", 0, name=name, ring="ptap", w=1, l=1)
    path = os.path.join(folder, name + ".gds")
    tiler.place(desc).write(path)
    best = None
    for _ in range(repeat):
        t0 = time.perf_counter()
        result = rules.measure(path, name, kit)
        t = time.perf_counter() - t0
        best = t if best is None else min(best, t)
    return best, result


def main():
    tiler, kit = Tiler(), Kit()
    per = {}
    with tempfile.TemporaryDirectory() as folder:
        run(16, tiler, kit, folder, 1)
        for n in SIZES:
            t, result = run(n, tiler, kit, folder)
            per[n] = t / n
            print("measure_%d_units_s = %.3f" % (n, t))
            print("per_unit_%d_ms = %.3f" % (n, 1e3 * per[n]))
            print("lu_b_%d_um = %.3f" % (n, result.lu.largest))
    print("per_unit_ratio_%d_to_%d = %.2f" % (SIZES[-1], SIZES[0], per[SIZES[-1]] / per[SIZES[0]]))


if __name__ == "__main__":
    main()
