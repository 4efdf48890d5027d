import pytest

from egret.liberty.header import read_header
from egret.liberty.writer import Arc, Cell, Leakage, Pin, Table, write_library
from egret.report.check import CheckError
from egret.report.sigma_sta import READ_BACK, agrees, judge_sta_sigma, parse_dcalc
from test_sigma_check import EVERY, inverter, table

INV8, XOR2 = READ_BACK[:1], READ_BACK[1:]


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.shipped_lib("typ_1p20V_25C"))


def xor2():
    """A->X when B, when !B and unconditional. Against the unconditional arc, the arc when B is slower
    and has the larger delay sigma, but has the faster slew and the smaller slew sigma."""
    arcs = []
    for when, sense, delay, slew, scale in (("B", "negative_unate", 5e-11, 4e-11, 0.08),
                                            ("!B", "positive_unate", 3e-11, 5e-11, 0.04),
                                            (None, "non_unate", 4e-11, 6e-11, 0.06)):
        nominal = {"cell_rise": table(delay, 0.3), "cell_fall": table(0.8 * delay, 0.25),
                   "rise_transition": table(slew, 0.4), "fall_transition": table(0.9 * slew, 0.35)}
        lvf = {f"ocv_sigma_{name}": Table(t.index_1, t.index_2, scale * (1 + 0.1 * number) * t.values)
               for number, (name, t) in enumerate(nominal.items())}
        arcs.append(Arc("A", sense, when, *nominal.values(), table(1e-15, 0.1), table(9e-16, 0.1), lvf))
    pins = [Pin("A", "input", 2e-15, 1.9e-15, 2.1e-15, None, None, None),
            Pin("B", "input", 2.2e-15, 2.1e-15, 2.3e-15, None, None, None),
            Pin("X", "output", None, None, None, "(A^B)", 1.28e-13, 0.0)]
    leakage = [Leakage(when, 1e-11 * (1 + number)) for number, when in enumerate(("!A&!B", "!A&B", "A&!B", "A&B"))]
    return Cell("sg13g2_xor2_1", 14.5152, pins, {"X": arcs}, leakage, 2.5e-11)


def write(header, path, *cells):
    write_library(path, "egret_tt_0p80V_25C", header, "tt_0p80V_25C", 0.8, 25.0, 1.5e-9, list(cells), "LVF test.")
    return path


@pytest.fixture(scope="module")
def library(header, tmp_path_factory):
    return write(header, tmp_path_factory.mktemp("lvf") / "lvf.lib", inverter(), xor2())


# PARSING

DCALC = """Library: lib
Cell: sg13g2_inv_8
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
Delay = 240.716995
Delay sigma(early) = 7.645689
Delay sigma(late) = 7.645690
Slew = 73.408401
A v -> Y ^
Delay = 206.009003
Slew sigma(early) = 4.586190
"""

NON_UNATE = """Cell: sg13g2_xor2_1
Arc sense: non_unate
A v -> X v
Delay = 507.841400
Slew sigma(late) = 163.680755
.............................................
A ^ -> X v
Delay = 507.841400
Slew sigma(late) = 163.680755
"""

NEGATIVE_UNATE = """Cell: sg13g2_xor2_1
Arc sense: negative_unate
A ^ -> X v
Delay = 412.5
Slew sigma(late) = 171.25
"""


def test_parse_dcalc():
    values = parse_dcalc(DCALC)
    assert values[("negative_unate", "fall", "Delay")] == 240.716995
    assert values[("negative_unate", "fall", "Delay sigma(late)")] == 7.64569
    assert values[("negative_unate", "rise", "Delay")] == 206.009003
    assert values[("negative_unate", "rise", "Slew sigma(early)")] == 4.58619
    assert ("negative_unate", "rise", "Slew") not in values


@pytest.mark.parametrize("text", [NON_UNATE + NEGATIVE_UNATE, NEGATIVE_UNATE + NON_UNATE])
def test_parse_dcalc_keeps_the_senses_apart(text):
    values = parse_dcalc(text)
    assert values[("non_unate", "fall", "Delay")] == 507.8414
    assert values[("negative_unate", "fall", "Delay")] == 412.5
    assert values[("non_unate", "fall", "Slew sigma(late)")] == 163.680755
    assert values[("negative_unate", "fall", "Slew sigma(late)")] == 171.25


@pytest.mark.parametrize("text, message", [
    ("Arc sense: negative_unate\nA ^ -> Y v\nDelay = 2.4O\n", "unparsed"),
    ("Arc sense: negative_unate\nA ^ -> Y v\nDelay = 2.4 ns\n", "unparsed"),
    ("Delay = 2.4\n", "before any arc sense"),
    ("A ^ -> Y v\nDelay = 2.4\n", "before any arc sense"),
    ("Arc sense: negative_unate\nA ^ -> X v\nArc sense: non_unate\nDelay = 2.4\n", "before any arc sense"),
    ("Arc sense: non_unate\nA ^ -> X v\nArc sense: non_unate\n", "two non_unate arcs"),
    ("Arc sense: non_unate\nA ^ -> X v\nDelay = 2.4\nA v -> X v\nDelay = 2.5\n", "as both 2.4 and 2.5"),
    ("Arc sense: non_unate\nA ^ -> X v\nDelay = 2.5\nA v -> X v\nDelay = 2.4\n", "as both 2.5 and 2.4"),
])
def test_parse_dcalc_refuses_garbled_text(text, message):
    with pytest.raises(CheckError, match=message):
        parse_dcalc(text)


