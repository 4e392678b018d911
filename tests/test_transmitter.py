import numpy as np
import pytest

from rxbench import measure, spice, transmitter
from rxbench.levels import AGGRESSOR_SEEDS
from rxbench.prbs import prbs

UI = 500e-12
START = 1.3e-9
VTT = 0.75
FAR_CM = VTT - 0.2             # far-end termination voltage, as the TIA's input
PATTERN = np.array([1] * 12 + [0] * 12 + [1, 0, 1, 0, 1, 1, 0, 0, 1, 0] + [1] * 6)



@pytest.fixture
def wave(ctx):
    stop = START + PATTERN.size * UI + 2e-9
    folder = ctx.workdir / "tx"
    folder.mkdir()
    outputs = [f"tx_{lane}{pole}" for lane in "vab" for pole in "pn"]
    loads = "\n".join(f"rfar_{node} {node} far {50}" for node in outputs)
    body = f"""
{transmitter.lane(folder, PATTERN, UI, START, stop, AGGRESSOR_SEEDS, VTT)}
vfar far 0 dc {FAR_CM}
{loads}
.control
{spice.WRITE}
tran 1p {stop:g} 0 1p
wrdata tx.dat {' '.join(f'v({node})' for node in outputs)}
.endc
"""
    data = spice.read(spice.run(ctx, "tx", body) / "tx.dat")
    return data, stop


def centres(count, first):
    return first + (np.arange(count) + 0.5) * UI


def test_long_run_levels(wave):
    data, _ = wave
    t, p, n = data["time"], data["v(tx_vp)"], data["v(tx_vn)"]
    diff = np.interp(centres(PATTERN.size, START), t, p - n)
    ones, zeros = diff[PATTERN == 1], diff[PATTERN == 0]
    # 8 mA into 25 ohm on each side, a one has p above n
    assert ones.min() == pytest.approx(0.200, abs=0.004)
    assert ones.max() == pytest.approx(0.200, abs=0.004)
    assert zeros.min() == pytest.approx(-0.200, abs=0.004)
    assert zeros.max() == pytest.approx(-0.200, abs=0.004)
    high = np.interp(centres(PATTERN.size, START), t, p)[PATTERN == 1]
    assert high.mean() == pytest.approx((VTT + FAR_CM) / 2, abs=0.003)


def test_idle_before_start_is_a_zero(wave):
    data, _ = wave
    early = data["time"] < START - transmitter.RAMP
    assert np.all(data["v(tx_vp)"][early] - data["v(tx_vn)"][early] < -0.19)


def test_edge_time_and_position(wave):
    data, _ = wave
    t, diff = data["time"], data["v(tx_vp)"] - data["v(tx_vn)"]
    rising = measure.crossings(t, diff, -0.16, +1)
    tops = measure.crossings(t, diff, 0.16, +1)
    assert rising.size == tops.size == 6
    assert np.all(tops - rising == pytest.approx(100e-12, rel=0.1))
    middle = measure.crossings(t, diff, 0.0, 0)
    boundaries = (middle - START) / UI
    assert np.allclose(boundaries, np.round(boundaries), atol=0.01)


def test_aggressors_switch_at_victim_eye_centre(wave):
    data, stop = wave
    t = data["time"]
    for lane, seed in zip("ab", AGGRESSOR_SEEDS):
        diff = data[f"v(tx_{lane}p)"] - data[f"v(tx_{lane}n)"]
        middle = measure.crossings(t, diff, 0.0, 0)
        assert middle.size > 8
        phase = ((middle - START) / UI) % 1
        assert np.allclose(phase, 0.5, atol=0.01)

        bits, first = transmitter.aggressor_bits(seed, UI, START, stop)
        times = centres(bits.size, first)
        keep = (times > 0.5e-9) & (times < stop - UI)
        received = np.interp(times[keep], t, diff) > 0
        assert np.array_equal(received, bits[keep].astype(bool))
        assert np.allclose(np.abs(np.interp(times[keep], t, diff)), 0.2, atol=0.004)


def test_aggressors_uncorrelated():
    victim = 2.0 * prbs(7, 127) - 1
    streams = [2.0 * transmitter.aggressor_bits(seed, UI, START, 127 * UI)[0][:127] - 1 for seed in AGGRESSOR_SEEDS]
    for first, second in ((victim, streams[0]), (victim, streams[1]), (streams[0], streams[1])):
        assert abs(np.mean(first * second)) < 0.25


def test_steering_shape():
    times, share = transmitter.steering(np.array([0, 1, 1, 0]), UI, 1e-9)
    assert np.all(np.diff(times) > 0)
    assert np.interp(1.5e-9, times, share) == pytest.approx(0.5)
    assert np.interp(1.25e-9, times, share) == 0
    assert np.interp(2.0e-9, times, share) == 1
    assert np.interp(2.5e-9, times, share) == pytest.approx(0.5)
    rise = np.interp([0.1, 0.9], share[(times > 1.4e-9) & (times < 1.6e-9)],
                     times[(times > 1.4e-9) & (times < 1.6e-9)])
    assert rise[1] - rise[0] == pytest.approx(100e-12, rel=0.02)


