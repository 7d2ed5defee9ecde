import cmath
import math

import pytest

from coepac import loopgain
from coepac.loopgain import LoopError


def sweep(points_per_decade=20, start=1.0, decades=8):
    return [start * 10 ** (k / points_per_decade) for k in range(decades * points_per_decade + 1)]


def two_pole(a0, p1, p2):
    return lambda s: a0 / ((1 + s / p1) * (1 + s / p2))


def exact_margin(loop):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(2j * math.pi * low)))


def second_pole_for(margin, a0=1e4, p1=2 * math.pi * 100):
    # bisect p2 until the two-pole loop has the wanted margin
    low, high = p1, 1e6 * p1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if exact_margin(two_pole(a0, p1, middle)) < margin:
            low = middle
        else:
            high = middle
    return two_pole(a0, p1, middle)


def injections(loop, frequency):
    """Both injection runs of a break between a source impedance Zs and a load ZL, for loop gain T."""
    voltage, current = ([], []), ([], [])
    for f in frequency:
        s = 2j * math.pi * f
        source = 2e3 + s * 1e-6
        load = 1 / (1 / 50e3 + s * 20e-12)
        t = loop(s)
        gain = t * (source + load) / load
        tv = gain + source / load
        ti = (gain + 1) * load / source
        # one unit injected: v_drive - v_return = 1, i_drive - i_return = 1
        v_drive = 1 / (1 + tv)
        voltage[0].append(-tv * v_drive)
        voltage[1].append(v_drive)
        i_drive = 1 / (1 + ti)
        current[0].append(-ti * i_drive)
        current[1].append(i_drive)
    return voltage, current


@pytest.mark.parametrize("margin", [60.0, 45.0])
def test_two_pole_margin(margin):
    loop = second_pole_for(margin)
    frequency = sweep()
    voltage, current = injections(loop, frequency)
    tv = loopgain.voltage_ratio(*voltage)
    ti = loopgain.current_ratio(*current)
    gain = loopgain.loop_gain(tv, ti)

    exact = [loop(2j * math.pi * f) for f in frequency]
    assert max(abs(g / e - 1) for g, e in zip(gain, exact)) < 1e-9
    assert max(abs(v / e - 1) for v, e in zip(tv, exact)) > 0.1
    assert max(abs(i / e - 1) for i, e in zip(ti, exact)) > 0.1
    assert loopgain.phase_margin(frequency, gain) == pytest.approx(margin, abs=0.5)


def test_no_crossing_raises():
    frequency = sweep()
    gain = [two_pole(0.5, 1e3, 1e6)(2j * math.pi * f) for f in frequency]
    with pytest.raises(LoopError, match="no unity-gain crossing"):
        loopgain.phase_margin(frequency, gain)
    assert loopgain.peak_gain(gain) == pytest.approx(0.5, rel=1e-3)
    assert loopgain.peak_gain(gain) < 1


def test_always_above_one_raises():
    frequency = sweep(decades=2)
    gain = [complex(100, 0)] * len(frequency)
    with pytest.raises(LoopError):
        loopgain.phase_margin(frequency, gain)


SUBCKT = """.subckt stage a b vdd vss
* amplifier
X1 a b out vdd vss opamp
Rfb out b 10k
X2 out n2 vdd vss buffer
+ gain=2
.ends
"""


def test_break_renames_one_pin():
    broken = loopgain.break_pin(SUBCKT, "X1", 3, "probe", 1, 0)
    lines = broken.split("\n")
    assert "X1 a b probe_return vdd vss opamp" in lines
    assert "Rfb out b 10k" in lines
    assert "X2 out n2 vdd vss buffer" in lines
    assert "Vprobe_inject probe_drive probe_return dc 0 ac 1" in lines
    assert "Iprobe_inject 0 probe_drive dc 0 ac 0" in lines
    assert "Vprobe_sense probe_drive out dc 0" in lines
    assert lines[0] == ".subckt stage a b vdd vss" and lines[-2] == ".ends"


def test_break_joins_continuation():
    broken = loopgain.break_pin(SUBCKT, "X2", 1, "loop")
    assert "X2 loop_return n2 vdd vss buffer gain=2" in broken.split("\n")
    assert "+ gain=2" not in broken


def test_break_missing_instance_or_pin():
    with pytest.raises(LoopError, match="X9 not found"):
        loopgain.break_pin(SUBCKT, "X9", 1)
    with pytest.raises(LoopError, match="no pin 6"):
        loopgain.break_pin(SUBCKT, "X1", 6)
    with pytest.raises(LoopError, match="no pin 0"):
        loopgain.break_pin(SUBCKT, "X1", 0)


