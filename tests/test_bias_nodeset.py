"""benches/spice.py bias_nodeset: the bias cell's first guess for the operating point in every
deck that holds the cell (its two core nodes, at the supply given), and the decks that take it."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402


def test_known_answer():
    # pg 0.24 V under the supply, n1 0.40 V: 0.70 V -> pg 0.46; 0.735 V -> pg 0.495
    assert spice.bias_nodeset("xbias", 0.7) == ".nodeset v(xbias.pg)=0.46 v(xbias.n1)=0.4"
    assert spice.bias_nodeset("xrudi.xbias", 0.735) == \
        ".nodeset v(xrudi.xbias.pg)=0.495 v(xrudi.xbias.n1)=0.4"


@pytest.mark.parametrize("inst, vdd", [("", 0.7), (None, 0.7), ("x bias", 0.7),
                                       ("xbias;", 0.7), ("xbias", 0.0), ("xbias", 7.0),
                                       ("xbias", float("nan"))])
def test_garbled_fails(inst, vdd):
    with pytest.raises(ValueError):
        spice.bias_nodeset(inst, vdd)


def test_vco_deck_takes_it_only_when_the_ring_starts_from_ic(monkeypatch):
    sys.modules.setdefault("spice", spice)
    from benches import vco
    seen = []

    def levels(c, net):
        seen.append(str(net))
        return (0.3863, 0.4602)
    monkeypatch.setattr(spice, "bias_levels", levels)
    c = {"name": "tt", "vdd": 0.7, "header": "h.spice"}
    held = vco.deck(c, "net.spice", "b", 7, [0.25, 0.3], 2e-9)
    rest = vco.deck(c, "net.spice", "b", 7, [0.25, 0.3], 2e-9, rest=True)
    # the cell's own levels (bias_levels), not the fixed guess; n1 above pg, as at the slow
    # corner's cold end
    line = ".nodeset v(xbias.pg)=0.3863 v(xbias.n1)=0.4602"
    assert held.count(line) == 1 and seen == ["net.spice"]
    assert spice.bias_nodeset("xbias", 0.7) not in held
    # from a supply ramp the operating point is at a dead supply: no guess at the running levels
    assert ".nodeset" not in rest


def test_levels_given_known_answer_and_garbled():
    assert spice.bias_nodeset("xbias", 0.665, (0.480399, 0.24396)) == \
        ".nodeset v(xbias.pg)=0.4804 v(xbias.n1)=0.244"
    # n1 above pg is a level of the cell (its slow cold end); a level at or past a rail is not
    assert spice.bias_nodeset("xbias", 0.665, (0.3863, 0.4602)) == \
        ".nodeset v(xbias.pg)=0.3863 v(xbias.n1)=0.4602"
    for bad in ((0.2, 0.7), (0.7, 0.24), (0.48, -0.1), (float("nan"), 0.24), (0.0, 0.3)):
        with pytest.raises(ValueError):
            spice.bias_nodeset("xbias", 0.665, bad)


def test_parse_bias_levels():
    log = "Circuit: x\nbias_op_levels = 0.480399 0.24396\nspice.run: ngspice cpu_s = 0.4\n"
    assert spice.parse_bias_levels(log, 0.665) == (0.480399, 0.24396)
    assert spice.parse_bias_levels("bias_op_levels = 0.386321 0.460156\n", 0.665) == \
        (0.386321, 0.460156)
    for bad in ("", log + "bias_op_levels = 0.48 0.24\n", "bias_op_levels = x 0.24\n",
                "bias_op_levels = 0.24 0.68\n", "bias_op_levels = 0.70 0.24\n",
                "bias_op_levels = 0.48 0\n"):
        with pytest.raises(spice.SimulationError):
            spice.parse_bias_levels(bad, 0.665)


def test_bias_op_deck():
    c = {"header": "h.spice", "vdd": 0.735}
    deck = spice.bias_op_deck(c, "cells.sp")
    assert "xbias vdd 0 vdd ib_cp ib_dtc ib_vco bias" in deck and "vdd vdd 0 0.735" in deck
    assert deck.count("ib_sink") == 3 and "\nop\n" in deck and ".tran" not in deck
    assert 'echo bias_op_levels = "$&pg" "$&n1"' in deck


def test_bias_op_deck_of_a_drawn_die():
    c = {"header": "h.spice", "vdd": 0.665}
    deck = spice.bias_op_deck(c, "mm_cells.sp", "bias_s3")
    assert "xbias vdd 0 vdd ib_cp ib_dtc ib_vco bias_s3\n" in deck and ".include mm_cells.sp" in deck
    for bad in ("", None, "bias s3", "bias;", "3bias"):
        with pytest.raises(ValueError):
            spice.bias_op_deck(c, "mm_cells.sp", bad)


def test_phases_deck_takes_the_cells_own_levels(monkeypatch):
    from benches import phases
    seen = []

    def levels(c, net):
        seen.append(str(net))
        return (0.4804, 0.2440)
    monkeypatch.setattr(spice, "bias_levels", levels)
    c = {"name": "ss_hot", "vdd": 0.665, "header": "h.spice"}
    deck = phases.deck(c, "die.sp", "t", ["0"] * 4, "0.3", 2.0, "w.txt")
    assert ".nodeset v(xbias.pg)=0.4804 v(xbias.n1)=0.244" in deck and seen == ["die.sp"]
