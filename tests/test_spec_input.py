import re
from pathlib import Path

import pytest

from patlo import cli
from patlo.ldo import design, sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specs"
SPEC = ROOT / "specs" / "ldo_ssr.yaml"

# case -> what the error line must name
REFUSED = {
    "no_name": r"spec: needs name\b",
    "name_number": r"spec\.name\b",
    "name_not_cell": r"spec\.name\b",
    "name_kit_device": r"spec\.name\b",
    "ports_no_vsense": r"spec\.ports\b",
    "ea_top_scalar_ratio": r"spec\.ea_top\.ratio\b",
    "ea_top_ratio_three": r"spec\.ea_top\.ratio\b",
    "ea_top_ratio_zero": r"spec\.ea_top\.ratio\b",
    "ea_top_ratio_fraction": r"spec\.ea_top\.ratio\b",
    "ea_top_ratio_huge": r"spec\.ea_top\.ratio\b",
    "ea_load_a_pattern": r"spec\.ea_load_a\b.*\bpattern\b",
    "ea_pair_no_w": r"spec\.ea_pair: needs w\b",
    "ea_pair_pattern_aaaa": r"spec\.ea_pair\b.*\bpattern\b",
    "ea_top_supply_vmid": r"spec\.ea_top_supply\b",
    "no_ea_top_supply": r"spec\.ea_top_supply\b",
    "no_bias_r": r"\bbias_r\b",
    "bias_r_scalar": r"spec\.bias_r\b",
    "pass_w_1e9": r"spec\.pass_array\b.*\bw\b",
    "pass_w_1e9_text": r"spec\.pass_array\.w\b",
    "pass_w_10p0001": r"spec\.pass_array\b.*\bw\b.*grid",
    "pass_w_1000p005": r"spec\.pass_array\b.*\bw\b.*1000 um",
    "pass_w_huge_int": r"spec\.pass_array\.w\b",
    "pass_w_string": r"spec\.pass_array\.w\b",
    "pass_w_bool": r"spec\.pass_array\.w\b",
    "pass_w_negative": r"spec\.pass_array\.w\b",
    "pass_w_inf": r"spec\.pass_array\.w\b",
    "pass_l_under_lmin": r"spec\.pass_array\b.*\bl\b.*Lmin",
    "startup_p_w_under_wmin": r"spec\.startup_p\b.*\bw\b.*Wmin",
    "miller_w_over_mim_g": r"spec\.miller_cap\b.*MIM\.g",
    "vg_filter_c_w_under_wmin": r"spec\.vg_filter_c\b.*\bw\b.*Wmin",
    "divider_l_off_grid": r"spec\.divider\b.*\bl\b.*grid",
    "pass_dev_nmos": r"spec\.pass_array\.dev\b",
    "vg_discharge_dev_nmos": r"spec\.vg_discharge\.dev\b.*sg13_hv_pmos",
    "no_vg_discharge": r"spec: needs vg_discharge\b",
    "miller_dev_rppd": r"spec\.miller_cap\.dev\b",
    "divider_dev_cmim": r"spec\.divider\.dev\b",
    "divider_dev_unknown": r"spec\.divider\.dev\b",
    "follower_units_fraction": r"spec\.follower\.units\b",
    "follower_units_zero": r"spec\.follower\.units\b",
    "follower_pattern_not_dividing": r"spec\.follower\b.*\bpattern\b",
    "divider_dummies_negative": r"spec\.divider\.dummies\b",
    "divider_dummies_bool": r"spec\.divider\.dummies\b",
    "startup_p_pattern_number": r"spec\.startup_p\.pattern\b",
    "pass_pattern_ab": r"spec\.pass_array\b.*\bpattern\b.*\bB\b",
    "divider_pattern_abc": r"spec\.divider\b.*\bpattern\b.*\bC\b",
    "bias_p_pattern_ab": r"spec\.bias_p\b.*\bpattern\b.*\bC\b",
    "misspelt_dummies": r"spec\.bias_r\b.*\bdumies\b",
    "unknown_part_key": r"spec\.pass_array\b.*\bng\b",
    "unknown_top_key": r"spec\b.*\bmiller_res\b",
    "pass_array_twice": r"spec: key 'pass_array' is given twice",
    "divider_w_twice": r"spec: key 'w' is given twice",
    "cascode_no_ea_cascode": r"spec: compensation cascode needs ea_cascode\b",
    "cascode_bias_without_cascode": r"spec: cascode_bias only with compensation: cascode",
    "compensation_misspelt": r"spec\.compensation\b.*cascod",
    "cascode_bias_p_no_d": r"spec\.bias_p\.pattern\b.*lacks D\b",
    "cascode_bias_dev_pmos": r"spec\.cascode_bias\.dev\b",
    "bias_p_d_without_cascode": r"spec\.bias_p\.pattern\b.*has D\b",
    "detector_no_sink": r"spec: the detector needs detector_sink as well$",
    "detector_n_lacks_e": r"spec\.detector_n\.pattern\b.*lacks E\b",
    "detector_cap_dev_nmos": r"spec\.detector_cap\.dev: cap_cmim\b",
    "detector_threshold_equal": r"spec\.detector_sink: the threshold B of 1 units is not above the 1 units\b",
    "adaptive_no_adaptive_p": r"spec: the adaptive bias needs adaptive_p as well$",
    "adaptive_sense_dev_nmos": r"spec\.adaptive_sense\.dev: sg13_hv_pmos\b",
    "adaptive_sense_l_other": r"spec\.adaptive_sense\.l: the pass unit's 0\.45 um, not 0\.5$",
    "adaptive_n_w_text": r"spec\.adaptive_n\.w\b.*text '2u'",
}
# cases at a size limit, on its legal side
ACCEPTED = ["pass_w_1000", "pass_w_999p995", "pass_l_lmin", "startup_n_w_wmin", "miller_w_mim_g"]
# the bad sizes and letters, which analyse once ran with
ANALYSED = ["pass_w_1e9", "pass_w_10p0001", "pass_w_1000p005", "pass_pattern_ab"]


