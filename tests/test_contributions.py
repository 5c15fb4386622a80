import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import contributions
from elvquad import measure, phases, spice, trim

ROOT = Path(__file__).resolve().parent.parent
CELLS = (Path(__file__).parent / "cases" / "contribution_cells.sp").read_text()


def named(devices):
    return [contributions.label(device) for device in devices]


# Devices, codes and offsets

def test_device_lists_of_both_forms():
    short = contributions.device_list(CELLS, contributions.form("short")[0])
    assert named(short) == ["ilfd.NMtail", "ilfd.NMi_left", "injbuf.NM4n"]
    assert [device.fins for device in short] == [64, 16, 4]
    assert {device.group for device in short} == {"core"}
    long = contributions.device_list(CELLS, contributions.form("long")[0])
    assert named(long) == ["ilfd.NMtail", "ilfd.NMi_left", "injbuf.NM4n", "trimdac.NMsource0", "trimdac.NMreplica",
                           "qbuf_i.NM1", "qbuf_i.NM2", "qbuf_q.NM1", "qbuf_q.NM2"]
    assert [device.group for device in long].count("converters") == 4


def test_device_limit_by_instance_and_device():
    instances = contributions.form("long")[0]
    kept = contributions.device_list(CELLS, instances, "ilfd.nmtail, qbuf_q")
    assert named(kept) == ["ilfd.NMtail", "qbuf_q.NM1", "qbuf_q.NM2"]
    with pytest.raises(ValueError):
        contributions.device_list(CELLS, instances, "ilfd.NMtail,ilfd.NMnone")
    # the short form has no converters
    with pytest.raises(ValueError):
        contributions.device_list(CELLS, contributions.form("short")[0], "qbuf_i")


@pytest.mark.parametrize("name", [None, "", "Short", "full"])
def test_unknown_form_fails(name):
    with pytest.raises(ValueError):
        contributions.form(name)


def test_held_codes_around_the_placed_code():
    assert contributions.held_codes(9, contributions.form("long")[1]) == [7, 8, 9, 10, 11]
    assert contributions.held_codes(9, contributions.form("short")[1]) == [9]
    for placed in (1, 30):
        with pytest.raises(trim.TrimError):
            contributions.held_codes(placed, contributions.form("long")[1])


def test_one_sigma_on_one_device_alone():
    devices = {contributions.label(device): device
               for device in contributions.device_list(CELLS, contributions.form("long")[0])}
    edited = phases.offset_netlist(CELLS, contributions.offsets(CELLS, devices["ilfd.NMi_left"]))
    # 20 mV over the root of 16 fins, positive
    assert "NMi_left ip qp common vss nmos_lvt l=20n nfin=16 delvtrand=5.000000e-03 $ 16 fins: pair" in edited
    assert "NMtail common vb inj vss nmos_lvt l=20n nfin=64 delvtrand=0.000000e+00" in edited
    assert edited.count("delvtrand=0.000000e+00") == 1 + 4

    edited = phases.offset_netlist(CELLS, contributions.offsets(CELLS, devices["qbuf_q.NM2"]))
    copy = edited[edited.index(".subckt qbuf_q"):]
    assert "NM2 b inn tail vss nmos_slvt l=20n nfin=48 delvtrand=2.886751e-03" in copy
    assert "NM1 a inp tail vss nmos_slvt l=20n nfin=48 delvtrand=0.000000e+00" in copy
    other = edited[edited.index(".subckt qbuf_i"):edited.index(".ends qbuf_i")]
    assert "delvtrand=2.886751e-03" not in other
    assert "NMtail common vb inj vss nmos_lvt l=20n nfin=64\n" in edited

    nominal = phases.offset_netlist(CELLS, contributions.offsets(CELLS, None))
    assert nominal.count("delvtrand=0.000000e+00") == 4 and "delvtrand=2" not in nominal


# Figures of one run

def clocks(skew_ps=0.0, duty_pct=50.0, frequency=phases.RING_HZ / 4, edge_ps=20.0):
    """Four trapezoid clocks in quadrature. clk90 is moved late by skew_ps and clk180 has duty_pct."""
    period = 1 / frequency
    time = np.arange(0, phases.SETTLE_NS * 1e-9 + (phases.CYCLES + 2) * period, 0.5e-12)
    waves = {"time": time}
    for index, name in enumerate(phases.PHASES):
        delay = index * period / 4 + (skew_ps * 1e-12 if name == "clk90" else 0.0)
        high = (duty_pct if name == "clk180" else 50.0) / 100 * period
        phase = np.mod(time - delay, period)
        rise = edge_ps * 1e-12
        waves[name] = 0.7 * (np.clip(phase / rise, 0, 1) - np.clip((phase - high) / rise, 0, 1))
    return waves


