# ---------------------------------------------------------------------------
# test_mismatch.py  statistics over mismatch samples from known runs
# ---------------------------------------------------------------------------

import pytest

from rendi import mismatch
from rendi.measure import MeasureError


def sample(folder, corner, index, residual=None, untrimmed=5.0, code=42, text=None):
    run = folder / f"{corner}_sample_{index}"
    run.mkdir(parents=True)
    if text is not None:
        (run / "post.log").write_text(text)
    elif residual is not None:
        (run / "post.log").write_text(f"code = {code}\nuntrimmed_signed_pct = {untrimmed}\n"
                                      f"residual_signed_pct = {residual}\nresidual_pct = {abs(residual)}\n")
    (run / "run.log").write_text("Total analysis time (seconds) = 100.5\n")


@pytest.mark.parametrize("order", [(0.1, -0.3, 0.2), (0.2, 0.1, -0.3)])
def test_summary_of_signed_residual(tmp_path, order):
    for index, residual in enumerate(order, start=1):
        sample(tmp_path, "tt", index, residual, untrimmed=4.0 + index)
    corners = mismatch.collect(tmp_path)
    result = mismatch.summary(corners["tt"]["samples"])
    assert result["mean"] == pytest.approx(0.0, abs=1e-12)
    assert result["sigma"] == pytest.approx(0.26458, rel=1e-4)
    assert result["worst"] == pytest.approx(-0.3)
    assert result["magnitude_3sigma"] == pytest.approx(0.5)
    assert (result["untrimmed_low"], result["untrimmed_high"]) == (5.0, 7.0)
    assert corners["tt"]["cpu_s"] == pytest.approx(301.5)


def test_failures_are_listed_not_dropped(tmp_path):
    sample(tmp_path, "ss_cold", 1, 0.4)
    sample(tmp_path, "ss_cold", 2, -2.5)
    sample(tmp_path, "ss_cold", 3, 0.1)
    sample(tmp_path, "ss_cold", 4)
    result = mismatch.summary(mismatch.collect(tmp_path)["ss_cold"]["samples"])
    assert result["samples"] == 4
    assert result["no_result"] == [4]
    assert result["over_limit"] == [2]
    assert result["worst"] == pytest.approx(-2.5)


def test_garbled_figure_fails(tmp_path):
    sample(tmp_path, "tt", 1, text="residual_signed_pct = 0.3x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        mismatch.collect(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no sample runs"):
        mismatch.collect(tmp_path)


def test_one_result_is_no_statistic(tmp_path):
    sample(tmp_path, "tt", 1, 0.3)
    sample(tmp_path, "tt", 2)
    with pytest.raises(MeasureError, match="1 samples"):
        mismatch.summary(mismatch.collect(tmp_path)["tt"]["samples"])
