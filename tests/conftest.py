"""Known misses of the product code, listed in tests/misses.txt as `test id  reason`.

Each listed test is marked xfail(strict=True): it must keep failing, and one that starts to pass
fails the run until its line is taken off the list. A listed id that names no collected test
(a stale list) fails the run too. A parametrized test is listed by its full id
(tests/test_x.py::test_name[case]) or by its bare name for every case.
"""
from pathlib import Path

import pytest

MISSES_FILE = Path(__file__).with_name("misses.txt")


def read_misses(path=MISSES_FILE):
    """{test id: reason}; '#' starts a comment line, blank lines are ignored."""
    out = {}
    if not path.is_file():
        raise pytest.UsageError("%s is missing; it lists known misses (may be empty)" % path.name)
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or "::" not in parts[0]:
            raise pytest.UsageError("misses.txt line %d: want `tests/test_x.py::test_name  reason`"
                                    % n)
        if parts[0] in out:
            raise pytest.UsageError("misses.txt line %d: %s listed twice" % (n, parts[0]))
        out[parts[0]] = parts[1].strip()
    return out


def _node_selected_files(config):
    """Files named in the command line down to a test (file.py::name): only part of such a file
    is collected, so its listed ids are not checked for staleness."""
    out = set()
    for a in config.args:
        if "::" in a:
            p = Path(a.split("::")[0]).resolve()
            try:
                out.add(p.relative_to(config.rootpath).as_posix())
            except ValueError:
                out.add(p.as_posix())
    return out


def pytest_configure(config):
    config._patlo_misses = read_misses()


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    # tryfirst: see the whole collection before -k, -m or --deselect drop items
    misses = config._patlo_misses
    used = set()
    files = set()
    for item in items:
        files.add(item.nodeid.split("::")[0])
        for key in (item.nodeid, item.nodeid.split("[")[0]):
            if key in misses:
                used.add(key)
                item.add_marker(pytest.mark.xfail(reason="misses.txt: " + misses[key], strict=True))
                item.user_properties.append(("patlo_miss", key))
                break
    partial = _node_selected_files(config)
    # stale: the listed file is gone, or it was collected whole and the id matched nothing
    stale = sorted(k for k in misses if k not in used and
                   (not (config.rootpath / k.split("::")[0]).is_file()
                    or k.split("::")[0] in files - partial))
    if stale:
        raise pytest.UsageError("tests/misses.txt lists ids that match no collected test "
                                "(stale list): %s" % ", ".join(stale))


# nodeid -> (listed id, what happened), filled as listed tests run
OUTCOMES = {}


def pytest_runtest_logreport(report):
    key = dict(report.user_properties).get("patlo_miss")
    if key is None or report.when != "call":
        return
    if hasattr(report, "wasxfail"):
        state = "still fails"
    elif report.failed:
        state = "PASSES NOW: take it off misses.txt"
    else:
        state = report.outcome
    OUTCOMES[report.nodeid] = (key, state)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    misses = config._patlo_misses
    tr = terminalreporter
    tr.section("misses (tests/misses.txt): %d listed" % len(misses))
    if not misses:
        tr.write_line("none")
        return
    for key, reason in misses.items():
        tr.write_line("%s  %s" % (key, reason))
        for nodeid, (k, state) in sorted(OUTCOMES.items()):
            if k == key:
                tr.write_line("    %s: %s" % (nodeid, state))
