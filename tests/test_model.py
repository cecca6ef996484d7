"""Model bench: mismatch header, equal offsets, and the model's calibrations against the solver"""

import math

import pytest

from hatch_sense import model, solver
from hatch_sense.session import SimulationError

HEADER = """\
* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear trtol=3
.temp 27
"""


def parameters(sigma, large, small, large_vs=None, small_vs=None):
    return {"RUNS": model.CALIBRATIONS, "SEED": 3, "OFFSET_MEAN_MV": 0.0, "OFFSET_SIGMA_MV": sigma, "VDD_V": 1.2,
            "VR1_DROP_MV": 40.0, "VR2_DROP_MV": 18.0, "M_MV": large, "N_MV": small,
            "M_VS_MV": large if large_vs is None else large_vs, "N_VS_MV": small if small_vs is None else small_vs,
            "DELAY_NS": 0.4, "TAU_NS": 0.05, "RESTORE_NS": 0.5}


def test_mismatch_header_swaps_every_section_but_the_diodes():
    text = model.mismatch_header(HEADER, 17)
    print(text)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("mos_tt_mismatch") == 2
    assert "dio_tt_mismatch" not in text and "cornerDIO.lib dio_tt" in text
    assert ".option seed=17 method=gear trtol=3" in text


@pytest.mark.parametrize("broken", [HEADER.replace("seed=1 ", ""), HEADER.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_mismatch"),
                                    HEADER.replace(".lib /kit/models/cornerMOSlv.lib mos_tt\n", ""), ""])
def test_mismatch_header_refuses_a_header_it_cannot_seed(broken):
    with pytest.raises(SimulationError):
        model.mismatch_header(broken, 2)


def test_equal_offsets_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "uncalibrated_offset", lambda *_: 1.25)
    with pytest.raises(SimulationError, match="equal"):
        model.spread(tmp_path, HEADER, "cells.spice", 2)


def test_spread_is_the_sample_sigma_of_seeds_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "uncalibrated_offset", lambda _folder, seed, *_: 2.0 if seed % 2 else -2.0)
    sigma, mean = model.spread(tmp_path, HEADER, "cells.spice", 3)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.0 * (model.SEEDS / (model.SEEDS - 1)) ** 0.5)


def test_model_calibrates_as_the_density_equations_say(tmp_path):
    """The solver's steps for 13.6 mV leave 0.423 sigma; the model with the sequencer must leave the same within 3%."""
    large, small, expected = solver.solve(13.6)
    found = model.calibrate(tmp_path, parameters(13.6, large, small))
    print(found)
    assert found["failures"] == 0
    assert found["drawn_sigma_mv"] == pytest.approx(13.6, rel=0.03)
    assert found["cal_sigma_mv"] == pytest.approx(expected, rel=0.03)
    assert found["codes_clear"] == 0
    assert found["codes_f_m"] + found["codes_f_n"] == pytest.approx(model.CALIBRATIONS / 2, rel=0.05)


def test_model_follows_each_side_own_steps(tmp_path):
    """A halved step on one side only must cost calibrated sigma, so each side's steps reach the model."""
    large, small, expected = solver.solve(10.0)
    both = model.calibrate(tmp_path, parameters(10.0, large, small))
    one_side = model.calibrate(tmp_path, parameters(10.0, large, small, large_vs=large / 2, small_vs=small / 2))
    print(both["cal_sigma_mv"], one_side["cal_sigma_mv"])
    assert both["cal_sigma_mv"] == pytest.approx(expected, rel=0.03)
    assert one_side["cal_sigma_mv"] > 1.1 * both["cal_sigma_mv"]


def test_calibrations_without_steps_leave_the_offset(tmp_path):
    """Steps of almost nothing leave almost the drawn sigma, which catches a bench that prints the solver's figure."""
    found = model.calibrate(tmp_path, parameters(10.0, 1e-3, 5e-4))
    assert found["cal_sigma_mv"] == pytest.approx(found["drawn_sigma_mv"], rel=0.01)


def slow_parameters(delay_ns=None):
    """Timing of the model at ss_cold (the extracted core on the offset deck), with the steps of parameters()."""
    found = parameters(5.28, 7.04, 3.1, 6.89, 3.0) | {"DELAY_NS": 0.646, "TAU_NS": 0.12, "RESTORE_NS": 0.90}
    return found if delay_ns is None else found | {"SAE_DELAY_NS": delay_ns}


def test_bench_says_when_no_sae_delay_was_given(tmp_path, capsys):
    found = model.calibrate(tmp_path, slow_parameters())
    printed = capsys.readouterr().out
    print(printed)
    assert "no clock-edge-to-SAE delay given" in printed
    assert found["sae_delay_ns"] == 0.0
    assert found["codes_clear"] == 0


def test_sae_delay_reaches_the_bench(tmp_path, capsys):
    found = model.calibrate(tmp_path, slow_parameters(0.75))
    assert "SAE reaches the model 0.750 ns after the sequencer raises it" in capsys.readouterr().out
    assert found["sae_delay_ns"] == pytest.approx(0.75)


def test_uncounted_decisions_follow_the_window(tmp_path):
    """A CAL1 counts only when DONE rises before the falling edge, 2.5 ns after SAE leaves the sequencer.

    With SAE d late at the model, an offset below 40 mV * exp(-(2.5 - d - delay) / tau) resolves too late
    and leaves the code clear. The count of clear codes must match that share of the drawn normal
    offsets within four binomial standard deviations, which a window taken at the wrong edge or a
    factor of two in the threshold misses.
    """
    delay_ns = 1.3
    found = model.calibrate(tmp_path, slow_parameters(delay_ns))
    threshold_mv = 40.0 * math.exp(-(2.5 - delay_ns - 0.646) / 0.12)
    share = math.erf(threshold_mv / (found["drawn_sigma_mv"] * math.sqrt(2.0)))
    expected = share * model.CALIBRATIONS
    spread = math.sqrt(expected * (1.0 - share))
    print(f"threshold {threshold_mv:.4f} mV, {expected:.1f} clear codes expected, {found['codes_clear']:g} found")
    assert found["failures"] == 0
    assert abs(found["codes_clear"] - expected) <= 4.0 * spread


def test_sae_too_late_for_any_decision_leaves_the_offset(tmp_path):
    """SAE 2 ns late leaves 0.5 ns before the falling edge, less than the decision delay at 40 mV."""
    found = model.calibrate(tmp_path, slow_parameters(2.0))
    assert found["failures"] == 0
    assert found["codes_clear"] == model.CALIBRATIONS
    assert found["cal_sigma_mv"] == pytest.approx(found["drawn_sigma_mv"], rel=1e-6)
