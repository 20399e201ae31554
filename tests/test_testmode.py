import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import testmode as tm  # noqa: E402

VDD = 1.8


def square(t, period, t0, lo=0.0, hi=VDD):
    """A square wave of the period starting high at t0 (0 before it), sampled at t."""
    return [hi if x >= t0 and ((x - t0) % period) < period / 2 else lo for x in t]


def grid(t_end, step):
    return [k * step for k in range(int(round(t_end / step)) + 1)]


def test_decode_known_frame():
    bits = [1, 0] + [int(c) for c in format(481, "011b")]
    assert tm.decode(bits) == (1, 0, 481)


def test_decode_overflow_and_msb_first():
    bits = [1, 1] + [1] * 11
    assert tm.decode(bits) == (1, 1, 2047)
    # the count's MSB comes first: 1024, not 1
    assert tm.decode([1, 0, 1] + [0] * 10)[2] == 1024


@pytest.mark.parametrize("bits", [[1, 0, 1], [1, 0] + [2] * 11, []])
def test_decode_garbled_fails(bits):
    with pytest.raises(m.MeasureError):
        tm.decode(bits)


def frame_waves(bits, t_load=1.0e-6, period=100e-9, step=1e-9):
    """SCK from 0.5 us, LOAD over the rising edge at t_load, SDO putting out each bit after each
    rising edge from the loading one on."""
    t = grid(t_load + (len(bits) + 3) * period, step)
    sck = square(t, period, 0.5e-6)
    load = [VDD if t_load - 30e-9 <= x <= t_load + 30e-9 else 0.0 for x in t]
    sdo = []
    for x in t:
        k = int((x - t_load) // period) if x >= t_load else -1
        sdo.append(VDD * bits[k] if 0 <= k < len(bits) else 0.0)
    return t, sck, load, sdo


def test_read_frame_known_bits():
    bits = [1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1]
    t, sck, load, sdo = frame_waves(bits)
    assert tm.read_frame(t, sck, load, sdo, VDD) == bits


def test_read_frame_without_load_fails():
    t, sck, load, sdo = frame_waves([1] * 13)
    with pytest.raises(m.MeasureError):
        tm.read_frame(t, sck, [0.0] * len(t), sdo, VDD)


def test_window_counts_known_ratio():
    # OSCT at 1 MHz, CLK at 7.5 MHz: 64 cycles hold 480 CLK edges
    t = grid(80e-6, 5e-9)
    osct = square(t, 1e-6, 0.2e-6)
    clk = square(t, 1e-6 / 7.5, 0.31e-6)
    start = [VDD if 2e-6 <= x < 3e-6 else 0.0 for x in t]
    expect, edges = tm.window(t, osct, clk, start, VDD)
    assert expect == pytest.approx(480, abs=0.05)
    assert edges == 480


def test_window_too_short_fails():
    t = grid(40e-6, 5e-9)
    osct = square(t, 1e-6, 0.2e-6)
    clk = square(t, 1e-6 / 7.5, 0.31e-6)
    start = [VDD if 2e-6 <= x < 3e-6 else 0.0 for x in t]
    with pytest.raises(m.MeasureError):
        tm.window(t, osct, clk, start, VDD)
