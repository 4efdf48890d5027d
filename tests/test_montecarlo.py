from dataclasses import replace
from pathlib import Path

import pytest

import egret.cells.montecarlo as montecarlo
from egret.cells.montecarlo import (SET_COUNT, SET_STRIDE, MonteCarloError, TablePoint, all_seeds, copy_plan,
                                    copy_rows, coverage, draw_pairs, judge_copies, nominal_rows, point_at,
                                    read_pairs, read_sets, review_kinds, run_copies, sample_points, set_pairs,
                                    table_points)
from egret.cells.transient import Measured, Point
from egret.config import ConfigError, Flow, load_flow
from egret.corners import Corner
from egret.devices.process import ProcessPoint
from egret.cells.drive import RAMP_DRIVE
from inv8_edges import INV8_FALL, INV8_RISE
from drives import write_ramp_drives

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [Corner("sf_0p40V_m40C", "sf", 0.4, -40.0)]
POINTS = [{"kind": "fast", "slew_tau": 0.5, "load_ff": 300.0}, {"kind": "reference", "slew_tau": 2.0, "load_ff": 10.0},
          {"kind": "middle", "slew_tau": 8.0, "load_ff": 30.0}, {"kind": "switching", "slew_tau": 25.0, "load_ff": 2.0}]


@pytest.fixture(scope="module")
def flow():
    return load_flow(ROOT, "ci")


def flow_with(kit, sets, points=POINTS, root=ROOT, cells=1, review_kinds=()):
    names = [f"sg13g2_cell{number}" for number in range(cells)]
    settings = {"build": "build", "profile": {"ci": {"montecarlo": sets, "cells": names}},
                "montecarlo": {"seed_base": 100, "development_sets": [11], "points": points,
                               "training_kinds": ["fast", "reference"], "heldout_kinds": ["middle", "switching"],
                               "review_kinds": list(review_kinds)}}
    return Flow(root, "ci", settings, CORNERS, kit)


TRAINING = {"set": 1, "role": "training", "process": "tt", "vdd": 0.4, "temp": -40.0, "samples": 50}
HELDOUT = {"set": 24, "role": "heldout", "corner": "sf_0p40V_m40C", "edges": "pairs.csv", "samples": 200,
           "bound_pct": 35.0}
DRAWN = dict(HELDOUT, edges="draw", pairs_per_cell=1, pair_seed=7)


def cell_edges(cells, pins=("A", "B", "C", "D")):
    """A rising and a falling output of every pin of every cell named."""
    return [replace(edge, cell=cell, pin=pin) for cell in cells for pin in pins for edge in (INV8_RISE, INV8_FALL)]


# SEEDS

def test_no_heldout_seed_is_a_training_seed(flow):
    base = int(flow.section("montecarlo")["seed_base"])
    training, heldout = set(), set()
    for profile in ("ci", "release"):
        sets = read_sets(flow, profile)
        cells = len(flow.settings["profile"][profile]["cells"])
        training |= all_seeds(sets, base, "training", cells)
        heldout |= all_seeds(sets, base, "heldout", cells)
        assert any(item.role == "heldout" for item in sets)
    assert training and heldout
    assert not training & heldout

    # nor a seed of the sets run while the sigma model was chosen, or of the hand cross-checks
    development = {base + SET_STRIDE * number + sample for number in flow.section("montecarlo")["development_sets"]
                   for sample in range(SET_STRIDE)}
    assert not heldout & development
    from test_sigma_cross import SAMPLES, SEED_BASE, SLOW_SAMPLES, SLOW_SEED_BASE
    assert SEED_BASE >= base + SET_COUNT * SET_STRIDE
    cross = set(range(SEED_BASE, SEED_BASE + SAMPLES)) | set(range(SLOW_SEED_BASE, SLOW_SEED_BASE + SLOW_SAMPLES))
    assert not (training | heldout) & cross


def test_profiles_as_planned(flow):
    training_kinds = ("fast", "reference", "slow")
    heldout_kinds = ("drive", "middle", "switching", "light", "heavy")
    ci = read_sets(flow, "ci")
    assert [(item.number, item.process, item.condition.name, item.samples, item.kinds) for item in ci
            if item.role == "training"] == [(34, "sf", "0p40V_m40C", 20, training_kinds)]
    assert [(item.number, item.corner, item.samples, item.edges, item.bound_pct, item.kinds, item.per_cell,
             item.pair_seed) for item in ci if item.role == "heldout"] \
        == [(37, "sf_0p40V_m40C", 200, "draw", 5.0, heldout_kinds, 1, 25027)]

    release = read_sets(flow, "release")
    assert sorted((item.number, item.process, item.condition.name, item.kinds) for item in release
                  if item.role == "training") \
        == [(1, "tt", "0p40V_m40C", training_kinds), (3, "tt", "0p40V_25C", training_kinds),
            (4, "tt", "0p60V_125C", training_kinds), (5, "ss", "0p60V_25C", training_kinds),
            (6, "sf", "0p40V_m40C", training_kinds), (7, "fs", "0p60V_125C", training_kinds)]
    assert {item.samples for item in release} == {200}
    assert {(item.number, item.corner, item.edges, item.bound_pct, item.kinds) for item in release
            if item.role == "heldout"} \
        == {(25, "sf_0p40V_m40C", "all", 5.0, heldout_kinds), (26, "fs_0p60V_125C", "all", 5.0, heldout_kinds)}


