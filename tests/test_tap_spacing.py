import pytest

from elvquad import spice
from sizing import tap_spacing


def test_drawn_ratio_and_fins():
    ratio, fins = tap_spacing.drawn()
    assert ratio == pytest.approx(0.55 / 1.45)
    assert fins == (3, 4)


def test_netlist_moves_both_taps_alike():
    text = tap_spacing.tap_netlist(0.25, (1, 2))
    assert "Cmajor ring2 sum {1.6000f*cscale}" in text and "Cmajor90 ring1 sum90 {1.6000f*cscale}" in text
    assert "Cminor ring1 sum {0.4000f*cscale}" in text and "Cminor90 ring2 sum90 {0.4000f*cscale}" in text
    devices = [line for line in text.splitlines() if line.startswith("NM")]
    assert len(devices) == 12
    assert all(line.split()[7] == ("nfin=1" if "nmos" in line else "nfin=2") for line in devices)


def test_cell_without_its_sums_fails(tmp_path, monkeypatch):
    cell = tmp_path / "ringtap.sp"
    cell.write_text(tap_spacing.TAP.read_text().replace("Cminor ring1", "Cother ring1"))
    monkeypatch.setattr(tap_spacing, "TAP", cell)
    with pytest.raises(spice.SimulationError):
        tap_spacing.drawn()
