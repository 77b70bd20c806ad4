import pytest

from patlo.ldo import attempt as T

MET = "row psrr_1k, met on the schematic: 47.6 dB (at least 40) at ss_hot cload=100p iload=2m; 42 values from 47.6 to 57.6"
MISSED = ("row phase_margin, missed on the schematic: -47.3422 deg (at least 45) at ss_cold cload=20p iload=0; "
          "42 values from -47.342 to 97.202, 2 outside")
NETLIST = ("Xvg_filter_r VIN VG_F VSS ldo_vg_filter_r\n"
           "Xmiller_cap VC VOUT ldo_miller_cap\n")


def rows(met=True, value=1.0, skip=()):
    return {name: (met, value, "tt") for name in T.ROWS if name not in skip}


def faults(survives=()):
    return {(f, c): ((f, c) in survives, 30.0, c) for f in T.FAULTS for c in T.CORNERS}


def test_rows_read_met_and_missed():
    got = T.parse_rows("psrr tt: psrr_1k_db=50\n%s\n%s\n" % (MET, MISSED))
    assert got["psrr_1k"] == (True, 47.6, "ss_hot cload=100p iload=2m")
    assert got["phase_margin"] == (False, -47.3422, "ss_cold cload=20p iload=0")


@pytest.mark.parametrize("line", ["row psrr_1k, met on the schematic 47.6 dB",
                                  "row psrr_1k, met on the schematic: lots dB (at least 40) at tt; 1 value"])
def test_garbled_row_line_fails(line):
    with pytest.raises(T.AttemptError, match="signoff sim") as e:
        T.parse_rows(line)
    assert "\n" not in str(e.value)


def test_row_printed_twice_fails():
    with pytest.raises(T.AttemptError, match="twice"):
        T.parse_rows(MET + "\n" + MET)


@pytest.mark.parametrize("fault,want", [("filter_short", "Rfilter_short VIN VG_F 1\n"),
                                        ("miller_open", "Xmiller_cap VC MILLER_OPEN ldo_miller_cap\n"
                                                        "Rmiller_open MILLER_OPEN VSS 1e12\n")])
def test_fault_netlists(fault, want):
    assert want in T.fault_netlist(NETLIST, fault)


@pytest.mark.parametrize("text", ["", NETLIST + NETLIST])
def test_fault_without_exactly_one_line_fails(text):
    with pytest.raises(T.AttemptError, match="not one"):
        T.fault_netlist(text, "miller_open")


def test_kept_when_every_row_and_fault_holds():
    assert T.judge(rows(), rows(), faults()) == (True, [])


@pytest.mark.parametrize("order", ["base_met", "base_missed"])
def test_a_row_lost_drops_the_attempt_and_a_row_never_met_does_not(order):
    base, attempt = rows(), rows()
    if order == "base_met":
        attempt["psrr_1k"] = (False, 39.9, "ss_hot")
        kept, reasons = T.judge(base, attempt, faults())
        assert not kept and reasons == ["psrr_1k missed (39.9 at ss_hot)"]
    else:
        base["release_peak"] = (False, 1.79, "ss_hot")
        attempt["release_peak"] = (False, 1.33, "tt")
        assert T.judge(base, attempt, faults()) == (True, [])


def test_a_fault_surviving_at_one_corner_drops_the_attempt():
    kept, reasons = T.judge(rows(), rows(), faults(survives={("filter_short", "ss_cold")}))
    assert not kept and reasons == ["fault filter_short survives at ss_cold (psrr_1k 30)"]


def test_a_row_or_corner_without_a_figure_fails():
    with pytest.raises(T.AttemptError, match="no figure for row undershoot"):
        T.judge(rows(), rows(skip=("undershoot",)), faults())
    f = faults()
    del f[("miller_open", "fs")]
    with pytest.raises(T.AttemptError, match="no figure at fs"):
        T.judge(rows(), rows(), f)


def test_garbled_spec_fails_with_one_line_and_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.yaml"
    bad.write_text("compensation: cascode\nname: ldo\n: :\n")
    out = tmp_path / "run"
    assert T.main(["--spec", str(bad), "--base", T.ROOT + "/specs/ldo_ssr.yaml", "--out", str(out)]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith("attempt: spec:") and "\n" not in err
    assert not out.exists()


def test_a_row_not_measured_reads_as_not_met():
    line = ("row startup, not measured: 2 of 56 runs gave no value: at ss_cold cload=20p iload=0 restart=0 "
            "tramp=10u, ngspice: doAnalyses: TRAN:  Timestep too small; see x/run.log")
    got = T.parse_rows(line)["startup"]
    assert got[0] is False and got[2] == "2 of 56 runs gave no value: at ss_cold cload=20p iload=0 restart=0 tramp=10u"
    attempt = rows()
    attempt["startup"] = got
    kept, reasons = T.judge(rows(), attempt, faults())
    assert not kept and reasons[0].startswith("startup not measured (2 of 56 runs")


def test_reread_of_a_folder_without_outputs_fails(tmp_path, capsys):
    rc = T.main(["--spec", T.ROOT + "/specs/ldo_ssr_cascode.yaml", "--base", T.ROOT + "/specs/ldo_ssr.yaml",
                 "--out", str(tmp_path / "none"), "--reread"])
    assert rc == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith("attempt: cannot read ") and "\n" not in err


@pytest.mark.parametrize("name,kept", [("psrr_1m", True), ("psrr_1k", False)])
def test_only_a_binding_row_lost_drops_the_attempt(name, kept):
    attempt = rows()
    attempt[name] = (False, 19.9, "ff_hot")
    assert T.judge(rows(), attempt, faults())[0] is kept


def test_reread_returns_the_rows_and_the_faults(tmp_path):
    lines = {"filter_short": MET, "miller_open": MISSED}
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "sim.txt").write_text(MET + "\n")
    for fault in T.FAULTS:
        (tmp_path / fault).mkdir()
        for corner in T.CORNERS:
            (tmp_path / fault / ("sim_%s.txt" % corner)).write_text(lines[fault] + "\n")
    rows, faults = T.measure(T.ROOT + "/specs/ldo_ssr.yaml", str(tmp_path), 1, reread=True)
    assert rows == T.parse_rows(MET)
    assert faults == {(fault, corner): T.parse_rows(lines[fault])[T.FAULTS[fault][1]]
                      for fault in T.FAULTS for corner in T.CORNERS}