XOR2_REVIEW = [replace(INV8_RISE, cell="sg13g2_xor2_1", pin=pin, side=((other, 1),))
               for pin, other in (("A", "B"), ("B", "A"))]
# the misses of the table-edge survey at sf_0p40V_m40C, falling and rising outputs
ISSUE_REVIEW = [replace(INV8_FALL, cell="sg13g2_xor2_1", pin=pin, side=((other, 0),))
                for pin, other in (("A", "B"), ("B", "A"))] + [
    replace(INV8_RISE, cell="sg13g2_mux2_1", pin="A0", side=(("A1", 1), ("S", 0))),
    replace(INV8_FALL, cell="sg13g2_a21oi_2", pin="B1", side=(("A1", 0), ("A2", 0)))]


# Drawn CI pairs: every cell, every held-out kind, and a rising output at every kind, with the review pairs
# appended where the draw does not hold them already
def ci_pairs(flow, edges):
    item = [item for item in read_sets(flow) if item.role == "heldout"][0]
    drawn = draw_pairs(edges, item.kinds, 1, 25027, "drive")
    review = [(edge, kind) for edge, kind in read_pairs(flow.root / item.review, edges,
                                                         item.kinds + tuple(review_kinds(flow)))]
    return item, set_pairs(flow, item, edges), drawn, review


def test_ci_draw_covers_the_profile(flow):
    item, pairs, drawn, review = ci_pairs(flow, cell_edges(flow.cells) + XOR2_REVIEW + ISSUE_REVIEW)
    assert pairs == drawn + [pair for pair in review if pair not in drawn]
    assert {edge.cell for edge, _ in pairs} == set(flow.cells)
    assert {kind for _, kind in drawn} == set(item.kinds)
    assert {kind for _, kind in pairs} == set(item.kinds) | {"slow_light", "slow_light_a0", "fast_light"}
    assert set(item.kinds) <= {kind for edge, kind in pairs if edge.edge == "rise"}


@pytest.mark.built
def test_ci_pairs_are_arc_edges_of_the_profile(flow):
    from egret.cells.train import edges_of
    edges = edges_of(flow)
    item, pairs, drawn, review = ci_pairs(flow, edges)
    assert all(edge in edges for edge, _ in pairs) and len(drawn) == 6
    assert [(edge.key, kind) for edge, kind in review] == [
        ("sg13g2_xor2_1/A@B1/rise", "drive"), ("sg13g2_xor2_1/B@A1/rise", "drive"),
        ("sg13g2_xor2_1/B@A0/fall", "slow_light"), ("sg13g2_mux2_1/A0@A11S0/rise", "slow_light_a0"),
        ("sg13g2_xor2_1/A@B0/fall", "slow_light"), ("sg13g2_a21oi_2/B1@A10A20/fall", "fast_light"),
        ("sg13g2_inv_8/A@-/rise", "slow_light")]
    assert pairs == drawn + [pair for pair in review if pair not in drawn]
    assert {edge.cell for edge, _ in pairs} == set(flow.cells)
    assert set(item.kinds) <= {kind for edge, kind in pairs if edge.edge == "rise"}


def test_seed_formula(kit):
    training, heldout = read_sets(flow_with(kit, [TRAINING, HELDOUT]))
    assert (training.draws, heldout.draws) == (2, 1)
    assert heldout.seed(100, 7) == 100 + 24 * SET_STRIDE + 7
    assert heldout.point(100, 7) == ProcessPoint("set24k0s007", "mos_sf_mismatch", heldout.seed(100, 7))
    assert training.seed(100, 7, 1) == 100 + SET_STRIDE + SET_STRIDE // 2 + 7
    assert training.point(100, 7, 1) == ProcessPoint("set01k1s007", "mos_tt_mismatch", training.seed(100, 7, 1))


# Three kinds of 333 samples fill the set's thousand seeds but for one, in three runs of their own
def test_every_kind_draws_from_its_own_stream(kit):
    entry = dict(TRAINING, samples=333, kinds=["fast", "reference", "middle"])
    item, heldout = read_sets(flow_with(kit, [entry, HELDOUT]))
    streams = [{item.seed(100, sample, stream) for sample in range(333)} for stream in range(3)]
    assert [min(seeds) - 100 - SET_STRIDE for seeds in streams] == [0, 333, 666]
    assert all(len(seeds) == 333 for seeds in streams)
    assert not (streams[0] & streams[1] or streams[1] & streams[2] or streams[0] & streams[2])
    assert all_seeds([item, heldout], 100, "training") == streams[0] | streams[1] | streams[2]
    assert max(all_seeds([item], 100, "training")) < 100 + 2 * SET_STRIDE
    assert all_seeds([item, heldout], 100, "heldout") == {100 + 24 * SET_STRIDE + sample for sample in range(200)}


