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


def frame_waves(bits, load_edges=5, t0=1.0e-6, period=100e-9, step=1e-9, during_load=1):
    """A gated SCK: low, then load_edges + 13 rising edges from t0 at the period, then low; LOAD
    from half a period before the first edge to the fall after the last of its edges; SDO at
    during_load until the last LOAD edge, then each bit after each rising edge from that one on."""
    n = load_edges + len(bits)
    t = grid(t0 + (n + 3) * period, step)
    rises = [t0 + k * period for k in range(n)]
    sck = [VDD if any(r <= x < r + period / 2 for r in rises) else 0.0 for x in t]
    load = [VDD if t0 - period / 2 <= x < t0 + (load_edges - 0.5) * period else 0.0 for x in t]
    t_last = rises[load_edges - 1]
    sdo = []
    for x in t:
        if x < t_last:
            sdo.append(VDD * during_load)
        else:
            k = int((x - t_last) // period)
            sdo.append(VDD * bits[k] if k < len(bits) else 0.0)
    return t, sck, load, sdo


BITS = [1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1]


def test_read_frame_known_bits():
    t, sck, load, sdo = frame_waves(BITS)
    assert tm.read_frame(t, sck, load, sdo, VDD) == BITS


def test_read_frame_after_the_last_load_edge():
    # SDO high until LOAD's last edge: a frame taken from the first LOAD edge reads ones
    t, sck, load, sdo = frame_waves(BITS, during_load=1)
    assert tm.read_frame(t, sck, load, sdo, VDD) == BITS
    t, sck, load, sdo = frame_waves(BITS, load_edges=3, during_load=0)
    assert tm.read_frame(t, sck, load, sdo, VDD, load_edges=3) == BITS


@pytest.mark.parametrize("edges", [1, 4, 6])
def test_read_frame_wrong_load_span_fails(edges):
    t, sck, load, sdo = frame_waves(BITS, load_edges=edges)
    with pytest.raises(m.MeasureError):
        tm.read_frame(t, sck, load, sdo, VDD)


def test_read_frame_without_load_fails():
    t, sck, load, sdo = frame_waves([1] * 13)
    with pytest.raises(m.MeasureError):
        tm.read_frame(t, sck, [0.0] * len(t), sdo, VDD)


def test_read_frame_short_burst_fails():
    # the burst stops after 8 of its 13 shift edges
    t, sck, load, sdo = frame_waves(BITS)
    cut = 1.0e-6 + (5 + 7) * 100e-9 + 60e-9
    sck = [0.0 if x > cut else v for x, v in zip(t, sck)]
    with pytest.raises(m.MeasureError):
        tm.read_frame(t, sck, load, sdo, VDD)


def test_sck_burst_is_gated():
    # the deck's SCK: n pulses from t0 and nothing else
    pts = tm.sck_burst(10e-6, 18, 100e-9).split()
    times = [float(x) for x in pts[0::2]]
    levels = pts[1::2]
    assert times == sorted(times)
    assert levels[0] == "0" and levels[-1] == "0"
    assert levels.count("{vdd}") == 2 * 18
    assert times[1] == pytest.approx(10e-6 - 0.5e-9, abs=1e-12)
    assert times[-1] == pytest.approx(10e-6 + 17 * 100e-9 + 50e-9 + 0.5e-9, abs=1e-12)


def test_window_counts_known_ratio():
    # OSCT at 1 MHz, CLK at 7.5 MHz: 64 cycles hold 480 CLK edges
    t = grid(80e-6, 5e-9)
    osct = square(t, 1e-6, 0.2e-6)
    clk = square(t, 1e-6 / 7.5, 0.31e-6)
    start = [VDD if 2e-6 <= x < 3e-6 else 0.0 for x in t]
    expect, edges, drift = tm.window(t, osct, clk, start, VDD)
    assert expect == pytest.approx(480, abs=0.05)
    assert edges == 480
    assert drift == pytest.approx(0, abs=0.05)


def chirp(t, f0, per_us, t0):
    """A square wave from t0 whose frequency f0 grows by per_us (a fraction) each us."""
    out = []
    for x in t:
        u = max(0.0, x - t0)
        ph = f0 * (u + 0.5 * per_us * 1e6 * u * u)
        out.append(VDD if x >= t0 and ph % 1.0 < 0.5 else 0.0)
    return out


def test_window_drift_known_answer():
    # CLK 0.01% faster each us: the window's last ten cycles lie 54 us after its first ten
    t = grid(80e-6, 2e-9)
    osct = square(t, 1e-6, 0.2e-6)
    clk = chirp(t, 7.5e6, 1e-4, 0.31e-6)
    start = [VDD if 2e-6 <= x < 3e-6 else 0.0 for x in t]
    expect, edges, drift = tm.window(t, osct, clk, start, VDD)
    assert drift == pytest.approx(0.54, abs=0.03)
    assert abs(expect - edges) <= 1


def test_the_schedule_waits_for_done_and_ends_after_the_frame():
    # LOAD's first SCK edge at least 72 canary periods after START (datasheet, test mode step 3)
    assert tm.T_BURST - tm.T_START >= 72e-6
    # START after the reset's release and the wake; the run ends after the last SCK fall
    assert tm.T_START > tm.T_RST
    last_fall = tm.T_BURST + (tm.LOAD_EDGES + tm.FRAME - 1) * tm.T_SCK + tm.T_SCK / 2
    assert tm.T_END > last_fall + 0.5e-6


def test_window_too_short_fails():
    t = grid(40e-6, 5e-9)
    osct = square(t, 1e-6, 0.2e-6)
    clk = square(t, 1e-6 / 7.5, 0.31e-6)
    start = [VDD if 2e-6 <= x < 3e-6 else 0.0 for x in t]
    with pytest.raises(m.MeasureError):
        tm.window(t, osct, clk, start, VDD)


def test_the_deck_names_the_rtl_by_its_name_in_the_run_folder(monkeypatch):
    # ngspice lowers the case of the deck's strings, so no folder path goes into sim_args
    monkeypatch.setenv("SIGNOFF_HEADER", "/Some/Header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/Some/Cells.spice")
    text = tm.deck(1.466e-7)
    line = next(ln for ln in text.splitlines() if ln.startswith(".model tm_rtl"))
    assert 'sim_args=["gt_testmode.vvp"]' in line


def test_a_cosim_that_did_not_load_fails():
    good = "Initial Transient Solution\nNo. of Data Rows : 133804\n"
    tm.cosim_loaded(good)
    for bad in ["/work/x/f_tm/gt_testmode.vvp: Unable to open input file.\n",
                "Instance: atm   Message: Warning: mismatched XSPICE/co-simulator input counts: "
                "7/0.\n"]:
        with pytest.raises(m.MeasureError):
            tm.cosim_loaded(good + bad)
