import copy
import shutil
from pathlib import Path

import pytest

from hootir import capacitance, inductor, model_lib, spiral_capacitance, stack
from hootir.__main__ import main
from hootir.inductor import Spiral
from hootir.sizes import read_sizes
from hootir.spiral_capacitance import Family, SpiralCapacitanceError, Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "models" / "spiral_capacitance.toml"
FAMILIES = ROOT / "design" / "spiral_families.toml"
SIZES = ROOT / "design" / "sizes.toml"
KIT = stack.read_itf(stack.kit_itf())
SMALL_MESH = capacitance.Mesh(along=8, across=2, through=1, plane=16)
SMALL_LIMIT_UM = 90.0  # the inverse's limit for the small family below
ONE_TURN = Family(10.0, 2.1, 1)


@pytest.fixture(scope="module")
def committed():
    return spiral_capacitance.load(COMMITTED)


@pytest.fixture(scope="module")
def lf(committed):
    return committed.drawn("lf")


# THE COMMITTED SOLVES OF LF

def test_committed_file_belongs_to_this_design(committed):
    drawn = model_lib.drawn_spirals(read_sizes(SIZES))
    assert spiral_capacitance.stale(committed, KIT, capacitance.Mesh(),
                                    spiral_capacitance.read_families(FAMILIES), drawn) == []


def test_doubling_every_mesh_count_moves_lf_by_less_than_2_percent(lf):
    print(f"Lf: {lf['capacitance_f'] * 1e15:.2f} fF, {lf['refined_f'] * 1e15:.2f} fF with every "
          f"mesh count doubled ({lf['change']:+.3%})")
    assert abs(lf["refined_f"] / lf["capacitance_f"] - 1) < 0.02
    assert lf["refined_panels"] > 3 * lf["panels"]


def test_solve_lies_between_the_area_term_and_the_edge_count(lf):
    assert lf["area_f"] < lf["capacitance_f"] < lf["edge_count_f"]
    assert lf["edge_count_f"] == pytest.approx(
        inductor.oxide_capacitance(Spiral(10.0, 2.1, 167.5, 3)), rel=1e-9)


def test_oxide_everywhere_lies_above_the_stated_solve(lf):
    assert lf["bound_f"] > lf["capacitance_f"]


def test_turns_of_lf_against_one_wide_strip(lf):
    # Turns alone with oxide everywhere, against one strip as wide as all turns and gaps
    hand = capacitance.turns_estimate(Spiral(10.0, 2.1, 167.5, 3), KIT)
    print(f"turns of Lf: {lf['turns_f'] * 1e15:.2f} fF solved, {hand * 1e15:.2f} fF as one wide strip")
    assert lf["turns_f"] == pytest.approx(hand, rel=0.10)


def test_drawn_lf_lies_on_the_fit_of_its_family(committed, lf):
    spiral = Spiral(10.0, 2.1, 167.5, 3)
    assert committed.capacitance(spiral) == pytest.approx(lf["capacitance_f"], rel=0.02)


# LOOKUPS

def test_opening_above_the_solved_range_is_an_error(committed):
    with pytest.raises(SpiralCapacitanceError, match="outside the solved range"):
        committed.capacitance(Spiral(10.0, 2.1, 300.5, 3))


def test_opening_below_the_solved_range_is_an_error(committed):
    # The least opening that the PCell draws starts every family, so the file is moved
    data = copy.deepcopy(committed.data)
    family = next(entry for entry in data["family"] if entry["turns"] == 3)
    family["point"][0]["d_um"] = 160.0
    with pytest.raises(SpiralCapacitanceError, match="d 155 um lies outside the solved range"):
        Table("test", data).capacitance(Spiral(10.0, 2.1, 155.0, 3))


def test_range_ends_are_inside(committed):
    low, high = committed.solved_range(Spiral(10.0, 2.1, 200.0, 3))
    for inner in (low, high):
        assert committed.capacitance(Spiral(10.0, 2.1, inner, 3)) > 0