def test_spacings_and_duties_of_known_clocks():
    values = contributions.components(clocks(skew_ps=3.0, duty_pct=51.0), 0.7, phases.SETTLE_NS)
    # 3 ps late on clk90 at 1.6 GHz widens the spacing before it by 1.728 degrees and narrows the one after
    expected = [91.728, 88.272, 90.0, 90.0]
    assert [values[name] for name in contributions.SPACINGS] == pytest.approx(expected, abs=0.01)
    assert [values[name] for name in contributions.DUTIES] == pytest.approx([50.0, 50.0, 51.0, 50.0], abs=0.01)


def test_components_of_an_unlocked_run_fail():
    with pytest.raises(measure.MeasureError):
        contributions.components(clocks(frequency=1.55e9), 0.7, phases.SETTLE_NS)


# Moves and sums

def figures(spacings, duties):
    return dict(zip(contributions.COMPONENTS, [*spacings, *duties]))


def test_signed_move_in_both_orders():
    nominal = figures([89.0, 91.0, 90.0, 90.0], [50.0, 50.2, 49.8, 50.0])
    result = figures([90.5, 89.5, 90.25, 89.75], [50.5, 50.0, 49.8, 49.7])
    expected = [1.5, -1.5, 0.25, -0.25, 0.5, -0.2, 0.0, -0.3]
    moved = contributions.move(nominal, result)
    assert [moved[name] for name in contributions.COMPONENTS] == pytest.approx(expected)
    back = contributions.move(result, nominal)
    assert [back[name] for name in contributions.COMPONENTS] == pytest.approx([-value for value in expected])


@pytest.mark.parametrize("broken", [{"spacing_90_180_deg": float("nan")}, {"duty_clk270_pct": None}])
def test_move_of_a_garbled_run_fails(broken):
    nominal = figures([90.0] * 4, [50.0] * 4)
    result = figures([90.0] * 4, [50.0] * 4) | broken
    for first, second in ((nominal, result), (result, nominal)):
        with pytest.raises(measure.MeasureError):
            contributions.move(first, second)
    partial = dict(nominal)
    del partial["spacing_270_0_deg"]
    with pytest.raises(measure.MeasureError):
        contributions.move(nominal, partial)


def test_root_sum_square_by_component():
    first = figures([3.0, -0.5, 0.0, -2.5], [0.3, 0.0, -0.1, 0.0])
    second = figures([-4.0, 1.2, 0.0, 2.5], [0.4, -0.5, 0.0, 0.0])
    sums = contributions.root_sum_square([first, second])
    # opposite signs add in squares, they do not cancel
    assert [sums[name] for name in contributions.COMPONENTS] == pytest.approx(
        [5.0, 1.3, 0.0, 2.5 * np.sqrt(2), 0.5, 0.5, 0.1, 0.0])
    assert contributions.figures(sums) == pytest.approx((5.0, 0.5))
    assert contributions.root_sum_square([first])["spacing_0_90_deg"] == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        contributions.root_sum_square([])


def result(code, device, spacings, duties):
    return {"code": code, "device": device, **figures(spacings, duties)}


def test_table_by_group_with_a_failed_device():
    devices = contributions.device_list(CELLS, contributions.form("long")[0], "ilfd.NMtail,ilfd.NMi_left,qbuf_i.NM1")
    results = [result(9, "nominal", [89.0, 91.0, 90.0, 90.0], [50.0] * 4),
               result(9, "ilfd.NMtail", [92.0, 88.0, 90.0, 90.0], [50.0] * 4),
               result(9, "ilfd.NMi_left", [85.0, 95.0, 90.0, 90.0], [50.5, 50.0, 50.0, 50.0]),
               result(9, "qbuf_i.NM1", [89.0, 91.0, 90.0, 90.0], [50.0, 50.0, 49.8, 50.0])]
    rows, sums = contributions.table(devices, [9], results)
    # core: 3 and -4 degrees on the first spacing
    assert sums[(9, "core")]["sums"]["spacing_0_90_deg"] == pytest.approx(5.0)
    assert contributions.figures(sums[(9, "core")]["sums"]) == pytest.approx((5.0, 0.5))
    assert contributions.figures(sums[(9, "converters")]["sums"]) == pytest.approx((0.0, 0.2))
    assert sums[(9, "total")]["sums"]["duty_clk0_pct"] == pytest.approx(0.5)
    assert sums[(9, "total")]["devices"] == 3 and sums[(9, "total")]["missing"] == 0

    # a device whose run failed is listed with its reason and is missing from its sums, never a zero
    results[2] = {"code": 9, "device": "ilfd.NMi_left", "error": "clk0 runs at 1.2 GHz"}
    rows, sums = contributions.table(devices, [9], results)
    failed = [row for row in rows if row["kind"] == "move" and row.get("error")]
    assert [(row["device"], row["error"]) for row in failed] == [("ilfd.NMi_left", "clk0 runs at 1.2 GHz")]
    assert sums[(9, "core")]["missing"] == 1 and sums[(9, "core")]["devices"] == 1
    assert sums[(9, "core")]["sums"]["spacing_0_90_deg"] == pytest.approx(3.0)
    assert sums[(9, "converters")]["missing"] == 0


