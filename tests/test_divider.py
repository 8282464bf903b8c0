import numpy as np
import pytest

from octant.divider import realign_delays, release_phases

VDD = 1.8
STEP = 1e-12


def trace(edges, stop, edge=100e-12, start_high=False):
    """A 0 .. VDD waveform on a 1 ps grid with linear edges; edges is a list of (time of the mid
    crossing, 'rise' or 'fall')."""
    t = np.arange(0, stop, STEP)
    v = np.full(t.size, VDD if start_high else 0.0)
    for at, kind in edges:
        ramp = np.clip((t - at) / edge + 0.5, 0, 1)
        if kind == "rise":
            v = np.where(t >= at - edge / 2, VDD * ramp, v)
        else:
            v = np.where(t >= at - edge / 2, VDD * (1 - ramp), v)
    return t, v


def realignment(releases, delays, stop=200e-9, hold=40e-9):
    """div_rstb held from the start, released at each time and held again 5 ns on; fb50 rising the
    given delay after each release and falling before the next hold."""
    rstb_edges, fb_edges = [], []
    for release, delay in zip(releases, delays):
        rstb_edges += [(release, "rise"), (release + 5e-9, "fall")]
        if delay is not None:
            fb_edges += [(release + delay, "rise"), (release + 4e-9, "fall")]
    t, rstb = trace(rstb_edges, stop)
    _, fb = trace(fb_edges, stop, edge=50e-12)
    return t, rstb, fb


def test_known_delays_come_back():
    releases = [40e-9, 85.2e-9, 130.4e-9]
    delays = [0.417e-9, 0.995e-9, 0.684e-9]
    t, rstb, fb = realignment(releases, delays)
    found, measured = realign_delays(t, rstb, fb, VDD / 2)
    assert found == pytest.approx(releases, abs=0.5e-12)
    assert measured == pytest.approx(delays, abs=0.5e-12)


def test_only_the_first_fb50_edge_after_a_release_counts():
    t, rstb = trace([(40e-9, "rise"), (50e-9, "fall")], 60e-9)
    _, fb = trace([(41e-9, "rise"), (43e-9, "fall"), (45e-9, "rise"), (47e-9, "fall")], 60e-9)
    _, measured = realign_delays(t, rstb, fb, VDD / 2)
    assert measured == pytest.approx([1e-9], abs=0.5e-12)


def test_release_without_fb50_edge_raises():
    t, rstb, fb = realignment([40e-9, 85e-9], [0.5e-9, None])
    with pytest.raises(ValueError, match="no fb50 edge"):
        realign_delays(t, rstb, fb, VDD / 2)


def test_fb50_edge_after_the_trace_ends_raises():
    # the last release's edge would come after the trace ends
    t, rstb = trace([(40e-9, "rise")], 40.3e-9)
    fb = np.zeros(t.size)
    with pytest.raises(ValueError, match="no fb50 edge"):
        realign_delays(t, rstb, fb, VDD / 2)


def test_no_release_raises():
    t, rstb = trace([], 50e-9)
    _, fb = trace([(20e-9, "rise")], 50e-9)
    with pytest.raises(ValueError, match="never released"):
        realign_delays(t, rstb, fb, VDD / 2)


def test_fb50_rising_while_held_raises():
    t, rstb = trace([(40e-9, "rise"), (45e-9, "fall")], 60e-9)
    _, fb = trace([(20e-9, "rise"), (25e-9, "fall"), (41e-9, "rise")], 60e-9)
    with pytest.raises(ValueError, match="while div_rstb held"):
        realign_delays(t, rstb, fb, VDD / 2)


def test_release_phases_of_a_known_clock():
    period = 1.25e-9
    t = np.arange(0, 20e-9, STEP)
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * (t - 0.3e-9) / period))     # rises through mid at 0.3 ns
    releases = np.array([10.3e-9 + 0.25 * period, 12.8e-9 + 0.625 * period])
    assert release_phases(t, clock, releases, VDD / 2) == pytest.approx([0.25, 0.625], abs=1e-3)


def test_release_before_the_first_clock_edge_raises():
    period = 1.25e-9
    t = np.arange(0, 10e-9, STEP)
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * (t - 2e-9) / period))
    with pytest.raises(ValueError, match="both sides"):
        release_phases(t, clock, [0.5e-9], VDD / 2)