def test_family_not_solved_is_an_error(committed):
    with pytest.raises(SpiralCapacitanceError, match="no family of w 12 um"):
        committed.capacitance(Spiral(12.0, 2.1, 200.0, 3))


# STALE FILES

def stale_of(committed, **changes):
    data = copy.deepcopy(committed.data)
    for path, value in changes.get("data", {}).items():
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    stack_used = changes.get("stack", KIT)
    drawn = changes.get("drawn", model_lib.drawn_spirals(read_sizes(SIZES)))
    families = changes.get("families", spiral_capacitance.read_families(FAMILIES))
    mesh = changes.get("mesh", capacitance.Mesh())
    return spiral_capacitance.stale(Table("test", data), stack_used, mesh, families, drawn)


def test_another_stack_is_stale(committed):
    other = stack.parse_itf(stack.kit_itf().read_text() + "$ one more line\n", "other")
    assert any("another stack" in line for line in stale_of(committed, stack=other))


def test_other_mesh_counts_are_stale(committed):
    found = stale_of(committed, mesh=capacitance.Mesh(along=17))
    assert any("other mesh settings" in line for line in found)


def test_changed_geometry_is_stale(committed):
    drawn = {"lf": Spiral(10.0, 2.1, 170.0, 3)}
    assert any("drawn spiral lf: solved as" in line for line in stale_of(committed, drawn=drawn))


def test_changed_solids_are_stale(committed):
    data = {("drawn", 0, "solids"): "0" * 64, ("family", 0, "point", 2, "solids"): "1" * 64}
    found = stale_of(committed, data=data)
    assert sum("differ from those that hootir meshes now" in line for line in found) == 2


def test_solids_follow_the_mesher():
    spiral = Spiral(10.0, 2.1, 167.5, 3)
    mesh = capacitance.Mesh()
    assert spiral_capacitance.fingerprint(spiral, KIT, mesh) == \
        spiral_capacitance.fingerprint(spiral, KIT, mesh)
    assert spiral_capacitance.fingerprint(spiral, KIT, mesh) != \
        spiral_capacitance.fingerprint(spiral, KIT, capacitance.Mesh(through=3))
    assert spiral_capacitance.fingerprint(spiral, KIT, mesh) != \
        spiral_capacitance.fingerprint(Spiral(10.0, 2.1, 167.51, 3), KIT, mesh)


def test_stack_merged_otherwise_is_stale(committed):
    data = {("stack", "permittivity_below"): 4.1}
    assert any("merged the stack otherwise" in line for line in stale_of(committed, data=data))


def test_other_families_are_stale(committed):
    families = spiral_capacitance.read_families(FAMILIES)[1:]
    assert any("holds the families" in line for line in stale_of(committed, families=families))


def test_fit_that_does_not_follow_its_points_is_stale(committed):
    coefficients = list(committed.data["family"][0]["fit"])
    coefficients[2] *= 1.01
    found = stale_of(committed, data={("family", 0, "fit"): coefficients})
    assert any("does not follow from its points" in line for line in found)


@pytest.mark.parametrize("share, flagged", [(0.99, False), (1.01, True)])
def test_drawn_solve_just_inside_and_past_the_fit_limit(committed, share, flagged):
    entry = committed.data["drawn"][0]
    family = next(item for item in committed.data["family"] if item["turns"] == entry["turns"])
    on_fit = spiral_capacitance.np.polyval(family["fit"], entry["d_um"])
    moved = on_fit / (1 + spiral_capacitance.FIT_LIMIT * share)
    # Keep the refinement where it was against the solve
    data = {("drawn", 0, "capacitance_f"): moved,
            ("drawn", 0, "refined_f"): moved * entry["refined_f"] / entry["capacitance_f"]}
    found = stale_of(committed, data=data)
    assert any("from its own solve, beyond" in line for line in found) == flagged


