# ------------------------------------------------------------------
# test_rules.py   rule table against the kit's rule values
# ------------------------------------------------------------------
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from tapbank import ROOT
from tapbank.errors import KitError, RuleError
from tapbank.kit import KIT_NAME, RULE_VALUES
from tapbank.rules import load_rules

SCRIPT     = ROOT / "rules" / "recompute_rules.py"
RULE_LIST  = ROOT / "rules" / "rule_list.toml"
RULE_TABLE = ROOT / "rules" / "rule_table.toml"
FAULT      = ROOT / "tests" / "faults" / "halved_spacing.patch"
CASES      = ROOT / "tests" / "cases"

FLOAT_SLACK = 1e-9


def _load_script():
    spec   = importlib.util.spec_from_file_location("recompute_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


recompute_rules = _load_script()
MAXIMAL_DECK    = recompute_rules.MAXIMAL_DECK


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def files_in(folder):
    return sorted(path.name for path in Path(folder).iterdir())


def on_grid_ceiling(value, grid):
    return math.ceil(value / grid - FLOAT_SLACK) * grid


@pytest.fixture(scope="module")
def kit_json_path():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the installed kit for the rule tests"
    path = Path(pdk_root) / KIT_NAME / RULE_VALUES
    assert path.is_file(), f"kit rule values missing: {path}"
    return path


@pytest.fixture(scope="module")
def kit_values(kit_json_path):
    return json.loads(kit_json_path.read_text())["drc_rules"]


@pytest.fixture(scope="module")
def kit_deck_path(kit_json_path):
    path = Path(os.environ["PDK_ROOT"]) / KIT_NAME / MAXIMAL_DECK
    assert path.is_file(), f"kit maximal deck missing: {path}"
    return path


@pytest.fixture(scope="module")
def kit_deck_values(kit_deck_path):
    stated = re.findall(r'output\("([^"]+)", "[^"]*= ([0-9.]+)"\)', kit_deck_path.read_text())
    values = {}
    for name, value in stated:
        values.setdefault(name, set()).add(Decimal(value))
    return values


@pytest.fixture(scope="module")
def committed():
    return tomllib.loads(RULE_TABLE.read_text())


@pytest.fixture(scope="module")
def rule_list():
    return tomllib.loads(RULE_LIST.read_text())


# ------------------------------------------------------------------
# Values against the kit
# ------------------------------------------------------------------

def test_recomputed_values_equal_kit_json(tmp_path, kit_values, kit_deck_values, rule_list):
    output = tmp_path / "rule_table.toml"
    result = run_script("--output", output)
    assert result.returncode == 0, result.stderr

    table = tomllib.loads(output.read_text())
    assert table["grid"] == kit_values[rule_list["grid"]["kit_key"]]
    assert list(table["rule"]) == list(rule_list["rule"])
    for name, entry in rule_list["rule"].items():
        row = table["rule"][name]
        if "deck_rule" in entry:
            assert "kit_key" not in row
            assert row["deck_rule"] == entry["deck_rule"]
            assert {Decimal(str(row["value"]))} == kit_deck_values[entry["deck_rule"]], name
        else:
            assert "deck_rule" not in row
            assert row["kit_key"] == entry["kit_key"]
            assert row["value"] == kit_values[entry["kit_key"]], name
        assert row["section"] == f"SG13G2 Layout Rules, {entry['section']}"


def test_required_rules_are_listed(rule_list):
    wanted = (
        "NW.a NW.b NW.c NW.d NW.e NW.f Act.a Act.b Act.c Act.d Gat.a Gat.b Gat.c Gat.d Gat.e "
        "pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.i pSD.j pSD.k "
        "Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2 M1.a M1.b M1.c M1.c1 M1.d M1.e M1.e_w M1.e_cr "
        "V1.a V1.b V1.c V1.c1 M2.a M2.b M2.c M2.c1 M2.d V2.a V2.b V2.c V2.c1 M3.a M3.b M3.c1 M3.d "
        "LU.a LU.b LU.c LU.d"
    ).split()
    assert [name for name in wanted if name not in rule_list["rule"]] == []


def test_upper_metals_use_the_deck_keys(rule_list):
    keys = {name: entry.get("kit_key") for name, entry in rule_list["rule"].items()}
    assert keys["M2.a"] == keys["M3.a"] == "Mn_a"
    assert keys["M2.c"] == "Mn_c"
    assert keys["V1.c"] == "V1_c"
    assert keys["V2.c"] == "Vn_c"


@pytest.mark.parametrize("name", ["M2.c1", "M3.c1"])
def test_endcap_enclosure_is_read_from_the_deck(rule_list, committed, name):
    assert rule_list["rule"][name]["deck_rule"] == name
    assert "kit_key" not in rule_list["rule"][name]

    row = committed["rule"][name]
    assert row["deck_rule"] == name
    assert "kit_key" not in row
    assert row["value"] == 0.05
    assert row["section"] == "SG13G2 Layout Rules, 5.17 Metal(n=2-5)"


def test_committed_table_matches_recompute():
    result = run_script("--check")
    assert result.returncode == 0, result.stderr


def test_check_names_each_difference_and_writes_nothing(tmp_path, committed):
    table = tmp_path / "rule_table.toml"
    text  = RULE_TABLE.read_text().replace("value   = 0.16\nkit_key = \"Cnt_a\"", "value   = 0.17\nkit_key = \"Cnt_a\"")
    assert text != RULE_TABLE.read_text()
    table.write_text(text)

    result = run_script("--check", "--output", table)
    assert result.returncode == 1
    assert "rule.Cnt.a.value: committed 0.17, recompute gives 0.16" in result.stderr
    assert table.read_text() == text
    assert files_in(tmp_path) == ["rule_table.toml"]


def test_check_without_a_table_fails(tmp_path):
    result = run_script("--check", "--output", tmp_path / "rule_table.toml")
    assert result.returncode != 0
    assert "rule table missing" in result.stderr
    assert files_in(tmp_path) == []


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def assert_failed_and_wrote_nothing(result, folder, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert files_in(folder) == ["rule_table.toml"]
    assert (folder / "rule_table.toml").read_text() == "untouched\n"


@pytest.fixture
def output_folder(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "rule_table.toml").write_text("untouched\n")
    return folder


def test_missing_kit_key_fails(output_folder):
    result = run_script("--list", CASES / "rule_list_missing_key.toml", "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "Cnt_z")


def test_garbled_kit_json_fails(tmp_path, output_folder, kit_json_path):
    copy = tmp_path / "pdk" / KIT_NAME / RULE_VALUES
    copy.parent.mkdir(parents=True)
    text = kit_json_path.read_text()
    copy.write_text(text[: len(text) // 2])

    result = run_script("--pdk-root", tmp_path / "pdk", "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "not JSON")


def test_missing_kit_file_fails(tmp_path, output_folder):
    (tmp_path / "pdk" / KIT_NAME).mkdir(parents=True)
    result = run_script("--pdk-root", tmp_path / "pdk", "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "kit file missing")


def test_kit_named_nokit_fails(tmp_path, output_folder, kit_json_path):
    copy = tmp_path / "pdk" / "nokit" / RULE_VALUES
    copy.parent.mkdir(parents=True)
    shutil.copy(kit_json_path, copy)

    result = run_script("--pdk-root", tmp_path / "pdk", "--kit", "nokit", "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "'nokit' is not supported")


def test_garbled_rule_list_fails(tmp_path, output_folder):
    garbled = tmp_path / "rule_list.toml"
    garbled.write_text(RULE_LIST.read_text().replace('kit_key = "Cnt_b"', 'kit_key = "Cnt_b'))

    result = run_script("--list", garbled, "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "not TOML")


def test_rule_list_entry_without_key_fails(tmp_path, output_folder):
    short = tmp_path / "rule_list.toml"
    short.write_text(RULE_LIST.read_text().replace('kit_key = "Cnt_b"\n', ""))

    result = run_script("--list", short, "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "rule Cnt.b needs a non-empty string kit_key")


def test_rule_list_entry_with_both_sources_fails(tmp_path, output_folder):
    both = tmp_path / "rule_list.toml"
    both.write_text(RULE_LIST.read_text().replace('kit_key = "Cnt_b"\n', 'kit_key = "Cnt_b"\ndeck_rule = "Cnt.b"\n'))

    result = run_script("--list", both, "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "rule Cnt.b gives both kit_key and deck_rule")


def test_loader_refuses_a_missing_rule():
    rules = load_rules(RULE_TABLE)
    assert rules.value("Cnt.b") == 0.18
    with pytest.raises(RuleError, match="Cnt.zz"):
        rules.value("Cnt.zz")


# ------------------------------------------------------------------
# Maximal deck
# ------------------------------------------------------------------

@pytest.fixture
def kit_copy(tmp_path, kit_json_path):
    """A kit under tmp_path/pdk holding only a copy of the rule values."""
    pdk_root = tmp_path / "pdk"
    copy = pdk_root / KIT_NAME / RULE_VALUES
    copy.parent.mkdir(parents=True)
    shutil.copy(kit_json_path, copy)
    return pdk_root


def test_missing_deck_file_fails(kit_copy, output_folder):
    result = run_script("--pdk-root", kit_copy, "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, "kit file missing")
    assert "sg13g2_maximal.drc" in result.stderr


@pytest.mark.parametrize("deck, message", [
    ("maximal_deck_without_m3c1.drc",  "has no rule M3.c1"),
    ("maximal_deck_garbled_value.drc", "rule M2.c1 states 'abc', not a number"),
    ("maximal_deck_two_values.drc",    "rule M2.c1 is 0.05 on line 6 and 0.06 on line 12"),
])
def test_faulty_deck_fails(kit_copy, output_folder, deck, message):
    shutil.copy(CASES / deck, kit_copy / KIT_NAME / MAXIMAL_DECK)
    result = run_script("--pdk-root", kit_copy, "--output", output_folder / "rule_table.toml")
    assert_failed_and_wrote_nothing(result, output_folder, message)


def write_deck(folder, *lines):
    path = folder / "sg13g2_maximal.drc"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_deck_rule_stated_twice_alike_is_read(tmp_path):
    deck = write_deck(
        tmp_path,
        'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")',
        'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.050")',
    )
    assert recompute_rules.read_deck_rules(deck, ["M2.c1"]) == {"M2.c1": Decimal("0.05")}


def test_deck_rule_only_in_a_comment_fails(tmp_path):
    deck = write_deck(tmp_path, '# end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")')
    with pytest.raises(KitError, match="has no rule M2.c1"):
        recompute_rules.read_deck_rules(deck, ["M2.c1"])


@pytest.mark.parametrize("line, message", [
    ('end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1")',       "states no value"),
    ('end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = ")',    "states '', not a number"),
    ('end.().output("M2.c1", "Min. Metal2 endcap enclosure = 0.05 um")',     "states '0.05 um', not a number"),
    ('end.().output("M2.c1", description)',                                  "no plain rule text"),
])
def test_deck_rule_without_a_plain_value_fails(tmp_path, line, message):
    deck = write_deck(tmp_path, line)
    with pytest.raises(KitError, match=re.escape(message)):
        recompute_rules.read_deck_rules(deck, ["M2.c1"])


# ------------------------------------------------------------------
# Derived values
# ------------------------------------------------------------------

def test_derived_values_equal_their_formulas(committed):
    rule   = {name: body["value"] for name, body in committed["rule"].items()}
    grid   = committed["grid"]
    poly   = on_grid_ceiling(rule["Gat.a"] + max(rule["Gat.b"], 2 * rule["Cnt.f"] + rule["Cnt.a"]), grid)
    metal1 = on_grid_ceiling(
        max(rule["M1.a"], rule["Cnt.a"] + 2 * rule["M1.c1"], rule["V1.a"] + 2 * rule["V1.c1"]) + rule["M1.b"], grid)
    metal2 = on_grid_ceiling(
        max(rule["M2.a"], rule["V1.a"] + 2 * rule["M2.c1"], rule["V2.a"] + 2 * rule["V2.c1"]) + rule["M2.b"], grid)
    expected = {
        "contacted_poly_pitch": poly,
        "metal1_row_pitch":     metal1,
        "metal2_row_pitch":     metal2,
        "routing_row_pitch":    on_grid_ceiling(max(metal1, metal2), grid),
    }
    assert list(committed["derived"]) == list(expected)
    for name, value in expected.items():
        assert committed["derived"][name]["value"] == pytest.approx(value, abs=1e-9), name

    assert committed["derived"]["contacted_poly_pitch"]["formula"] == "Gat.a + max(Gat.b, 2 Cnt.f + Cnt.a)"


def test_row_pitches_of_the_kit(committed):
    values = {name: body["value"] for name, body in committed["derived"].items()}
    assert values == {
        "contacted_poly_pitch": 0.51,
        "metal1_row_pitch":     0.47,
        "metal2_row_pitch":     0.5,
        "routing_row_pitch":    0.5,
    }


def exact_rules(committed):
    return {name: Decimal(str(body["value"])) for name, body in committed["rule"].items()}


def test_round_up_just_past_the_grid():
    grid = Decimal("0.005")
    assert recompute_rules.round_up(Decimal("0.510"), grid) == Decimal("0.51")
    assert recompute_rules.round_up(Decimal("0.5101"), grid) == Decimal("0.515")
    assert recompute_rules.round_up(Decimal("0.5149"), grid) == Decimal("0.515")


def test_derived_value_just_past_the_grid(committed):
    rules  = exact_rules(committed)
    grid   = Decimal(str(committed["grid"]))
    before = recompute_rules.compute_derived(rules, grid)["contacted_poly_pitch"][0]

    rules["Cnt.a"] += Decimal("0.001")
    after = recompute_rules.compute_derived(rules, grid)["contacted_poly_pitch"][0]
    assert after == before + grid


@pytest.mark.parametrize("wider, narrower", [("metal1", "metal2"), ("metal2", "metal1")])
def test_routing_row_pitch_takes_the_wider_pitch(committed, wider, narrower):
    rules = exact_rules(committed)
    grid  = Decimal(str(committed["grid"]))
    if wider == "metal1":
        rules["M1.b"] = Decimal("0.40")
    else:
        rules["M2.b"] = Decimal("0.45")

    derived = {name: value for name, (value, _) in recompute_rules.compute_derived(rules, grid).items()}
    assert derived[f"{wider}_row_pitch"] > derived[f"{narrower}_row_pitch"]
    assert derived["routing_row_pitch"] == derived[f"{wider}_row_pitch"]


@pytest.mark.parametrize("rule, pitch, expected", [
    ("M1.c1", "metal1_row_pitch", "0.50"),
    ("V1.c1", "metal1_row_pitch", "0.53"),
    ("M2.c1", "metal2_row_pitch", "0.56"),
    ("V2.c1", "metal2_row_pitch", "0.56"),
])
def test_row_pitch_follows_each_endcap_enclosure(committed, rule, pitch, expected):
    rules = exact_rules(committed)
    rules[rule] = Decimal("0.08")
    derived = recompute_rules.compute_derived(rules, Decimal(str(committed["grid"])))
    assert derived[pitch][0] == Decimal(expected)


@pytest.mark.parametrize("poly_space, expected", [("0.18", "0.51"), ("0.45", "0.58")])
def test_poly_pitch_takes_the_wider_space(committed, poly_space, expected):
    rules = exact_rules(committed)
    rules["Gat.b"] = Decimal(poly_space)
    derived = recompute_rules.compute_derived(rules, Decimal(str(committed["grid"])))
    assert derived["contacted_poly_pitch"][0] == Decimal(expected)


def test_formula_with_an_unknown_name_fails(committed):
    with pytest.raises(RuleError, match="M9.b"):
        recompute_rules.compute_derived(exact_rules(committed), Decimal("0.005"), (("pitch", "M1.a + M9.b"),))


@pytest.mark.parametrize("name, written", [
    ("M1.e",    True),
    ("M1.e_w",  True),
    ("M1.e_cr", True),
    ("M1.e_",   False),
    ("M1.e_W",  False),
    ("M1_e_w",  False),
])
def test_condition_names_follow_the_kit_keys(name, written):
    assert bool(recompute_rules.RULE_NAME.fullmatch(name)) == written


def test_formula_reads_a_condition_as_one_name(committed):
    derived = recompute_rules.compute_derived(exact_rules(committed), Decimal("0.005"),
                                              (("gap", "M1.e_w + M1.e"),))
    assert derived["gap"][0] == Decimal("0.52")


# ------------------------------------------------------------------
# Fault patch
# ------------------------------------------------------------------

def test_halved_spacing_patch_halves_only_cnt_b(tmp_path, committed):
    (tmp_path / "rules").mkdir()
    shutil.copy(RULE_TABLE, tmp_path / "rules" / "rule_table.toml")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    patched = tomllib.loads((tmp_path / "rules" / "rule_table.toml").read_text())
    assert patched["rule"]["Cnt.b"]["value"] == committed["rule"]["Cnt.b"]["value"] / 2

    before = recompute_rules._flatten(committed)
    after  = recompute_rules._flatten(patched)
    changed = sorted(key for key in before.keys() | after.keys() if before.get(key) != after.get(key))
    assert changed == ["rule.Cnt.b.value"]
