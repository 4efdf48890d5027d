import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_capacitance",
)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
UNIT_TEXT = re.compile(r"^\s*([0-9.]+)\s*([fpnumkM]?)([A-Za-z]+)\s*$")
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


class LibertyError(RuntimeError):
    pass


def read_header(path: Path) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({error.strerror})") from error

    match = FIRST_CELL.search(text)
    if match is None:
        raise LibertyError(f"{path}: no cell group, so the library header has no end")

    try:
        library = parse_liberty(text[:match.start()] + "}\n")
    except Exception as error:
        raise LibertyError(f"{path}: library header does not parse ({error})") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is '{library.group_name}', not library")

    header = {}
    for name in HEADER_ATTRIBUTES:
        values = library.get_attributes(name)
        if len(values) != 1:
            count = "missing" if not values else f"given {len(values)} times"
            raise LibertyError(f"{path}: library attribute {name} is {count}")
        header[name] = plain_value(values[0])

    try:
        unit_scale(header)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from error
    return header


def plain_value(value):
    if isinstance(value, list):
        return tuple(plain_value(item) for item in value)
    if isinstance(value, EscapedString):
        return str(value.value)
    return value


def unit_value(name: str, text, base: str) -> float:
    match = UNIT_TEXT.match(str(text))
    if match is None or match.group(3).lower() != base.lower():
        raise LibertyError(f"{name} '{text}' is not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def unit_scale(header: dict) -> dict:
    missing = [name for name in HEADER_ATTRIBUTES if name not in header]
    if missing:
        raise LibertyError(f"header lacks {', '.join(missing)}")

    load = header["capacitive_load_unit"]
    if not isinstance(load, tuple) or len(load) != 2 or isinstance(load[0], str):
        raise LibertyError(f"capacitive_load_unit {load} is not (number, unit)")

    scale = {
        "time": unit_value("time_unit", header["time_unit"], "s"),
        "capacitance": float(load[0]) * unit_value("capacitive_load_unit", f"1{load[1]}", "f"),
        "voltage": unit_value("voltage_unit", header["voltage_unit"], "V"),
        "leakage_power": unit_value("leakage_power_unit", header["leakage_power_unit"], "W"),
    }
    scale["energy"] = scale["capacitance"] * scale["voltage"] ** 2
    return scale
