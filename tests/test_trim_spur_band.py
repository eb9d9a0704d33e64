"""model/rows.py trim_run's spur band on the hand-written parameter file
tests/cases/params_tt_example.json (a test input, not a measurement): the row reads spurs from
SPUR_F_MIN_HZ (400 kHz) to fref / 2."""
import json
from pathlib import Path

import pytest

from model import rows

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"


def test_spur_of_a_one_step_fraction_is_its_fundamental():
    """N = 12 + 1/256 from a gain word 5 % high, noise off: the accumulator's residue repeats
    every 256 reference cycles (r_j = j / 256 mod 1), so every spur of the edges' phase lies on a
    multiple of fref / 256 = 976.5625 kHz, and the pattern's fundamental, 976.6 kHz, lies inside
    the row's band (from 400 kHz) and is its largest spur. A band that starts above it (4 MHz)
    reports a harmonic at 4.88 MHz or above instead."""
    params = json.loads(CASE.read_text())
    sp, ge, _ = rows.trim_run(params, 12, 1, 0.05)
    assert ge["trim_done"]
    fund = 250e6 / 256
    assert abs(sp["f_hz"] - fund) < sp["rbw_hz"]
    assert -60.0 < sp["dbc"] < -35.0               # -45.9 dBc with this file
    assert sp["band_hz"][0] == rows.SPUR_F_MIN_HZ == 4e5
