import pytest

from asdec import magic
from asdec.magic import Device


def test_name_comes_from_parameters():
    assert Device("nmos", 0.74, 0.13, contact="top").name == "nmos_w0p74_l0p13_nf1_top"
    assert Device("pmos", 1.12, 0.13, nf=2).name == "pmos_w1p12_l0p13_nf2_none"


def test_parameters_keep_metal2_free():
    text = Device("pmos", 1.12, 0.13, contact="bottom").parameters()
    words = dict(zip(text.split()[::2], text.split()[1::2]))
    assert (words["viasrc"], words["viadrn"], words["viagate"]) == ("0", "0", "0")
    assert (words["topc"], words["botc"], words["guard"]) == ("0", "1", "0")


def test_models():
    assert Device("nmos", 0.74, 0.13).model == "sg13_lv_nmos"
    assert Device("pmos", 1.12, 0.13).model == "sg13_lv_pmos"


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        magic.generate([Device("nmos", 0.74, 0.13)], tmp_path / "devices")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no magicrc"):
        magic.magicrc()