@pytest.mark.parametrize("share, flagged", [(0.99, False), (1.01, True)])
def test_refinement_just_inside_and_past_its_limit(committed, share, flagged):
    entry = committed.data["drawn"][0]
    refined = entry["capacitance_f"] * (1 + spiral_capacitance.REFINEMENT_LIMIT * share)
    found = stale_of(committed, data={("drawn", 0, "refined_f"): refined})
    assert any("doubling every mesh count" in line for line in found) == flagged


def test_check_command_on_changed_sizes(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    assert "d_um = 221.96" in text
    sizes.write_text(text.replace("d_um = 221.96", "d_um = 223.0"))
    assert main(["check-spiral-cap", "--capacitance", str(COMMITTED), "--sizes", str(sizes),
                 "--families", str(FAMILIES)]) == 1
    assert "is stale: make spiral-cap" in capsys.readouterr().err


def test_check_command_passes_on_the_design(capsys):
    assert main(["check-spiral-cap", "--capacitance", str(COMMITTED), "--sizes", str(SIZES),
                 "--families", str(FAMILIES)]) == 0


# GARBLED FILES

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('generator = "hootir spiral-cap"', 'generator = "another tool"'),
     "not written by"),
    (lambda text: text.replace("[mesh]", "[meshes]"), r"no \[mesh\] section"),
    (lambda text: text.replace("fit = [", "fit = [1.0, ", 1), "fit must be three numbers"),
    (lambda text: text.replace("capacitance_f = ", "capacitance_f = \"x\" #", 1),
     "capacitance_f must be a number"),
    (lambda text: text.replace("[[family.point]]", "[[family.spot]]", 1), "needs 5"),
    (lambda text: text.replace("refined_f = ", "refined = "), "refined_f must be a number"),
    (lambda text: text.replace("[[drawn]]", "[[drew]]"), r"no \[\[drawn\]\] entries"),
    (lambda text: text.replace("bound_f = ", "bound_f = 0.0 #"), "bound_f must be greater than 0"),
    (lambda text: text.replace("solids = ", "solids = 5 #", 1), "solids must be a sha256"),
    (lambda text: "drawn = [1]\n" + text[:text.index("\n[[drawn]]")],
     r"no \[\[drawn\]\] entries"),
    (lambda text: text + "fit = [\n", "Invalid value"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    path = tmp_path / "capacitance.toml"
    path.write_text(edit(COMMITTED.read_text()))
    with pytest.raises(SpiralCapacitanceError, match=message):
        spiral_capacitance.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiralCapacitanceError, match="cannot be read"):
        spiral_capacitance.load(tmp_path / "none.toml")


# FAMILIES FILE

@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[family\\]\\] entries"),
    ("[[family]]\nw_um = 10.0\ns_um = 2.1\n", "turns must be a whole number"),
    ("[[family]]\nw_um = 10.0\ns_um = 2.1\nturns = 2.5\n", "turns must be a whole number"),
    ("[[family]]\nw_um = 1.0\ns_um = 2.1\nturns = 2\n", "at least 2 um"),
    ("[[family]]\nw_um = 10.0\ns_um = 2.1\nturns = 2\n[[family]]\nw_um = 10.0\ns_um = 2.1\n"
     "turns = 2\n", "listed twice"),
])
def test_bad_families_file_fails(tmp_path, text, message):
    path = tmp_path / "families.toml"
    path.write_text(text)
    with pytest.raises(SpiralCapacitanceError, match=message):
        spiral_capacitance.read_families(path)


# FIT

@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_of_the_fit_in_both_orders(order):
    openings = [100.0, 125.0, 150.0, 175.0, 200.0]
    values = [1.0, 1.2, 1.5, 1.7, 2.0]
    coefficients, worst = spiral_capacitance.fit(openings[::order], values[::order])
    misses = [abs(spiral_capacitance.np.polyval(coefficients, d) / v - 1)
              for d, v in zip(openings, values)]
    assert worst == pytest.approx(max(misses), rel=1e-12)
    assert worst > 0