def test_agrees_at_single_precision():
    assert agrees(7.645689, 7.64569)
    assert agrees(1.0 + 2 ** -21, 1.0)
    assert not agrees(1.0 + 2 ** -19, 1.0)
    assert agrees(1.0 + 0.9e-5, 1.0, on_grid=False)
    assert not agrees(1.0 + 1.1e-5, 1.0, on_grid=False)


# OPENSTA READS THE INVERTER

# The inverter carries the delay's sigma alone, as the build writes it, and the check reads back only that
@pytest.mark.parametrize("row, column", [(1, 2), (2, 3), (0, 0)])
def test_opensta_reports_the_written_sigma(header, tmp_path, row, column):
    path = write(header, tmp_path / "lvf.lib", inverter())
    verdict = judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", INV8, row=row, column=column)
    assert verdict.passed, verdict.lines


def test_opensta_asked_for_a_slew_sigma_not_written_cannot_run(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    with pytest.raises(CheckError, match="A->Y unconditional has no ocv_sigma_rise_transition"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", INV8, kinds=EVERY)


def test_opensta_without_early_and_late_cannot_compare(header, tmp_path):
    """With sigma_type early alone OpenSTA 3.1 reports no delay sigma, and the check stops."""
    path = write(header, tmp_path / "lvf.lib", inverter())
    path.write_text(path.read_text().replace("sigma_type : early_and_late;", "sigma_type : early;"))
    with pytest.raises(CheckError, match="no 'Delay sigma\\(early\\)' of the rise edge of the negative_unate arc"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", INV8)


def test_opensta_value_unlike_the_file_fails(header, tmp_path, monkeypatch):
    path = write(header, tmp_path / "lvf.lib", inverter())
    import egret.report.sigma_sta as sigma_check
    real = sigma_check.parse_dcalc

    def doubled(text):
        return {key: 2 * value if "sigma(late)" in key[2] else value for key, value in real(text).items()}

    monkeypatch.setattr(sigma_check, "parse_dcalc", doubled)
    verdict = judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", INV8)
    assert not verdict.passed
    assert len(verdict.lines) == 4 and all("sigma(late)" in line for line in verdict.lines)
    assert sum("last interval" in line for line in verdict.lines) == 2
    assert {line.split(": ")[1].split()[0] for line in verdict.lines} == {"cell_rise", "cell_fall"}


# OPENSTA READS THE XOR2 ARCS

@pytest.mark.parametrize("row, column", [(1, 2), (2, 0)])
def test_opensta_reports_every_arc(library, tmp_path, row, column):
    verdict = judge_sta_sigma({"tt_0p80V_25C": library}, tmp_path / "sta", row=row, column=column)
    assert verdict.passed, verdict.lines
    assert [line.split(":")[0] for line in verdict.lines] == [
        "tt_0p80V_25C sg13g2_inv_8 A->Y unconditional (negative_unate)",
        "tt_0p80V_25C sg13g2_xor2_1 A->X when B (negative_unate)",
        "tt_0p80V_25C sg13g2_xor2_1 A->X unconditional (non_unate)"]


def test_opensta_reads_every_kind_when_asked(library, tmp_path):
    verdict = judge_sta_sigma({"tt_0p80V_25C": library}, tmp_path / "sta", XOR2, kinds=EVERY)
    assert verdict.passed, verdict.lines


def test_opensta_conditional_and_unconditional_swapped_fails(library, tmp_path, monkeypatch):
    import egret.report.sigma_sta as sigma_check
    real = sigma_check.parse_dcalc
    swap = {"negative_unate": "non_unate", "non_unate": "negative_unate"}

    def swapped(text):
        return {(swap.get(sense, sense), edge, name): value for (sense, edge, name), value in real(text).items()}

    monkeypatch.setattr(sigma_check, "parse_dcalc", swapped)
    verdict = judge_sta_sigma({"tt_0p80V_25C": library}, tmp_path / "sta", XOR2)
    assert not verdict.passed and len(verdict.lines) == 2 * 2 * 2 * 3
    assert {line.split(":")[0] for line in verdict.lines} == {
        "FAIL tt_0p80V_25C sg13g2_xor2_1 A->X when B", "FAIL tt_0p80V_25C sg13g2_xor2_1 A->X unconditional"}


def test_opensta_arc_missing_from_the_library_cannot_run(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    with pytest.raises(CheckError, match="0 arcs sg13g2_xor2_1 A->X when B"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta")


def test_opensta_arc_sense_shared_is_refused(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", xor2())
    path.write_text(path.read_text().replace("timing_sense : positive_unate", "timing_sense : negative_unate"))
    with pytest.raises(CheckError, match="does not single it out"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", XOR2)


def test_opensta_without_sigma_in_the_file_cannot_run(header, tmp_path):
    path = write(header, tmp_path / "plain.lib", inverter(sigma=()))
    with pytest.raises(CheckError, match="sg13g2_inv_8 A->Y unconditional has no ocv_sigma_cell_rise"):
        judge_sta_sigma({"tt_0p80V_25C": path}, tmp_path / "sta", INV8)