# Every cell's decks start one seed further on, so a set's streams hold samples + cells - 1 seeds each
@pytest.mark.parametrize("samples, kinds, cells", [(500, 2, 1), (250, 4, 1), (495, 2, 6), (245, 4, 6)])
def test_seed_spread_at_the_limit(kit, samples, kinds, cells):
    entry = dict(TRAINING, samples=samples, kinds=[point["kind"] for point in POINTS][:kinds])
    item = read_sets(flow_with(kit, [entry], cells=cells))[0]
    seeds = all_seeds([item], 100, "training", cells)
    assert len(seeds) == SET_STRIDE and max(seeds) == 100 + 2 * SET_STRIDE - 1


@pytest.mark.parametrize("samples, kinds, cells", [(501, 2, 1), (251, 4, 1), (496, 2, 6), (246, 4, 6)])
def test_seed_spread_past_the_limit(kit, samples, kinds, cells):
    entry = dict(TRAINING, samples=samples, kinds=[point["kind"] for point in POINTS][:kinds])
    with pytest.raises(ConfigError, match=f"{samples} samples and {cells} cell offsets in each of {kinds} streams"):
        read_sets(flow_with(kit, [entry], cells=cells))


# A held-out set draws from one stream whatever its kinds
@pytest.mark.parametrize("samples, passed", [(995, True), (996, False)])
def test_heldout_seed_spread(kit, samples, passed):
    flow = flow_with(kit, [dict(DRAWN, samples=samples)], cells=6)
    if passed:
        assert max(all_seeds(read_sets(flow), 100, "heldout", 6)) == 100 + 25 * SET_STRIDE - 1
    else:
        with pytest.raises(ConfigError, match="996 samples and 6 cell offsets in each of 1 streams"):
            read_sets(flow)


@pytest.mark.parametrize("change, message", [
    ({"samples": SET_STRIDE}, "must be 2 to"),
    ({"samples": 1}, "must be 2 to"),
    ({"role": "trained"}, "neither training nor heldout"),
    ({"process": "nokit"}, "unknown process"),
    ({"set": -1}, "run from 0 to 49"),
    ({"set": SET_COUNT}, "run from 0 to 49"),
    ({"kinds": ["fastest"]}, "kinds of point \\['fastest'\\]"),
    ({"kinds": []}, "kinds of point \\[\\]"),
])
def test_bad_training_set(kit, change, message):
    with pytest.raises(ConfigError, match=message):
        read_sets(flow_with(kit, [dict(TRAINING, **change), HELDOUT]))


def test_set_without_samples(kit):
    entry = {key: value for key, value in TRAINING.items() if key != "samples"}
    with pytest.raises(ConfigError, match="no 'samples'"):
        read_sets(flow_with(kit, [entry]))


def test_development_set_is_no_heldout_set(kit):
    with pytest.raises(ConfigError, match="no held-out set"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, set=11)]))


@pytest.mark.parametrize("key", ["corner", "bound_pct"])
def test_heldout_set_without_a_key(kit, key):
    entry = {name: value for name, value in HELDOUT.items() if name != key}
    with pytest.raises(ConfigError, match=f"no '{key}'"):
        read_sets(flow_with(kit, [TRAINING, entry]))


def test_repeated_set_number(kit):
    with pytest.raises(ConfigError, match="repeats a Monte Carlo set"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, set=1)]))


def test_heldout_corner_outside_the_limits(kit):
    with pytest.raises(ConfigError, match="not in the profile's limits"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, corner="fs_0p60V_125C")]))


@pytest.mark.parametrize("word", ["slowest", "drawn", "pairs.txt", "pairs.csv.bak"])
def test_heldout_edges_word(kit, word):
    with pytest.raises(ConfigError, match="neither all, draw nor a CSV"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, edges=word)]))


@pytest.mark.parametrize("per_cell", [1, 2])
def test_pairs_per_cell_within_the_kinds(kit, per_cell):
    item = read_sets(flow_with(kit, [dict(DRAWN, pairs_per_cell=per_cell)]))[0]
    assert (item.edges, item.per_cell, item.pair_seed, item.kinds) == ("draw", per_cell, 7, ("middle", "switching"))


@pytest.mark.parametrize("per_cell", [0, 3])
def test_pairs_per_cell_past_the_kinds(kit, per_cell):
    with pytest.raises(ConfigError, match=f"{per_cell} pairs a cell, must be 1 to the 2 kinds"):
        read_sets(flow_with(kit, [dict(DRAWN, pairs_per_cell=per_cell)]))


@pytest.mark.parametrize("key", ["pairs_per_cell", "pair_seed"])
def test_draw_without_a_key(kit, key):
    entry = {name: value for name, value in DRAWN.items() if name != key}
    with pytest.raises(ConfigError, match=f"no '{key}'"):
        read_sets(flow_with(kit, [entry]))


