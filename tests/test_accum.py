"""The fraction accumulator in Icarus: N average, code alignment, reset without unknowns,
integer mode, the gain word's fraction bits.

Two implementations are judged by the same tests: rudi_frac (rtl/rudi_frac.sv, the accumulator
of rudi_ctrl, gain word with 7 fraction bits; testbench tests/cases/ctrl_accum_tb.sv) and
rudi_accum (rtl/rudi_accum.sv, the same accumulator with an integer gain and one input and one
output vector, which the loop bench's d_cosim deck runs until it moves to rudi_ctrl_cosim;
testbench tests/cases/accum_tb.sv). Each testbench prints the outputs after each clock (the
DTC's output edge). Clock k presents n_k, which the divider loads at its next terminal count for
cycle k+2, and code_k, which the DTC uses for divider edge k+1. The references below are written
from the divider's point of view, not from the RTL.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "rudi_frac": (ROOT / "rtl" / "rudi_frac.sv", ROOT / "tests" / "cases" / "ctrl_accum_tb.sv"),
    "rudi_accum": (ROOT / "rtl" / "rudi_accum.sv", ROOT / "tests" / "cases" / "accum_tb.sv"),
}


@pytest.fixture(scope="module", params=sorted(BENCHES))
def vvp(request, tmp_path_factory):
    # a missing simulator fails the tests (it is never a skip)
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), "%s is not installed: the accumulator cannot be tested" % tool
    rtl, tb = BENCHES[request.param]
    out = tmp_path_factory.mktemp("accum") / (request.param + "_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(rtl), str(tb)],
                   check=True, capture_output=True, text=True)
    return request.param, out


@pytest.fixture(scope="module")
def vvp_frac(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), "%s is not installed: the accumulator cannot be tested" % tool
    rtl, tb = BENCHES["rudi_frac"]
    out = tmp_path_factory.mktemp("accum_frac") / "rudi_frac_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), str(rtl), str(tb)],
                   check=True, capture_output=True, text=True)
    return "rudi_frac", out


def run(vvp, frac, nint, gain, dtc_en=1, cycles=300, gainw=None):
    """Run the testbench; return the raw lines keyed by kind, and the (n, code) trace.
    gain: integer codes a VCO period; gainw: rudi_frac's 16-bit word (7 fraction bits)."""
    name, path = vvp
    if name == "rudi_frac":
        g = ["+gainw=%d" % (gain * 128 if gainw is None else gainw)]
    else:
        assert gainw is None
        g = [f"+gain={gain}"]
    res = subprocess.run(["vvp", "-n", str(path), f"+frac={frac}", f"+nint={nint}"] + g +
                         [f"+dtc_en={dtc_en}", f"+cycles={cycles}"],
                         check=True, capture_output=True, text=True)
    lines = res.stdout.splitlines()
    assert "DONE" in lines, res.stdout
    raw = {}
    trace = []
    for line in lines:
        m = re.fullmatch(r"(PRE|RESET|RESET2) ([01xz]{5}) ([01xz]{8})", line)
        if m:
            raw[m.group(1)] = (m.group(2), m.group(3))
            continue
        m = re.fullmatch(r"OUT (\d+) ([01xz]{5}) ([01xz]{8})", line)
        if m:
            assert int(m.group(1)) == len(trace)
            bits = m.group(2) + m.group(3)
            assert re.fullmatch(r"[01]+", bits), f"unknown bit after clock {m.group(1)}: {line}"
            trace.append((int(m.group(2), 2), int(m.group(3), 2)))
    assert len(trace) == cycles
    return raw, trace


def divider_reference(trace, frac, nint, gain, lag=1):
    """Codes that the DTC should use, from the N sequence that the divider runs.

    The divider runs N_j = n presented at clock j-2. Its residue, from 0 at reset:
    r_j = frac(r_(j-1) + f), the carry being N_j - nint; edge j is r_j VCO periods early and
    needs code round(r_j * gain), saturated at 255. Returns (expected, used): the expected
    codes and the codes that the logic gave edge j, taken from clock j - lag (lag = 1 is the
    designed alignment). Raises AssertionError when the N sequence is not the accumulator's.
    """
    n_seq = {k + 2: n for k, (n, _) in enumerate(trace)}
    code_at = {k: c for k, (_, c) in enumerate(trace)}
    r = 0
    expected, used = [], []
    for j in range(2, len(trace) + 2):
        total = r + frac
        carry = total // 256
        assert n_seq[j] == nint + carry, f"cycle {j}: N = {n_seq[j]}, accumulator says {nint + carry}"
        r = total % 256
        if j - lag in code_at:
            expected.append(min(255, math.floor(r * gain / 256 + 0.5)))
            used.append(code_at[j - lag])
    return expected, used


