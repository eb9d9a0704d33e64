"""benches/dtc.py: each bench run measures the code delays it uses (all_code_delays; nothing is
shared between runs through build/signoff/NAME/shared), the deck's trigger timing, the checks of a
run's log, and the figures (full scale, end-point INL, DNL, LSB, offset)."""
import builtins
import io
import math
import pathlib
import re
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dtc, spice  # noqa: E402


@pytest.fixture(autouse=True)
def _bias_levels(monkeypatch):
    """Every deck takes the bias cell's own levels (spice.bias_levels, an ngspice run of its own);
    the decks built here take fixed ones."""
    monkeypatch.setattr(spice, "bias_levels", lambda c, net, cell="bias": (0.46, 0.40))


def test_the_deck_guesses_the_bias_cell_from_its_own_levels(tmp_path, monkeypatch):
    c, n, _ = corner(tmp_path, "dtc")
    seen = []

    def levels(c, net, cell="bias"):
        seen.append((str(net), cell))
        return (0.3863, 0.4602)
    monkeypatch.setattr(spice, "bias_levels", levels)
    text = dtc.deck(c, n, [0, 255], 4.0e9)[0]
    assert text.count(".nodeset v(xbias.pg)=0.3863 v(xbias.n1)=0.4602") == 1
    # a drawn die's cells (bench mismatch) are the ones whose levels it takes
    text = dtc.deck(c, n, [0, 255], 4.0e9, cells=("bias_s3", "dtc_s3", "die3.sp"))[0]
    assert seen == [(str(n), "bias"), ("die3.sp", "bias_s3")] and ".include die3.sp" in text


def corner(tmp, bench):
    """A corner as spice.corner() gives it, with the run folder where signoff puts a bench's."""
    top = tmp / "build" / "signoff" / "rudi"
    run = top / "spec" / bench / "tt"
    run.mkdir(parents=True, exist_ok=True)
    h = tmp / ("header_%s.spice" % bench)
    h.write_text("* tt\n.param vdd=0.7\n")
    net = tmp / ("cells_%s.spice" % bench)
    net.write_text(".subckt dtc a b\nm1 a b\n.ends dtc\n.subckt bias a\n.ends bias\n")
    return {"name": "tt", "header": str(h), "netlist": str(net), "dir": run, "vdd": 0.7,
            "fref": 250e6}, net, top


def fake_runs(monkeypatch, calls, answer=None):
    def fake(c, netlist_path, folder, codes, fclk_hz, stats=None):
        calls.append(str(folder))
        if answer is not None:
            return answer(codes)
        # a known answer: 100 ps + code x 2 ps
        return [100e-12 + 2e-12 * k for k in codes]
    monkeypatch.setattr(dtc, "code_delays", fake)


def ps(x):
    return x * 1e12


