import numpy as np
import pytest

from tavac import plots
from tavac.measure import CODES


def ramp(edges, points_per_lsb=16):
    """Codes of a fine ramp through a quantiser whose transition k (1 to 1023) lies at edges[k - 1] LSB."""
    inputs = -CODES / 2 + (np.arange(CODES * points_per_lsb) + 0.5) / points_per_lsb
    return inputs, np.searchsorted(np.asarray(edges), inputs, side="right")


def ideal_edges():
    return np.arange(1, CODES) - CODES / 2.0


def test_ideal_quantiser_has_no_dnl_or_inl():
    dnl, inl = plots.linearity(*ramp(ideal_edges()))
    assert np.max(np.abs(dnl)) < 0.07 and np.max(np.abs(inl)) < 0.07


def test_a_wide_and_a_narrow_code_in_either_order():
    for wide, narrow in [(300, 700), (700, 300)]:
        edges = ideal_edges()
        edges[wide] += 0.5
        edges[narrow] -= 0.5
        dnl, inl = plots.linearity(*ramp(edges))
        assert dnl[wide - 1] == pytest.approx(0.5, abs=0.07)
        assert dnl[narrow - 1] == pytest.approx(-0.5, abs=0.07)
        assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=0.07)


def test_a_missing_code_reads_minus_one():
    edges = ideal_edges()
    edges[511] = edges[512]
    dnl, _ = plots.linearity(*ramp(edges))
    assert np.min(dnl) == pytest.approx(-1, abs=0.07)


def test_a_falling_ramp_is_refused():
    inputs, codes = ramp(ideal_edges())
    codes[5000] = 0
    with pytest.raises(plots.PlotError):
        plots.linearity(inputs, codes)


def test_figures_of_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("noise_lsb = 0.09\nsndr_db = 60.2\nnot a figure\n")
    assert plots.figures(path) == {"noise_lsb": 0.09, "sndr_db": 60.2}
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "absent.log")
