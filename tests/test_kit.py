from elvquad import kit


def test_driven_levels_invert_the_source():
    lines = kit.driven_levels({"reg_en": 1, "b0": 0}, 0.7, supply="vddin")
    assert lines == ["vreg_en reg_en_b 0 0", "xin_reg_en 0 vddin reg_en_b reg_en INVx2_ASAP7_75t_R",
                     "vb0 b0_b 0 0.7", "xin_b0 0 vddin b0_b b0 INVx2_ASAP7_75t_R"]


def test_corners_follow_the_limits():
    corners = kit.corners()
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"]["vdd"] == 0.665 and corners["ff"]["temp"] == 0


def test_cell_netlist_adds_the_prefix(tmp_path, monkeypatch):
    folder = tmp_path / "ip"
    folder.mkdir()
    (folder / "probe.sp").write_text(".subckt probe a y vdd vss\nM1 y a vss vss nmos_slvt l=20n nfin=2\n.ends\n")
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    assert "\nNM1 y a vss vss nmos_slvt" in kit.cell_netlist(["probe"])
