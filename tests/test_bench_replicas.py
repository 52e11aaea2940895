"""Hand-written benches that copy a device of the stage copy it at its current size"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# bench, replica instance, netlist file, device it copies
REPLICAS = [
    ("headroom", "xr0", "hakra_core", "XM0"),
    ("headroom", "xr2", "hakra_core", "XM2"),
    ("headroom", "xr6", "hakra_core", "XM6"),
    ("headroom", "xrs", "hakra_core", "XMS2"),
    ("openloop", "xr7", "hakra_core", "XM7"),
    ("openloop", "xr9", "hakra_core", "XM9"),
    ("pseudores", "xsink", "hakra_bias", "XNIP"),
    ("sustained", "xsink", "hakra_bias", "XNIP"),
    ("../model/decks/devnoise", "xr1", "hakra_core", "XM1"),
    ("../model/decks/devnoise", "xr3", "hakra_core", "XM3"),
    ("../model/decks/devnoise", "xr3c", "hakra_core", "XM3C"),
    ("../model/decks/devnoise", "xr9", "hakra_core", "XM9"),
]


def model_and_size(text, name):
    """the model and its w, l, ng of the instance named name (case as written)"""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            model = next(w for w in words[1:] if w.startswith("sg13_"))
            size = dict(w.split("=", 1) for w in words if "=" in w)
            return model, size.get("w"), size.get("l"), size.get("ng")
    raise AssertionError(f"{name} not found")


@pytest.mark.parametrize("bench,replica,cell,device", REPLICAS)
def test_replica_matches_the_device(bench, replica, cell, device):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    netlist = (ROOT / "spice" / f"{cell}.spice").read_text()
    assert model_and_size(deck, replica) == model_and_size(netlist, device), f"{bench}: {replica} is not {device}"


def test_a_stale_replica_is_caught():
    netlist = "XM0 tail vtail vss vss sg13_lv_nmos w=1280u l=1u ng=128\n"
    deck = "xr0 d0 g0 0 0 sg13_lv_nmos w=1000u l=1u ng=100\n"
    assert model_and_size(deck, "xr0") != model_and_size(netlist, "XM0")


def test_a_missing_device_fails():
    with pytest.raises(AssertionError):
        model_and_size("", "XM0")
