"""Corners of the limits file and their headers"""

import pytest

from acaprim import corners
from conftest import ROOT

LIMITS = ROOT / "signoff" / "receive_path.limits.toml"


def test_corners_in_file_order():
    found = corners.read(LIMITS)
    print([corner.name for corner in found])
    assert [corner.name for corner in found] == ["tt", "wcs_cold", "wcs_hot", "bcs_cold", "bcs_hot"]
    assert found[1].process == "ss" and found[1].res == "wcs" and found[1].temp == -20 and found[1].vdd == 2.375
    assert found[0].hbt == "typ" and found[0].params == {"vdd12": 1.2}


def test_header_of_a_best_case_corner():
    text = corners.header(corners.read(LIMITS)[4], "/kit", seed=3)
    print(text)
    for line in (".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff", "cornerRES.lib res_bcs",
                 "cornerDIO.lib dio_ff", ".option seed=3", ".temp 85", ".param vdd=2.625", ".param vdd12=1.26"):
        assert line in text


def test_header_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT"):
        corners.header(corners.read(LIMITS)[0])


@pytest.mark.parametrize("text, message", [
    ("", "names no corner"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "lacks or garbles"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'high'\ntemp = 27\n", "lacks or garbles"),
    ("[[corner]\nname = 'tt'\n", "line"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.read(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="does not exist"):
        corners.read(tmp_path / "none.toml")
