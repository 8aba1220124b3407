# Trecho rule check tests

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rule_check.py"
SPEC = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rule_check)

# Min. widths of the kit (M1.a, Mn.a, TM2.a), for the narrow lines
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

# Layers the script reads, and nSD, which the deck's N+ does not need
LAYERS = dict(rule_check.LAYERS, nSD=(7, 0))

# A substrate tie at the origin: P+ Activ, 1 um square
TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]


def step(text):
    print(f"test_rule_check: {text}")


def draw(path, shapes, top="trecho_core", child=None):
    """Write a GDS of boxes, [(layer name, x1, y1, x2, y2)] in um; child is (shapes, x, y), placed once."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    if child is not None:
        child_shapes, x, y = child
        child_cell = layout.create_cell("trecho_child")
        for name, *box in child_shapes:
            child_cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child_cell.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    step(f"drew {path.name}: {len(shapes)} shapes{' and a child cell' if child else ''}")
    return path


def latchup(path, top="trecho_core"):
    layout, cell = rule_check.load(path, top)
    violations, areas, ties = rule_check.latchup(layout, cell)
    step(f"LU.b: {len(violations)} violations, {areas} N+ areas, {ties} ties")
    return violations, areas, ties


def wide_lines(path):
    layout, cell = rule_check.load(path, "trecho_core")
    results = rule_check.check_wide_lines(layout, cell)
    step("wide-line space: " + ", ".join(f"{rule} {len(found)}" for rule, found in results.items() if found is not None))
    return results


def run(path, *options, top="trecho_core"):
    step(f"running rule_check.py {path.name} {top} {' '.join(options)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *options],
                            capture_output=True, text=True, timeout=120)
    step(f"exit {result.returncode}")
    return result


def boxes(violations):
    return [pytest.approx(violation["box"], abs=1e-4) for violation in violations]


# LU.b

@pytest.mark.parametrize("length, count", [(19.99, 0), (20.01, 1)])
def test_lu_b_reach_along_an_axis(tmp_path, length, count):
    # N+ from x = 2 to 1 + length, the tie's edge at x = 1
    path = draw(tmp_path / "reach.gds", TIE + [("Activ", 2, 0, 1 + length, 1)])
    violations, areas, ties = latchup(path)
    assert (areas, ties) == (1, 1)
    assert len(violations) == count
    if count:
        assert boxes(violations) == [(21.0, 0.0, 21.01, 1.0)]


@pytest.mark.parametrize("distance, count", [(19.95, 0), (20.05, 1)])
def test_lu_b_reach_is_a_circle(tmp_path, distance, count):
    # N+ whose far corner is the given distance from the tie's corner (1, 1), at 45 degrees;
    # a square reach would pass both, a diamond would fail both
    corner = 1 + round(distance / 2 ** 0.5, 3)
    path = draw(tmp_path / "diagonal.gds", TIE + [("Activ", corner - 0.5, corner - 0.5, corner, corner)])
    violations, _, _ = latchup(path)
    assert len(violations) == count
    if count:
        assert violations[0]["box"][2:] == pytest.approx((corner, corner), abs=1e-4)
        assert violations[0]["box"][0] > corner - 0.1


def test_lu_b_flags_the_part_beyond_reach(tmp_path):
    # The deck passes this whole N+ area because part of it is within reach
    path = draw(tmp_path / "long.gds", TIE + [("Activ", 2, 0, 40, 1)])
    violations, _, _ = latchup(path)
    assert boxes(violations) == [(21.0, 0.0, 40.0, 1.0)]


def test_lu_b_ties_at_both_ends_hold(tmp_path):
    far_tie = [("Activ", 41, 0, 42, 1), ("pSD", 40.9, -0.1, 42.1, 1.1)]
    path = draw(tmp_path / "two_ties.gds", TIE + far_tie + [("Activ", 2, 0, 40, 1), ("nSD", 1.9, -0.1, 40.1, 1.1)])
    violations, areas, ties = latchup(path)
    assert (violations, areas, ties) == ([], 1, 2)


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    path = draw(tmp_path / "nwell_tie.gds", TIE + [("NWell", -1, -1, 1.5, 2), ("Activ", 5, 0, 8, 1)])
    violations, areas, ties = latchup(path)
    assert ties == 0
    assert boxes(violations) == [(5.0, 0.0, 8.0, 1.0)]


@pytest.mark.parametrize("cover", ["NWell", "nSD.block", "PWell.block", "pSD"])
def test_lu_b_checks_only_n_plus_in_pwell(tmp_path, cover):
    # Activ 100 um from the tie, under a layer that makes it no N+ area in PWell
    path = draw(tmp_path / "not_n_plus.gds", TIE + [("Activ", 100, 0, 101, 1), (cover, 99, -1, 102, 2)])
    violations, areas, _ = latchup(path)
    assert (violations, areas) == ([], 0)


def test_lu_b_flattens_child_cells(tmp_path):
    # N+ in a child cell placed at (100, 200): the place is in top-cell coordinates
    path = draw(tmp_path / "child.gds", TIE, child=([("Activ", 0, 0, 2, 1)], 100, 200))
    violations, areas, _ = latchup(path)
    assert areas == 1
    assert boxes(violations) == [(100.0, 200.0, 102.0, 201.0)]


def test_lu_b_without_activ_cannot_run(tmp_path):
    path = draw(tmp_path / "no_activ.gds", [("Metal1", 0, 0, 1, 1)])
    with pytest.raises(rule_check.RuleCheckError, match="no Activ"):
        latchup(path)
    result = run(path, "--rule", "LU.b")
    assert result.returncode == 2 and "LU.b cannot run: no Activ" in result.stderr


# Wide-line space

RULES = {rule: (layer, width, run, space) for rule, layer, width, run, space in rule_check.WIDE_LINE_RULES}


def pair_layout(path, rule, width_step=0.01, run_step=0.01, space_step=-0.01, narrow_first=False):
    """A wide and a narrow line of the rule's layer, both as long as the run, steps from the limits."""
    layer, width, run_length, space = RULES[rule]
    wide_width, length, gap = width + width_step, run_length + run_step, space + space_step
    narrow = NARROW[layer]
    if narrow_first:
        shapes = [(layer, 0, 0, narrow, length), (layer, narrow + gap, 0, narrow + gap + wide_width, length)]
        place = (narrow, 0.0, narrow + gap, length)
    else:
        shapes = [(layer, 0, 0, wide_width, length), (layer, wide_width + gap, 0, wide_width + gap + narrow, length)]
        place = (wide_width, 0.0, wide_width + gap, length)
    step(f"{rule}: line {wide_width:g} um wide, run {length:g} um, space {gap:g} um")
    return draw(path, shapes), place, gap, length


