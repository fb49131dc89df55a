import numpy as np
import pytest

from tavac import model, plots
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


def exact_corner():
    """A corner of the ideal array with no capacitor mismatch, no kT/C and no comparator offset."""
    corner = plots.ModelCorner.__new__(plots.ModelCorner)
    corner.name = "exact"
    corner.side = model.ideal_array()
    corner.coefficient, corner.farads_per_um2, corner.temperature = 0.0, 2e-15, 1e-6
    corner.offsets = np.zeros(model.COLUMNS)
    corner.printed = {"noise_lsb": 0.1}
    return corner


def test_noise_sweep_of_an_exact_array_in_both_modes(tmp_path):
    (noise, averaged, single, refined), = plots.sweep_rows(exact_corner(), [0.0], draws=2)
    # ideal 10-bit and 11-bit quantisers of a -1 dBFS sine
    assert averaged == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.2)
    assert single == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.2)
    assert refined == pytest.approx(6.02 * 11 + 1.76 - 1, abs=0.2)
    plots.plt.switch_backend("Agg")
    rows = plots.noise_sweep(exact_corner(), exact_corner(), tmp_path / "sndr_noise.png")
    assert [row[0] for row in rows] == plots.NOISE_SWEEP_LSB
    assert all(len(row) == 4 for row in rows)
    assert (tmp_path / "sndr_noise.png").stat().st_size > 0