CASES = [(80, 14, 200), (1, 12, 150), (255, 16, 240), (171, 13, 187), (0, 15, 200)]


@pytest.mark.parametrize("frac,nint,gain", CASES)
def test_n_average_exact(vvp, frac, nint, gain):
    _, trace = run(vvp, frac, nint, gain)
    n = [t[0] for t in trace]
    assert set(n) <= {nint, nint + 1}
    for start in (0, 7, 40):
        assert sum(n[start:start + 256]) == 256 * nint + frac


@pytest.mark.parametrize("frac,nint,gain", CASES + [(200, 14, 511)])
def test_code_alignment(vvp, frac, nint, gain):
    _, trace = run(vvp, frac, nint, gain)
    expected, used = divider_reference(trace, frac, nint, gain, lag=1)
    assert used == expected
    if frac not in (0,):
        # The garbled alignments (code of the edge just leaving, or two edges late) must disagree.
        for lag in (0, 2):
            e, u = divider_reference(trace, frac, nint, gain, lag=lag)
            assert u != e, f"lag {lag} agreed: the reference can't tell alignments apart"


def test_saturation(vvp):
    _, trace = run(vvp, 200, 14, 511, cycles=40)
    codes = [c for _, c in trace]
    assert max(codes) == 255
    assert codes.count(255) > 0 and min(codes) == 0


@pytest.mark.parametrize("frac,nint,gain", [(80, 14, 200), (171, 13, 187), (1, 12, 150)])
def test_corrected_edges_on_a_line(vvp, frac, nint, gain):
    """sum(N_i) + code_j / gain against j (nint + f): flat to the code's rounding (0.5 LSB)."""
    _, trace = run(vvp, frac, nint, gain)

    def spread(lag):
        t, dev = 0, []
        for j in range(2, len(trace) + 2):
            t += trace[j - 2][0]                   # N_j
            if 0 <= j - lag < len(trace):
                corrected = t + trace[j - lag][1] / gain   # in VCO periods
                dev.append(corrected - j * (nint + frac / 256))
        return max(dev) - min(dev)

    assert spread(1) <= 1.0 / gain + 1e-12      # +-0.5 LSB of rounding
    assert spread(0) > 0.25 * min(frac, 256 - frac) / 256
    assert spread(2) > 0.25 * min(frac, 256 - frac) / 256


def test_reset_no_unknown(vvp):
    raw, trace = run(vvp, 80, 14, 200, cycles=10)
    # Before any reset the registers are unknown: the parser sees it (the check can fail).
    assert "x" in "".join(raw["PRE"])
    for kind in ("RESET", "RESET2"):
        n, code = raw[kind]
        assert re.fullmatch(r"[01]+", n + code), f"{kind}: {raw[kind]}"
        assert int(n, 2) == 14 and int(code, 2) == 0
    assert trace[0] == (14, 0)


@pytest.mark.parametrize("frac,nint", [(80, 14), (255, 16), (1, 12)])
def test_integer_mode(vvp, frac, nint):
    raw, trace = run(vvp, frac, nint, 200, dtc_en=0, cycles=50)
    assert all(t == (nint, 0) for t in trace)
    if vvp[0] == "rudi_accum":
        # its outputs are gated by dtc_en: n = nint and code 0 even without a clock
        for kind in ("PRE", "RESET", "RESET2"):
            assert raw[kind] == (format(nint, "05b"), "00000000")
    else:
        # registered outputs: reset gives n = 14 (the register block's reset nint) and code 0
        for kind in ("RESET", "RESET2"):
            assert raw[kind] == ("01110", "00000000")


@pytest.mark.parametrize("frac,gainw", [(96, 17088), (171, 25663), (80, 100), (200, 65535)])
def test_fractional_gain_word(vvp_frac, frac, gainw):
    """rudi_frac: code = round(r * G) with G = gainw / 128 (ties up), saturated at 255."""
    _, trace = run(vvp_frac, frac, 14, None, gainw=gainw, cycles=300)
    n_seq = {k + 2: n for k, (n, _) in enumerate(trace)}
    r, used, expected = 0, [], []
    for j in range(2, len(trace) + 1):
        total = r + frac
        assert n_seq[j] == 14 + total // 256
        r = total % 256
        expected.append(min(255, math.floor(r * gainw / 32768 + 0.5)))
        used.append(trace[j - 1][1])
    assert used == expected
    if gainw % 128:
        # the fraction bits matter: the integer part alone gives other codes
        ints = [min(255, math.floor(rr * (gainw // 128) / 256 + 0.5)) for rr in
                [(k * frac) % 256 for k in range(2, len(trace) + 1)]]
        assert ints != expected
