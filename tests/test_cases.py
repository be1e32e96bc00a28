import os
import stat
import tomllib

import pytest

from arrangelib import build
from arrangelib.build import CaseError, check_cases
from arrangelib.primitives import GENERATORS
from conftest import ROOT, files_under

RING = "[[guardring]]\nkind = 'ptap'\nwidth = 3.0\nheight = 3.0\n"
GATE = "[[tgate]]\nwiring = 'tgate'\nwn = 1.0\nwp = 2.0\nl = 0.15\n"
MIRROR = "[[mirror]]\npolarity = 'nfet'\nw = 1.0\nl = 0.5\nratios = [2, 1]\n"
PAIR = "[[diffpair]]\npolarity = 'nfet'\nw = 1.0\nl = 0.5\nunits = 2\npattern = 'abba'\n"
CAPS = "[[caparray]]\nw = 4.0\nl = 4.0\nrows = 2\ncolumns = 2\n"
RESISTORS = "[[resarray]]\nwidth = 0.69\nlength = 4.0\nunits = 4\n"


def cases_file(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return str(path)


def run_build(tmp_path, capsys, text):
    """Build a cases file into a folder that already holds one file, and return the exit code and stderr."""
    path = cases_file(tmp_path, text)
    out = tmp_path / "build"
    out.mkdir()
    (out / "kept").write_text("")
    code = build.main([path, "--out", str(out)])
    error = capsys.readouterr().err
    return code, error, files_under(out) == [out / "kept"]


@pytest.mark.parametrize("text, case, key, message", [
    (RING.replace("3.0\nh", "'3'\nh"), "guardring case 1", "width", "must be a number, not '3'"),
    (RING.replace("width = 3.0", "width = inf"), "guardring case 1", "width", "must be finite"),
    (RING.replace("width = 3.0", "width = nan"), "guardring case 1", "width", "must be finite"),
    (RING.replace("width = 3.0", "width = 0.0"), "guardring case 1", "width", "must be positive"),
    (RING.replace("width = 3.0", "width = -3.0"), "guardring case 1", "width", "must be positive"),
    (RING.replace("width = 3.0", "width = 1001.0"), "guardring case 1", "width", "outside 0.005 to 1000 um"),
    (RING.replace("width = 3.0", "width = 3.003"), "guardring case 1", "width", "not on the 0.005 um grid"),
    (RING.replace("'ptap'", "'nwell'"), "guardring case 1", "kind", "must be one of ptap, ntap"),
    (RING.replace("'ptap'", "1"), "guardring case 1", "kind", "must be one of ptap, ntap"),
    (RING + GATE.replace("l = 0.15", "l = true"), "tgate case 1", "l", "must be a number, not True"),
    (GATE + GATE.replace("wn = 1.0", "wn = '1.0'"), "tgate case 2", "wn", "must be a number, not '1.0'"),
    (GATE + "well = 'no'\n", "tgate case 1", "well", "must be true or false, not 'no'"),
    (GATE + "well = 1\n", "tgate case 1", "well", "must be true or false, not 1"),
    (GATE.replace("wn = 1.0", "wn = 0.41"), "tgate case 1", "wn", "outside 0.42 to 100 um"),
    (GATE.replace("l = 0.15", "l = 0.145"), "tgate case 1", "l", "outside 0.15 to 100 um"),
    (GATE.replace("l = 0.15", "l = 0.155"), "tgate case 1", "l", "nearest drawable values are 0.15 and 0.16 um"),
    (GATE.replace("wn = 1.0", "wn = inf"), "tgate case 1", "wn", "must be finite"),
    (GATE.replace("wiring = 'tgate'", "wiring = 'nand2'"), "tgate case 1", "wiring", "must be one of tgate"),
    (GATE.replace("l = 0.15\n", ""), "tgate case 1", "l", "is missing"),
    (GATE + "colour = 1\n", "tgate case 1", "colour", "unknown key"),
    (RING.replace("width = 3.0", "width = 1" + "0" * 400), "guardring case 1", "width", "far out of range"),
    (GATE.replace("l = 0.15", "l = -1" + "0" * 400), "tgate case 1", "l", "far out of range"),
    (GATE.replace("wn = 1.0", "wn = 1.0000001"), "tgate case 1", "wn", "1.0000001 um cannot be drawn exactly"),
    (GATE.replace("wn = 1.0", "wn = [1.0]"), "tgate case 1", "wn", "must be a number, not [1.0]"),
    (MIRROR.replace("[2, 1]", "2"), "mirror case 1", "ratios", "must be a list of whole numbers, not 2"),
    (MIRROR.replace("[2, 1]", "[]"), "mirror case 1", "ratios", "must hold 1 to 8 numbers, not 0"),
    (MIRROR.replace("[2, 1]", "[1, 1, 1, 1, 1, 1, 1, 1, 1]"), "mirror case 1", "ratios", "not 9"),
    (MIRROR.replace("[2, 1]", "[2, 0]"), "mirror case 1", "ratios", "entry 2 is 0, outside 1 to 16"),
    (MIRROR.replace("[2, 1]", "[2, 17]"), "mirror case 1", "ratios", "entry 2 is 17, outside 1 to 16"),
    (MIRROR.replace("[2, 1]", "[2, 1.0]"), "mirror case 1", "ratios", "entry 2 must be a whole number, not 1.0"),
    (MIRROR.replace("[2, 1]", "[true, 1]"), "mirror case 1", "ratios", "entry 1 must be a whole number, not True"),
    (MIRROR.replace("'nfet'", "'nmos'"), "mirror case 1", "polarity", "must be one of nfet, pfet"),
    (MIRROR + "dummies = -1\n", "mirror case 1", "dummies", "-1 is outside 0 to 4"),
    (MIRROR + "dummies = 5\n", "mirror case 1", "dummies", "5 is outside 0 to 4"),
    (MIRROR + "cascode = 'yes'\n", "mirror case 1", "cascode", "must be true or false"),
    (MIRROR.replace("w = 1.0", "w = 0.415"), "mirror case 1", "w", "outside 0.42 to 100 um"),
    (PAIR.replace("units = 2", "units = 3"), "diffpair case 1", "units", "must be even, not 3"),
    (PAIR.replace("units = 2", "units = 0"), "diffpair case 1", "units", "0 is outside 2 to 32"),
    (PAIR.replace("units = 2", "units = 34"), "diffpair case 1", "units", "34 is outside 2 to 32"),
    (PAIR.replace("units = 2", "units = 2.0"), "diffpair case 1", "units", "must be a whole number, not 2.0"),
    (PAIR.replace("'abba'", "'abab'"), "diffpair case 1", "pattern", "must be one of abba, abba_baab"),
    (PAIR.replace("l = 0.5", "l = 0.505"), "diffpair case 1", "l", "nearest drawable values are 0.5 and 0.51 um"),
    (CAPS.replace("w = 4.0", "w = 1.99"), "caparray case 1", "w", "outside 2 to 30 um"),
    (CAPS.replace("l = 4.0", "l = 30.01"), "caparray case 1", "l", "outside 2 to 30 um"),
    (CAPS.replace("rows = 2", "rows = 0"), "caparray case 1", "rows", "0 is outside 1 to 16"),
    (CAPS.replace("columns = 2", "columns = 17"), "caparray case 1", "columns", "17 is outside 1 to 16"),
    (CAPS + "groups = [2, 0]\n", "caparray case 1", "groups", "entry 2 is 0, outside 1 to 256"),
    (CAPS + "groups = 4\n", "caparray case 1", "groups", "must be a list of whole numbers, not 4"),
    (CAPS + "dummies = 1\n", "caparray case 1", "dummies", "must be true or false, not 1"),
    (RESISTORS.replace("0.69", "0.7"), "resarray case 1", "width", "must be one of 0.35, 0.69, 1.41, 2.85, 5.73"),
    (RESISTORS.replace("0.69", "'0.69'"), "resarray case 1", "width", "must be a number, not '0.69'"),
    (RESISTORS.replace("length = 4.0", "length = 0.5"), "resarray case 1", "length", "outside 0.51 to 200 um"),
    (RESISTORS.replace("units = 4", "units = 0"), "resarray case 1", "units", "0 is outside 1 to 64"),
    (RESISTORS + "connection = 'ladder'\n", "resarray case 1", "connection", "must be one of series, parallel"),
    (RESISTORS + "taps = [1.5]\n", "resarray case 1", "taps", "entry 1 must be a whole number, not 1.5"),
    (RESISTORS + "dummies = 5\n", "resarray case 1", "dummies", "5 is outside 0 to 4"),
])
def test_bad_value_names_file_case_and_key(tmp_path, capsys, text, case, key, message):
    code, error, untouched = run_build(tmp_path, capsys, text)
    assert code == 1 and untouched
    assert error.count("\n") == 1, error
    assert f"cases.toml: {case}: " in error and f"key {key!r}" in error and message in error, error


@pytest.mark.parametrize("text, message", [
    ("", "no cases"),
    ("# nothing here\n", "no cases"),
    ("guardring = 3\n", "guardring must be a list of cases, written [[guardring]]"),
    ("[guardring]\nkind = 'ptap'\n", "guardring must be a list of cases"),
    ("[[guardring]\nkind = 'ptap'", "cannot read cases"),
    ("[[mirror9]]\nkind = 'ptap'\n", "unknown generator 'mirror9'"),
    (RING + RING, "guardring case 2: cell guardring_ptap_3x3 is already made by guardring case 1"),
    (RING + RING.replace("3.0\nh", "3\nh"), "guardring case 2: cell guardring_ptap_3x3 is already made"),
    ("tgate = []\n" + RING, "tgate has no cases"),
    ("tgate = " + "[" * 3000 + "]" * 3000 + "\n", "cannot read cases"),
    (GATE.replace("'tgate'", "'nor2'") + "well = true\n", "tgate case 1: well = true, a separate n-well port, "
                                                        "is offered for the tgate wiring only, not for nor2"),
    (CAPS + "groups = [2, 1, 1]\n", "caparray case 1: groups: 3 groups cannot all be joined on met4"),
    (CAPS + "groups = [2, 1]\n", "caparray case 1: groups: 2+1 units do not fill 2 x 2 = 4 sites"),
    (CAPS + CAPS.replace("l = 4.0", "l = 4.0\ngroups = [4]"), "caparray case 2: cell caparray_w4_l4_2x2_dummies is "
                                                                "already made by caparray case 1"),
    (RESISTORS + "connection = 'parallel'\ntaps = [2]\n", "resarray case 1: taps: a parallel array has no unit "
                                                            "boundaries to tap"),
    (RESISTORS + "taps = [3, 1]\n", "resarray case 1: taps: [3, 1] must be in rising order"),
    (RESISTORS + "taps = [4]\n", "resarray case 1: taps: a string of 4 units has boundaries 1 to 3, not [4]"),
])
def test_garbled_cases_file_fails_in_one_line(tmp_path, capsys, text, message):
    code, error, untouched = run_build(tmp_path, capsys, text)
    assert code == 1 and untouched
    assert error.count("\n") == 1 and message in error, error


def test_missing_cases_file_fails(tmp_path, capsys):
    assert build.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert "cannot read cases" in error and error.count("\n") == 1
    assert files_under(tmp_path / "build") == []


def test_unwritable_output_fails_in_one_line(tmp_path, capsys):
    blocker = tmp_path / "build"
    blocker.write_text("")
    assert build.main([cases_file(tmp_path, RING), "--out", str(blocker)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1 and str(blocker) in error, error


def test_read_only_output_fails_in_one_line(tmp_path, capsys, monkeypatch):
    # tests may run as root, which writes through a read-only mode, so the refusal is raised by hand
    def refuse(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied", str(self))
    monkeypatch.setattr(build.Path, "mkdir", refuse)
    assert build.main([cases_file(tmp_path, RING), "--out", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert "Permission denied" in error and error.count("\n") == 1, error


def test_refused_case_leaves_no_cell_of_the_run(tmp_path, capsys):
    code, error, untouched = run_build(tmp_path, capsys, RING + RING.replace("3.0", "1.0"))
    assert code == 1 and error.count("\n") == 1
    assert "cases.toml: guardring case 2: guardring_ptap_1x1: an inner box of 1 x 1 um cannot hold" in error
    assert not (tmp_path / "build" / "gds").exists() and not (tmp_path / "build" / "spice").exists()


def test_unforeseen_failure_is_one_line(tmp_path, capsys, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("first line\nsecond line")
    generator = GENERATORS["guardring"]
    monkeypatch.setitem(GENERATORS, "guardring", generator.__class__(broken, generator.cell_name,
                                                                     generator.params, generator.sensitive))
    path = cases_file(tmp_path, RING)
    assert build.main([path, "--out", str(tmp_path / "build")]) == 1
    assert capsys.readouterr().err == f"error: {path}: guardring case 1: RuntimeError: first line second line\n"


def test_every_refused_size_names_its_drawable_neighbours():
    data = tomllib.loads((ROOT / "tests" / "cases" / "refused.toml").read_text())
    assert len(data["tgate"]) >= 4 and {entry["wiring"] for entry in data["tgate"]} >= {"tgate", "nor2"}
    for entry in data["tgate"]:
        with pytest.raises(CaseError, match="cannot be drawn exactly.*nearest drawable values"):
            check_cases({"tgate": [entry]}, "refused.toml")
        moved = {key: round(value, 2) if isinstance(value, float) else value for key, value in entry.items()}
        assert check_cases({"tgate": [moved]}, "refused.toml")


def test_built_views_take_the_usual_file_mode(tmp_path, capsys):
    path = cases_file(tmp_path, RING)
    assert build.main([path, "--out", str(tmp_path / "build")]) == 0
    umask = os.umask(0)
    os.umask(umask)
    for view in ("gds/guardring_ptap_3x3.gds", "spice/guardring_ptap_3x3.spice"):
        assert stat.S_IMODE((tmp_path / "build" / view).stat().st_mode) == 0o666 & ~umask


def test_a_build_removes_the_work_folders_of_cut_draws(tmp_path, capsys):
    devices = tmp_path / "build" / "devices"
    leftover = devices / ".nfet_01v8_w1_l0p5_nf1_b.k3v9x2"
    leftover.mkdir(parents=True)
    (leftover / "draw.tcl").write_text("")
    kept = [devices / "nfet_01v8_w1_l0p5_nf1_b.gds", devices / ".keep"]
    for path in kept:
        path.write_text("")
    assert build.main([cases_file(tmp_path, RING), "--out", str(tmp_path / "build")]) == 0
    assert not leftover.exists() and all(path.exists() for path in kept)


def test_a_split_capacitor_array_is_noted_in_one_line(tmp_path, capsys):
    text = "[[caparray]]\nw = 4.0\nl = 4.0\nrows = 1\ncolumns = 2\ngroups = [1, 1]\ndummies = false\n" + CAPS
    assert build.main([cases_file(tmp_path, text), "--out", str(tmp_path / "build")]) == 0
    captured = capsys.readouterr()
    notes = captured.err.splitlines()
    assert len(notes) == 1 and notes[0].startswith("note: caparray_w4_l4_1x2_g1x1: the groups cannot share the centre")
    assert captured.out.split() == ["caparray_w4_l4_1x2_g1x1", "caparray_w4_l4_2x2_dummies"]
