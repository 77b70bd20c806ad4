import collections
import numbers
import os
import re
import signal
import subprocess
import tempfile
import threading

from .. import kit as kitmod

# The specification's corners (signoff/ldo.limits.toml): process, vdd, temp, res, cap.
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ", "typ"),
    "ss_cold": ("ss", 2.7, -40, "wcs", "wcs"),
    "ss_hot": ("ss", 2.7, 125, "bcs", "bcs"),
    "ff_cold": ("ff", 3.6, -40, "wcs", "wcs"),
    "ff_hot": ("ff", 3.6, 125, "bcs", "bcs"),
    "sf": ("sf", 2.7, 27, "typ", "typ"),
    "fs": ("fs", 3.6, 27, "typ", "typ"),
}
# Section suffixes of the kit's cornerMOShv.lib, cornerRES.lib and cornerCAP.lib.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("typ", "bcs", "wcs")
Corner = collections.namedtuple("Corner", "name process vdd temp res cap")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|.*\berror\b:|.*fatal|.*undefined|.*unknown parameter|"
                   r".*could not find|.*no such|.*measure .* failed|.*doAnalyses:)")


class SimError(RuntimeError):
    pass


class Stopped(Exception):
    """A stop by signal: every ngspice run of this process is killed and no new one starts."""

    def __init__(self, signum):
        super().__init__(signal.Signals(signum).name)
        self.signum = signum


# ngspice runs of the slowest deck take minutes; past this a run is taken to hang
HANG_S = 7200
KILL_S = 60

_running = set()
_stopped = threading.Event()
_signum = []
_here = threading.local()


def stop(signum=signal.SIGTERM):
    """Kill every ngspice run of this process and refuse new ones. It takes no lock, so that a
    signal handler may call it in a thread that is itself starting a run."""
    _signum.append(signum)
    _stopped.set()
    for p in list(_running):
        p.kill()


def stopped():
    return _stopped.is_set()


def in_run():
    """True while this thread holds a live ngspice; a stop must then let run() reap it."""
    return getattr(_here, "run", False)


def _check_stopped():
    if _stopped.is_set():
        raise Stopped(_signum[0])


def resolve(corner):
    """A Corner from a name in CORNERS or from a Corner (name, process, vdd, temp, res, cap)."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise SimError("unknown corner '%s'; the specification's are %s" % (corner, ", ".join(CORNERS)))
        return Corner(corner, *CORNERS[corner])
    try:
        c = Corner(*corner)
    except TypeError:
        raise SimError("a corner is a name or (name, process, vdd, temp, res, cap), not %r" % (corner,))
    if not isinstance(c.name, str) or not re.match(r"^[A-Za-z0-9_]+$", c.name):
        raise SimError("corner name %r: want letters, digits and _" % (c.name,))
    if c.process not in PROCESSES:
        raise SimError("corner %s: unknown process '%s'; the kit's are %s"
                       % (c.name, c.process, ", ".join(PROCESSES)))
    for kind, value in (("res", c.res), ("cap", c.cap)):
        if value not in RES_CAP:
            raise SimError("corner %s: unknown %s corner '%s'; the kit's are %s"
                           % (c.name, kind, value, ", ".join(RES_CAP)))
    for kind, value in (("vdd", c.vdd), ("temp", c.temp)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise SimError("corner %s: %s %r is not a number" % (c.name, kind, value))
    return c


def header(corner, params=None):
    """Model sections, temperature and parameters of one corner (vdd from the corner)."""
    c = resolve(corner)
    models = os.path.join(kitmod.kit_root(), "libs.tech", "ngspice", "models")
    p = {"vdd": c.vdd}
    p.update(params or {})
    lines = ["* corner %s" % c.name,
             ".lib '%s/cornerMOShv.lib' mos_%s" % (models, c.process),
             ".lib '%s/cornerRES.lib' res_%s" % (models, c.res),
             ".lib '%s/cornerCAP.lib' cap_%s" % (models, c.cap),
             ".temp %g" % c.temp]
    lines += [".param %s=%s" % (k, v) for k, v in p.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(kitmod.kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for f in OSDI:
        path = os.path.join(osdi, f)
        if not os.path.isfile(path):
            raise SimError("kit osdi file missing: %s" % f)
        lines.append("osdi '%s'" % path)
    return "\n".join(lines) + "\n"


def parse(text, want=()):
    """{name: value} of every `name = number` line; every name in `want` must be there."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [w for w in want if w not in out]
    if missing:
        raise SimError("ngspice printed no %s" % ", ".join(missing))
    return out


def run(deck, want=(), workdir=None):
    """Run one deck text; return (figures, stdout). `want`: figures that must be printed."""
    import shutil
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    d = workdir or tempfile.mkdtemp(prefix="patlo-sim-")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    path = os.path.join(d, "deck.sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=d)

    # a stop kills p through the running set, or is seen here once p is in it
    _check_stopped()
    _here.run = True
    p = None
    try:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
        _running.add(p)
        _check_stopped()
        stdout, stderr = p.communicate(timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise SimError("ngspice still running after %d s in %s; taken to hang" % (HANG_S, d))
    finally:
        if p is not None:
            _running.discard(p)
            if p.poll() is None:
                p.kill()
            try:
                p.wait(timeout=KILL_S)
            except subprocess.TimeoutExpired:
                raise SimError("ngspice %d outlived its kill by %d s in %s" % (p.pid, KILL_S, d))
        _here.run = False
    _check_stopped()
    text = stdout + "\n" + stderr
    with open(os.path.join(d, "run.out"), "w") as f:
        f.write(text)
    if p.returncode != 0:
        raise SimError("ngspice exit %d in %s: %s" % (p.returncode, d, _first_error(text)))
    bad = _first_error(text)
    if bad:
        raise SimError("ngspice error in %s: %s" % (d, bad))
    figures = parse(stdout, want)
    if not figures:
        raise SimError("ngspice printed no figure in %s" % d)
    return figures, stdout


def _first_error(text):
    for line in text.splitlines():
        if "missing .endc" in line.lower():
            return line.strip()
        # the transient fallback leaves an unsettled state, never a DC solution
        if "transient op started" in line.lower():
            return "operating point only by ngspice's transient fallback: " + line.strip()
        if ERROR.match(line) and "warning" not in line.lower():
            return line.strip()
    return ""


def compose(bench_text, corner, params=None, cells=()):
    """A bench deck as signoff would run it: the bench's title line, then the corner's models,
    temperature and parameters, then the cell netlists, then the rest of the bench."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise SimError("a bench deck starts with a title line")
    inc = "".join(".include '%s'\n" % os.path.abspath(c) for c in cells)
    return lines[0] + "\n" + header(corner, params) + inc + "\n".join(lines[1:]) + "\n"


def run_bench(bench_path, corner, params=None, cells=(), want=(), workdir=None):
    if not os.path.isfile(bench_path):
        raise SimError("bench deck missing: %s" % bench_path)
    with open(bench_path) as f:
        text = f.read()
    return run(compose(text, corner, params, cells), want=want, workdir=workdir)