def only(results, rule, count):
    """The rule found count violations and every other rule none."""
    assert len(results[rule]) == count
    assert all(not found for other, found in results.items() if other != rule and found is not None)


@pytest.mark.parametrize("narrow_first", [False, True])
@pytest.mark.parametrize("rule", list(RULES))
def test_space_just_under_the_limit_fails(tmp_path, rule, narrow_first):
    path, place, gap, length = pair_layout(tmp_path / "under.gds", rule, narrow_first=narrow_first)
    results = wide_lines(path)
    only(results, rule, 1)
    violation = results[rule][0]
    assert violation["box"] == pytest.approx(place, abs=1e-4)
    assert violation["space"] == pytest.approx(gap, abs=1e-4)
    assert violation["run"] == pytest.approx(length, abs=1e-4)


@pytest.mark.parametrize("steps", [{"space_step": 0.0}, {"width_step": 0.0}, {"run_step": 0.0}],
                         ids=["space_at_limit", "width_at_limit", "run_at_limit"])
@pytest.mark.parametrize("rule", list(RULES))
def test_at_each_limit_holds(tmp_path, rule, steps):
    path, _, _, _ = pair_layout(tmp_path / "limit.gds", rule, **steps)
    only(wide_lines(path), rule, 0)


@pytest.mark.parametrize("narrow_length, count", [(1.0, 0), (1.01, 1)])
def test_run_is_the_overlap_not_the_edge(tmp_path, narrow_length, count):
    # A short narrow line beside a long wide one: the run is the narrow line's length
    path = draw(tmp_path / "short.gds", [("Metal3", 0, 0, 1, 6), ("Metal3", 1.23, 2, 1.43, 2 + narrow_length)])
    results = wide_lines(path)
    only(results, "M3.e", count)
    if count:
        assert results["M3.e"][0]["run"] == pytest.approx(narrow_length, abs=1e-4)


