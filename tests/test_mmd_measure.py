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
    edges, t, clk = clock_and_edges(counts, start_edge)
    div = square(t, T, [e * T + 0.1 * T for e in edges], 2.5 * T)
    return np.column_stack([t, clk, div])


def clock_and_edges(counts, start_edge):
    """The clock-cycle index of each div edge (start_edge, then each output cycle's length
    `counts` after the one before), the time axis to three cycles past the last and clk on it."""
    edges = [start_edge]
    for c in counts:
        edges.append(edges[-1] + c)
    tstop = (edges[-1] + 3) * T
    t = np.arange(0, tstop, DT)
    clk = square(t, T, np.arange(0, tstop, T), 0.5 * T)
    return edges, t, clk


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


def divider_record(counts, n_of_cycle, start_edge=3, delay=0.1, odd=None):
    """Columns t, clk, div, n0..n4 as benches/mmd.py writes a run B: div rises `delay` T after the
    clock edge that ends each output cycle (cycle `odd` = (index, delay) rises later), whose
    lengths are `counts`; n holds n_of_cycle[k] (the N of the cycle that starts at div edge k) from
    half a clock cycle after edge k-1 on."""
    edges, t, clk = clock_and_edges(counts, start_edge)
    rises = [e * T + delay * T for e in edges]
    if odd is not None:
        rises[odd[0]] = edges[odd[0]] * T + odd[1] * T
    div = square(t, T, rises, 2.5 * T)
    n = np.full_like(t, n_of_cycle[0])
    for k in range(1, len(n_of_cycle)):
        n[t >= (edges[k - 1] + 0.5) * T] = n_of_cycle[k]
    cols = [t, clk, div] + [VDD * ((n.astype(int) >> i) & 1) for i in range(5)]
    return np.column_stack(cols), [e * T for e in edges]


def test_analyse_known():
    # one power-up cycle of 12, then the checked cycles 12, 14, 17 (N decoded before each edge)
    data, edges = divider_record([12, 12, 14, 17], [12, 12, 14, 17, 17])
    r = mmd.analyse(data, VDD, T, edges[1])
    assert r["powerup"] == [(12, 12)]
    assert [(n, c) for _, n, c in r["detail"]] == [(12, 12), (14, 14), (17, 17)]
    assert r["cycles"] == 3 and r["errors"] == 0 and r["schedule_clash"] == 0
    assert [1e12 * d for d in r["delays"]] == pytest.approx([100.0] * 3, abs=1e-3)   # in ps
    assert r["highs"] == pytest.approx([2.5] * 3, abs=1e-6)                           # clock cycles
    assert mmd.powerup_settle(r) == 0


def test_analyse_wrong_count_both_orders():
    # a count of 13 where 14 was loaded is one error, early or late in the record
    data, edges = divider_record([12, 12, 13, 17], [12, 12, 14, 17, 17])
    assert mmd.analyse(data, VDD, T, edges[1])["errors"] == 1
    data, edges = divider_record([12, 12, 14, 16], [12, 12, 14, 17, 17])
    assert mmd.analyse(data, VDD, T, edges[1])["errors"] == 1
    # a cycle with twice the count (a factor of 2) is wrong too
    data, edges = divider_record([12, 24], [12, 12, 12])
    assert mmd.analyse(data, VDD, T, edges[1])["errors"] == 1


def test_analyse_delays_both_orders():
    # one late div edge (200 ps against 100 ps), first or last of the checked cycles' starts: the
    # same least and greatest delay
    for k in (1, 2):
        data, edges = divider_record([12, 12, 14], [12, 12, 14, 14], odd=(k, 0.2))
        d = [1e12 * x for x in mmd.analyse(data, VDD, T, edges[1])["delays"]]
        assert min(d) == pytest.approx(100.0, abs=1e-3) and max(d) == pytest.approx(200.0, abs=1e-3)


def test_powerup_settle_orders():
    base = dict(errors=0)
    assert mmd.powerup_settle(dict(base, powerup=[])) == 0
    assert mmd.powerup_settle(dict(base, powerup=[(12, 5), (12, 12)])) == 1
    assert mmd.powerup_settle(dict(base, powerup=[(12, 12), (12, 5)])) == 2
    assert mmd.powerup_settle(dict(base, powerup=[(12, 6), (12, 12), (12, 12)])) == 1


def test_plan_known():
    period = 1e-9 / 4.4
    t_ref = 4.0e-9
    sched, t_end = mmd.plan(t_ref, period, mid=False)
    assert [n for _, n in sched] == mmd.SEQUENCE
    starts = t_ref + period * np.cumsum([0] + mmd.SEQUENCE[:-1])
    after = [1e12 * (t - s) for (t, _), s in zip(sched[1:], starts[:-1])]        # in ps
    assert after == pytest.approx([300.0, 800.0, 500.0, 300.0, 800.0], abs=1e-3)
    assert 1e12 * t_end == pytest.approx(1e12 * (t_ref + sum(mmd.SEQUENCE) * period), abs=1e-3)
    sched, _ = mmd.plan(t_ref, period, mid=True)
    mid = [1e12 * (t - s) for (t, _), s in zip(sched[1:], starts[:-1])]
    assert mid == pytest.approx([1e12 * 0.5 * n * period for n in mmd.SEQUENCE[:-1]], abs=1e-3)