def test_fit_needs_five_points():
    with pytest.raises(SpiralCapacitanceError, match="needs 5 openings"):
        spiral_capacitance.fit([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


# GENERATOR ON A SMALL FAMILY

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    drawn = {"lx": Spiral(10.0, 2.1, 70.0, 1)}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(inductor, "INNER_LIMIT_UM", SMALL_LIMIT_UM)
        data = spiral_capacitance.generate([ONE_TURN], drawn, KIT, SMALL_MESH, jobs=2)
    path = tmp_path_factory.mktemp("small") / "small.toml"
    path.write_text(spiral_capacitance.render(data, KIT, SMALL_MESH, "a test"))
    return path, drawn


def test_generated_file_reads_back_and_belongs(small, monkeypatch):
    monkeypatch.setattr(inductor, "INNER_LIMIT_UM", SMALL_LIMIT_UM)
    path, drawn = small
    table = spiral_capacitance.load(path)
    assert spiral_capacitance.stale(table, KIT, SMALL_MESH, [ONE_TURN], drawn) == []
    entry = table.drawn("lx")
    assert entry["area_f"] < entry["capacitance_f"] < entry["bound_f"]
    assert table.capacitance(drawn["lx"]) == pytest.approx(entry["capacitance_f"], rel=0.02)


def test_generated_file_against_a_changed_geometry(small, monkeypatch):
    monkeypatch.setattr(inductor, "INNER_LIMIT_UM", SMALL_LIMIT_UM)
    path, _ = small
    table = spiral_capacitance.load(path)
    found = spiral_capacitance.stale(table, KIT, SMALL_MESH, [ONE_TURN],
                                     {"lx": Spiral(10.0, 2.1, 71.0, 1)})
    assert found and "drawn spiral lx: solved as" in found[0]


def test_drawn_spiral_of_no_family_is_an_error():
    with pytest.raises(SpiralCapacitanceError, match="belongs to no family"):
        spiral_capacitance.generate([ONE_TURN], {"lx": Spiral(10.0, 2.1, 200.0, 3)}, KIT,
                                    SMALL_MESH)


# COMMAND ERRORS WRITE NOTHING

def run_generator(tmp_path, itf):
    out = tmp_path / "capacitance.toml"
    code = main(["spiral-cap", "--itf", str(itf), "--families", str(FAMILIES), "--sizes",
                 str(SIZES), "--out", str(out)])
    return code, out


def test_missing_itf_writes_nothing(tmp_path, capsys):
    code, out = run_generator(tmp_path, tmp_path / "none.itf")
    assert code == 1 and not out.exists()
    assert "cannot read the ITF file" in capsys.readouterr().err


def test_garbled_itf_writes_nothing(tmp_path, capsys):
    itf = tmp_path / "garbled.itf"
    itf.write_text(stack.kit_itf().read_text().replace("ER=4.1 }", "ER=four }", 1))
    code, out = run_generator(tmp_path, itf)
    assert code == 1 and not out.exists()
    assert "ER=four is not a number" in capsys.readouterr().err


def test_stack_without_a_layer_of_the_spiral_writes_nothing(tmp_path, capsys):
    itf = tmp_path / "no_topmetal1.itf"
    text = stack.kit_itf().read_text()
    line = next(line for line in text.splitlines() if line.startswith("CONDUCTOR TopMetal1"))
    itf.write_text(text.replace(line + "\n", ""))
    code, out = run_generator(tmp_path, itf)
    assert code == 1 and not out.exists()
    assert "holds no conductor 'TopMetal1'" in capsys.readouterr().err


def test_mesh_count_of_zero_writes_nothing(tmp_path, monkeypatch, capsys):
    original = capacitance.Mesh
    monkeypatch.setattr(capacitance, "Mesh", lambda: original(along=0))
    code, out = run_generator(tmp_path, stack.kit_itf())
    assert code == 1 and not out.exists()
    assert "mesh count along must be a positive integer" in capsys.readouterr().err
