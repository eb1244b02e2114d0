"""Junction areas on every own device"""
import glob
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AREA_A, PERIM_N = 918, 95


def device_lines(text):
    """Instance lines of BSIM-CMG devices (names start with N), continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    return [l.split("$")[0] for l in text.splitlines() if re.match(r"(?i)^\s*N\w*\s", l)]


def missing_junctions(line):
    """The junction parameters a device line lacks or carries off the per-fin rule."""
    words = dict(re.findall(r"(?i)\b(nfin|asej|adej|psej|pdej)=(\S+)", line))
    words = {k.lower(): v for k, v in words.items()}
    bad = [k for k in ("asej", "adej", "psej", "pdej") if k not in words]
    if bad or "nfin" not in words:
        return bad or ["nfin"]
    n = int(words["nfin"])
    want = {"asej": f"{n * AREA_A}a", "adej": f"{n * AREA_A}a",
            "psej": f"{n * PERIM_N}n", "pdej": f"{n * PERIM_N}n"}
    return [k for k in want if words[k] != want[k]]


def test_every_device_has_junctions():
    files = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
    assert files
    seen, bad = 0, []
    for path in files:
        for line in device_lines(open(path).read()):
            seen += 1
            miss = missing_junctions(line)
            if miss:
                bad.append(f"{os.path.basename(path)}: {line.split()[0]} {miss}")
    assert seen > 100
    assert not bad, "\n".join(bad)


def test_rule_catches_a_bare_device():
    assert missing_junctions("Nn1 a b c c nmos_rvt nfin=2 l=21n") == ["asej", "adej", "psej", "pdej"]
    assert missing_junctions("Nn1 a b c c nmos_rvt nfin=3 l=21n asej=918a adej=2754a "
                             "psej=285n pdej=285n") == ["asej"]
    assert missing_junctions("Nn1 a b c c nmos_rvt nfin=3 l=21n asej=2754a adej=2754a "
                             "psej=285n pdej=285n") == []
