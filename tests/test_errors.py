"""Bad input ends in a clear error naming what is wrong and a non-zero exit."""
import os

import pytest

from lowvolt.corners import parse_corner, resolve
from lowvolt.kit import KitError

from conftest import lowvolt


def test_unknown_cell_exits_nonzero_naming_it(tmp_path):
    p = lowvolt("characterize", "--cells", "NAND9x1", "--flavours", "R", "--corners", "TT_700mV_25C",
                "--out", tmp_path, check=False)
    assert p.returncode == 2
    assert "unknown cell" in p.stderr and "NAND9x1" in p.stderr
    assert not (tmp_path / "lib").exists()


def test_unknown_flavour(tmp_path):
    p = lowvolt("characterize", "--cells", "INVx2", "--flavours", "HVT", "--out", tmp_path, check=False)
    assert p.returncode == 2 and "unknown flavour 'HVT'" in p.stderr


def test_unknown_corner_names_the_kit_corner(tmp_path):
    p = lowvolt("characterize", "--cells", "INVx2", "--flavours", "R", "--corners", "TT_650mV_25C",
                "--out", tmp_path, check=False)
    assert p.returncode == 2
    assert "TT_650mV_25C" in p.stderr and "TT_700mV_25C" in p.stderr


def test_malformed_corner():
    with pytest.raises(KitError, match="expected <TT|FF|SS>"):
        parse_corner("typical")


def test_missing_kit_exits_nonzero(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    p = lowvolt("characterize", "--cells", "INVx2", "--out", tmp_path, env=env, check=False)
    assert p.returncode == 2 and "ASAP7 kit not found" in p.stderr


def test_kit_corner_voltage_read_from_shipped_header(kit):
    assert resolve(kit, "FF_770mV_0C").vdd == pytest.approx(0.77)
    assert resolve(kit, "SS_630mV_100C").temperature == 100
    assert resolve(kit, "TT_700mV_25C").operating_conditions == "PVT_0P7V_25C"


def test_merge_of_missing_file_fails(tmp_path):
    p = lowvolt("merge", tmp_path / "out.lib", tmp_path / "absent.lib", check=False)
    assert p.returncode == 2 and "absent.lib" in p.stderr
    assert not (tmp_path / "out.lib").exists()