def test_draw_with_a_garbled_count(kit):
    with pytest.raises(ValueError, match="three"):
        read_sets(flow_with(kit, [dict(DRAWN, pairs_per_cell="three")]))


def test_heldout_kind_unknown(kit):
    with pytest.raises(ConfigError, match="kinds of point \\['middle', 'slow'\\]"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, kinds=["middle", "slow"])]))


def test_kinds_default_to_the_role(kit):
    training, heldout = read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, edges="all")]))
    assert training.kinds == ("fast", "reference") and heldout.kinds == ("middle", "switching")
    assert read_sets(flow_with(kit, [dict(TRAINING, kinds=["middle"])]))[0].kinds == ("middle",)


def test_profile_without_sets(kit):
    with pytest.raises(ConfigError, match="no \\[\\[profile.ci.montecarlo\\]\\]"):
        read_sets(flow_with(kit, []))


# KINDS OF TABLE POINT

def test_table_points_of_the_flow(flow):
    points = table_points(flow)
    assert list(points) == ["fast", "reference", "slow", "drive", "middle", "switching", "light", "heavy",
                            "slow_light", "slow_light_a0", "fast_light"]
    assert points["drive"] == TablePoint("drive", 1.0, 100.0)
    assert points["fast_light"] == TablePoint("fast_light", 0.745411, 1.62939)
    assert (points["light"], points["heavy"]) == (TablePoint("light", 1.0, 2.0), TablePoint("heavy", 25.0, 100.0))
    assert point_at(flow, "switching", 20e-9) == pytest.approx((500e-9, 2e-15), rel=1e-12)
    assert point_at(flow, "fast", 20e-9) == pytest.approx((10e-9, 300e-15), rel=1e-12)


@pytest.mark.parametrize("point, message", [
    ({"kind": "tiny", "slew_tau": 0.5}, "needs kind, slew_tau and load_ff"),
    ({"slew_tau": 0.5, "load_ff": 300.0}, "needs kind, slew_tau and load_ff"),
    ({"kind": "tiny", "slew_tau": "half", "load_ff": 300.0}, "needs kind, slew_tau and load_ff"),
    ({"kind": "tiny", "slew_tau": 0.0, "load_ff": 300.0}, "not positive"),
    ({"kind": "tiny", "slew_tau": 0.5, "load_ff": -1e-3}, "not positive"),
    ({"kind": "fast", "slew_tau": 1.0, "load_ff": 30.0}, "repeats its kind"),
])
def test_bad_table_point(kit, point, message):
    with pytest.raises(ConfigError, match=message):
        table_points(flow_with(kit, [TRAINING], POINTS + [point]))


def test_small_table_point_is_kept(kit):
    point = {"kind": "tiny", "slew_tau": 1e-3, "load_ff": 1e-3}
    assert table_points(flow_with(kit, [TRAINING], POINTS + [point]))["tiny"] == TablePoint("tiny", 1e-3, 1e-3)


def test_flow_without_table_points(kit):
    with pytest.raises(ConfigError, match="has no points"):
        table_points(flow_with(kit, [TRAINING], []))


# HELD-OUT PAIRS

PAIRS = "cell,arc,edge,kind\nsg13g2_inv_8,A@-,fall,middle\nsg13g2_inv_8,A@-,fall,switching\n" \
        "sg13g2_inv_8,A@-,rise,switching\n"


def test_read_pairs(tmp_path):
    (tmp_path / "pairs.csv").write_text(PAIRS)
    assert read_pairs(tmp_path / "pairs.csv", [INV8_RISE, INV8_FALL], ("middle", "switching")) \
        == [(INV8_FALL, "middle"), (INV8_FALL, "switching"), (INV8_RISE, "switching")]


@pytest.mark.parametrize("text, message", [
    (PAIRS.replace("kind\n", "point\n"), "columns"),
    ("cell,arc,edge,kind\n", "columns"),
    (PAIRS.replace("A@-,rise", "B@-,rise"), ":4: sg13g2_inv_8/B@-/rise is no arc edge"),
    (PAIRS.replace("fall,middle", "fall,fast"), ":2: kind 'fast' is not one of"),
    (PAIRS + "sg13g2_inv_8,A@-,fall,middle\n", "a pair repeats"),
])
def test_bad_pairs(tmp_path, text, message):
    (tmp_path / "pairs.csv").write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        read_pairs(tmp_path / "pairs.csv", [INV8_RISE, INV8_FALL], ("middle", "switching"))


def test_pairs_missing(tmp_path):
    with pytest.raises(MonteCarloError, match="held-out pairs missing"):
        read_pairs(tmp_path / "pairs.csv", [INV8_RISE, INV8_FALL], ("middle", "switching"))


