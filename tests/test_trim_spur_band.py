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


def test_spur_band_of_a_one_step_fraction(run_12_1):
    """N = 12 + 1/256 from a gain word 5 % high, noise off: the accumulator's residue repeats
    every 256 reference cycles (r_j = j / 256 mod 1), so the pattern's fundamental is fref / 256 =
    976.5625 kHz, inside the row's band (from 400 kHz; a band from 4 MHz would leave it out).
    After trim_done the LMS tracks on with its dither and offset trim at this fraction
    (frac[4:0] != 0: rtl/rudi_lms.sv), so the record is not periodic in 256 cycles and its
    largest spur need not be the fundamental: it must lie in the band, and the band must hold
    the fundamental."""
    sp, ge, _ = run_12_1[1]
    assert ge["trim_done"]
    fund = 250e6 / 256
    assert sp["band_hz"][0] == rows.SPUR_F_MIN_HZ == 4e5
    assert sp["band_hz"][0] < fund < sp["band_hz"][1]
    assert sp["band_hz"][0] <= sp["f_hz"] <= sp["band_hz"][1]
    assert -60.0 < sp["dbc"] < -35.0               # -46.6 dBc at 1.22 MHz with this file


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
    # the codes span 0 to about G, and over it by the tracking's dither (up to 2 codes) and the
    # offset trim's o+ edges (165 with this file against G = 159.0)
    assert lo == 0 and 0.98 * ge["ideal"] < hi < 1.06 * ge["ideal"] and n >= hi - 1
