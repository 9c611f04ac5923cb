"""Generator parameters at and past their limits"""

import math

import pytest

from acaprim.layout import base
from acaprim.layout.npn_array import npn_array
from acaprim.layout.rppd_array import rppd_array
from acaprim.params import ParameterError

NPN = dict(count=2, nx=2, emitter_length=0.9, dummies=1, terminals="parallel")
RPPD = dict(width=2.0, segments=2, ohms=310.0, connection="series", dummies=1)

NPN_BAD = [
    ("count", 0), ("count", -1), ("count", 1.5), ("count", "2"), ("count", math.nan), ("count", True),
    ("nx", 0), ("nx", 11), ("nx", "4"),
    ("emitter_length", 0.895), ("emitter_length", 0.905), ("emitter_length", 0.9012), ("emitter_length", math.nan), ("emitter_length", "0.9u"),
    ("dummies", -1), ("dummies", 0.5),
    ("terminals", "series"), ("terminals", None),
]

RPPD_BAD = [
    ("width", 0.495), ("width", 2.0012), ("width", math.nan), ("width", math.inf), ("width", "2u"),
    ("segments", 0), ("segments", 2.5), ("segments", "2"),
    ("ohms", 0.0), ("ohms", -310.0), ("ohms", math.nan), ("ohms", "310"),
    ("connection", "serial"),
    ("dummies", -1),
]


def run_npn(**changes):
    return npn_array(base.new_layout(), "npn_test", **(NPN | changes))


def run_rppd(**changes):
    return rppd_array(base.new_layout(), "rppd_test", **(RPPD | changes))


@pytest.mark.parametrize("name, value", NPN_BAD)
def test_npn_rejects(name, value):
    print(f"npn_array {name} = {value!r}")
    with pytest.raises(ParameterError) as raised:
        run_npn(**{name: value})
    assert raised.value.name == name


@pytest.mark.parametrize("name, value", RPPD_BAD)
def test_rppd_rejects(name, value):
    print(f"rppd_array {name} = {value!r}")
    with pytest.raises(ParameterError) as raised:
        run_rppd(**{name: value})
    assert raised.value.name == name


def test_rppd_segment_too_short():
    # two 2 um segments in series need at least about 2 x 99.9 ohm, the mean of the schematic and the extracted value
    print("rppd_array asks 190 ohm of two 2 um segments")
    with pytest.raises(ParameterError) as raised:
        run_rppd(ohms=190.0)
    assert raised.value.name == "ohms" and "0.5 um" in str(raised.value)


def test_rppd_length_limits():
    print("rppd_array by length: 0.495 um fails, 0.5 um is legal")
    with pytest.raises(ParameterError) as raised:
        run_rppd(ohms=None, length=0.495)
    assert raised.value.name == "length"
    with pytest.raises(ParameterError) as raised:
        run_rppd(ohms=None, length=0.5012)
    assert raised.value.name == "length"
    with pytest.raises(ParameterError) as raised:
        run_rppd(ohms=310.0, length=1.0)
    assert raised.value.name == "ohms"


def test_message_names_limit():
    with pytest.raises(ParameterError) as raised:
        run_npn(nx=11)
    print(raised.value)
    assert "nx" in str(raised.value) and "10" in str(raised.value)


def test_legal_edges_pass_checks():
    """The smallest legal values pass the checks and fail only for want of the kit's PCells outside klayout."""
    for call, changes in ((run_npn, dict(count=1, nx=1, dummies=0)), (run_npn, dict(nx=10)),
                          (run_rppd, dict(width=0.5, segments=1, ohms=None, length=0.5, dummies=0))):
        print(f"{call.__name__} {changes}")
        try:
            call(**changes)
        except RuntimeError as error:
            assert "PCell library" in str(error)
