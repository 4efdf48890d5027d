import pytest

from egret.kit import open_kit
from egret.liberty.header import HEADER_ATTRIBUTES, LibertyError, read_header, unit_scale


@pytest.fixture(scope="module")
def shipped():
    return open_kit("ihp-sg13g2").shipped_lib("typ_1p20V_25C")


@pytest.fixture(scope="module")
def header(shipped):
    return read_header(shipped)


def edited_copy(shipped, folder, old, new):
    text = shipped.read_text()
    assert old in text
    path = folder / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# SHIPPED LIBRARY

def test_shipped_header(header):
    assert list(header) == list(HEADER_ATTRIBUTES)
    assert header["delay_model"] == "table_lookup"
    assert header["time_unit"] == "1ns"
    assert header["leakage_power_unit"] == "1pW"
    assert header["capacitive_load_unit"] == (1, "pf")
    assert header["slew_lower_threshold_pct_rise"] == 20
    assert header["slew_upper_threshold_pct_fall"] == 80
    assert header["default_max_capacitance"] == pytest.approx(0.3)


def test_shipped_unit_scale(header):
    scale = unit_scale(header)
    assert scale["time"] == pytest.approx(1e-9)
    assert scale["capacitance"] == pytest.approx(1e-12)
    assert scale["voltage"] == pytest.approx(1.0)
    assert scale["leakage_power"] == pytest.approx(1e-12)
    assert scale["energy"] == pytest.approx(1e-12)


def test_unit_scale_other_units(header):
    other = dict(header, time_unit="10ps", voltage_unit="1mV", leakage_power_unit="1nW",
                 capacitive_load_unit=(1, "ff"))
    scale = unit_scale(other)
    assert scale["time"] == pytest.approx(1e-11)
    assert scale["voltage"] == pytest.approx(1e-3)
    assert scale["leakage_power"] == pytest.approx(1e-9)
    assert scale["capacitance"] == pytest.approx(1e-15)
    assert scale["energy"] == pytest.approx(1e-21)


@pytest.mark.parametrize("name, value", [
    ("time_unit", "1nV"),
    ("voltage_unit", "volts"),
    ("capacitive_load_unit", (1, "ns")),
    ("capacitive_load_unit", "1pf"),
])
def test_unit_scale_rejects_wrong_unit(header, name, value):
    with pytest.raises(LibertyError, match=name):
        unit_scale(dict(header, **{name: value}))


def test_unit_scale_rejects_missing_attribute(header):
    partial = {name: value for name, value in header.items() if name != "voltage_unit"}
    with pytest.raises(LibertyError, match="voltage_unit"):
        unit_scale(partial)


# BROKEN FILES

def test_missing_attribute(shipped, tmp_path):
    path = edited_copy(shipped, tmp_path, '  time_unit : "1ns";\n', "")
    with pytest.raises(LibertyError, match=r"edited\.lib.*time_unit is missing"):
        read_header(path)


def test_repeated_attribute(shipped, tmp_path):
    path = edited_copy(shipped, tmp_path, '  time_unit : "1ns";\n', '  time_unit : "1ns";\n  time_unit : "1ps";\n')
    with pytest.raises(LibertyError, match=r"edited\.lib.*time_unit is given 2 times"):
        read_header(path)


def test_garbled_header(shipped, tmp_path):
    path = edited_copy(shipped, tmp_path, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf;")
    with pytest.raises(LibertyError, match=r"edited\.lib.*does not parse"):
        read_header(path)


def test_unknown_unit(shipped, tmp_path):
    path = edited_copy(shipped, tmp_path, 'time_unit : "1ns";', 'time_unit : "1nx";')
    with pytest.raises(LibertyError, match=r"edited\.lib.*time_unit"):
        read_header(path)


def test_no_cell_group(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (empty) {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(LibertyError, match=r"empty\.lib.*no cell group"):
        read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match=r"absent\.lib.*cannot read"):
        read_header(tmp_path / "absent.lib")
