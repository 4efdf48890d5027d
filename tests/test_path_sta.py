import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egret.liberty.read import read_arcs
from egret.paths.design import PathError, read_constants, read_verilog, trace
from egret.paths.judge import plan_path
from egret.paths.sta import run_sta
from egret.paths.timing import SDF_RELATIVE, SDF_TOLERANCE_NS, missing_parts, sdf_agrees, sdf_read_back
from path_cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
TYP = ROOT / "lib" / "egret_sg13g2_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
INPUT_SLEW = 0.05                        # ns, between the index points 0.0433 and 0.0858
OUTPUT_LOAD = 0.02                       # pF
IOPATH = re.compile(r"\(IOPATH (\w+) (\w+) \(([0-9.]+)::([0-9.]+)\) \(([0-9.]+)::([0-9.]+)\)\)")


def p5():
    return trace(read_verilog(ROOT / "paths" / "p5.v"), read_constants(ROOT / "paths" / "p5.sdc"), CELLS)


def settings(tmp_path, library=TYP, spef="", sdf_out="", top="p5"):
    return {"library": library, "netlist": ROOT / "paths" / f"{top}.v", "top": top,
            "sdc": ROOT / "paths" / f"{top}.sdc", "spef": spef, "sdf_out": sdf_out, "input_slew": INPUT_SLEW,
            "output_load": OUTPUT_LOAD}


# LOOKUP BY HAND

def liberty_cells():
    library = parse_liberty(TYP.read_text())
    return {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}


def arc_tables(cell, output, related, when=None):
    pin = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == output][0]
    timing = [group for group in pin.get_groups("timing")
              if str(group["related_pin"]).strip('"') == related
              and (None if group.get("when") is None else str(group["when"]).strip('"')) == when]
    assert len(timing) == 1
    return {kind: timing[0].get_groups(kind)[0] for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")}


def pin_cap(cell, name, edge):
    pin = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == name][0]
    return float(pin[f"{edge}_capacitance"])