def test_set_pairs_all_or_from_the_file(kit, tmp_path):
    (tmp_path / "pairs.csv").write_text(PAIRS)
    flow = flow_with(kit, [TRAINING, HELDOUT], root=tmp_path)
    training, heldout = read_sets(flow)
    assert set_pairs(flow, training, [INV8_RISE, INV8_FALL]) \
        == [(INV8_RISE, "fast"), (INV8_RISE, "reference"), (INV8_FALL, "fast"), (INV8_FALL, "reference")]
    assert len(set_pairs(flow, heldout, [INV8_RISE, INV8_FALL])) == 3


# DRAWN PAIRS

CELLS = [f"sg13g2_cell{number}" for number in (5, 3, 0, 4, 1, 2)]
TABLE_POINTS = table_points(load_flow(ROOT, "ci"))
KINDS = ("drive", "middle", "switching", "light", "heavy")


def test_draw_is_fixed_by_its_seed():
    edges = cell_edges(CELLS)
    pairs = draw_pairs(edges, KINDS, 3, 25027)
    assert draw_pairs(edges[::-1], KINDS, 3, 25027) == pairs
    assert draw_pairs(edges, KINDS, 3, 25028) != pairs


def test_draw_takes_the_kinds_in_turn():
    pairs = draw_pairs(cell_edges(CELLS), KINDS, 3, 25027, "drive")
    assert [edge.cell for edge, _ in pairs] == [cell for cell in sorted(CELLS) for _ in range(3)]
    assert [kind for _, kind in pairs] == [KINDS[place % 5] for place in range(18)]
    assert {kind for _, kind in pairs} == set(KINDS)
    assert [edge.edge for edge, _ in pairs] == ["fall" if KINDS[place % 5] == "drive" else "rise" for place in range(18)]
    assert len({edge.pin for edge, _ in pairs}) > 1


# A falling output at the fastest kind, a rising one elsewhere, and with no fastest kind every output rises
def test_draw_output_edge_follows_the_kind():
    edges = cell_edges(CELLS)
    assert {edge.edge for edge, _ in draw_pairs(edges, KINDS, 3, 25027)} == {"rise"}
    pairs = draw_pairs(edges, KINDS, 3, 25027, "light")
    assert {kind for edge, kind in pairs if edge.edge == "fall"} == {"light"}


def test_draw_refuses_a_cell_without_the_output_edge():
    edges = [edge for edge in cell_edges(CELLS) if edge.cell != "sg13g2_cell3" or edge.edge == "rise"]
    assert len(draw_pairs(edges, KINDS, 1, 25027, "middle")) == 6
    with pytest.raises(MonteCarloError, match="sg13g2_cell3 has no arc edge with a fall output"):
        draw_pairs(edges, KINDS, 1, 25027, "light")
    with pytest.raises(MonteCarloError, match="sg13g2_cell3 has no arc edge with a rise output"):
        draw_pairs([edge for edge in edges if edge.cell != "sg13g2_cell3"] + [replace(INV8_FALL, cell="sg13g2_cell3")],
                   KINDS, 1, 25027)


def test_set_pairs_of_a_drawn_set(kit):
    flow = flow_with(kit, [DRAWN])
    item = read_sets(flow)[0]
    assert set_pairs(flow, item, cell_edges(CELLS)) == draw_pairs(cell_edges(CELLS), ("middle", "switching"), 1, 7,
                                                                  "middle")


# REVIEW PAIRS

def review_set(kit, tmp_path, text, review_kinds=()):
    (tmp_path / "review.csv").write_text("cell,arc,edge,kind\n" + text)
    flow = flow_with(kit, [dict(DRAWN, review="review.csv")], POINTS + [LATE], root=tmp_path,
                     review_kinds=review_kinds)
    return flow, read_sets(flow)[0]


LATE = {"kind": "late", "slew_tau": 50.0, "load_ff": 1.5}


def pair_line(edge, kind):
    return f"{edge.cell},{edge.arc},{edge.edge},{kind}\n"


# A drawn pair named again is kept once
def test_review_pairs_follow_the_draw(kit, tmp_path):
    edges = cell_edges(CELLS)
    drawn = draw_pairs(edges, ("middle", "switching"), 1, 7, "middle")
    extra = next((edge, "middle") for edge in edges if (edge, "middle") not in drawn)
    flow, item = review_set(kit, tmp_path, pair_line(*extra) + pair_line(*drawn[3]))
    assert item.review == "review.csv"
    assert set_pairs(flow, item, edges) == drawn + [extra]


@pytest.mark.parametrize("line, message", [("sg13g2_cell0,E@-,rise,middle\n", "sg13g2_cell0/E@-/rise is no arc edge"),
                                           ("sg13g2_cell0,A@-,rise,drive\n", "kind 'drive' is not one of")])
def test_review_pair_refused(kit, tmp_path, line, message):
    flow, item = review_set(kit, tmp_path, line)
    with pytest.raises(MonteCarloError, match=message):
        set_pairs(flow, item, cell_edges(CELLS))


