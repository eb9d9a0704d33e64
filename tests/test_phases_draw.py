"""The phases bench's mismatch draw (benches/phases.py mismatched_netlist): sigma vt_sigma /
sqrt(fins) an instance, one stream a cell, on netlists whose answers are known."""
import re

import numpy as np
import pytest

from benches import mismatch as mm
from benches import phases, spice

CELLS = """* three cells as signoff writes them (N prefix)
.subckt vco a b
Nmp0 a b 0 0 pmos_lvt l=40n nfin=64
Nmn0 a b 0 0 nmos_lvt l=40n nfin=1
.ends vco
.subckt phase_buf a b
Nmp1_0 a b 0 0 pmos_rvt l=20n nfin=4 nf=2 m=2
Nmn1_0 a b 0 0 nmos_rvt l=20n
+ nfin=16
.ends phase_buf
.subckt bias a b
Nmn1 a b 0 0 nmos_slvt l=40n nfin=2
.ends bias
"""


def draws(text):
    return [float(x) for x in re.findall(r"delvtrand=(\S+)", text)]


def test_each_instance_has_sigma_over_sqrt_fins():
    text, devs, dv = phases.mismatched_netlist(CELLS, 3, 0.020)
    assert [d[3] for d in devs] == [64, 1, 16, 16, 2]
    # the same standard normals as bench mismatch's draw, cell by cell, scaled by 1/sqrt(fins)
    for cell, idx, fins in (("vco", [0, 1], [64, 1]), ("phase_buf", [2, 3], [16, 16]),
                            ("bias", [4], [2])):
        z = np.random.default_rng(mm.cell_seed(3, cell)).standard_normal(len(idx))
        assert np.allclose(dv[idx], z * 0.020 / np.sqrt(fins), rtol=1e-12, atol=0)
    assert np.allclose(draws(text), dv, rtol=1e-6, atol=0)
    # the continuation line carries the draw, after its nfin
    assert "nfin=16 delvtrand=" in text


def test_draw_spread_follows_fins():
    # over many seeds a 64-fin instance's spread is an eighth of a 1-fin one's
    a = np.array([phases.mismatched_netlist(CELLS, s, 0.020)[2][:2] for s in range(1, 401)])
    ratio = a[:, 0].std() / a[:, 1].std()
    assert 0.10 < ratio < 0.15
    assert 0.017 < a[:, 1].std() < 0.023


def test_nominal_has_no_draw_and_seeds_differ():
    text, _, dv = phases.mismatched_netlist(CELLS, None, 0.020)
    assert text == CELLS and not np.any(dv)
    a = phases.mismatched_netlist(CELLS, 1, 0.020)[2]
    b = phases.mismatched_netlist(CELLS, 2, 0.020)[2]
    assert not np.allclose(a, b)


def test_sigma_range_picks_both_ends():
    _, devs, _ = phases.mismatched_netlist(CELLS, None, 0.020)
    lo, hi = phases.sigma_range(devs, 0.020)
    assert lo == pytest.approx(0.0025, rel=1e-12, abs=0)
    assert hi == pytest.approx(0.020, rel=1e-12, abs=0)
    lo2, hi2 = phases.sigma_range(list(reversed(devs)), 0.020)
    assert (lo2, hi2) == (lo, hi)


def test_garbled_or_missing_input_fails():
    with pytest.raises(spice.SimulationError):
        phases.mismatched_netlist(CELLS.replace("nfin=64", "nfin=six"), 1, 0.020)
    with pytest.raises(spice.SimulationError):
        phases.mismatched_netlist(CELLS.replace("nfin=64", "nfin=0"), 1, 0.020)
    with pytest.raises(spice.SimulationError):          # a cell with no transistor
        phases.mismatched_netlist(CELLS.replace("Nmn1 a b 0 0 nmos_slvt l=40n nfin=2\n", ""),
                                  1, 0.020)
    with pytest.raises(spice.SimulationError):          # an X instance would go undrawn
        phases.mismatched_netlist(CELLS.replace(".ends bias", "xq a b bias\n.ends bias"), 1,
                                  0.020)
    with pytest.raises(spice.SimulationError):          # drawn twice
        phases.mismatched_netlist(CELLS.replace("nfin=64", "nfin=64 delvtrand=0.01"), 1, 0.020)
