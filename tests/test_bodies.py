import pytest

from coepac import bodies

STRING = """.subckt tia in clamp out vss
X1 in n1 clamp rhigh w=0.5u l=51.37u
X2 n1 n2 clamp rhigh w=0.5u l=51.37u
X3 n2 out out rhigh w=0.5u l=51.37u
X4 in out cap_cmim w=12.85u l=12.85u
.ends
.subckt other a b
X1 a b b rhigh w=0.5u l=1u
.ends
"""


def test_counts_each_body_net_of_the_cell_only():
    assert bodies.rhigh_bodies(STRING, "tia") == {"clamp": 2, "out": 1}
    assert bodies.rhigh_bodies(STRING, "other") == {"b": 1}


def test_a_cell_without_rhigh_or_a_garbled_unit_fails():
    with pytest.raises(ValueError):
        bodies.rhigh_bodies(STRING, "missing")
    with pytest.raises(ValueError):
        bodies.rhigh_bodies(STRING.replace("X2 n1 n2 clamp rhigh", "X2 n1 clamp rhigh"), "tia")
