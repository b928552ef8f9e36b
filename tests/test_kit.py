import pytest

from elmsize import kit


def test_ihp_kit_loads_with_its_layers():
    sg13g2 = kit.load("ihp-sg13g2")
    assert sg13g2.layer("Metal1").number == 8
    assert sg13g2.layer("Activ").number == 1
    assert sg13g2.devices == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
    assert sg13g2.spiceinit.name == ".spiceinit"


def test_unknown_kit_names_the_kits_that_exist():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'.*ihp-sg13g2"):
        kit.load("nokit")


def test_unknown_layer_is_named():
    with pytest.raises(kit.KitError, match="no layer 'Metal9'"):
        kit.load("ihp-sg13g2").layer("Metal9")


def test_kit_under_a_wrong_root_is_incomplete(tmp_path):
    with pytest.raises(kit.KitError, match="incomplete"):
        kit.load("ihp-sg13g2", root=tmp_path).check_installed()


def test_installed_kit_is_complete():
    kit.load("ihp-sg13g2").check_installed()
