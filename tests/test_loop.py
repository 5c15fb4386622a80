import pytest

from benches import loop
from elvquad import band


def fake_ring(bands, kvco=40e9):
    """A ring whose band k makes bands[k] at 0.35 V and tunes linearly with vctrl."""
    calls = []

    def ring_frequency(header, netlist, folder, band, vctrl, name):
        calls.append((band, vctrl))
        return bands[band] + kvco * (vctrl - 0.35)

    return ring_frequency, calls


def test_band_search_picks_the_band_nearest_the_target(monkeypatch):
    # a higher code is slower; 6.4 GHz lies between bands 2 (6.6) and 3 (5.8), nearer band 2
    ring, calls = fake_ring([9.2e9, 7.7e9, 6.6e9, 5.8e9, 5.2e9, 4.6e9, 4.2e9, 3.9e9])
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    monkeypatch.setattr(loop.vco, "FASTER_WITH_CODE", False)
    band, tried = loop.band_search("", "", None, 0.7)
    assert band == 2
    assert len(calls) <= 5


def test_band_search_takes_an_end_band_within_reach(monkeypatch):
    # band 7 at 6.9 GHz counts 138 of 128, 10 above and within its reach; at 7.4 GHz 148 is beyond it
    ring, _ = fake_ring([9.2e9 + 1e8 * (7 - band) for band in range(7)] + [6.9e9])
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    monkeypatch.setattr(loop.vco, "FASTER_WITH_CODE", False)
    assert loop.band_search("", "", None, 0.7)[0] == 7
    ring, _ = fake_ring([9.2e9 + 1e8 * (7 - band) for band in range(7)] + [7.4e9])
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    with pytest.raises(band.CalibrationFailure):
        loop.band_search("", "", None, 0.7)


def test_band_search_refuses_the_other_direction(monkeypatch):
    ring, _ = fake_ring([3.9e9, 4.2e9, 4.6e9, 5.2e9, 5.8e9, 6.3e9, 7.7e9, 9.2e9])
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    monkeypatch.setattr(loop.vco, "FASTER_WITH_CODE", True)
    with pytest.raises(loop.spice.SimulationError):
        loop.band_search("", "", None, 0.7)


def test_lock_voltage_finds_the_known_answer(monkeypatch):
    # band 2 makes 6.6 GHz at 0.35 V, so 6.4 GHz is 5 mV lower at 40 GHz/V
    ring, _ = fake_ring([0, 0, 6.6e9], kvco=40e9)
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    vlock, kvco, _ = loop.lock_voltage("", "", None, 2, 0.7)
    assert vlock == pytest.approx(0.345, abs=0.1e-3)
    assert kvco == pytest.approx(40e9, rel=1e-6)


def test_lock_voltage_fails_on_a_ring_that_does_not_tune(monkeypatch):
    ring, _ = fake_ring([0, 0, 6.6e9], kvco=0.0)
    monkeypatch.setattr(loop.vco, "ring_frequency", ring)
    with pytest.raises(loop.spice.SimulationError):
        loop.lock_voltage("", "", None, 2, 0.7)