def lookup(table, slew, load):
    """Bilinear interpolation written out, on the interval that holds each value."""
    xs = [float(value) for value in table.get_array("index_1").ravel()]
    ys = [float(value) for value in table.get_array("index_2").ravel()]
    values = table.get_array("values")
    i = max(k for k in range(len(xs) - 1) if xs[k] <= slew)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= load)
    assert xs[i] < slew < xs[i + 1] and ys[j] < load < ys[j + 1], "hand lookup must lie off the grid"
    u = (slew - xs[i]) / (xs[i + 1] - xs[i])
    v = (load - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                 + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def hand_stages(launch):
    """Arrivals at u1/Y and u2/Y of p5 with lumped nets: inv_8 into nand3_1 A, nand3_1 into nor2b_1 A."""
    cells = liberty_cells()
    inv, nand, nor = cells["sg13g2_inv_8"], cells["sg13g2_nand3_1"], cells["sg13g2_nor2b_1"]
    first = "fall" if launch == "rise" else "rise"
    second = launch
    inv_arc, nand_arc = arc_tables(inv, "Y", "A"), arc_tables(nand, "Y", "A")
    load_1 = pin_cap(nand, "A", first)
    delay_1 = lookup(inv_arc[f"cell_{first}"], INPUT_SLEW, load_1)
    slew_1 = lookup(inv_arc[f"{first}_transition"], INPUT_SLEW, load_1)
    load_2 = pin_cap(nor, "A", second)
    delay_2 = lookup(nand_arc[f"cell_{second}"], slew_1, load_2)
    return delay_1, delay_1 + delay_2


@pytest.mark.spice
@pytest.mark.parametrize("launch", ["rise", "fall"])
def test_stage_arrivals_match_a_lookup_by_hand(tmp_path, launch):
    run = run_sta(tmp_path, settings(tmp_path))
    first, second = hand_stages(launch)
    assert run.pin(launch, "u1/Y").arrival == pytest.approx(first, abs=2e-6)
    assert run.pin(launch, "u2/Y").arrival == pytest.approx(second, abs=4e-6)

    # the other edge's tables give another answer, so a swapped edge cannot pass
    other = hand_stages("fall" if launch == "rise" else "rise")
    assert abs(other[1] - second) > 0.05 * second


# p6's a21oi_2 u2 switches on B1 with A1 low and A2 high. Its B1 arc with A1 high and A2 low
# gives a falling slew on Y 15 % wider, which OpenSTA 3.1 would take as the greatest of the
# pin's arcs without sta/case_analysis.tcl.
@pytest.mark.spice
def test_output_slew_is_the_active_arc_by_hand(tmp_path):
    run = run_sta(tmp_path, settings(tmp_path, top="p6"))
    assert run.disabled > 0
    cells = liberty_cells()
    a21oi, mux = cells["sg13g2_a21oi_2"], cells["sg13g2_mux2_1"]
    slew_in = run.pin("fall", "u2/B1").slew("rise")
    load = pin_cap(mux, "A0", "fall")
    active = lookup(arc_tables(a21oi, "Y", "B1", "!A1&A2")["fall_transition"], slew_in, load)
    assert run.pin("fall", "u2/Y").slew("fall") == pytest.approx(active, abs=2e-6)

    other = lookup(arc_tables(a21oi, "Y", "B1", "A1&!A2")["fall_transition"], slew_in, load)
    assert other > 1.05 * active


@pytest.mark.spice
def test_sdf_delay_is_the_liberty_arc(tmp_path):
    sdf = tmp_path / "p5.sdf"
    run_sta(tmp_path, settings(tmp_path, sdf_out=sdf))
    entries = {(found[0], found[1]): found[2:] for found in IOPATH.findall(
        sdf.read_text().split("(INSTANCE u1)")[1].split("(CELL")[0])}
    rise_min, rise_max, fall_min, fall_max = (float(value) for value in entries[("A", "Y")])
    cells = liberty_cells()
    arc = arc_tables(cells["sg13g2_inv_8"], "Y", "A")
    nand = cells["sg13g2_nand3_1"]
    rise = lookup(arc["cell_rise"], INPUT_SLEW, pin_cap(nand, "A", "rise"))
    fall = lookup(arc["cell_fall"], INPUT_SLEW, pin_cap(nand, "A", "fall"))
    assert rise_max == pytest.approx(rise, abs=2e-6) and fall_max == pytest.approx(fall, abs=2e-6)

    # the edges differ by hundreds of times the tolerance, so a swap cannot pass
    assert abs(rise - fall) > 100 * 2e-6


@pytest.mark.spice
def test_sdf_read_back_gives_the_same_arrivals(tmp_path):
    values = settings(tmp_path, sdf_out=tmp_path / "p5.sdf")
    timed = run_sta(tmp_path, values)
    back = sdf_read_back(tmp_path, values, timed)
    for launch in ("rise", "fall"):
        assert back.pin(launch, "out").arrival == pytest.approx(timed.pin(launch, "out").arrival, abs=2e-5)


def test_sdf_tolerance_just_past_its_limit_in_both_orders():
    # at 1 ns the six SDF decimals govern, at 15.9 us (p5 at ss_0p40V_m40C) single precision does
    for arrival in (1.0, 15923.32):
        limit = SDF_TOLERANCE_NS + SDF_RELATIVE * arrival
        assert sdf_agrees(arrival, arrival + 0.99 * limit) and sdf_agrees(arrival + 0.99 * limit, arrival)
        assert not sdf_agrees(arrival, arrival + 1.01 * limit) and not sdf_agrees(arrival + 1.01 * limit, arrival)
    assert sdf_agrees(15923.324219, 15923.322266)
    assert not sdf_agrees(0.9264, 0.9266)


# Without sdf_cond every conditional arc of a pin goes to SDF as a bare IOPATH, and on
# reading back they overwrite one another.
@pytest.mark.spice
def test_sdf_without_conditions_moves_the_arrival(tmp_path):
    library = tmp_path / "no_sdf_cond.lib"
    library.write_text("".join(line for line in TYP.read_text().splitlines(keepends=True) if "sdf_cond" not in line))
    values = settings(tmp_path, library=library, sdf_out=tmp_path / "p6.sdf", top="p6")
    with pytest.raises(PathError, match="from the SDF"):
        sdf_read_back(tmp_path, values, run_sta(tmp_path, values))


@pytest.mark.spice
def test_missing_sdf_fails(tmp_path):
    values = settings(tmp_path)
    values.pop("spef")
    values["sdf_in"] = tmp_path / "none.sdf"
    with pytest.raises(PathError):
        run_sta(tmp_path, values, "read_sdf")


# A CELL LEFT OUT

def without_cell(text, name):
    start = text.index(f"  cell ({name})")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + text[end:]


@pytest.fixture
def no_nor2b(tmp_path):
    path = tmp_path / "no_nor2b.lib"
    path.write_text(without_cell(TYP.read_text(), "sg13g2_nor2b_1"))
    return path


CELL_ROW = f"egret_ci:liberty:sg13g2_nor2b_1/{CORNER}/present"
PATH_ROW = f"flow:path:ci/p5/{CORNER}"


@pytest.mark.spice
def test_opensta_warns_on_a_library_missing_a_cell(tmp_path, no_nor2b):
    with pytest.raises(PathError, match="module sg13g2_nor2b_1 not found"):
        run_sta(tmp_path, settings(tmp_path, library=no_nor2b))


def test_library_missing_a_cell_names_its_row(no_nor2b):
    assert missing_parts(p5(), read_arcs(no_nor2b), CORNER, "ci", "egret_ci") == [CELL_ROW]


def test_corner_left_out_names_its_row():
    assert missing_parts(p5(), None, CORNER, "ci", "egret_ci") == [f"egret_ci:liberty:{CORNER}/present"]


def test_missing_conditional_arc_names_both_edges(tmp_path):
    text = TYP.read_text()
    path = tmp_path / "no_when.lib"
    start = text.index('when : "!B";', text.index("cell (sg13g2_xor2_1)"))
    start = text.rindex("timing ()", 0, start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    path.write_text(text[:start] + text[end:])
    assert missing_parts(p5(), read_arcs(path), CORNER, "ci", "egret_ci") == [
        f"flow:arc:ci/sg13g2_xor2_1/A@B0/rise/{CORNER}", f"flow:arc:ci/sg13g2_xor2_1/A@B0/fall/{CORNER}"]


def test_every_part_written_is_timed():
    assert missing_parts(p5(), read_arcs(TYP), CORNER, "ci", "egret_ci") == []
    assert plan_path(p5(), read_arcs(TYP), CORNER, "ci", "egret_ci", {}) == ([], [])


def test_path_with_a_part_out_and_both_rows_is_listed(no_nor2b):
    pending = {CELL_ROW: "0.40 V misses", PATH_ROW: f"not timed, see {CELL_ROW}"}
    assert plan_path(p5(), read_arcs(no_nor2b), CORNER, "ci", "egret_ci", pending) == ([CELL_ROW], [])


@pytest.mark.parametrize("dropped", [CELL_ROW, PATH_ROW])
def test_path_with_a_part_out_needs_both_rows(no_nor2b, dropped):
    pending = {CELL_ROW: "0.40 V misses", PATH_ROW: f"not timed, see {CELL_ROW}"}
    pending.pop(dropped)
    missing, problems = plan_path(p5(), read_arcs(no_nor2b), CORNER, "ci", "egret_ci", pending)
    assert missing == [CELL_ROW] and len(problems) == 1 and dropped in problems[0]


def test_path_row_must_name_the_part(no_nor2b):
    pending = {CELL_ROW: "0.40 V misses", PATH_ROW: "not timed"}
    assert plan_path(p5(), read_arcs(no_nor2b), CORNER, "ci", "egret_ci", pending)[1] == [
        f"{PATH_ROW}: its reason names none of {CELL_ROW}"]


def test_row_for_a_timed_path_is_refused():
    _, problems = plan_path(p5(), read_arcs(TYP), CORNER, "ci", "egret_ci", {"flow:path:ci/p5/*": "not built yet"})
    assert len(problems) == 1 and "every part of p5 is written" in problems[0]


# DEFAULT ARCS

# sta/time_path.tcl leaves sta_cond_default_arcs_enabled at 1. At 0, OpenSTA 3.1 finds no
# path through p5 with our libraries, so the variable stays as it is.
@pytest.mark.spice
def test_default_arcs_off_loses_the_path(tmp_path):
    values = {"sta_cond_default_arcs_enabled": 0, **settings(tmp_path)}
    with pytest.raises(PathError, match="0 paths from the rise launch"):
        run_sta(tmp_path, values)
