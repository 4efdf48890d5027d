import numpy as np
import pandas as pd
import pytest

from egret.cells.montecarlo import SampleSet
from egret.corners import Condition
from egret.liberty.header import LibertyError, read_header
from egret.liberty.read import read_arcs
from egret.liberty.writer import Arc, Cell, Leakage, Pin, Table, write_library
from egret.model.sigma import SigmaModels, sigma_over_mean
from egret.report.check import CheckError
from egret.report.sigma import judge_heldout, judge_lvf
from egret.report.sigma_sta import agrees, judge_sta_sigma, parse_dcalc
from inv8_edges import INV8_FALL, INV8_RISE

SLEWS = [1.5e-10, 3e-10, 6e-10]          # s
LOADS = [2e-15, 8e-15, 3.2e-14, 1.28e-13]  # F


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.shipped_lib("typ_1p20V_25C"))


# HELD-OUT SIGMA

HELDOUT = SampleSet(21, "heldout", "sf", Condition(0.4, -40.0), 200, "sf_0p40V_m40C", "slowest", 35.0)
KEYS = [(edge.key, figure) for edge in (INV8_RISE, INV8_FALL) for figure in ("delay", "transition")]
MODELS = SigmaModels({key: 1.0 for key in KEYS}, {key: 1e-3 for key in KEYS})


def sets_table(ratios: dict, samples=200):
    """Held-out rows whose model predicts sigma/mu 0.1 from predictor s with sigma_over_mean(s) = 0.1."""
    s = np.sqrt(np.log1p(0.1 ** 2))
    rows = []
    for (key, figure), ratio in ratios.items():
        rows.append({"set": 21, "role": "heldout", "condition": "0p40V_m40C", "process": "sf", "edge_key": key,
                     "figure": figure, "samples": samples, "spread": np.sqrt(np.log1p(ratio ** 2)),
                     "ratio": ratio, "predictor": s})
    return pd.DataFrame(rows)


def both_figures(ratio_delay, ratio_transition=0.1):
    return {(INV8_FALL.key, "delay"): ratio_delay, (INV8_FALL.key, "transition"): ratio_transition}


@pytest.mark.parametrize("measured, passed", [(0.1 / 1.349, True), (0.1 / 1.351, False),
                                              (0.1 / 0.651, True), (0.1 / 0.649, False)])
def test_heldout_bound_both_senses(measured, passed):
    verdict, rows = judge_heldout(sets_table(both_figures(measured)), MODELS, [HELDOUT], [INV8_FALL])
    assert verdict.passed is passed
    row = [row for row in rows if row["figure"] == "delay"][0]
    assert row["predicted"] == pytest.approx(0.1, rel=1e-9)
    assert row["error_pct"] == pytest.approx(100 * (0.1 - measured) / measured, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.09, 0.12), (0.12, 0.09)])
def test_heldout_reports_the_worst_either_order(first, second):
    verdict, _ = judge_heldout(sets_table(both_figures(first, second)), MODELS, [HELDOUT], [INV8_FALL])
    worst = "delay" if abs(0.1 / first - 1) > abs(0.1 / second - 1) else "transition"
    assert f"worst {INV8_FALL.key} {worst}" in verdict.lines[-1]


def test_heldout_without_rows():
    with pytest.raises(CheckError, match="no measured spread"):
        judge_heldout(sets_table({}).reindex(columns=["set", "edge_key"]), MODELS, [HELDOUT], [INV8_FALL])


def test_heldout_missing_a_figure():
    with pytest.raises(CheckError, match="0 rows"):
        judge_heldout(sets_table({(INV8_FALL.key, "delay"): 0.1}), MODELS, [HELDOUT], [INV8_FALL])


def test_heldout_missing_a_cell():
    other = INV8_FALL.__class__(**{**INV8_FALL.__dict__, "cell": "sg13g2_nand3_1"})
    with pytest.raises(CheckError, match="no arc edge of sg13g2_nand3_1"):
        judge_heldout(sets_table(both_figures(0.1)), MODELS, [HELDOUT], [INV8_FALL, other])


def test_heldout_short_of_samples():
    with pytest.raises(CheckError, match="199 samples"):
        judge_heldout(sets_table(both_figures(0.1), samples=199), MODELS, [HELDOUT], [INV8_FALL])


def test_profile_without_heldout_set():
    training = SampleSet(1, "training", "tt", Condition(0.4, -40.0), 50)
    with pytest.raises(CheckError, match="no held-out"):
        judge_heldout(sets_table(both_figures(0.1)), MODELS, [training], [INV8_FALL])


# OPENSTA'S REPORT

DCALC = """Library: lib
Cell: sg13g2_inv_8
A ^ -> Y v
Delay = 240.716995
Delay sigma(early) = 7.645689
Delay sigma(late) = 7.645690
Slew = 73.408401
A v -> Y ^
Delay = 206.009003
Slew sigma(early) = 4.586190
"""


def test_parse_dcalc():
    values = parse_dcalc(DCALC)
    assert values[("fall", "Delay")] == 240.716995
    assert values[("fall", "Delay sigma(late)")] == 7.64569
    assert values[("rise", "Delay")] == 206.009003
    assert values[("rise", "Slew sigma(early)")] == 4.58619
    assert ("rise", "Slew") not in values


def test_parse_dcalc_refuses_garbled_lines():
    with pytest.raises(CheckError, match="unparsed"):
        parse_dcalc("A ^ -> Y v\nDelay = 2.4O\n")
    with pytest.raises(CheckError, match="before any arc heading"):
        parse_dcalc("Delay = 2.4\n")


