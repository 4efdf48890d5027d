import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "cases" / "cond_arcs.tcl"
REPORT = re.compile(r"^COND_ARCS side_b=(\S+) cond_default_arcs=(\S+) delay=(\S+) +rise=(\S+) fall=(\S+)$",
                    re.MULTILINE)

# A->Y delays in cond_arcs.lib (ns)
WHEN_B = 0.08
WHEN_NOT_B = 0.12
UNCONDITIONAL = 0.10


def run_sta(folder, settings):
    wrapper = folder / "run.tcl"
    lines = [f"set {name} {value}" for name, value in settings.items()]
    wrapper.write_text("\n".join(lines + [f"source {SCRIPT}", ""]))
    result = subprocess.run(["sta", "-no_init", "-exit", str(wrapper)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def a_to_y(folder, side_b, cond_default_arcs, library="cond_arcs.lib"):
    returncode, output = run_sta(folder, {"library": library, "side_b": side_b,
                                          "cond_default_arcs": cond_default_arcs})
    assert returncode == 0, output
    assert "Warning" not in output
    assert "Error" not in output
    reports = REPORT.findall(output)
    assert len(reports) == 1, output
    assert reports[0][:2] == (str(side_b), str(cond_default_arcs)), output
    return [float(value) for value in reports[0][2:]]


def a_to_y_delay(folder, side_b, cond_default_arcs):
    return a_to_y(folder, side_b, cond_default_arcs)[0]


# ACTIVE CONDITIONAL ARC

@pytest.mark.spice
@pytest.mark.parametrize("side_b, delay", [(1, WHEN_B), (0, WHEN_NOT_B)])
def test_disabled_default_arcs_time_the_active_condition(tmp_path, side_b, delay):
    assert a_to_y_delay(tmp_path, side_b, 0) == pytest.approx(delay, abs=1e-6)


# The unconditional arc lies between the two conditional ones, so a latest-of-active answer
# would give 0.10 ns with B high. OpenSTA 3.1 drops the unconditional arc under case analysis
# even with sta_cond_default_arcs_enabled left at 1.
@pytest.mark.spice
@pytest.mark.parametrize("side_b, delay", [(1, WHEN_B), (0, WHEN_NOT_B)])
def test_enabled_default_arcs_also_time_the_active_condition(tmp_path, side_b, delay):
    measured = a_to_y_delay(tmp_path, side_b, 1)
    assert measured == pytest.approx(delay, abs=1e-6)
    assert measured != pytest.approx(UNCONDITIONAL, abs=1e-6)


# SLEW OF THE ACTIVE CONDITION

SLEW_WHEN_B, SLEW_WHEN_NOT_B = 0.02, 0.06     # A->Y transitions in cond_slews.lib (ns), 0.04 unconditional


# OpenSTA 3.1 takes the delay from the arc whose when holds, but the output slew from the
# greatest of all the pin's arcs, the conditional one whose when is false among them. The
# tests keep that on record: with B high Y should carry 0.02 ns and carries 0.06 ns.
@pytest.mark.spice
@pytest.mark.parametrize("cond_default_arcs", [0, 1])
@pytest.mark.parametrize("side_b, delay", [(1, WHEN_B), (0, WHEN_NOT_B)])
def test_output_slew_is_the_greatest_of_all_arcs(tmp_path, side_b, delay, cond_default_arcs):
    measured, rise, fall = a_to_y(tmp_path, side_b, cond_default_arcs, "cond_slews.lib")
    assert measured == pytest.approx(delay, abs=1e-6)
    assert rise == pytest.approx(SLEW_WHEN_NOT_B, abs=1e-6) and fall == pytest.approx(SLEW_WHEN_NOT_B, abs=1e-6)


# REJECTED INPUT

@pytest.mark.spice
def test_missing_side_state_stops_sta(tmp_path):
    returncode, output = run_sta(tmp_path, {"library": "cond_arcs.lib", "cond_default_arcs": 0})
    assert returncode != 0
    assert 'can\'t read "side_b": no such variable' in output
    assert "COND_ARCS" not in output


# SLEW OF A HELD SIDE INPUT

SLEW_FROM_B = 0.09                       # B->Y transition in side_slews.lib (ns)


# OpenSTA 3.1 also counts the arcs from a pin held by case analysis, taken at its zero
# slew, in the output slew, though it disables them for delay. sta/time_path.tcl leaves
# sta_cond_default_arcs_enabled at 1. At 0 the held input's arc drops out as well.
@pytest.mark.spice
@pytest.mark.parametrize("cond_default_arcs, slew", [(1, SLEW_FROM_B), (0, SLEW_WHEN_NOT_B)])
@pytest.mark.parametrize("side_b, delay", [(1, WHEN_B), (0, WHEN_NOT_B)])
def test_output_slew_counts_the_held_input_arcs(tmp_path, side_b, delay, cond_default_arcs, slew):
    measured, rise, fall = a_to_y(tmp_path, side_b, cond_default_arcs, "side_slews.lib")
    assert measured == pytest.approx(delay, abs=1e-6)
    assert rise == pytest.approx(slew, abs=1e-6) and fall == pytest.approx(slew, abs=1e-6)


# ARCS DISABLED UNDER CASE ANALYSIS

DISABLED = re.compile(r"^DISABLED (\d+)$", re.MULTILINE)


def repaired(folder, side_b, library):
    returncode, output = run_sta(folder, {"library": library, "side_b": side_b, "cond_default_arcs": 1,
                                          "disable_constant": 1})
    assert returncode == 0, output
    assert "Warning" not in output and "Error" not in output
    reports = REPORT.findall(output)
    assert len(reports) == 1, output
    return int(DISABLED.findall(output)[0]), [float(value) for value in reports[0][2:]]


# sta/case_analysis.tcl leaves the active arc alone on the pin, so the slew follows the
# delay: the smaller conditional slew with B high and the greater with B low, in both
# libraries, the held input's 0.09 ns and the unconditional 0.04 ns gone.
@pytest.mark.spice
@pytest.mark.parametrize("library, disabled", [("cond_slews.lib", 2), ("side_slews.lib", 3)])
@pytest.mark.parametrize("side_b, delay, slew", [(1, WHEN_B, SLEW_WHEN_B), (0, WHEN_NOT_B, SLEW_WHEN_NOT_B)])
def test_disabled_constant_arcs_leave_the_active_slew(tmp_path, library, disabled, side_b, delay, slew):
    count, (measured, rise, fall) = repaired(tmp_path, side_b, library)
    assert count == disabled
    assert measured == pytest.approx(delay, abs=1e-6)
    assert rise == pytest.approx(slew, abs=1e-6) and fall == pytest.approx(slew, abs=1e-6)


@pytest.mark.spice
def test_disabling_before_a_design_stops_sta(tmp_path):
    wrapper = tmp_path / "run.tcl"
    script = Path(__file__).resolve().parent.parent / "sta" / "case_analysis.tcl"
    wrapper.write_text(f"source {script}\nputs \"DISABLED [disable_constant_arcs]\"\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(wrapper)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "DISABLED" not in result.stdout