def case(name):
    return str(CASES / (name + ".yaml"))


def refused(rc, err, field, out_dir):
    assert rc == 2, err
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("patlo: error: "), err
    assert re.search(field, lines[0]), err
    assert list(out_dir.iterdir()) == []


def test_every_case_file_is_listed():
    on_disk = sorted(p.stem for p in CASES.glob("*.yaml"))
    assert on_disk == sorted(list(REFUSED) + ACCEPTED)


@pytest.mark.parametrize("name", sorted(list(REFUSED) + ACCEPTED))
def test_case_is_the_spec_with_one_change(name):
    text = Path(case(name)).read_text()
    first, rest = text.split("\n", 1)
    assert first.startswith("# ") and len(first) > 4
    assert rest != SPEC.read_text()


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_build_ldo_refuses(name, tmp_path, capsys):
    rc = cli.main(["build", "ldo", "--spec", case(name), "--spice-dir", str(tmp_path)])
    refused(rc, capsys.readouterr().err, REFUSED[name], tmp_path)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_build_part_refuses(name, tmp_path, capsys):
    rc = cli.main(["build", "part", "--spec", case(name), "--part", "pass_array",
                   "--gds-dir", str(tmp_path), "--spice-dir", str(tmp_path)])
    refused(rc, capsys.readouterr().err, REFUSED[name], tmp_path)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_load_refuses(name):
    with pytest.raises(design.DescriptionError, match=REFUSED[name]):
        design.load(case(name))


@pytest.mark.parametrize("what", ["ldo", "part"])
def test_binary_spec_is_refused(what, tmp_path, capsys):
    spec = tmp_path / "spec.yaml"
    spec.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe\x80\x81")
    out = tmp_path / "out"
    out.mkdir()
    args = ["build", what, "--spec", str(spec), "--spice-dir", str(out)]
    if what == "part":
        args += ["--part", "pass_array", "--gds-dir", str(out)]
    rc = cli.main(args)
    refused(rc, capsys.readouterr().err, r"spec\b.*spec\.yaml", out)


@pytest.mark.parametrize("name", ["cascode_no_ea_cascode", "compensation_misspelt", "detector_threshold_equal",
                                  "adaptive_sense_l_other"])
def test_analyse_refuses_a_bad_attempt_before_simulating(name, tmp_path, capsys, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(sim, "run", no_run)
    monkeypatch.setattr(sim, "run_bench", no_run)
    rc = cli.main(["analyse", "ldo", "--spec", str(SPEC), "--corner", "tt", "--attempt", case(name),
                   "--workdir", str(tmp_path / "w")])
    refused(rc, capsys.readouterr().err, REFUSED[name], tmp_path)


@pytest.mark.parametrize("name", ANALYSED)
def test_analyse_refuses_before_simulating(name, tmp_path, capsys, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(sim, "run", no_run)
    monkeypatch.setattr(sim, "run_bench", no_run)
    rc = cli.main(["analyse", "ldo", "--spec", case(name), "--corner", "tt",
                   "--workdir", str(tmp_path / "w")])
    refused(rc, capsys.readouterr().err, REFUSED[name], tmp_path)


def test_real_spec_builds(tmp_path, capsys):
    rc = cli.main(["build", "ldo", "--spec", str(SPEC), "--spice-dir", str(tmp_path)])
    assert rc == 0, capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ldo.spice", "ldo_nofollower.spice"]


@pytest.mark.parametrize("name", ACCEPTED)
def test_size_at_the_limit_builds(name, tmp_path, capsys):
    design.load(case(name))
    rc = cli.main(["build", "ldo", "--spec", case(name), "--spice-dir", str(tmp_path)])
    assert rc == 0, capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ldo.spice", "ldo_nofollower.spice"]


def test_least_width_tiles(tmp_path, capsys):
    rc = cli.main(["build", "part", "--spec", case("startup_n_w_wmin"), "--part", "startup_n",
                   "--gds-dir", str(tmp_path), "--spice-dir", str(tmp_path)])
    assert rc == 0, capsys.readouterr().err
    assert (tmp_path / "startup_n.gds").is_file()
