"""The stack section of the device tables (characterise/sweep.py, section 5): the bias point's gate
voltage, and the reading of the small-signal deck's log (gm/Id, gm/gds, the noise and its flicker
part). Signals with known answers; a missing, garbled or off-bias value must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))
import sweep  # noqa: E402

CORNER = {"name": "tt", "vdd": 0.7}


def test_vg_at_id_reads_an_exponential_law():
    vg = np.arange(0, 0.701, 0.001)
    i = 1e-9 * np.exp(vg / 0.03)                        # 30 mV an e-fold
    target = 1e-9 * math.exp(0.25 / 0.03)
    assert sweep._vg_at_id(vg, i, target, "x") == pytest.approx(0.25, abs=1e-6)


def test_vg_at_id_fails_outside_the_sweep_and_on_a_non_monotonic_one():
    vg = np.arange(0, 0.701, 0.001)
    i = 1e-9 * np.exp(vg / 0.03)
    with pytest.raises(sweep.SweepError):
        sweep._vg_at_id(vg, i, i[-1] * 2, "x")
    j = i.copy()
    j[300] = j[299]
    with pytest.raises(sweep.SweepError):
        sweep._vg_at_id(vg, j, i[100], "x")


def _dc(gmid=(20.0, 15.0)):
    return {"dev": {("n", "rvt", "single"): {"gmid_at": {5.0: gmid[0]}},
                    ("n", "rvt", "stack"): {"gmid_at": {5.0: gmid[1]}}}}


PTS = [{"k": 0, "pol": "n", "fl": "rvt", "kind": "single", "t": 5.0},
       {"k": 1, "pol": "n", "fl": "rvt", "kind": "stack", "t": 5.0}]


def _log(id0=5e-6, drop=()):
    # single: gm 100 uS, gds 2 uS; stack: gm 75 uS, gds 1 uS. Noise: white 1e-24 A2/Hz plus
    # flicker 4e-24 (single) and 2e-24 (stack) at 100 kHz, so 0.4e-24 and 0.2e-24 at 1 MHz.
    v = {"idop_0": -id0, "gmop_0": 1e-4, "gdsop_0": 2e-6, "gmac_0": -1e-4, "gdsac_0": -2e-6,
         "sid0_0": math.sqrt(5e-24), "sid1_0": math.sqrt(1.4e-24), "vin0_0": 2.2e-8,
         "fr0_0": 1e5, "fr1_0": 1e6,
         "idop_1": -5e-6, "gmac_1": -7.5e-5, "gdsac_1": -1e-6,
         "sid0_1": math.sqrt(3e-24), "sid1_1": math.sqrt(1.2e-24), "vin0_1": 2.3e-8,
         "fr0_1": 1e5, "fr1_1": 1e6}
    return "\n".join(f"{k} = {x:.9e}" for k, x in v.items() if k not in drop)


def test_small_signal_log_gives_the_known_figures():
    got = sweep.analyse_stk_ss(CORNER, _dc(), PTS, _log())["pt"]
    s, k = got[("n", "rvt", "single", 5.0)], got[("n", "rvt", "stack", 5.0)]
    assert s["gm_id"] == pytest.approx(20.0)
    assert k["gm_id"] == pytest.approx(15.0)
    assert s["gain"] == pytest.approx(50.0)
    assert k["gain"] == pytest.approx(75.0)
    assert s["sid"] == pytest.approx(5e-24, rel=1e-6, abs=0)
    assert s["flk"] == pytest.approx(4e-24, rel=1e-6, abs=0)
    assert k["flk"] == pytest.approx(2e-24, rel=1e-6, abs=0)


@pytest.mark.parametrize("drop", ["gdsac_1", "sid1_0", "vin0_1", "gmop_0", "fr1_1"])
def test_small_signal_log_with_a_value_missing_fails(drop):
    with pytest.raises(sweep.SweepError):
        sweep.analyse_stk_ss(CORNER, _dc(), PTS, _log(drop=(drop,)))


def test_small_signal_log_off_its_bias_point_fails():
    with pytest.raises(sweep.SweepError):
        sweep.analyse_stk_ss(CORNER, _dc(), PTS, _log(id0=5.2e-6))


def test_small_signal_log_against_a_different_dc_gm_id_fails():
    with pytest.raises(sweep.SweepError):
        sweep.analyse_stk_ss(CORNER, _dc(gmid=(20.0, 30.0)), PTS, _log())
