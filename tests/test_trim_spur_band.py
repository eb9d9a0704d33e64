"""model/rows.py trim_run's spur band on the hand-written parameter file
tests/cases/params_tt_example.json (a test input, not a measurement): the row reads spurs from
SPUR_F_MIN_HZ (400 kHz) to fref / 2.

The two cases as they were written (test_spur_of_a_one_step_fraction_is_its_fundamental and
test_gain_reference_of_a_trim_run) stood as listed misses (xfail(strict=True)) while the dither
and the offset trim ran on after trim_done (docs/notes/logic-lms-start-phase.md, section 'Near
an integer'); with the dither stopped at trim_done, the word held there and the offset trim
removed (docs/notes/logic-calibration.md) both pass as written, and their marks are gone. The
cases below them repeat their other assertions, as before. The spur's bounds were -60 to -35 dBc,
which a spur halved would pass, then 2.5 dB either side of the figure; they are now 1 dB either
side of -36.651 dBc, the figure this file gives (model/rows.py trim_run(params, 12, 1, 0.05), its
spur from model/spectrum.py largest_spur, printed by a throwaway script on commit 552eed5's
model/ and this case file), so that a spur halved or doubled in amplitude (-6 / +6 dB) fails:
with a throwaway pytest plugin that scaled the run's edge-time error (TIE) by 2 and by 0.5
before largest_spur (which then read -30.631 and -42.672 dBc), this module's two spur cases
failed on both and passed unscaled."""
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


# ---- the cases as written (listed misses until the dither stopped at trim_done) ----------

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
    # -36.651 dBc with this file (model/rows.py trim_run, its spur from model/spectrum.py
    # largest_spur; printed by a throwaway script on commit 552eed5; the calibration walks bal
    # to an end here: the file's Plant has no trim, and its early threshold sits 5 ps off):
    # within 1 dB of it, so that a spur halved or doubled in amplitude (6 dB) fails
    assert -37.65 < sp["dbc"] < -35.65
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


# ---- the same cases' assertions that pass, so that the marks above hide none of them ----------

def test_spur_band_of_a_one_step_fraction(run_12_1):
    """The first case above but its assertion on the spur's frequency: trim_done comes, the
    spur is within the same bounds, and the band starts at 400 kHz, below the fundamental
    fref / 256 (a band from 4 MHz would leave it out)."""
    sp, ge, _ = run_12_1[1]
    assert ge["trim_done"]
    assert -37.65 < sp["dbc"] < -35.65             # -36.651 dBc with this file (above)
    assert sp["band_hz"][0] == rows.SPUR_F_MIN_HZ == 4e5
    assert sp["band_hz"][0] < 250e6 / 256 < sp["band_hz"][1]


def test_gain_reference_figures_of_a_trim_run(run_12_1):
    """The second case above but the upper bound of its codes (its listed miss): the gain
    figures against both references, and the codes from 0, above 0.98 times the ideal word,
    with every code between used."""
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
    assert lo == 0 and 0.98 * ge["ideal"] < hi and n >= hi - 1