def test_table_without_a_nominal_run_lists_every_device():
    devices = contributions.device_list(CELLS, contributions.form("short")[0])
    results = [result(9, "ilfd.NMtail", [92.0, 88.0, 90.0, 90.0], [50.0] * 4)]
    rows, sums = contributions.table(devices, [9], results)
    failed = [row for row in rows if row.get("error")]
    assert len([row for row in failed if row["kind"] == "move"]) == 3
    assert sums[(9, "core")]["sums"] is None and sums[(9, "total")]["missing"] == 3


# Missing or garbled run output

@pytest.mark.parametrize("written", [None, "garbled output\n", "0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n",
                                     "0 0 0 0 0 0 0 0\n1e-12 0 1e-12 0 1e-12 0 1e-12 0\n"])
def test_missing_or_garbled_phases_output_fails(tmp_path, monkeypatch, written):
    def fake_run(deck, folder, name, outputs=()):
        if written is not None:
            for output in outputs:
                Path(folder, output).write_text(written)
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    device = contributions.device_list(CELLS, contributions.form("short")[0], "ilfd.NMtail")[0]
    found = contributions.attempt("* header", CELLS, tmp_path, 0.7, 9, 0.3, device)
    assert found["device"] == "ilfd.NMtail" and found["error"]
    assert not any(name in found for name in contributions.COMPONENTS)


def test_printed_table_names_the_failed_device():
    devices = contributions.device_list(CELLS, contributions.form("short")[0])
    results = [{"code": 9, "device": "nominal", **figures([90.0, 90.0, 90.0, None], [50.0] * 4)},
               result(9, "ilfd.NMtail", [92.0, 88.0, 90.0, 90.0], [50.0] * 4)]
    rows, _ = contributions.table(devices, [9], results)
    printed = contributions.text(rows, 9)
    assert "ilfd.NMtail" in printed and "no spacing_270_0_deg" in printed
    assert "+2.000" not in printed


# The verdict that make reads

def test_report_of_a_finished_run(tmp_path, capsys):
    (tmp_path / contributions.TABLE).write_text("quad_rss_deg = 1.2\n")
    (tmp_path / contributions.STATUS).write_text('{"failed": 0, "placed_code": 9}\n')
    assert contributions.report(tmp_path) == 0
    assert "quad_rss_deg = 1.2" in capsys.readouterr().out
    (tmp_path / contributions.STATUS).write_text('{"failed": 2, "placed_code": 9}\n')
    assert contributions.report(tmp_path) == 1


@pytest.mark.parametrize("status", [None, "", "{}", '{"failed": "none"}', '{"failed": -1}', '{"failed": 0.0}'])
def test_report_of_a_stopped_or_garbled_run_fails(tmp_path, status):
    (tmp_path / contributions.TABLE).write_text("quad_rss_deg = 1.2\n")
    if status is not None:
        (tmp_path / contributions.STATUS).write_text(status)
    assert contributions.report(tmp_path) == 1
    assert contributions.report(tmp_path / "absent") == 1


def test_the_script_prints_a_run_folder_given_one(tmp_path):
    (tmp_path / contributions.TABLE).write_text("quad_rss_deg = 1.2\n")
    (tmp_path / contributions.STATUS).write_text('{"failed": 0, "placed_code": 9}\n')
    command = [sys.executable, "-m", "benches.contributions", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": ""})
    assert done.returncode == 0 and "quad_rss_deg = 1.2" in done.stdout
    # Without a folder it is the bench itself, which needs signoff's context
    done = subprocess.run(command[:3], cwd=ROOT, capture_output=True, text=True,
                          env={name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    assert done.returncode != 0 and "SIGNOFF" in done.stderr
