# ==============================================================================
# test_rules.py
# Layout rule script on planted layouts
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
RULES = ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]

COUNT = re.compile(r"rule (\S+): (\d+) violations$")
VIOLATION = re.compile(r"  (.+?) \((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\) (.+)$")


# ------------------------------------------------------------ running the script
def kit_python():
    if not os.access(KIT_PYTHON, os.X_OK):
        pytest.fail(f"no KLayout Python at {KIT_PYTHON}, set PYTHON_EXE")
    return KIT_PYTHON


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    done = subprocess.run([kit_python(), str(GENERATOR), str(folder)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return folder


def run_rules(*arguments):
    return subprocess.run([kit_python(), str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)


def parse(stdout):
    # every line must be understood, the verdict must be last
    lines = stdout.splitlines()
    assert lines and lines[-1] in ("rules: PASS", "rules: FAIL"), stdout
    counts, violations, rule = {}, {}, None
    for line in lines[:-1]:
        if match := COUNT.match(line):
            rule = match.group(1)
            counts[rule] = int(match.group(2))
            violations[rule] = []
        elif (match := VIOLATION.match(line)) and rule is not None:
            box = tuple(float(value) for value in match.group(2, 3, 4, 5))
            violations[rule].append((match.group(1), box, match.group(6)))
        else:
            pytest.fail(f"unparsed line: {line!r}")
    assert list(counts) == RULES
    for rule in RULES:
        assert len(violations[rule]) == counts[rule]
    return counts, violations, lines[-1]


def check(cases, name, expected=None):
    done = run_rules(cases / f"{name}.gds", "top")
    counts, violations, verdict = parse(done.stdout)
    expected = expected or {}
    assert counts == {rule: expected.get(rule, 0) for rule in RULES}
    if expected:
        assert verdict == "rules: FAIL" and done.returncode == 1
    else:
        assert verdict == "rules: PASS" and done.returncode == 0
    return violations


def only(violations, rule):
    assert len(violations[rule]) == 1
    return violations[rule][0]


# ------------------------------------------------------------ LU.b
def test_clean_layout_passes(cases):
    check(cases, "clean")


def test_nplus_25um_from_tie_fails_whole(cases):
    what, box, _ = only(check(cases, "lu_far", {"LU.b": 1}), "LU.b")
    assert what == "N+ Activ"
    assert box == (27.0, 0.0, 29.0, 2.0)


def test_nplus_15um_from_tie_passes(cases):
    check(cases, "lu_near")


def test_only_the_part_beyond_20um_fails(cases):
    _, box, _ = only(check(cases, "lu_partial", {"LU.b": 1}), "LU.b")
    assert box == (22.0, 0.0, 30.0, 2.0)


def test_distance_is_euclidean(cases):
    _, box, _ = only(check(cases, "lu_diagonal_far", {"LU.b": 1}), "LU.b")
    assert box == (17.0, 17.0, 19.0, 19.0)
    check(cases, "lu_diagonal_near")


def test_pplus_in_nwell_is_no_substrate_tie(cases):
    _, box, _ = only(check(cases, "lu_tie_in_nwell", {"LU.b": 1}), "LU.b")
    assert box == (6.0, 0.0, 8.0, 2.0)


@pytest.mark.parametrize("name", ["lu_nwell_tie_far", "lu_pwell_block", "lu_nsd_block"])
def test_nplus_outside_pwell_or_blocked_is_not_checked(cases, name):
    check(cases, name)


# ------------------------------------------------------------ wide-line spacing
def test_wide_metal2_at_023_fails_once(cases):
    what, box, detail = only(check(cases, "m2_space_023", {"Mn.e": 1}), "Mn.e")
    assert what == "Metal2"
    assert box == (3.0, 0.5, 5.0, 0.73)
    assert detail == "space 0.230 um"


@pytest.mark.parametrize("name", ["m2_space_025", "m2_short_run", "m2_not_wide"])
def test_metal2_legal_short_or_narrow_passes(cases, name):
    check(cases, name)


def test_wide_to_narrow_line_fails(cases):
    check(cases, "m2_wide_to_narrow", {"Mn.e": 1})


def test_metal1_limit_is_022(cases):
    _, box, detail = only(check(cases, "m1_space_021", {"M1.e": 1}), "M1.e")
    assert box == (3.0, 0.35, 5.0, 0.56)
    assert detail == "space 0.210 um"
    check(cases, "m1_space_023")
    check(cases, "m1_not_wide")


@pytest.mark.parametrize("name, rule", [("m1_huge_050", "M1.f"), ("m3_huge_050", "Mn.f")])
def test_huge_lines_at_050_fail_only_the_10um_rule(cases, name, rule):
    _, box, detail = only(check(cases, name, {rule: 1}), rule)
    assert box == (8.0, 11.0, 20.0, 11.5)
    assert detail == "space 0.500 um"


def test_every_metal_from_2_to_5(cases):
    violations = check(cases, "metals_2_to_5", {"Mn.e": 4})
    assert [what for what, _, _ in violations["Mn.e"]] == ["Metal2", "Metal3", "Metal4", "Metal5"]


@pytest.mark.parametrize("name", ["m3_huge_065", "m3_huge_short", "m3_not_huge"])
def test_huge_lines_legal_short_or_narrower_pass(cases, name):
    check(cases, name)


def test_huge_lines_at_020_fail_both_rules(cases):
    violations = check(cases, "m3_huge_020", {"Mn.e": 1, "Mn.f": 1})
    assert only(violations, "Mn.e")[2] == only(violations, "Mn.f")[2] == "space 0.200 um"


@pytest.mark.parametrize("name", ["m2_stepped_near_first", "m2_stepped_near_last"])
def test_stepped_run_counts_whole_and_reports_smallest_space(cases, name):
    _, box, detail = only(check(cases, name, {"Mn.e": 1}), "Mn.e")
    assert box == (2.0, 0.5, 3.6, 0.73)
    assert detail == "space 0.200 um"


def test_topmetal2_at_45_over_60um_fails(cases):
    _, box, detail = only(check(cases, "tm2_space_45", {"TM2.bR": 1}), "TM2.bR")
    assert box == (10.0, 6.0, 70.0, 10.5)
    assert detail == "space 4.500 um"


@pytest.mark.parametrize("name", ["tm2_space_55", "tm2_short_run", "tm2_not_wide", "tm2_in_inductor"])
def test_topmetal2_legal_short_narrow_or_inductor_passes(cases, name):
    check(cases, name)


# ------------------------------------------------------------ broken inputs
def assert_error(done, message):
    assert done.returncode == 2
    assert "rules: PASS" not in done.stdout
    assert message in done.stderr


def test_missing_layout_fails(cases):
    assert_error(run_rules(cases / "no_such.gds", "top"), "no layout file")


def test_empty_layout_file_fails(cases):
    assert_error(run_rules(cases / "empty.gds", "top"), "is empty")


def test_garbled_layout_fails(cases):
    assert_error(run_rules(cases / "garbled.gds", "top"), "cannot read layout")


def test_text_file_as_layout_fails(cases, tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n" * 20)
    assert_error(run_rules(text, "top"), "cannot read layout")


def test_missing_top_cell_fails(cases):
    assert_error(run_rules(cases / "clean.gds", "mi_ota"), "no cell mi_ota")


def test_layout_without_checked_shapes_fails(cases):
    assert_error(run_rules(cases / "no_shapes.gds", "top"), "no shapes on the checked layers")


def test_missing_layer_map_fails(cases, tmp_path):
    assert_error(run_rules(cases / "clean.gds", "top", "--layers", tmp_path / "none.lyp"), "cannot read layer map")


def test_garbled_layer_map_fails(cases, tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing")
    assert_error(run_rules(cases / "clean.gds", "top", "--layers", garbled), "cannot read layer map")


def test_layer_map_without_metal5_fails(cases, tmp_path):
    kit_map = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    short = tmp_path / "short.lyp"
    short.write_text(kit_map.read_text().replace("<name>Metal5.drawing</name>", "<name>Metal5.other</name>"))
    assert_error(run_rules(cases / "clean.gds", "top", "--layers", short), "lacks Metal5.drawing")
