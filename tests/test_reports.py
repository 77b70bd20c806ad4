import json
import subprocess
import sys
from pathlib import Path

import pytest
from benchlib import HANG_S

from patlo import reports, rules, sweep

ROOT = Path(__file__).resolve().parents[1]

# the rule measure reads a sweep table, a pending list and a report, and never loads the
# sweep or the command line
ALONE = """
import json, sys
from patlo import rules
out, pending, report = sys.argv[1:4]
assert rules.main(["--sweep", out, "--pending", pending]) == 2
assert rules.read_pending(pending) == {"pair": "listed"}
assert rules.deck_verdicts([report], ["pair"]) == {"pair": ["M1.e"]}
print(json.dumps(sorted(m for m in sys.modules if m.startswith("patlo"))))
"""


def test_rule_measure_loads_neither_sweep_nor_cli(tmp_path):
    out = tmp_path / "sweep"
    out.mkdir()
    (out / "table.txt").write_text(reports.format_table([("pair", "refused", "refused", "x")]))
    pending = tmp_path / "pending"
    pending.write_text("patlo:rules:pair  listed\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {
        "drc": {"status": "fail", "items": [{"name": "pair/M1.e", "status": "fail"}]},
        "lvs": {"status": "pass", "items": [{"name": "pair", "status": "pass"}]}}}))
    run = subprocess.run([sys.executable, "-c", ALONE, str(out), str(pending), str(report)],
                         cwd=ROOT, capture_output=True, text=True, timeout=HANG_S)
    assert run.returncode == 0, run.stderr
    loaded = json.loads(run.stdout.splitlines()[-1])
    assert "patlo.rules" in loaded and "patlo.reports" in loaded
    assert "patlo.sweep" not in loaded and "patlo.cli" not in loaded


def test_sweep_and_rules_read_with_one_module():
    for name in ("pending_rows", "read_report", "drc_status", "lvs_status", "format_table", "read_table"):
        assert getattr(sweep, name) is getattr(reports, name)
    assert rules.read_report is reports.read_report
    assert sweep.SweepError is reports.ReportError


@pytest.mark.parametrize("text, error", [("", "no 'name expect outcome reason' header"),
                                         ("name expect outcome reason\n", "no rows"),
                                         ("name expect outcome reason\npair clean lost\n", "garbled row")])
def test_garbled_table_fails(tmp_path, text, error):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(reports.ReportError, match=error):
        reports.read_table(str(tmp_path))
