import pytest

from tools import preset_levels


def log(centre=0.3501, high=0.375, low=0.3252, half_high=0.3626, half_low=0.3377, leaks=(-4e-11, -5.5e-11, -7e-11)):
    lines = [f"v(v_centre) = {centre:.6e}", f"v(v_high) = {high:.6e}", f"v(v_low) = {low:.6e}",
             f"v(v_half_high) = {half_high:.6e}", f"v(v_half_low) = {half_low:.6e}"]
    lines += [f"i(vm_{name}) = {leak:.6e}" for name, leak in zip(("leak_low", "leak_centre", "leak_high"), leaks)]
    return "Circuit: elvquad filter preset levels\n" + "\n".join(lines) + "\n"


def test_read_known_answer():
    values = preset_levels.read(log(), 0.7)
    assert values["centre"] == pytest.approx(0.1e-3)
    assert values["high"] == pytest.approx(25e-3)
    assert values["low"] == pytest.approx(-24.8e-3)
    assert values["half_high"] == pytest.approx(12.6e-3)
    assert values["half_low"] == pytest.approx(-12.3e-3)
    # the meter carries current into vctrl, so a filter that sinks 55 pA from vctrl reads -55 pA
    assert values["leak_centre"] == pytest.approx(5.5e-11)
    assert values["leak_low"] == pytest.approx(4e-11)


def test_read_fails_on_missing_repeated_or_swapped_levels():
    for text in (log().replace("v(v_high)", "v(v_top)"), log() + "v(v_low) = 3.2e-01\n",
                 log().replace("i(vm_leak_centre)", "i(vm_leak)"), log(high=0.3252, low=0.375),
                 log(half_high=0.3377, half_low=0.3626), log(half_high=0.376), log().replace("v(v_half_low)", "v(v_half)"),
                 log().replace("3.750000e-01", "nan")):
        with pytest.raises(preset_levels.LevelError):
            preset_levels.read(text, 0.7)


def test_crossing_header_sets_its_temperature():
    text = preset_levels.header("ss", 0)
    assert text.count(".temp ") == 1 and ".temp 0\n" in text
    assert ".param vdd=0.665" in text


def test_levels_at_tt(tmp_path):
    values = preset_levels.measure("tt", tmp_path)
    assert abs(values["centre"]) < 1.7e-3
    assert values["high"] - values["centre"] == pytest.approx(25e-3, abs=1e-3)
    assert values["low"] - values["centre"] == pytest.approx(-25e-3, abs=1e-3)
    assert values["half_high"] - values["centre"] == pytest.approx(12.5e-3, abs=1e-3)
    assert values["half_low"] - values["centre"] == pytest.approx(-12.5e-3, abs=1e-3)
    assert all(abs(values[name]) < 0.2e-9 for name in preset_levels.HELD)
