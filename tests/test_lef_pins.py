"""Tests of the datasheet's pin table from the macro's LEF (tools/lef_pins.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import lef_pins as lp  # noqa: E402

CASE = os.path.join(HERE, "cases", "lef", "two_pins.lef")


def read():
    with open(CASE) as fh:
        return lp.parse(fh.read())


def test_rectangles_move_to_the_lower_left_origin():
    size, pins = read()
    assert size == (282.235, 114.34)
    assert pins["VDD"] == [("met3", 0.0, pytest.approx(80.82), 2.0, pytest.approx(94.86))]
    assert pins["CLK"][0][1:] == (pytest.approx(144.67), pytest.approx(87.815), pytest.approx(145.67),
                                  pytest.approx(114.34))


def test_a_missing_pin_is_an_error_not_a_short_table():
    with pytest.raises(ValueError, match="no pin VSS"):
        lp.table(*read())


def test_an_unknown_pin_is_an_error():
    size, pins = read()
    pins = dict(pins, **{n: [("met3", 0, 0, 1, 1)] for n in lp.ROLE}, SPARE=[("met3", 0, 0, 1, 1)])
    with pytest.raises(ValueError, match="SPARE"):
        lp.table(size, pins)


def test_no_size_is_an_error():
    with pytest.raises(ValueError, match="SIZE"):
        lp.parse("MACRO x\nEND x\n")
