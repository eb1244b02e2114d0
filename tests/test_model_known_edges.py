"""Start-up outcome classes with known answers"""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, ROOT)
from model import edges  # noqa: E402


def test_classify_known_answers():
    assert edges.classify(1.0) == "true"                            # D = T
    assert edges.classify(1.04) == "true"                           # |0.04| < 0.05
    assert edges.classify(1.06) == "stuck"                          # |0.06| >= 0.05, under 1.5
    assert edges.classify(1.5) == "harmonic"                        # D >= 1.5 T
    assert edges.classify(1.4999) == "stuck"                        # under 1.5, 0.4999 off 1
    assert edges.classify(0.0) == "stuck"                           # |-1| >= 0.05, under 1.5


def test_classify_factor_of_two():
    assert edges.classify(2.0) == "harmonic"                        # D = 2 T; a limit of 3 fails
    assert edges.classify(0.5) == "stuck"                           # D = T / 2
    assert edges.classify(1.03) == "true"                           # 0.03 < 0.05; 0.025 fails
    assert edges.classify(1.07) == "stuck"                          # 0.07 >= 0.05; 0.1 fails
    assert edges.classify(1.2) == "stuck"                           # under 1.5; 0.75 fails


def test_classify_sign_and_order():
    assert edges.classify(0.96) == "true"                           # |-0.04| < 0.05
    assert edges.classify(0.94) == "stuck"                          # |-0.06| >= 0.05
    assert edges.classify(1.04) == edges.classify(0.96)
    assert edges.classify(3.0) == "harmonic"                        # 3 T, and T / 3 is not
    assert edges.classify(1 / 3) == "stuck"


@pytest.mark.parametrize("ratio", [
    pytest.param(None, id="none"),
    pytest.param([1.0, 2.0], id="two-ratios"),
    pytest.param(float("nan"), id="nan"),
    pytest.param(-1.0, id="negative-period"),
    pytest.param(float("inf"), id="inf"),
])
def test_classify_garbled_input_fails(ratio):
    with pytest.raises((ValueError, TypeError)):
        edges.classify(ratio)