def test_wide_beside_wide_counts_once(tmp_path):
    # The deck misses this: each wide line's own edge shields it
    path = draw(tmp_path / "wide_wide.gds", [("Metal2", 0, 0, 1, 5), ("Metal2", 1.23, 0, 2.23, 5)])
    results = wide_lines(path)
    only(results, "M2.e", 1)
    assert results["M2.e"][0]["box"] == pytest.approx((1.0, 0.0, 1.23, 5.0), abs=1e-4)


def test_narrow_beside_narrow_holds(tmp_path):
    path = draw(tmp_path / "narrow.gds", [("Metal2", 0, 0, 0.39, 5), ("Metal2", 0.61, 0, 0.81, 5)])
    only(wide_lines(path), "M2.e", 0)


def test_only_the_wide_part_of_a_line_counts(tmp_path):
    # A line 1 um wide for 5 um, then 0.2 um wide, its right side straight; a narrow line beside it
    path = draw(tmp_path / "tail.gds", [("Metal4", 0, 0, 1, 5), ("Metal4", 0.8, 5, 1, 15), ("Metal4", 1.23, 0, 1.43, 15)])
    results = wide_lines(path)
    only(results, "M4.e", 1)
    assert results["M4.e"][0]["box"] == pytest.approx((1.0, 0.0, 1.23, 5.0), abs=1e-4)


def test_a_line_between_shields(tmp_path):
    # Wide, narrow at 0.18 um, narrow at 0.18 um beyond: the far line is 0.52 um from the wide
    # one but behind the near line, so only the near pair counts
    path = draw(tmp_path / "shield.gds", [("Metal1", 0, 0, 10.01, 10.01), ("Metal1", 10.19, 0, 10.35, 10.01),
                                          ("Metal1", 10.53, 0, 10.69, 10.01)])
    results = wide_lines(path)
    assert len(results["M1.e"]) == 1 and len(results["M1.f"]) == 1
    assert results["M1.f"][0]["box"] == pytest.approx((10.01, 0.0, 10.19, 10.01), abs=1e-4)


def test_top_metal2_under_ind_is_not_wide(tmp_path):
    shapes = [("TopMetal2", 0, 0, 6, 51), ("TopMetal2", 10, 0, 12, 51)]
    assert len(wide_lines(draw(tmp_path / "plain.gds", shapes))["TM2.bR"]) == 1
    assert wide_lines(draw(tmp_path / "ind.gds", shapes + [("IND", -1, -1, 7, 52)]))["TM2.bR"] == []


def test_wide_line_space_without_metal_cannot_run(tmp_path):
    path = draw(tmp_path / "no_metal.gds", TIE)
    with pytest.raises(rule_check.RuleCheckError, match="no shapes on any metal"):
        wide_lines(path)
    result = run(path, "--rule", "wide-line-space")
    assert result.returncode == 2 and "wide-line space cannot run" in result.stderr


# Command line

def test_command_line_reports_and_fails(tmp_path):
    path = draw(tmp_path / "both.gds", TIE + [("Activ", 2, 0, 40, 1), ("Metal1", 0, 10, 0.31, 11.01),
                                              ("Metal1", 0.52, 10, 0.68, 11.01)])
    result = run(path)
    print(result.stdout)
    assert result.returncode == 1
    assert "LU.b: 1 violations" in result.stdout and "(21, 0) to (40, 1) um" in result.stdout
    assert "M1.e: 1 violations" in result.stdout
    assert "(0.31, 10) to (0.52, 11.01) um, space 0.21 um over a run of 1.01 um" in result.stdout
    assert "M2.e: no Metal2 shapes" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("rule_check: FAIL: 2 violations")