def test_break_name_clash():
    with pytest.raises(LoopError, match="already used"):
        loopgain.break_pin(SUBCKT.replace("n2", "probe_drive"), "X1", 3)


def test_subckt_ports():
    assert loopgain.subckt_ports(SUBCKT, "stage") == ["a", "b", "vdd", "vss"]
    with pytest.raises(LoopError):
        loopgain.subckt_ports(SUBCKT, "other")


WRDATA = (" frequency         v(b)              v(b)              i(v1)             i(v1)\n"
          " 1.0000000000e+03  9.9996052314e-01 -6.2829372668e-03 -3.9476859121e-08 -6.2829372668e-06\n"
          " 3.1622776602e+03  9.9960537162e-01 -1.9861335591e-02 -3.9462838300e-07 -1.9861335591e-05\n")


def test_read_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA)
    scale, frequency, vectors = loopgain.read_wrdata(path)
    assert scale == "frequency"
    assert frequency == [1e3, 3.1622776602e3]
    assert vectors["v(b)"][1] == complex(9.9960537162e-01, -1.9861335591e-02)
    assert vectors["i(v1)"][0] == complex(-3.9476859121e-08, -6.2829372668e-06)


def test_read_wrdata_real_columns(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" i-sweep  op_in  op_imon\n -2e-09 1.4 1.35\n 2e-09 1.4 1.45\n")
    _, sweep_values, vectors = loopgain.read_wrdata(path)
    assert sweep_values == [-2e-9, 2e-9]
    assert vectors["op_imon"] == [1.35, 1.45]


def test_garbled_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA.replace("9.9960537162e-01", "9.99605#7162e-01"))
    with pytest.raises(LoopError, match="line 3 holds a word that is not a number"):
        loopgain.read_wrdata(path)


def test_short_row(tmp_path):
    path = tmp_path / "ac.txt"
    lines = WRDATA.split("\n")
    lines[2] = " ".join(lines[2].split()[:4])
    path.write_text("\n".join(lines))
    with pytest.raises(LoopError, match="line 3 has 4 columns, the header 5"):
        loopgain.read_wrdata(path)


def test_no_names(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA.split("\n", 1)[1])
    with pytest.raises(LoopError, match="wr_vecnames"):
        loopgain.read_wrdata(path)


def test_missing_column(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(WRDATA)
    _, _, vectors = loopgain.read_wrdata(path)
    with pytest.raises(LoopError, match="no column drive_voltage"):
        loopgain.vector(vectors, "drive_voltage", str(path))


def test_missing_file(tmp_path):
    with pytest.raises(LoopError, match="no such wrdata file"):
        loopgain.read_wrdata(tmp_path / "absent.txt")


FLAT = """.subckt core in out vdd vss
X0 out x vss vss sg13_hv_nmos w=4u l=2u
X1 vdd ib out vdd sg13_hv_pmos w=4u l=1u
X2 out rst in vss sg13_hv_nmos w=3u l=0.6u
X3 nz out cap_cmim w=55u l=55u
X4 in out cap_cmim w=12.85u l=12.85u
X5 n149 out out rhigh w=0.5u l=51.37u
C0 out vss 1.2f
.ends"""


def test_driver_terminals_finds_the_output_stage():
    found = loopgain.driver_terminals(FLAT, "out", switch_gates=("rst", "rst_n"), far_nets=("in",))
    assert found == [("X0", 1), ("X1", 3), ("X3", 2)]
    with pytest.raises(LoopError):
        loopgain.driver_terminals(FLAT, "nothing")


def test_break_terminals_moves_the_output_stage():
    terminals = loopgain.driver_terminals(FLAT, "out", switch_gates=("rst",), far_nets=("in",))
    broken = loopgain.break_terminals(FLAT, terminals, "probe", 1, 0)
    lines = broken.split("\n")
    assert lines[1].split()[1] == "probe_return" and lines[2].split()[3] == "probe_return"
    assert lines[4].split()[2] == "probe_return"
    assert lines[5] == "Vprobe_inject probe_drive probe_return dc 0 ac 1"
    assert lines[7] == "Vprobe_sense probe_drive out dc 0"
    # the reset switch, Cf, the string and the wiring stay on the load side
    for kept in ("X2 out rst in vss", "X4 in out cap_cmim", "X5 n149 out out rhigh", "C0 out vss 1.2f"):
        assert kept in broken
    assert lines[-1] == ".ends"


def test_break_terminals_refuses_two_nets():
    with pytest.raises(LoopError):
        loopgain.break_terminals(FLAT, [("X0", 1), ("X0", 2)])
    with pytest.raises(LoopError):
        loopgain.break_terminals(FLAT, [])
