"""The kit cells converted for ngspice's OSDI model (benches/lib/kit.py)."""
import re

from lib import kit


def test_converted_flop_has_only_osdi_devices():
    text = kit.kit_cells(["DFFASRHQNx1_ASAP7_75t_R"])
    assert ".subckt DFFASRHQNx1_ASAP7_75t_R VSS VDD CLK D RESETN SETN QN" in text
    devices = re.findall(r"(?m)^[MN]\S*", text)
    assert devices and all(d.startswith("NM") for d in devices)
    assert not re.search(r"\sW=", text)
    # the parasitic subcircuits the cell calls come along, before the cell
    assert text.index(".subckt PM_DFFASRHQNx1_ASAP7_75t_R%CLK") < text.index(
        ".subckt DFFASRHQNx1_ASAP7_75t_R ")


def test_drop_subckt_keeps_the_rest():
    net = ".subckt a x y\nR1 x y 1\n.ends a\n.subckt b x y\nR1 x y 2\n.ends b\n"
    out = kit.drop_subckt(net, "a")
    assert ".subckt a" not in out and ".subckt b x y" in out


def test_corner_header():
    h = kit.header("ss")
    assert "7nm_SS.pm" in h and ".temp 125" in h and "vdd=0.665" in h