def test_steering_rejects_bad_input():
    with pytest.raises(ValueError):
        transmitter.steering(np.array([0, 2, 1]), UI, 0)
    with pytest.raises(ValueError):
        transmitter.steering(np.array([], dtype=int), UI, 0)
    with pytest.raises(ValueError):
        transmitter.steering(np.array([0, 1]), 150e-12, 0)
    with pytest.raises(ValueError):
        transmitter.lane("/nonexistent", np.array([0, 1]), UI, 0, 1e-9, (1, 1), VTT)


# DRIVER ON GIVEN BOUNDARIES

SPACINGS = UI * (1 + 0.04 * np.sin(np.arange(PATTERN.size)))
BOUNDARIES = START + np.concatenate([[0.0], np.cumsum(SPACINGS[:-1])])


@pytest.fixture
def placed(ctx):
    stop = BOUNDARIES[-1] + 2e-9
    folder = ctx.workdir / "tx_at"
    folder.mkdir()
    outputs = [f"tx_{lane}{pole}" for lane in "vab" for pole in "pn"]
    loads = "\n".join(f"rfar_{node} {node} far {50}" for node in outputs)
    body = f"""
{transmitter.lane_at(folder, PATTERN, BOUNDARIES, stop, AGGRESSOR_SEEDS, VTT)}
vfar far 0 dc {FAR_CM}
{loads}
.control
{spice.WRITE}
tran 1p {stop:g} 0 1p
wrdata tx.dat {' '.join(f'v({node})' for node in outputs)}
.endc
"""
    data = spice.read(spice.run(ctx, "tx_at", body) / "tx.dat")
    return data, stop


def test_boundaries_exactly_where_given(placed):
    data, _ = placed
    t, diff = data["time"], data["v(tx_vp)"] - data["v(tx_vn)"]
    middle = measure.crossings(t, diff, 0.0, 0)
    changes = BOUNDARIES[np.flatnonzero(np.diff(np.concatenate([[0], PATTERN])))]
    assert middle.size == changes.size
    assert np.abs(middle - changes).max() < 0.5e-12


def test_placed_edges_are_100_ps(placed):
    data, _ = placed
    t, diff = data["time"], data["v(tx_vp)"] - data["v(tx_vn)"]
    for direction in (+1, -1):
        low = measure.crossings(t, diff, -0.16 * direction, direction)
        high = measure.crossings(t, diff, 0.16 * direction, direction)
        assert low.size == high.size > 2
        assert np.allclose(high - low, 100e-12, atol=2e-12)


def test_placed_levels(placed):
    data, _ = placed
    t, diff = data["time"], data["v(tx_vp)"] - data["v(tx_vn)"]
    centres = (BOUNDARIES[:-1] + BOUNDARIES[1:]) / 2
    level = np.interp(centres, t, diff)
    assert np.allclose(level, 0.4 * PATTERN[:-1] - 0.2, atol=0.004)


def test_placed_aggressors_switch_halfway(placed):
    data, stop = placed
    t = data["time"]
    for lane in "ab":
        middle = measure.crossings(t, data[f"v(tx_{lane}p)"] - data[f"v(tx_{lane}n)"], 0.0, 0)
        inside = middle[(middle > BOUNDARIES[0]) & (middle < BOUNDARIES[-1])]
        assert inside.size > 8
        nearest = np.abs(inside[:, None] - (BOUNDARIES[:-1] + BOUNDARIES[1:])[None, :] / 2).min(axis=1)
        assert nearest.max() < 0.5e-12


def test_aggressor_boundaries_cover_the_run():
    boundaries = np.array([1.0e-9, 1.5e-9, 2.1e-9, 2.6e-9])
    times = transmitter.aggressor_boundaries(boundaries, 4e-9)
    assert np.all(np.diff(times) > 0)
    assert -0.5e-9 <= times[0] < 0
    assert times[-1] >= 4e-9
    assert np.allclose(times[(times > 1e-9) & (times < 2.6e-9)], [1.25e-9, 1.8e-9, 2.35e-9])


def test_steering_at_rejects_bad_boundaries():
    bits = np.array([0, 1, 0, 1])
    with pytest.raises(ValueError, match="increase"):
        transmitter.steering_at(bits, [1e-9, 1.5e-9, 1.5e-9, 2e-9])
    with pytest.raises(ValueError, match="increase"):
        transmitter.steering_at(bits, [1e-9, 1.5e-9, 1.4e-9, 2e-9])
    with pytest.raises(ValueError, match="increase"):
        transmitter.steering_at(bits, [1e-9, 1.5e-9, 1.55e-9, 2e-9])
    with pytest.raises(ValueError, match="boundaries for"):
        transmitter.steering_at(bits, [1e-9, 1.5e-9, 2e-9])
    with pytest.raises(ValueError, match="numbers"):
        transmitter.steering_at(bits, [1e-9, "late", 2e-9, 2.5e-9])
    with pytest.raises(ValueError, match="finite"):
        transmitter.steering_at(bits, [1e-9, np.nan, 2e-9, 2.5e-9])
    with pytest.raises(ValueError):
        transmitter.aggressor_boundaries([1e-9], 2e-9)
