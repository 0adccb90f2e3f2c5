import math

import numpy as np
import pytest

from babt import model
from babt.trimyield import YieldError, draw, mismatch_terms, sample_figures, summary, trim_dies
from tests.test_model import CURRENTS, buffer


def test_mismatch_terms_from_samples():
    nominal = [(code - 15.5) * 0.6e-3 for code in range(32)]  # middle at zero
    samples = [{"code0_mv": -9.3 + shift, "code31_mv": 9.3 + shift, "step_mv": step}
               for shift, step in ((1.0, 0.60), (-1.0, 0.62), (1.0, 0.60), (-1.0, 0.62))]
    terms = mismatch_terms(samples, nominal)
    assert terms["offset_sigma_v"] == pytest.approx(1e-3)
    steps = np.array([0.60, 0.62, 0.60, 0.62])
    assert terms["unit_sigma"] == pytest.approx(np.std(steps, ddof=1) / 0.61 * math.sqrt(31))
    with pytest.raises(YieldError, match="fewer than 2"):
        mismatch_terms(samples[:1], nominal)


def test_sample_figures_read_the_range_lines():
    text = "offset_mv = 0.19\ncode = 22\ncode0_mv = -13.5\ncode31_mv = 5.7\nstep_mv = 0.62\ntt seed 1: pad ..."
    assert sample_figures(text) == {"code0_mv": -13.5, "code31_mv": 5.7, "step_mv": 0.62}
    with pytest.raises(YieldError, match="not the three"):
        sample_figures("offset_mv = 0.19\ncode0_mv = -13.5\n")
    with pytest.raises(YieldError, match="not the three"):
        sample_figures("code0_mv = nan\ncode31_mv = 5.7\nstep_mv = 0.62\n")
    with pytest.raises(YieldError, match="printed 'step_mv = 0.6x'"):
        sample_figures("code0_mv = -13.5\ncode31_mv = 5.7\nstep_mv = 0.6x\n")


def test_draws_repeat_with_the_seed_and_scale_with_the_bits():
    terms = {"offset_sigma_v": 2e-3, "unit_sigma": 0.01}
    offsets, errors = draw(terms, dies=20000, seed=3)
    again, _ = draw(terms, dies=20000, seed=3)
    assert np.array_equal(offsets, again)
    assert np.std(offsets) == pytest.approx(2e-3, rel=0.03)
    assert np.std(errors[:, 0]) == pytest.approx(0.01, rel=0.03)
    assert np.std(errors[:, 4]) == pytest.approx(0.01 / 4, rel=0.03)


def test_dies_are_trimmed_and_the_unreachable_refused():
    tt = model.Offset(buffer(), 0.0, CURRENTS)
    hot = model.Offset(buffer(), 0.5e-3, CURRENTS)  # the same die half a millivolt higher
    offsets = np.array([0.1e-3, 30e-3, -30e-3])
    errors = np.zeros((3, 5))
    trimmed, refused = trim_dies({"tt": tt, "hot": hot}, offsets, errors)
    assert refused == {"outside the trim range": 2}
    step = 0.6e-3 / (1 + 1e-5)
    # 0.1 mV at code 16 is the nearest to zero, so the tt die keeps it and the hot one adds 0.5 mV
    assert trimmed["tt"] == pytest.approx([0.1e-3], abs=1e-9)
    assert trimmed["hot"] == pytest.approx([0.6e-3], abs=1e-9)
    assert step > 0.5e-3


def test_summary_counts_dies_over_the_limit():
    figures = summary(np.array([1e-3, 3.5e-3, 0.2e-3, 3.0e-3]))
    assert figures["over_limit"] == 1
    assert figures["max_mv"] == pytest.approx(3.5)
    assert figures["mean_mv"] == pytest.approx(1.925)