# A review pair may take a kind of its own, which no drawn pair takes
def test_review_pair_at_a_review_kind(kit, tmp_path):
    edges = cell_edges(CELLS)
    drawn = draw_pairs(edges, ("middle", "switching"), 1, 7, "middle")
    late = (edges[1], "late")
    flow, item = review_set(kit, tmp_path, pair_line(*late), review_kinds=["late"])
    assert item.kinds == ("middle", "switching")
    assert set_pairs(flow, item, edges) == drawn + [late]

    flow, item = review_set(kit, tmp_path, pair_line(*late))
    with pytest.raises(MonteCarloError, match="kind 'late' is not one of"):
        set_pairs(flow, item, edges)


def test_review_kind_that_is_no_point_is_refused(kit, tmp_path):
    edges = cell_edges(CELLS)
    flow, item = review_set(kit, tmp_path, pair_line(edges[1], "late"), review_kinds=["late", "later"])
    with pytest.raises(ConfigError, match=r"review kinds \['later'\] are no kinds of point"):
        set_pairs(flow, item, edges)


# COVERAGE OF A HELD-OUT SET

NAND3_RISE = replace(INV8_RISE, cell="sg13g2_nand3_1")


@pytest.fixture
def drawn_set(kit):
    return read_sets(flow_with(kit, [DRAWN]))[0]


# The middle point has the faster input of the two
def test_coverage_without_a_rising_output_at_one_kind(drawn_set):
    coverage(drawn_set, [(INV8_FALL, "middle"), (INV8_RISE, "switching")], {"sg13g2_inv_8"}, TABLE_POINTS)


@pytest.mark.parametrize("pairs, cells, message", [
    ([(INV8_RISE, "middle"), (INV8_RISE, "switching")], {"sg13g2_inv_8", "sg13g2_nand3_1"},
     "no pair of sg13g2_nand3_1"),
    ([(INV8_RISE, "middle")], {"sg13g2_inv_8"}, r"kinds of point \['middle'\], the set names"),
    ([(INV8_RISE, "middle"), (INV8_RISE, "switching"), (INV8_RISE, "drive")], {"sg13g2_inv_8"},
     r"kinds of point \['drive', 'middle', 'switching'\]"),
    ([(INV8_FALL, "middle"), (INV8_FALL, "switching")], {"sg13g2_inv_8"},
     "no rising output at the switching points"),
])
def test_coverage_refused(drawn_set, pairs, cells, message):
    with pytest.raises(MonteCarloError, match=message):
        coverage(drawn_set, pairs, cells, TABLE_POINTS)


# A review kind beside the set's own kinds, but never in place of one
def test_coverage_with_a_review_kind(drawn_set):
    pairs = [(INV8_RISE, "middle"), (INV8_RISE, "switching"), (INV8_FALL, "slow_light")]
    coverage(drawn_set, pairs, {"sg13g2_inv_8"}, TABLE_POINTS, ("slow_light",))
    with pytest.raises(MonteCarloError, match=r"kinds of point \['middle', 'slow_light'\]"):
        coverage(drawn_set, pairs[::2], {"sg13g2_inv_8"}, TABLE_POINTS, ("slow_light",))


# The rising output that follows its input is wanted at every kind but the one with the fastest input, the heavier
# load breaking a tie of slews; the kinds are given in both orders
SPREAD_POINTS = {"drive": TablePoint("drive", 1.0, 100.0), "middle": TablePoint("middle", 8.0, 30.0),
                 "switching": TablePoint("switching", 25.0, 2.0), "light": TablePoint("light", 1.0, 2.0)}


@pytest.mark.parametrize("kinds", [("drive", "middle", "switching"), ("switching", "middle", "drive")])
def test_coverage_without_a_rising_output_at_the_fastest_kind(drawn_set, kinds):
    item = replace(drawn_set, kinds=kinds)
    rising = [(INV8_RISE, "middle"), (INV8_RISE, "switching")]
    coverage(item, [(INV8_FALL, "drive")] + rising, {"sg13g2_inv_8"}, SPREAD_POINTS)
    with pytest.raises(MonteCarloError, match="no rising output at the middle points"):
        coverage(item, [(INV8_FALL, "middle"), (INV8_RISE, "drive"), (INV8_RISE, "switching")], {"sg13g2_inv_8"},
                 SPREAD_POINTS)


@pytest.mark.parametrize("kinds", [("drive", "light"), ("light", "drive")])
def test_coverage_tie_of_slews_goes_to_the_heavier_load(drawn_set, kinds):
    item = replace(drawn_set, kinds=kinds)
    coverage(item, [(INV8_FALL, "drive"), (INV8_RISE, "light")], {"sg13g2_inv_8"}, SPREAD_POINTS)
    with pytest.raises(MonteCarloError, match="no rising output at the light points"):
        coverage(item, [(INV8_RISE, "drive"), (INV8_FALL, "light")], {"sg13g2_inv_8"}, SPREAD_POINTS)


