from coepac import stability

LIBRARY = """.subckt divider top bottom body
Xupper top mid body rhigh w=0.5u l=50u
Xlower mid bottom body rhigh w=0.5u l=50u
.ends
.subckt stage in out vdd vss
Xload vdd ref vss divider
Xmos out in vss vss sg13_hv_nmos w=1u l=1u
Xr1 out tap vss rppd w=1u l=10u
Xr2 tap vss vss rppd w=1u l=10u
C1 tap vss 1f
Xr3 ref gate vss rppd w=1u l=10u
Xgate vdd gate vss vss sg13_hv_nmos w=1u l=1u
.ends
Xdut a b vdd 0 stage
"""


def test_resistor_nets_walks_the_hierarchy():
    assert stability.resistor_nets(LIBRARY, "Xdut", "stage") == {"xdut.xload.mid"}


def test_resistor_nets_counts_bodies_and_capacitors_as_other_devices():
    # tap has a capacitor and ref a subcircuit's terminal, so neither is resistor-only
    found = stability.resistor_nets(LIBRARY, "xdut", "stage")
    assert "xdut.tap" not in found and "xdut.ref" not in found and "xdut.gate" not in found


def test_resistor_nets_of_an_unknown_cell_is_empty():
    assert stability.resistor_nets(LIBRARY, "xdut", "nothing") == set()


def test_subckt_block_reads_to_its_ends():
    block = stability._subckt_block(LIBRARY, "DIVIDER")
    assert block.startswith(".subckt divider") and block.endswith(".ends") and "Xmos" not in block
    assert stability._subckt_block(LIBRARY, "missing") is None
