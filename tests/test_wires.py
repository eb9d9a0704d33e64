"""The wire-load switch of benches/spice.py (RUDI_WIRES): the corner's header with its cwire
multiplied and every other line as it was, the factor's parsing, and corner() and the divider
bench's env() handing the benches the multiplied copy."""
import math
import pathlib
import subprocess

import pytest

from benches import mmd, spice

HEADER = """* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param vt_sigma=0.02
.param fref=250000000.0
"""


def test_factor_applied_to_cwire_only():
    text, given, value = spice.wired_header(HEADER, 2.0)
    assert given == pytest.approx(1.5e-16, rel=1e-12, abs=0)
    assert value == pytest.approx(3.0e-16, rel=1e-12, abs=0)
    old, new = HEADER.split("\n")[:-1], text.split("\n")[:-1]
    assert len(new) == len(old) + 1 and new[-1].startswith("* wire loads x2 ")
    changed = [k for k in range(len(old)) if old[k] != new[k]]
    assert changed == [7]
    assert new[7] == ".param cwire=3e-16"
    assert spice.spice_number(new[7].split("=")[1]) == pytest.approx(2 * 1.5e-16, rel=1e-12, abs=0)


def test_factor_one_and_fractional():
    text, given, value = spice.wired_header(HEADER, 1.0)
    assert value == given
    assert ".param cwire=1.5e-16\n" in text
    _, _, value = spice.wired_header(HEADER.replace("1.5e-16", "0.15f"), 1.5)
    assert value == pytest.approx(0.225e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["2", "1", "1.5", "0.5", ".5", "2."])
def test_factor_good(text):
    assert spice.wire_factor(text) == float(text)


@pytest.mark.parametrize("text", ["", "0", "0.0", "-2", "+2", "2x", "2e0", "1_0", " 2", "nan",
                                  "inf", "two", "$wires"])
def test_factor_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.wire_factor(text)


def test_factor_unset_fails(monkeypatch):
    monkeypatch.delenv("RUDI_WIRES", raising=False)
    with pytest.raises(spice.SimulationError, match="RUDI_WIRES unset"):
        spice.wire_factor()


@pytest.mark.parametrize("header", [
    HEADER.replace(".param cwire=1.5e-16\n", ""),                          # no cwire
    HEADER + ".param cwire=1.5e-16\n",                                      # two
    HEADER.replace(".param cwire=1.5e-16", ".param rx=1 cwire=1.5e-16"),    # not its own line
    HEADER.replace(".param cwire=1.5e-16", ".param cwire={2*cscale}"),      # an expression
    HEADER.replace(".param cwire=1.5e-16", ".param cwire=0"),               # zero
    HEADER.replace(".param cwire=1.5e-16", ".param cwire=1.5e-16 $ note"),  # a trailing word
])
def test_header_without_one_plain_cwire_fails(header):
    with pytest.raises(spice.SimulationError):
        spice.wired_header(header, 2.0)


def signoff_env(monkeypatch, tmp_path, wires, cwire="1.5e-16"):
    h = tmp_path / "header.spice"
    h.write_text(HEADER)
    run = tmp_path / "run"
    run.mkdir()
    for k, v in {"HEADER": str(h), "NETLIST": str(tmp_path / "cells.spice"), "DIR": str(run),
                 "CORNER": "tt", "VDD": "0.7", "TEMP": "25", "RSCALE": "1.0", "CSCALE": "1.0",
                 "CWIRE": cwire, "VT_SIGMA": "0.02", "FREF": "250000000.0"}.items():
        monkeypatch.setenv("SIGNOFF_" + k, v)
    if wires is None:
        monkeypatch.delenv("RUDI_WIRES", raising=False)
    else:
        monkeypatch.setenv("RUDI_WIRES", wires)
    return h, run


def test_corner_hands_the_multiplied_copy(monkeypatch, tmp_path):
    h, run = signoff_env(monkeypatch, tmp_path, "2")
    c = spice.corner()
    assert pathlib.Path(c["header"]) == run / spice.WIRED_HEADER
    assert c["corner_header"] == str(h) and h.read_text() == HEADER
    assert c["cwire"] == pytest.approx(3e-16, rel=1e-12, abs=0) and c["wires"] == 2.0
    assert ".param cwire=3e-16\n" in pathlib.Path(c["header"]).read_text()
    # a second call (another thread or a sub-bench) multiplies the corner's header, not the copy
    c2 = spice.corner()
    assert c2["cwire"] == pytest.approx(3e-16, rel=1e-12, abs=0)
    assert pathlib.Path(c2["header"]).read_text() == pathlib.Path(c["header"]).read_text()


def test_corner_fails_unset_garbled_or_disagreeing(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, None)
    with pytest.raises(spice.SimulationError):
        spice.corner()
    monkeypatch.setenv("RUDI_WIRES", "2x")
    with pytest.raises(spice.SimulationError):
        spice.corner()
    monkeypatch.setenv("RUDI_WIRES", "2")
    monkeypatch.setenv("SIGNOFF_CWIRE", "3e-16")        # the header's cwire is not the corner's
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_divider_bench_reads_the_switch(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    osdi = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "bsimcmg.osdi").write_text("")
    _, run = signoff_env(monkeypatch, tmp_path, "2")
    _, header, _, _ = mmd.env()
    assert pathlib.Path(header) == run / spice.WIRED_HEADER
    assert ".param cwire=3e-16\n" in pathlib.Path(header).read_text()
    monkeypatch.setenv("RUDI_WIRES", "")
    with pytest.raises(SystemExit):
        mmd.env()


def test_ngspice_sees_the_multiplied_cwire(tmp_path):
    """A deck that includes the copy and prints a capacitor of {cwire}: ngspice reads 0.3 fF."""
    plain = "\n".join(line for line in HEADER.split("\n") if not line.startswith(".include"))
    (tmp_path / "header.spice").write_text(plain + "\n")
    copy = spice.write_wired_header(tmp_path / "header.spice", tmp_path, 2.0, 1.5e-16)
    (tmp_path / "t.sp").write_text(
        "cwire check\n.include %s\nv1 a 0 1\nr1 a 0 1k\nc1 a 0 {cwire}\n"
        ".control\nop\nprint @c1[capacitance]\n.endc\n.end\n" % copy.name)
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    got = [line for line in out.split("\n") if "@c1[capacitance]" in line]
    assert got, out
    assert math.isclose(float(got[0].split("=")[1]), 3e-16, rel_tol=1e-6)