def test_command_line_passes_a_clean_layout(tmp_path):
    path = draw(tmp_path / "clean.gds", TIE + [("Activ", 2, 0, 20, 1), ("Metal1", 0, 10, 0.31, 11.01),
                                               ("Metal1", 0.53, 10, 0.69, 11.01)])
    result = run(path)
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == ("rule_check: PASS: 0 violations; held: LU.b, wide-line-space; "
                                             "failed: none; not run: none")


def test_command_line_names_what_was_not_run(tmp_path):
    path = draw(tmp_path / "metal_only.gds", [("Metal1", 0, 0, 1, 1)])
    result = run(path, "--rule", "wide-line-space")
    assert result.returncode == 0 and result.stdout.splitlines()[-1].endswith("not run: LU.b")


# Inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2 and "absent.gds is missing" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "other_top.gds", TIE, top="trecho_other")
    result = run(path)
    assert result.returncode == 2 and "no cell trecho_core (top cells: trecho_other)" in result.stderr


@pytest.mark.parametrize("kind", ["random", "truncated", "text", "empty"])
def test_garbled_file_fails(tmp_path, kind):
    path = tmp_path / "garbled.gds"
    if kind == "random":
        path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    elif kind == "truncated":
        whole = draw(tmp_path / "whole.gds", TIE + [("Activ", 2, 0, 40, 1)]).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    elif kind == "text":
        path.write_text("trecho_core Activ 0 0 1 1\n")
    else:
        path.write_bytes(b"")
    result = run(path)
    assert result.returncode == 2 and "is not a readable layout" in result.stderr


def test_layout_without_kit_layers_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("trecho_core")
    cell.shapes(layout.layer(200, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2 and "cannot run" in result.stderr


# The script's tables against the kit's deck

def deck_file(name):
    """A file of the kit's KLayout DRC deck; the kit must be under PDK_ROOT."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit's deck cannot be read"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc" / name
    assert path.is_file(), f"{path} is missing"
    step(f"reading {path}")
    return path.read_text()


DECK_NAMES = {"Activ": "activ_drw", "nSD.block": "nsd_block", "pSD": "psd_drw", "NWell": "nwell_drw",
              "PWell.block": "pwell_block", "DigiSub": "digisub_drw", "IND": "ind_drw",
              "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw", "Metal4": "metal4_drw",
              "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw"}


def test_layers_match_the_deck():
    text = deck_file("rule_decks/layers_def.drc")
    for name, variable in DECK_NAMES.items():
        found = re.search(rf"^{variable} = get_polygons\((\d+), (\d+)\)", text, re.M)
        assert found, f"{variable} not in the deck's layer definitions"
        assert rule_check.LAYERS[name] == (int(found.group(1)), int(found.group(2)))
    step(f"{len(DECK_NAMES)} layers as the deck has them")


def test_derivations_match_the_deck():
    text = " ".join(deck_file("ihp-sg13g2.drc").split())
    for line in ["pwell = pwell_allowed.not(nwell_drw).not(digisub_gap)", "pwell_allowed = CHIP.not(pwell_block)",
                 "nactiv = activ_drw.not(psd_drw.join(nsd_block))", "pactiv = activ_drw.and(psd_drw)",
                 "ptap = pactiv.and(pwell)", "nact_fet = nactiv.and(pwell)"]:
        assert line in text, f"the deck no longer derives {line}"
    step("PWell, N+Activ and ties derived as the deck does")


def test_values_match_the_deck():
    values = json.loads(deck_file("rule_decks/sg13g2_tech_default.json"))["drc_rules"]
    assert values["LU_b"] == rule_check.LU_B_REACH
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, (_, width, run_length, space) in RULES.items():
        key = keys.get(rule, "Mn_" + rule[-1])
        assert (values[key + "_w"], values[key + "_cr"], values[key]) == (width, run_length, space), rule
    step(f"LU.b and {len(RULES)} wide-line rules at the deck's values")