def test_sequence_covers_every_n_and_bit_edge():
    assert sorted(mmd.SEQUENCE) == list(range(12, 18))
    ups, downs = set(), set()
    for a, b in zip(mmd.SEQUENCE[:-1], mmd.SEQUENCE[1:]):
        for i in (0, 1, 4):
            if mmd.bits(a)[i] < mmd.bits(b)[i]:
                ups.add(i)
            elif mmd.bits(a)[i] > mmd.bits(b)[i]:
                downs.add(i)
    assert ups == {0, 1, 4} and downs == {0, 1, 4}


def test_analyse_garbled():
    data, edges = divider_record([12, 12], [12, 12, 12])
    with pytest.raises(IndexError):                 # a record without its n columns
        mmd.analyse(data[:, :3], VDD, T, edges[1])


def test_run_deck_failures(tmp_path, monkeypatch):
    """A failed run gives no waveform and its error, with the CPU time its log holds; a missing
    or garbled waveform file is an error too."""
    from benches import spice

    def failing(folder, name, deck):
        (tmp_path / (name + ".log")).write_text("timestep too small\nspice.run: ngspice cpu_s = 3.25\n")
        raise spice.SimulationError(f"{name}: ngspice exit 0, log says timestep too small")
    monkeypatch.setattr(spice, "run", failing)
    data, err, cpu = mmd.run_deck(str(tmp_path), "x", "deck")
    assert data is None and "timestep too small" in err and cpu == 3.25

    def no_file(folder, name, deck):
        return "spice.run: ngspice cpu_s = 1.50\n"
    monkeypatch.setattr(spice, "run", no_file)
    data, err, cpu = mmd.run_deck(str(tmp_path), "y", "deck")
    assert data is None and "no waveform" in err

    (tmp_path / "z.txt").write_text("time v(clk) v(div)\n0 0 0\n1e-12 0.1 0\n2e-12 0.2 0\n")
    data, err, cpu = mmd.run_deck(str(tmp_path), "z", "deck")     # columns missing
    assert data is None and "columns" in err and cpu == 1.5


def test_run_iterations_from_the_log(tmp_path):
    """The transient's Newton iterations from ngspice's accounting lines; none for a log without
    them, a garbled count or no log."""
    (tmp_path / "a.log").write_text("Transient timepoints = 5380\nTransient iterations = 16140\n"
                                    "Transient iterations for the last time point = 0\n")
    assert mmd.run_iterations(str(tmp_path), "a") == 16140
    (tmp_path / "b.log").write_text("Transient timepoints = 5380\n")
    assert mmd.run_iterations(str(tmp_path), "b") is None
    (tmp_path / "c.log").write_text("Transient iterations = 16x40\n")
    assert mmd.run_iterations(str(tmp_path), "c") is None
    assert mmd.run_iterations(str(tmp_path), "missing") is None


def test_deck_drivers_tolerances_and_accounting():
    """Each n line comes from its source (the inverted bit) through one kit inverter, no source
    drives a divider pin; the transient runs with the bench's tolerances and prints its
    accounting after the run."""
    import re
    text = mmd.deck("d", "h.sp", "c.sp", VDD, 4.4, [(0.0, 17), (1e-9, 12)], 2e-9, 2.5e-12)
    assert re.search(r"^\.option method=trap abstol=1e-9 vntol=1e-4$", text, re.M)
    body = text.splitlines()
    assert body.index("rusage all") > body.index("run") and body.index("rusage all") < body.index("quit")
    for i in range(5):
        assert re.search(r"^Nn%dp n%d n%dr vdd vdd pmos_rvt " % (i, i, i), text, re.M)
        assert re.search(r"^Nn%dn n%d n%dr 0 0 nmos_rvt " % (i, i, i), text, re.M)
    # 17 = 10001: n0 and n4 high, so their sources start low; 12 = 01100 from 1 ns on
    src = {i: re.search(r"^vn%d n%dp 0 pwl\((.*)\)$" % (i, i), text, re.M).group(1).split()
           for i in range(5)}
    first = [float(src[i][1]) for i in range(5)]
    assert first == pytest.approx([0, VDD, VDD, VDD, 0], abs=1e-9)
    last = [float(src[i][-1]) for i in range(5)]
    assert last == pytest.approx([VDD, VDD, 0, 0, VDD], abs=1e-9)
    pins = {"n%d" % i for i in range(5)} | {"clk", "div"}
    for line in body:
        if line[:1].lower() == "v":
            assert not pins & set(line.split()[1:3]), line
