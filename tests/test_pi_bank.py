"""The PI's band bank is the line's"""
import os
import re

from conftest import ROOT


def bank(name):
    """Band-bank devices and capacitors of a block: name -> (kind, size) with the node
    names left out."""
    text = open(os.path.join(ROOT, "spice", name + ".sp")).read()
    out = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if re.match(r"(?i)^N(sm|tm|hm|ib)\d", words[0]):
            out[words[0]] = (words[5], " ".join(w for w in words[6:] if not w.startswith(("as", "ad", "ps", "pd"))))
        elif re.match(r"(?i)^Ckm\d", words[0]):
            out[words[0]] = ("C", words[3])
    return out


def test_pi_bank_follows_the_line():
    line, pi = bank("dl_stage"), bank("pi")
    assert len(line) == 24   # 20 devices and 4 capacitors
    assert pi == line
