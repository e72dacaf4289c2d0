import pytest

from mesaclk import spice


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-9 0.3 0.4\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.4)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 0.1 0.2\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "missing.txt")


def test_measures_required():
    log = "tdelay               =  1.234000e-11 targ= 2e-9\nother = 5\n"
    assert spice.measures(log, ["tdelay"])["tdelay"] == pytest.approx(1.234e-11)
    with pytest.raises(spice.SimError):
        spice.measures(log, ["missing"])


def test_signoff_env_needs_variables(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimError):
        spice.signoff_env()


def test_run_reports_a_failed_deck(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXmissing a nosuch\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, tmp_path, "broken", timeout=60)


def test_run_passes_a_plain_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "divider", timeout=60)
    assert "v(b) = 5.000000e-01" in log
