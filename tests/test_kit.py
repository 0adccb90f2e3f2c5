import pytest

from babt import gmid, headroom
from babt.kit import KitError, cell_netlist, kit_file, kit_root, model_library
from babt.trimbench import kit_cells


@pytest.fixture
def fake_kit(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.endl\n")
    return tmp_path


def test_kit_from_pdk_root(fake_kit):
    environ = {"PDK_ROOT": str(fake_kit)}
    assert kit_root(environ) == fake_kit / "sky130A"
    assert model_library(environ) == fake_kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.mark.parametrize("environ", [{}, {"PDK_ROOT": ""}, {"PDK_ROOT": "  "}])
def test_unset_pdk_root_fails(environ):
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root(environ)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(KitError, match="holds no sky130A"):
        kit_root({"PDK_ROOT": str(tmp_path)})
    with pytest.raises(KitError, match="holds no sky130A"):
        kit_root({"PDK_ROOT": str(tmp_path / "gone")})


def test_missing_kit_file_fails(fake_kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd.spice"):
        cell_netlist({"PDK_ROOT": str(fake_kit)})
    with pytest.raises(KitError, match="the kit has no"):
        kit_file("libs.tech", "combined", environ={"PDK_ROOT": str(fake_kit)})


def test_installed_kit():
    assert model_library().is_file()
    assert cell_netlist().name == "sky130_fd_sc_hd.spice"


# EVERY TOOL TAKES THE SAME PATH
def test_tools_fail_without_pdk_root(monkeypatch):
    corner = headroom.load_corners()["tt"]
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        headroom.build_deck(corner, 0.3)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        gmid.build_deck("nfet_01v8", gmid.Corner("tt", "tt", 25.0, 1.8))
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_cells({"sky130_fd_sc_hd__inv_2"})
    assert gmid.main(["sigma", "nfet_01v8", "--w", "5", "--l", "1"]) == 1


def test_tools_follow_pdk_root(monkeypatch, fake_kit):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    deck, _ = gmid.build_deck("nfet_01v8", gmid.Corner("tt", "tt", 25.0, 1.8))
    assert f".lib {fake_kit}/sky130A/libs.tech/combined/sky130.lib.spice tt" in deck
    with pytest.raises(KitError, match=str(fake_kit)):
        kit_cells({"sky130_fd_sc_hd__inv_2"})
