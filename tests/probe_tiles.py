"""Random tiles of `patlo tile`, judged by signoff's drc and lvs: a score, not a gate.
Every draw is one the CLI accepts or refuses; the score counts tiled, refused, clean and dirty.
Run: make probe-tiles   (or: python tests/probe_tiles.py --seed 1 --count 150)
"""
import argparse
import json
import os
import random
import subprocess
import sys
from collections import Counter

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from patlo import reports, sweep  # noqa: E402

LEAST = {"sg13_hv_nmos": (0.3, 0.45), "sg13_hv_pmos": (0.3, 0.4), "rhigh": (0.5, 0.96), "rppd": (0.5, 0.5),
         "cap_cmim": (2.4, 2.4)}
MOST = {"sg13_hv_nmos": (30, 20), "sg13_hv_pmos": (30, 20), "rhigh": (15, 200), "rppd": (15, 200),
        "cap_cmim": (75, 75)}
SIGNOFF_HANG_S = 4 * 3600
RING = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap", "rhigh": "ptap", "rppd": "ptap", "cap_cmim": None}


def size(rnd, lo, hi):
    """The least size, a few grid steps above it, or anywhere up to hi, on the 5 nm grid."""
    r = rnd.random()
    if r < 0.3:
        return lo
    if r < 0.45:
        return round(lo + 0.005 * rnd.randint(1, 20), 3)
    return round(lo + 0.005 * rnd.randint(0, int((hi - lo) / 0.005)), 3)


def pattern(rnd, letters):
    rows = rnd.choice([1, 1, 2, 2, 3])
    length = rnd.randint(max(1, -(-letters // rows)), 5)
    names = [chr(ord("A") + i) for i in range(letters)]
    while True:
        grid = ["".join(rnd.choice(names) for _ in range(length)) for _ in range(rows)]
        if set("".join(grid)) == set(names):
            return "/".join(grid)


def draw(rnd):
    kind = rnd.choice(["pair", "pair", "mirror", "array", "array"])
    dev = rnd.choice(list(LEAST) if kind == "array" else ["sg13_hv_nmos", "sg13_hv_pmos"])
    w = size(rnd, LEAST[dev][0], MOST[dev][0])
    l = size(rnd, LEAST[dev][1], MOST[dev][1])
    args = [kind, "--dev", dev, "--w", "%g" % w, "--l", "%g" % l]
    if kind == "mirror":
        args += ["--ratio", "%d:%d" % (rnd.randint(1, 4), rnd.randint(1, 6))]
    else:
        p = pattern(rnd, 2 if kind == "pair" else rnd.randint(1, 3))
        args += ["--units", str(len(p.replace("/", "")) * rnd.randint(1, 4)), "--pattern", p]
    args += ["--dummies", str(rnd.choice([0, 1, 2, 3, 4]))]
    if RING[dev]:
        args += ["--ring", RING[dev]]
    return args


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--count", type=int, default=150)
    ap.add_argument("--out", default="build/probe")
    a = ap.parse_args(argv)
    cells = os.path.join(a.out, "cells")
    os.makedirs(cells, exist_ok=True)
    for f in os.listdir(cells):
        os.unlink(os.path.join(cells, f))

    rnd = random.Random(a.seed)
    tiled, refused = [], Counter()
    for i in range(a.count):
        case = sweep.Case("probe%03d" % i, "clean", draw(rnd), i + 1)
        r = sweep.run_case(case, cells)
        if r.outcome == "tiled":
            tiled.append(case)
        elif r.outcome == "refused":
            refused[r.reason.split(": ")[2] if r.reason.count(": ") > 1 else "?"] += 1
            print("refused = %s %s (%s)" % (case.name, " ".join(case.args), r.reason))
        else:
            print("crashed = %s %s (%s)" % (case.name, " ".join(case.args), r.reason))
            return 1

    config = os.path.join(a.out, "probe.toml")
    with open(config, "w") as f:
        f.write('kind = "analog"\nkit = "ihp-sg13g2"\nname = "probe"\n[library]\ncells = %s\n'
                'layout = "%s/{cell}.gds"\nschematic = "%s/{cell}.spice"\n'
                % (json.dumps([c.name for c in tiled]), cells, cells))
    try:
        subprocess.run(["signoff", "run", config, "--only", "drc,lvs"], stdout=subprocess.DEVNULL,
                       timeout=SIGNOFF_HANG_S)
    except subprocess.TimeoutExpired:
        sys.exit("probe: signoff still running after %d s; taken to hang" % SIGNOFF_HANG_S)
    report = os.path.join("build", "signoff", "probe", "report.json")
    checks = reports.read_report(report)
    dirty = 0
    for case in tiled:
        drc, rules = reports.drc_status(checks, case.name, report)
        lvs = reports.lvs_status(checks, case.name, report)
        if drc != "pass" or lvs != "pass":
            dirty += 1
            print("dirty = %s %s (drc %s %s, lvs %s)" % (case.name, " ".join(case.args), drc,
                                                      " ".join(rules), lvs))
    print("probe_seed = %d" % a.seed)
    print("probe_draws = %d" % a.count)
    print("probe_tiled = %d" % len(tiled))
    for reason, n in sorted(refused.items()):
        print("probe_refused_%s = %d" % (reason.split()[0].rstrip(":"), n))
    print("probe_clean = %d" % (len(tiled) - dirty))
    print("probe_dirty = %d" % dirty)
    return 0


if __name__ == "__main__":
    sys.exit(main())