# A held-out file short of a cell is refused, a training set takes every arc edge
def test_set_pairs_checks_the_coverage(kit, tmp_path):
    (tmp_path / "pairs.csv").write_text(PAIRS)
    flow = flow_with(kit, [TRAINING, HELDOUT], root=tmp_path)
    training, heldout = read_sets(flow)
    assert len(set_pairs(flow, training, [INV8_RISE, INV8_FALL, NAND3_RISE])) == 6
    with pytest.raises(MonteCarloError, match="set24: no pair of sg13g2_nand3_1"):
        set_pairs(flow, heldout, [INV8_RISE, INV8_FALL, NAND3_RISE])


# SAMPLES AT ONE KIND OF POINT

def test_sample_points(kit):
    flow = flow_with(kit, [dict(TRAINING, samples=3)])
    item = read_sets(flow)[0]
    speeds = {("0p40V_m40C", "tt"): 20e-9}
    points, processes = sample_points(flow, item, [INV8_RISE, INV8_FALL], speeds)
    assert [(point.process, point.edge, point.index) for point in points[:3]] \
        == [("set01k0s000", INV8_RISE, 0), ("set01k0s000", INV8_FALL, 0), ("set01k0s001", INV8_RISE, 1)]
    assert [(point.slew, point.load) for point in points] == [pytest.approx((40e-9, 10e-15))] * 6
    assert processes["set01k0s002"].seed == 100 + SET_STRIDE + 2
    fast, _ = sample_points(flow, item, [INV8_RISE], speeds, "fast")
    assert [(point.slew, point.load) for point in fast] == [pytest.approx((10e-9, 300e-15))] * 3
    with pytest.raises(MonteCarloError, match="no tau for tt at 0p40V_m40C"):
        sample_points(flow, item, [INV8_RISE], {("0p40V_m40C", "ss"): 20e-9})


# A FAILED SAMPLE STOPS THE STEP

def test_failed_sample_is_never_dropped(kit):
    item = read_sets(flow_with(kit, [TRAINING]))[0]
    process = item.point(100, 3)
    point = Point("0p40V_m40C", 0.4, -40.0, process.name, INV8_RISE, 40e-9, 10e-15, 20e-9, 3, 3, drive=RAMP_DRIVE)
    good = Measured(point, delay=1e-8, transition=2e-8)
    bad = Measured(point, failure="output at 0.2 V at the window end", deck="deck.sp")
    rows = copy_rows(item, [(0, good)], 3, process.seed, ["reference"])
    assert rows[0]["seed"] == process.seed and rows[0]["delay"] == 1e-8 and rows[0]["kind"] == "reference"
    with pytest.raises(MonteCarloError, match="1 measurements failed.*sample 4"):
        copy_rows(item, [(0, good), (1, bad)], 3, process.seed, ["reference"])


def fake_nominal(monkeypatch, failure=""):
    def run_points(flow, points, step, processes, extracted, timing_only):
        assert step == "mc-nominal" and list(processes) == ["sf"] and timing_only
        measured = [Measured(point, delay=1e-8 * (1 + point.index), transition=2e-8) for point in points]
        measured[-1] = replace(measured[-1], failure=failure, deck="deck.sp")
        return measured[::-1]
    monkeypatch.setattr(montecarlo, "run_points", run_points)


def test_nominal_rows_keep_the_kind_of_each_pair(kit, monkeypatch):
    flow = flow_with(kit, [HELDOUT])
    item = read_sets(flow)[0]
    fake_nominal(monkeypatch)
    rows = nominal_rows(flow, item, [(INV8_FALL, "middle"), (INV8_RISE, "switching")], {("0p40V_m40C", "sf"): 50e-9})
    assert [(row["edge"], row["kind"], row["delay"]) for row in rows] \
        == [("fall", "middle", 1e-8), ("rise", "switching", 2e-8)]
    assert [(row["slew"], row["load"]) for row in rows] \
        == [pytest.approx((400e-9, 30e-15)), pytest.approx((1250e-9, 2e-15))]


def test_nominal_failure_stops_the_step(kit, monkeypatch):
    flow = flow_with(kit, [HELDOUT])
    fake_nominal(monkeypatch, "no completion line")
    with pytest.raises(MonteCarloError, match="nominal run at sf_0p40V_m40C: sg13g2_inv_8/A@-/rise no completion"):
        nominal_rows(flow, read_sets(flow)[0], [(INV8_FALL, "middle"), (INV8_RISE, "switching")],
                     {("0p40V_m40C", "sf"): 50e-9})


# SAMPLES AS COPIES OF THE CELL

def test_copy_plan_ends_on_a_short_deck(kit):
    item = read_sets(flow_with(kit, [dict(HELDOUT, samples=25)]))[0]
    assert copy_plan(item, 10) == [(0, 10), (10, 10), (20, 5)]
    assert copy_plan(item, 25) == [(0, 25)]
    with pytest.raises(MonteCarloError, match="0 copies"):
        copy_plan(item, 0)


def copy_record(copy, point=0, **changes):
    record = {"point": float(point), "copy": float(copy), "stop": 1e-6, "reached": 1e-6, "tin": 55e-9,
              "tout": 97e-9, "ta": 83e-9, "tb": 115e-9, "q": -8.3e-14, "i0": -3.6e-12, "iend": -4.1e-12, "vend": 0.0}
    record.update(changes)
    return record