def test_agrees_at_single_precision():
    assert agrees(7.645689, 7.64569)
    assert agrees(1.0 + 2 ** -21, 1.0)
    assert not agrees(1.0 + 2 ** -19, 1.0)
    assert agrees(1.0 + 0.9e-5, 1.0, on_grid=False)
    assert not agrees(1.0 + 1.1e-5, 1.0, on_grid=False)


# LVF IN A WRITTEN LIBRARY

def table(base, step):
    """Values that differ at every index point, so a swapped axis or a wrong row shows."""
    rows, columns = np.meshgrid(np.arange(len(SLEWS)), np.arange(len(LOADS)), indexing="ij")
    return Table(list(SLEWS), list(LOADS), base * (1 + step * rows + 3.7 * step * columns + 0.3 * step * rows * columns))


def inverter(sigma=True, scale=0.05):
    nominal = {"cell_rise": table(4e-11, 0.3), "cell_fall": table(3e-11, 0.25), "rise_transition": table(6e-11, 0.4),
               "fall_transition": table(5e-11, 0.35)}
    lvf = None
    if sigma:
        lvf = {f"ocv_sigma_{name}": Table(t.index_1, t.index_2, scale * (1 + 0.1 * number) * t.values)
               for number, (name, t) in enumerate(nominal.items())}
    arc = Arc("A", "negative_unate", None, nominal["cell_rise"], nominal["cell_fall"], nominal["rise_transition"],
              nominal["fall_transition"], table(1e-15, 0.1), table(9e-16, 0.1), lvf)
    return Cell("sg13g2_inv_8", 5.4432, [Pin("A", "input", 2e-15, 1.9e-15, 2.1e-15, None, None, None),
                                         Pin("Y", "output", None, None, None, "!A", 1.28e-13, 0.0)],
                {"Y": [arc]}, [Leakage("A", 1.2e-11), Leakage("!A", 2.5e-11)], 1.85e-11)


def write(header, path, cell):
    write_library(path, "egret_tt_0p80V_25C", header, "tt_0p80V_25C", 0.8, 25.0, 1.5e-9, [cell], "LVF test.")
    return path


def test_lvf_written_and_read(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    arc = read_arcs(path)[0]
    written = arc.sigma["ocv_sigma_cell_fall"][0]
    assert written[3] == "early_and_late"
    assert np.allclose(written[2], 0.05 * 1.1 * arc.tables["cell_fall"][2], rtol=1e-5)
    assert judge_lvf({"tt_0p80V_25C": path, "ss_0p40V_m40C": None}).passed


def test_lvf_missing_fails(header, tmp_path):
    verdict = judge_lvf({"tt_0p80V_25C": write(header, tmp_path / "plain.lib", inverter(sigma=False))})
    assert not verdict.passed
    assert "ocv_sigma_cell_rise sigma types []" in verdict.lines[0]


def test_lvf_with_no_library_written_cannot_run():
    with pytest.raises(CheckError, match="no library written"):
        judge_lvf({"tt_0p80V_25C": None})


def test_sigma_type_missing_is_refused(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    path.write_text(path.read_text().replace("sigma_type : early_and_late;", "", 1))
    with pytest.raises(LibertyError, match="no sigma_type"):
        read_arcs(path)


def test_writer_refuses_a_sigma_that_is_not_positive(header, tmp_path):
    cell = inverter()
    cell.arcs["Y"][0].sigma["ocv_sigma_cell_rise"].values[2, 3] = 0.0
    with pytest.raises(LibertyError, match="not positive"):
        write(header, tmp_path / "bad.lib", cell)


def test_writer_refuses_a_sigma_off_its_index(header, tmp_path):
    cell = inverter()
    sigma = cell.arcs["Y"][0].sigma
    sigma["ocv_sigma_cell_rise"] = Table(SLEWS[:2] + [7e-10], LOADS, sigma["ocv_sigma_cell_rise"].values)
    with pytest.raises(LibertyError, match="index differs"):
        write(header, tmp_path / "bad.lib", cell)


def test_writer_refuses_an_unknown_sigma_table(header, tmp_path):
    cell = inverter()
    cell.arcs["Y"][0].sigma["ocv_sigma_rise_power"] = cell.arcs["Y"][0].sigma["ocv_sigma_cell_rise"]
    with pytest.raises(LibertyError, match="not an LVF sigma table"):
        write(header, tmp_path / "bad.lib", cell)


@pytest.mark.parametrize("row, column", [(1, 2), (2, 3), (0, 0)])
def test_opensta_reports_the_written_sigma(header, tmp_path, row, column):
    path = write(header, tmp_path / "lvf.lib", inverter())
    verdict = judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", row=row, column=column)
    assert verdict.passed, verdict.lines


def test_opensta_without_early_and_late_cannot_compare(header, tmp_path):
    """With sigma_type early alone OpenSTA 3.1 reports no delay sigma, and the check stops."""
    path = write(header, tmp_path / "lvf.lib", inverter())
    path.write_text(path.read_text().replace("sigma_type : early_and_late;", "sigma_type : early;"))
    with pytest.raises(CheckError, match="no 'Delay sigma\\(early\\)' of the rise edge"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta")


def test_opensta_value_unlike_the_file_fails(header, tmp_path, monkeypatch):
    path = write(header, tmp_path / "lvf.lib", inverter())
    import egret.report.sigma_sta as sigma_check
    real = sigma_check.parse_dcalc

    def doubled(text):
        return {key: 2 * value if "sigma(late)" in key[1] else value for key, value in real(text).items()}

    monkeypatch.setattr(sigma_check, "parse_dcalc", doubled)
    verdict = judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta")
    assert not verdict.passed
    assert len(verdict.lines) == 8 and all("sigma(late)" in line for line in verdict.lines)
    assert sum("last interval" in line for line in verdict.lines) == 4
