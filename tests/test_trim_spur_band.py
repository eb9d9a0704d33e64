"""model/rows.py trim_run's spur band on the hand-written parameter file
tests/cases/params_tt_example.json (a test input, not a measurement): the row reads spurs from
SPUR_F_MIN_HZ (400 kHz) to fref / 2."""
import json
from pathlib import Path

import pytest

from model import rows

CASE = Path(__file__).resolve().parent / "cases" / "params_tt_example.json"


@pytest.fixture(scope="module")
def run_12_1():
    """One trim run for the module's tests (about 3 CPU-seconds)."""
    params = json.loads(CASE.read_text())
    return params, rows.trim_run(params, 12, 1, 0.05)


def test_spur_of_a_one_step_fraction_is_its_fundamental(run_12_1):
    """N = 12 + 1/256 from a gain word 5 % high, noise off: the accumulator's residue repeats
    every 256 reference cycles (r_j = j / 256 mod 1), so every spur of the edges' phase lies on a
    multiple of fref / 256 = 976.5625 kHz, and the pattern's fundamental, 976.6 kHz, lies inside
    the row's band (from 400 kHz) and is its largest spur. A band that starts above it (4 MHz)
    reports a harmonic at 4.88 MHz or above instead."""
    sp, ge, _ = run_12_1[1]
    assert ge["trim_done"]
    fund = 250e6 / 256
    assert abs(sp["f_hz"] - fund) < sp["rbw_hz"]
    assert -60.0 < sp["dbc"] < -35.0               # -45.9 dBc with this file
    assert sp["band_hz"][0] == rows.SPUR_F_MIN_HZ == 4e5


def test_gain_reference_of_a_trim_run(run_12_1):
    """The same run's gain figures: the local-slope gain is one VCO period in the slope that
    local_slope fits over the record's codes; the row's figure is the worse of at trim_done
    and over the record against it (GAIN_REFERENCE), and the end-point figures use the ideal
    word's gain, one VCO period in lsb_s."""
    params, (_, ge, _) = run_12_1
    f = (12 + 1 / 256) * params["fref_hz"]
    assert ge["ideal_local"] == pytest.approx(1 / (f * ge["slope_s"]), rel=1e-12, abs=0)
    assert ge["ideal"] == pytest.approx(1 / (f * params["dtc"]["lsb_s"]), rel=1e-12, abs=0)
    assert rows.GAIN_REFERENCE == "local" and ge["reference"] == "local"
    assert ge["pct"] == max(ge["pct_done_local"], ge["pct_record_local"])
    assert ge["pct_done_local"] == pytest.approx(
        abs(ge["gain_done"] / ge["ideal_local"] - 1) * 100, rel=1e-12, abs=0)
    assert ge["pct_record_endpoint"] == pytest.approx(
        abs(ge["gain"] / ge["ideal"] - 1) * 100, rel=1e-12, abs=0)
    lo, hi, n = ge["codes"]
    assert lo == 0 and 0.98 * ge["ideal"] < hi < 1.02 * ge["ideal"] and n >= hi - 1