def test_copy_without_its_line_stops_the_step(kit):
    item = read_sets(flow_with(kit, [HELDOUT]))[0]
    point = Point("0p40V_m40C", 0.4, -40.0, "set24s030", INV8_FALL, 40e-9, 10e-15, 20e-9, 3, 30, drive=RAMP_DRIVE)
    judged = judge_copies([copy_record(0), copy_record(2, tout=99e-9)], [point], 3, Path("deck.sp"))
    assert [copy for copy, _ in judged] == [0, 1, 2]
    assert judged[1][1].failure == "no completion line"
    assert judged[2][1].delay == pytest.approx(44e-9)
    with pytest.raises(MonteCarloError, match="1 measurements failed.*sample 31"):
        copy_rows(item, judged, 30, 64030, ["middle"])
    rows = copy_rows(item, [judged[0], judged[2]], 30, 64030, ["middle"])
    assert [(row["sample"], row["seed"], row["copy"]) for row in rows] == [(30, 64030, 0), (32, 64030, 2)]


def test_copy_rows_carry_the_kind_of_their_point(kit):
    item = read_sets(flow_with(kit, [HELDOUT]))[0]
    middle = Point("0p40V_m40C", 0.4, -40.0, "set24s030", INV8_FALL, 400e-9, 30e-15, 50e-9, 3, 30, drive=RAMP_DRIVE)
    switching = replace(middle, slew=1250e-9, load=2e-15)
    records = [copy_record(copy, point) for point in (0, 1) for copy in range(3)]
    judged = judge_copies(records, [middle, switching], 3, Path("deck.sp"))
    rows = copy_rows(item, judged, 30, 64030, ["middle", "switching"])
    assert [(row["kind"], row["load"], row["copy"], row["sample"]) for row in rows] \
        == [("middle", 30e-15, 0, 30), ("middle", 30e-15, 1, 31), ("middle", 30e-15, 2, 32),
            ("switching", 2e-15, 0, 30), ("switching", 2e-15, 1, 31), ("switching", 2e-15, 2, 32)]


def capture_decks(monkeypatch):
    """Seeds of the decks run_copies would run, each with its cell."""
    decks = []
    monkeypatch.setattr(montecarlo, "read_solver", lambda settings, window: None)
    monkeypatch.setattr(montecarlo, "read_subckt", lambda path: type("Subckt", (), {"ports": [], "inputs": []}))
    monkeypatch.setattr(montecarlo, "deck_text", lambda cell, path, ports, inputs, output, process, *args, **kwargs:
                        decks.append((cell, process.seed)) or "")
    monkeypatch.setattr(montecarlo, "run_many", lambda runs, kit, folder, jobs: [])
    return decks


def copies_flow(kit, tmp_path, cells):
    flow = flow_with(kit, [dict(TRAINING, samples=25)], root=tmp_path, cells=cells)
    flow.settings["train"] = {"steps_per_run": 100, "window_retries": 0}
    flow.settings["transient"] = {}
    write_ramp_drives(flow.build, [("0p40V_m40C", "tt")])
    return flow


def test_cell_decks_start_from_seeds_of_their_own(kit, tmp_path, monkeypatch):
    decks = capture_decks(monkeypatch)
    flow = copies_flow(kit, tmp_path, 3)
    item = read_sets(flow)[0]
    pairs = [(edge, kind) for edge in cell_edges(CELLS[:3], ("A",)) for kind in item.kinds]
    assert run_copies(flow, item, pairs, {("0p40V_m40C", "tt"): 20e-9}, 10) == []

    # three cells, two streams and decks at samples 0, 10 and 20
    seeds = [seed for _, seed in decks]
    assert len(seeds) == len(set(seeds)) == 3 * 2 * 3
    assert set(seeds) <= all_seeds([item], 100, "training", 3)
    offsets = {cell: {seed - 100 - SET_STRIDE for name, seed in decks if name == cell} for cell in sorted(CELLS[:3])}
    assert list(offsets.values()) == [{0, 10, 20, 500, 510, 520}, {1, 11, 21, 501, 511, 521},
                                      {2, 12, 22, 502, 512, 522}]


@pytest.mark.parametrize("cells, copies", [(3, 3), (4, 3)])
def test_more_cells_than_copies_a_deck(kit, tmp_path, monkeypatch, cells, copies):
    decks = capture_decks(monkeypatch)
    flow = copies_flow(kit, tmp_path, cells)
    item = read_sets(flow)[0]
    pairs = [(edge, "fast") for edge in cell_edges(CELLS[:cells], ("A",))]
    if cells <= copies:
        run_copies(flow, item, pairs, {("0p40V_m40C", "tt"): 20e-9}, copies)
        assert len({seed for _, seed in decks}) == len(decks) == cells * 9
    else:
        with pytest.raises(MonteCarloError, match="4 cells, more than the 3 copies a deck"):
            run_copies(flow, item, pairs, {("0p40V_m40C", "tt"): 20e-9}, copies)