def test_each_bench_run_measures_its_own(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    ca, na, top = corner(tmp_path, "dtc")
    cb, nb, _ = corner(tmp_path, "model")
    out = {}

    def go(tag, c, n):
        out[tag] = dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    th = [threading.Thread(target=go, args=("a", ca, na)),
          threading.Thread(target=go, args=("b", cb, nb))]
    for t in th:
        t.start()
    for t in th:
        t.join()
    # two runs, each in its own folder
    assert sorted(calls) == sorted([str(ca["dir"]), str(cb["dir"])])
    assert not (top / "shared").exists()
    d = out["a"]
    # indexed by code, not by the scrambled order of the run
    assert ps(d[0]) == pytest.approx(100, abs=1e-9)
    assert ps(d[255]) == pytest.approx(610, abs=1e-9)
    assert ps(d[167]) == pytest.approx(434, abs=1e-9)
    # a second call in the same folder measures again (no result is kept)
    dtc.all_code_delays(ca, na, ca["dir"], 4.0e9)
    assert len(calls) == 3


def test_a_shared_file_is_neither_read_nor_written(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, calls)
    c, n, top = corner(tmp_path, "model")
    shared = top / "shared"
    shared.mkdir()
    # what another bench's run once left there: other delays, in the form it was written
    planted = shared / "dtc_codes_0123456789abcdef0123.json"
    planted.write_text('{"key": "x", "folder": "elsewhere", "result": [%s]}'
                       % ", ".join(["5e-10"] * 256))
    before = {p.name: p.read_bytes() for p in shared.iterdir()}
    opened = []
    real_open = builtins.open
    real_io_open = io.open

    def spy(f, *a, **k):
        opened.append(str(f))
        return real_open(f, *a, **k)

    def spy_io(f, *a, **k):
        opened.append(str(f))
        return real_io_open(f, *a, **k)
    monkeypatch.setattr(builtins, "open", spy)
    monkeypatch.setattr(io, "open", spy_io)
    d = dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    monkeypatch.undo()
    assert calls == [str(c["dir"])]
    assert ps(d[255]) == pytest.approx(610, abs=1e-9)        # computed, not the planted 500 ps
    assert not [p for p in opened if str(shared) in p]
    assert {p.name: p.read_bytes() for p in shared.iterdir()} == before


def test_the_runner_keeps_no_sharing():
    for name in ("once_a_run", "shared_key", "run_folder_top"):
        assert not hasattr(spice, name)
    src = (ROOT / "benches" / "dtc.py").read_text()
    assert "once_a_run" not in src and "shared_key" not in src


@pytest.mark.parametrize("answer", [
    lambda codes: [100e-12] * (len(codes) - 1),                       # one delay short
    lambda codes: [0.0 if k == 17 else 100e-12 for k in codes],       # a zero delay
    lambda codes: [-1e-12 if k == 200 else 100e-12 for k in codes],   # a negative one
    lambda codes: [2e-8 if k == 3 else 100e-12 for k in codes],       # 20 ns: not a delay
    lambda codes: [float("nan") if k == 9 else 100e-12 for k in codes],
])
def test_garbled_code_delays_fail(tmp_path, monkeypatch, answer):
    calls = []
    fake_runs(monkeypatch, calls, answer)
    c, n, _ = corner(tmp_path, "dtc")
    with pytest.raises(spice.SimulationError):
        dtc.all_code_delays(c, n, c["dir"], 4.0e9)


def test_a_failed_run_fails_and_the_next_measures(tmp_path, monkeypatch):
    c, n, top = corner(tmp_path, "dtc")

    def broken(*a, **k):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setattr(dtc, "code_delays", broken)
    with pytest.raises(spice.SimulationError):
        dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    calls = []
    fake_runs(monkeypatch, calls)
    d = dtc.all_code_delays(c, n, c["dir"], 4.0e9)
    assert len(calls) == 1 and ps(d[1]) == pytest.approx(102, abs=1e-9)
    assert not (top / "shared").exists()


# ---- the deck: trigger timing -----------------------------------------------------------------

def div_edges(text):
    """Times where the div source starts to fall (its driver's output, div, rises)."""
    m = re.search(r"^vdivs divs 0 pwl\((.*)\)$", text, re.M)
    v = [float(x) for x in m.group(1).split()]
    pts = list(zip(v[0::2], v[1::2]))
    return [pts[i - 1][0] for i in range(1, len(pts)) if pts[i - 1][1] > 0.35 > pts[i][1]]


def bit_levels(text, b):
    m = re.search(r"^vc%d cs%d 0 pwl\((.*)\)$" % (b, b), text, re.M)
    v = [float(x) for x in m.group(1).split()]
    return list(zip(v[0::2], v[1::2]))


@pytest.mark.parametrize("fclk,nclk", [(4.0e9, 12), (3.0e9, 9), (3.6e9, 11)])
def test_trigger_period_and_code_change(tmp_path, fclk, nclk):
    c, n, _ = corner(tmp_path, "dtc")
    text, limits, tclk = dtc.deck(c, n, [0, 255, 7], fclk)
    assert ps(tclk) == pytest.approx(1e12 / fclk, abs=1e-9)
    assert dtc.trigger_clks(fclk) == nclk
    e = div_edges(text)
    assert len(e) == 3 + dtc.WARMUP
    # the deck prints times to 7 digits: 0.01 ps here
    for a, b in zip(e, e[1:]):
        assert ps(b - a) == pytest.approx(nclk * 1e12 / fclk, abs=0.01)
    # measured triggers: div edge, code change CODE_AFTER later, next div edge
    assert [ps(t) for t, _, _ in limits] == pytest.approx([ps(t) for t in e[dtc.WARMUP:]],
                                                          abs=0.01)
    for tdiv, tchg, tnext in limits:
        assert ps(tchg - tdiv) == pytest.approx(ps(dtc.CODE_AFTER), abs=1e-6)
    assert ps(limits[0][2] - limits[0][0]) == pytest.approx(nclk * 1e12 / fclk, abs=1e-6)
    # the run ends at the last trigger's code change
    m = re.search(r"^\.tran 1p (\S+) 0 ", text, re.M)
    assert ps(float(m.group(1))) == pytest.approx(ps(limits[-1][1]), abs=0.01)
    # bit 7 is low for code 0 and goes high at the code change after its trigger (code 255 next):
    # its source gives the inverted level (high, then low) into the one-stage driver
    lv = bit_levels(text, 7)
    t_after = limits[0][1] + 30e-12
    level = [v for t, v in lv if t <= t_after][-1]
    assert lv[0][1] == pytest.approx(0.7, abs=1e-9) and level == 0


@pytest.mark.parametrize("en_level,src", [(1, 0.0), (0, 0.7)])
def test_every_logic_line_passes_a_one_stage_driver(tmp_path, en_level, src):
    """c0..c7 and en each come from their source (the inverted level) through lg_drv1, one
    inverter of kit transistors; no source drives a DTC pin."""
    c, n, _ = corner(tmp_path, "dtc")
    text = dtc.deck(c, n, [0, 255], 4.0e9, en_level)[0]
    for b in range(8):
        assert re.search(r"^xcd%d vdd vss cs%d c%d lg_drv1$" % (b, b, b), text, re.M)
    assert re.search(r"^xend vdd vss ens en lg_drv1$", text, re.M)
    m = re.search(r"^vens ens 0 (\S+)$", text, re.M)
    assert float(m.group(1)) == pytest.approx(src, abs=1e-9)
    assert " lg_drv\n" not in text
    pins = {"en"} | {"c%d" % b for b in range(8)}
    for line in text.splitlines():
        if line[:1].lower() == "v":
            assert not pins & set(line.split()[1:3]), line


def test_the_trigger_period_does_not_follow_fref(tmp_path):
    c, n, _ = corner(tmp_path, "dtc")
    a = dtc.deck(c, n, [0, 255], 4.0e9)[0]
    b = dtc.deck(dict(c, fref=100e6), n, [0, 255], 4.0e9)[0]
    assert a == b


# ---- the checks on a run's log ----------------------------------------------------------------

def fake_log(limits, tclk, delays, drop=None, edit=None):
    lines = []
    for k, (tdiv, tchg, tnext) in enumerate(limits):
        a = tdiv + tclk / 2 + 12e-12
        vals = {"tclk%d" % k: a, "dly%d" % k: delays[k], "nxt%d" % k: tnext + 0.4e-9}
        if edit:
            vals.update(edit(k, a, tdiv, tchg, tnext))
        for name, v in vals.items():
            if name == drop or (k == len(limits) - 1 and name.startswith("nxt")):
                continue
            lines.append("%-20s=  %s" % (name, v if isinstance(v, str) else "%.6e" % v))
    return "\n".join(lines) + "\nspice.run: ngspice cpu_s = 1.00\n"


def run_fake(tmp_path, monkeypatch, codes, delays, **kw):
    c, n, _ = corner(tmp_path, "dtc")
    _, limits, tclk = dtc.deck(c, n, codes, 4.0e9)
    monkeypatch.setattr(spice, "run", lambda folder, name, text: fake_log(limits, tclk, delays,
                                                                          **kw))
    stats = {}
    d = dtc.run_codes(c, n, c["dir"], "t", codes, 4.0e9, 1, stats)
    return d, stats


def test_run_codes_reads_each_delay(tmp_path, monkeypatch):
    d, stats = run_fake(tmp_path, monkeypatch, [0, 255, 7], [345e-12, 889e-12, 360e-12])
    assert [round(ps(x), 6) for x in d] == [345.0, 889.0, 360.0]
    assert stats["t"]["ngspice_cpu_s"] == pytest.approx(1.0, abs=0)


@pytest.mark.parametrize("kw", [
    {"drop": "dly1"},                                                     # a delay not measured
    {"drop": "tclk0"},                                                    # its trigger edge
    {"edit": lambda k, a, tdiv, tchg, tnext: {"dly1": "3.4e-10x"} if k == 1 else {}},  # garbled
    {"edit": lambda k, a, tdiv, tchg, tnext: {"dly2": tchg - a + 1e-12} if k == 2 else {}},
    {"edit": lambda k, a, tdiv, tchg, tnext: {"tclk0": tdiv + 0.3e-9} if k == 0 else {}},
    {"edit": lambda k, a, tdiv, tchg, tnext: {"nxt0": tnext - 1e-12} if k == 0 else {}},
    {"drop": "nxt1"},                                                     # no next edge check
])
def test_run_codes_fails_on_a_bad_log(tmp_path, monkeypatch, kw):
    with pytest.raises(spice.SimulationError):
        run_fake(tmp_path, monkeypatch, [0, 255, 7], [345e-12, 889e-12, 360e-12], **kw)


# ---- the figures ------------------------------------------------------------------------------

def line(bow):
    return {k: 345e-12 + 2.0e-12 * k + bow.get(k, 0.0) for k in range(256)}


@pytest.mark.parametrize("bow,inl_ps", [({95: 0.3e-12, 200: -0.5e-12}, 0.5),
                                         ({95: 0.5e-12, 200: -0.3e-12}, 0.5),
                                         ({95: 0.3e-12}, 0.3)])
def test_figures_known_answer(bow, inl_ps):
    f = dtc.figures(line(bow))
    assert ps(f["full_scale"]) == pytest.approx(510.0, abs=1e-9)
    assert ps(f["lsb"]) == pytest.approx(2.0, abs=1e-9)
    assert ps(f["offset"]) == pytest.approx(345.0, abs=1e-9)
    assert ps(f["inl"]) == pytest.approx(inl_ps, abs=1e-9)
    big = max(abs(x) for x in bow.values()) * 1e12
    assert f["dnl"] == pytest.approx(big / 2.0, abs=1e-9)


def test_figures_subset_has_no_dnl_and_ends_are_needed():
    d = line({})
    sub = {k: d[k] for k in dtc.CODES_3G}
    f = dtc.figures(sub)
    assert f["dnl"] is None and ps(f["full_scale"]) == pytest.approx(510.0, abs=1e-9)
    with pytest.raises(spice.SimulationError):
        dtc.figures({k: v for k, v in d.items() if k != 0})
    with pytest.raises(spice.SimulationError):
        dtc.figures({k: v for k, v in d.items() if k != 255})
    with pytest.raises(spice.SimulationError):       # swapped ends: no positive full scale
        dtc.figures({k: d[255 - k] for k in d})
