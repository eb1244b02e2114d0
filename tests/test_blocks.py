"""The block files keep the project's conventions (spice/README.md): one subcircuit a
file with the stated ports, no ideal element inside a block, a reason beside every device,
and a wire load on every net a block drives."""
import os
import re

import pytest

from conftest import ROOT

SPICE = os.path.join(ROOT, "spice")


def readme_ports():
    text = open(os.path.join(SPICE, "README.md")).read()
    table = text.split("## Blocks and ports", 1)[1]
    ports = {}
    for line in table.splitlines():
        m = re.match(r"\|\s*(\w+)(?: \(parent\))?\s*\|\s*([^|]+)\|", line)
        if m and m.group(1) not in ("block",) and not m.group(2).startswith("see"):
            ports[m.group(1)] = m.group(2).split() + ["vdd", "vss"]
    return ports


PORTS = readme_ports()
LEAVES = ["refbuf", "dl_stage", "bias", "pfd", "cp", "pi", "combiner", "bbpd_win", "fl_detect",
          "refdiv", "bbpd", "edgesel", "oneshot"]
PARENTS = ["delay_line", "replica_clk", "replica", "tomtapline"]


def logical_lines(path):
    text = open(path).read()
    return re.sub(r"\n\+", " ", text).splitlines()


def subckts(path):
    found = {}
    for line in logical_lines(path):
        if line.lower().startswith(".subckt"):
            words = line.split()
            found[words[1]] = [w for w in words[2:] if "=" not in w]
    return found


def test_the_table_names_every_block():
    assert set(LEAVES + PARENTS[:3]) <= set(PORTS)


@pytest.mark.parametrize("name", LEAVES + PARENTS[:3])
def test_ports_as_stated(name):
    path = os.path.join(SPICE, name + ".sp")
    assert os.path.exists(path), f"spice/{name}.sp is missing"
    assert subckts(path).get(name) == PORTS[name]


@pytest.mark.parametrize("name", LEAVES + PARENTS)
def test_no_ideal_element(name):
    bad = [l for l in logical_lines(os.path.join(SPICE, name + ".sp"))
           if re.match(r"(?i)^\s*[abefghisvw]\w*\s", l)]
    assert not bad, bad


@pytest.mark.parametrize("name", LEAVES + PARENTS[:3])
def test_every_device_has_its_reason(name):
    lines = logical_lines(os.path.join(SPICE, name + ".sp"))
    missing = []
    run_commented = False  # a comment heads the run of device lines this one is in
    for line in lines:
        if re.match(r"(?i)^\s*n\w*\s", line):
            if not (";" in line or "$" in line or run_commented):
                missing.append(line)
        elif line.lstrip().startswith("*"):
            run_commented = True
        elif line.strip():
            run_commented = False
    assert not missing, missing[:5]


@pytest.mark.parametrize("name", LEAVES)
def test_outputs_carry_wire_load(name):
    """Each output port that the block drives has a capacitor to vss scaled by
    wire_scale (the block puts the load of the nets it drives)."""
    lines = logical_lines(os.path.join(SPICE, name + ".sp"))
    loaded = set()
    for line in lines:
        m = re.match(r"(?i)^\s*c\w*\s+(\S+)\s+(\S+)\s+.*wire_scale", line)
        if m:
            loaded.update([m.group(1), m.group(2)])
    outputs = {"refbuf": ["ref", "rline"], "dl_stage": ["out"], "bias": ["vbn", "vbp"],
               "pfd": ["up", "upb", "dn", "dnb", "slip"], "cp": ["vctrl"], "pi": ["out"],
               "combiner": ["clk_out"], "bbpd_win": ["q_e", "q_o"], "bbpd": ["q"], "edgesel": ["ea", "eb"], "oneshot": ["gate", "early"],
               "fl_detect": ["q0", "q1", "q2", "q3"], "refdiv": ["clk_div4"]}[name]
    assert set(outputs) <= loaded, sorted(set(outputs) - loaded)
