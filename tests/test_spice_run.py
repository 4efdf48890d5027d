import math

import pytest

from egret.spice.deck import DeckError, render
from egret.spice.run import Run, SpiceError, parse_records, run_many

SWEEP_VALUES = dict(models=".lib cornerMOSlv.lib mos_tt", temp="25", reltol="1e-6", devices="",
                    vgmax="1.4", step="0.005", currents="i(Vg)")


def divider(control: str, netlist: str = "") -> str:
    return "\n".join(["* egret runner test", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", netlist,
                      ".control", "op", control, ".endc", ".end", ""])


# RECORDS

def test_records_parsed():
    lines = ["Circuit: * egret", " EGRET id=-1.5e-06 vg=0.3 ", "EGRETX id=2"]
    assert parse_records(lines) == [{"id": -1.5e-06, "vg": 0.3}]


def test_garbled_record_token_raises():
    with pytest.raises(SpiceError, match="'vg0.3'"):
        parse_records(["EGRET id=1e-6 vg0.3"])


def test_non_numeric_value_is_nan():
    record, = parse_records(["EGRET id=abc vg=0.3"])
    assert math.isnan(record["id"])
    assert record["vg"] == 0.3


# NGSPICE ERRORS

@pytest.mark.spice
@pytest.mark.parametrize("netlist, control", [
    ("X1 b 0 nosuchcell", ""),
    ("", "load nothere.raw"),
    ("", "alter Vnone dc = 0.5"),
    ("", "wrdata out.txt v(nosuch)"),
    (".options method=gaer", ""),
], ids=["unknown_subckt", "missing_raw_file", "alter_unknown_source", "unknown_vector", "unknown_method"])
def test_ngspice_error_names_deck(kit, tmp_path, netlist, control):
    with pytest.raises(SpiceError, match=f"{tmp_path / 'broken' / 'deck.sp'}"):
        run_many([Run("broken", divider(control, netlist))], kit, tmp_path, 1)
    assert not (tmp_path / "broken" / "digest").exists()


@pytest.mark.spice
def test_nonzero_exit_raises(kit, tmp_path):
    with pytest.raises(SpiceError, match="exit 3"):
        run_many([Run("quit", divider("quit 3"))], kit, tmp_path, 1)


# CACHE

@pytest.mark.spice
def test_second_run_comes_from_cache(kit, tmp_path):
    run = Run("divider", divider('echo "EGRET vb=$&v(b)"'))
    first, = run_many([run], kit, tmp_path, 1)
    log = first.folder / "run.log"
    text, stamp = log.read_text(), log.stat().st_mtime_ns
    assert not first.cached
    assert first.records == [{"vb": 0.5}]

    second, = run_many([run], kit, tmp_path, 1)
    assert second.cached
    assert second.records == first.records
    assert log.read_text() == text
    assert log.stat().st_mtime_ns == stamp


@pytest.mark.spice
def test_changed_deck_reruns(kit, tmp_path):
    first, = run_many([Run("divider", divider('echo "EGRET vb=$&v(b)"'))], kit, tmp_path, 1)
    changed = divider('echo "EGRET vb=$&v(b)"').replace("R2 b 0 1k", "R2 b 0 3k")
    second, = run_many([Run("divider", changed)], kit, tmp_path, 1)
    assert not first.cached and not second.cached
    assert second.records == [{"vb": 0.75}]
    assert (second.folder / "deck.sp").read_text() == changed


# DECK TEMPLATES

def test_render_fills_every_placeholder():
    deck = render("device_sweep.sp", **SWEEP_VALUES)
    assert "@" not in deck
    assert "dc Vg 0 1.4 0.005" in deck


def test_render_missing_value_raises():
    values = {name: value for name, value in SWEEP_VALUES.items() if name != "step"}
    with pytest.raises(DeckError, match="device_sweep.sp: no value for STEP"):
        render("device_sweep.sp", **values)


def test_render_unused_value_raises():
    with pytest.raises(DeckError, match="device_sweep.sp: no placeholder for POINTS"):
        render("device_sweep.sp", points="op", **SWEEP_VALUES)


def test_render_missing_template_raises():
    with pytest.raises(DeckError, match="nothere.sp: deck template missing"):
        render("nothere.sp", **SWEEP_VALUES)


# RUN KEYS

def test_shared_key_refused(kit, tmp_path):
    runs = [Run("same", divider("")), Run("same", divider('echo "EGRET x=1"'))]
    with pytest.raises(SpiceError, match="share a key"):
        run_many(runs, kit, tmp_path, 2)
    assert not (tmp_path / "same").exists()
