"""benches/spice.py bias_nodeset: the bias cell's first guess for the operating point in every
deck that holds the cell (its two core nodes, at the supply given), and the decks that take it."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402


def test_known_answer():
    # pg 0.23 V under the supply, n1 0.27 V: 0.70 V -> pg 0.47; 0.735 V -> pg 0.505
    assert spice.bias_nodeset("xbias", 0.7) == ".nodeset v(xbias.pg)=0.47 v(xbias.n1)=0.27"
    assert spice.bias_nodeset("xrudi.xbias", 0.735) == \
        ".nodeset v(xrudi.xbias.pg)=0.505 v(xrudi.xbias.n1)=0.27"


@pytest.mark.parametrize("inst, vdd", [("", 0.7), (None, 0.7), ("x bias", 0.7),
                                       ("xbias;", 0.7), ("xbias", 0.0), ("xbias", 7.0),
                                       ("xbias", float("nan"))])
def test_garbled_fails(inst, vdd):
    with pytest.raises(ValueError):
        spice.bias_nodeset(inst, vdd)


def test_vco_deck_takes_it_only_when_the_ring_starts_from_ic():
    sys.modules.setdefault("spice", spice)
    from benches import vco
    c = {"name": "tt", "vdd": 0.7, "header": "h.spice"}
    held = vco.deck(c, "net.spice", "b", 7, [0.25, 0.3], 2e-9)
    rest = vco.deck(c, "net.spice", "b", 7, [0.25, 0.3], 2e-9, rest=True)
    line = spice.bias_nodeset("xbias", 0.7)
    assert held.count(line) == 1
    # from a supply ramp the operating point is at a dead supply: no guess at the running levels
    assert ".nodeset" not in rest
