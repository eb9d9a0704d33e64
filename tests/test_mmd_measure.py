"""The divider check's counting (benches/mmd.py) on signals with known answers: clock edges
between div edges, the start-up settle search, N decoded from the n pins."""
import numpy as np
import pytest

from benches import mmd

VDD = 0.7
T = 1e-9                      # clock period of the synthetic signals
DT = T / 100


def square(t, period, rises, width):
    """0/VDD signal that is high for `width` after each time in `rises` (linear 2 % edges)."""
    v = np.zeros_like(t)
    edge = 0.02 * period
    for r in rises:
        v += np.clip((t - r) / edge, 0, 1) - np.clip((t - r - width) / edge, 0, 1)
    return VDD * np.clip(v, 0, 1)


def divider_data(counts, start_edge=3):
    """clk at period T; div rises 0.1 T after the clock edge that ends each output cycle, whose
    lengths in clock cycles are `counts`; columns t, clk, div as benches/mmd.py writes them."""
    edges = [start_edge]
    for c in counts:
        edges.append(edges[-1] + c)
    tstop = (edges[-1] + 3) * T
    t = np.arange(0, tstop, DT)
    clk = square(t, T, np.arange(0, tstop, T), 0.5 * T)
    div = square(t, T, [e * T + 0.1 * T for e in edges], 2.5 * T)
    return np.column_stack([t, clk, div])


def test_settle_counts_known():
    s, dv, counts = mmd.settle_cycles(divider_data([4, 11, 17, 17, 17]), VDD, 17)
    assert counts == [4, 11, 17, 17, 17] and s == 2
    assert len(dv) == 6 and dv[0] == pytest.approx(3.1 * T, abs=0.02 * T)


def test_settle_orders():
    # a wrong count after right ones moves the settle point past it; the other order settles early
    assert mmd.settle_cycles(divider_data([17, 17, 16, 17, 17]), VDD, 17)[0] == 3
    assert mmd.settle_cycles(divider_data([16, 17, 17, 17, 17]), VDD, 17)[0] == 1
    # a factor of 2 in the ratio never settles
    assert mmd.settle_cycles(divider_data([8, 8, 8, 8]), VDD, 17)[0] is None
    # ends on a wrong count: no settle point
    assert mmd.settle_cycles(divider_data([17, 17, 17, 12]), VDD, 17)[0] is None


def test_n_decoded():
    t = np.linspace(0, 1e-9, 11)
    for n in (12, 13, 14, 15, 16, 17):
        vn = [np.full_like(t, VDD * b) for b in mmd.bits(n)]
        assert mmd.n_at(0.5e-9, t, vn, VDD) == n


def test_no_edges_or_garbled():
    d = divider_data([17, 17, 17])
    d[:, 2] = 0.0                                   # div never rises: no settle point
    assert mmd.settle_cycles(d, VDD, 17)[0] is None
    with pytest.raises(IndexError):                 # a waveform without its div column
        mmd.settle_cycles(d[:, :2], VDD, 17)
