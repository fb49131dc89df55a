import pytest

from tavac import deck


def test_body_drops_title_includes_and_end(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("a title line\n.include ../cells/x.spice\n.lib kit tt\nv1 a 0 1\n.model m d_cosim sim_args=[\"$ROOT/b.vvp\"]\n.end\n")
    text = deck.body(path, root=tmp_path)
    assert "a title line" not in text and ".include" not in text and ".lib" not in text and ".end" not in text.split()
    assert "v1 a 0 1" in text
    assert f"{tmp_path}/b.vvp" in text


def test_body_writes_out_a_fixture_beside_the_deck(tmp_path):
    (tmp_path / "rig.inc").write_text("* rig\nrload out 0 1k\n")
    path = tmp_path / "bench.sp"
    path.write_text("a title line\n.include ../cells/x.spice\n.include rig.inc\nv1 out 0 1\n.end\n")
    text = deck.body(path, root=tmp_path)
    assert "rload out 0 1k" in text and ".include" not in text
    assert text.index("rload") < text.index("v1 out")
    (tmp_path / "rig.inc").unlink()
    with pytest.raises(deck.SimulationError):
        deck.body(path, root=tmp_path)


def test_value_takes_the_last_printed_number():
    log = "noise_lsb = 0.5\nother = 3\nnoise_lsb = 1.25e-1\n"
    assert deck.value(log, "noise_lsb") == pytest.approx(0.125)
    with pytest.raises(deck.SimulationError):
        deck.value(log, "absent")
    with pytest.raises(deck.SimulationError):
        deck.value("noise_lsb = failed\n", "noise_lsb")
