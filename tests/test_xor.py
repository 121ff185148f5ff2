"""Kit XOR: a kit cell fed in as ours is found (as is and mirrored); an altered copy is not."""
import klayout.db as db
import pytest

from belt import verify

INV = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    """GDS with copies of the kit inv_2: as is, mirrored (M0), and with one met1 box added."""
    kit = db.Layout()
    kit.read(str(verify.kit_hd_gds()))
    src = kit.cell(INV)
    ly = db.Layout()
    ly.dbu = kit.dbu
    for name, t, extra in [("same", db.Trans(), False), ("mirrored", db.Trans(db.Trans.M0), False),
                           ("altered", db.Trans(), True)]:
        c = ly.create_cell(name)
        for li in kit.layer_indexes():
            info = kit.get_info(li)
            c.shapes(ly.layer(info)).insert(
                db.Region(src.begin_shapes_rec(li)).transformed(t).moved(500, 300))
        if extra:
            c.shapes(ly.layer(68, 20)).insert(db.DBox(0.2, 1.0, 0.5, 1.3))
    out = tmp_path_factory.mktemp("xor") / "copies.gds"
    ly.write(str(out))
    return out


def test_kit_cell_is_found_equal_to_itself(copies):
    res = verify.kit_xor(copies, ["same", "mirrored", "altered"])
    assert (INV, "r0") in res["same"]
    assert (INV, "m0") in res["mirrored"]
    assert res["altered"] == []


def test_kit_gds_against_itself_finds_each_cell():
    names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__dfxtp_1"]
    res = verify.kit_xor(verify.kit_hd_gds(), names)
    for n in names:
        assert (n, "r0") in res[n]
