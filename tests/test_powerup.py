import numpy as np
import pytest

from rxbench import powerup, spice

VDD = 1.8
PERIOD = 2e-9
RELEASE = 120e-9
RAIL = 1.6


def wave(t, start, swings, period=PERIOD, delay=0.0):
    """Piecewise-linear clock that rises through vdd/2 at start + delay + k * period, then goes up to
    swings[k][0] and down to swings[k][1]. The last swing repeats to the end of t."""
    begin = start + delay
    times, values = [t[0], begin], [0.5, VDD / 2]
    for k in range(int(np.ceil((t[-1] - begin) / period)) + 1):
        high, low = swings[min(k, len(swings) - 1)]
        edge = begin + k * period
        times += [edge + period / 4, edge + period / 2, edge + 3 * period / 4, edge + period]
        values += [high, VDD / 2, low, VDD / 2]
    return np.interp(t, times, values)


GROWING = [(1.2, 0.6), (1.4, 0.4), (1.7, 0.1)]


def test_first_full_period_ends_on_a_rising_crossing():
    t = np.linspace(0, 20e-9, 40001)
    end = powerup.first_full_swing(t, wave(t, 4e-9, GROWING), 0.1 * VDD, 0.9 * VDD, 4e-9)
    assert end == pytest.approx(4e-9 + 3 * PERIOD, abs=2e-12)


def test_swing_before_the_release_is_ignored():
    t = np.linspace(0, 20e-9, 40001)
    v = wave(t, 6e-9, [(1.2, 0.6), (1.7, 0.1)])
    v[(t > 1e-9) & (t < 3e-9)] = VDD  # a full pulse while reset is held
    v[(t >= 3e-9) & (t < 4e-9)] = 0.0
    end = powerup.first_full_swing(t, v, 0.1 * VDD, 0.9 * VDD, 6e-9)
    assert end == pytest.approx(6e-9 + 2 * PERIOD, abs=2e-12)


def test_both_levels_must_be_reached_in_one_period():
    t = np.linspace(0, 20e-9, 40001)
    v = wave(t, 2e-9, [(1.7, 0.5), (1.3, 0.1), (1.7, 0.1)])  # high only, then low only
    end = powerup.first_full_swing(t, v, 0.1 * VDD, 0.9 * VDD, 2e-9)
    assert end == pytest.approx(2e-9 + 3 * PERIOD, abs=2e-12)


def test_a_swing_short_of_full_raises():
    t = np.linspace(0, 20e-9, 40001)
    v = wave(t, 2e-9, [(1.2, 0.6), (1.6, 0.2)])  # 0.89 and 0.11 of vdd
    with pytest.raises(ValueError):
        powerup.first_full_swing(t, v, 0.1 * VDD, 0.9 * VDD, 2e-9)


def test_a_flat_signal_raises():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        powerup.first_full_swing(t, np.full_like(t, VDD / 2), 0.1 * VDD, 0.9 * VDD, 0.0)


def write_run(path, swings, stop=150e-9, rail=VDD):
    """A power-up data file: reset released at RELEASE, phase k delayed by k/8 of a period, the
    phases scaled to a ring rail that ramps with the supply."""
    t = np.linspace(0, stop, 300001)
    columns = {"time": t}
    for k in range(powerup.PHASES):
        columns[f"v(ph{k})"] = wave(t, RELEASE, swings, delay=k * PERIOD / 8) * rail / VDD
    columns["v(bk0)"] = columns["v(ph0)"]
    supply = np.clip(t / 100e-9, 0, 1) * VDD
    columns["v(rst)"] = np.where(t < RELEASE, supply, np.clip(VDD * (1 - (t - RELEASE) / 100e-12), 0, VDD))
    columns["v(rail)"] = np.clip(t / 100e-9, 0, 1) * rail
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return path


def test_figures_of_a_known_run(tmp_path):
    found = powerup.figures(write_run(tmp_path / "powerup.txt", GROWING), VDD)
    release = RELEASE + 50e-12  # reset at half of vdd
    assert found["ring_start_ns"] == pytest.approx((RELEASE + 3 * PERIOD - release) * 1e9, abs=2e-3)
    assert found["ring_start_all_ns"] == pytest.approx(found["ring_start_ns"] + 7 / 8 * PERIOD * 1e9, abs=2e-3)
    assert found["ring_powerup_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-4)


def test_a_run_that_never_swings_fully_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        powerup.figures(write_run(tmp_path / "powerup.txt", GROWING[:2]), VDD)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        powerup.figures(tmp_path / "powerup.txt", VDD)


def test_deck_starts_the_ring_from_reset_alone():
    from rxbench import cells

    ctx = spice.Context("tt", VDD, 27.0, spice.ROOT / "header.spice", spice.ROOT / "cells.spice", spice.ROOT)
    text = powerup.deck(ctx)
    assert ".ic" not in text.lower() and ".nodeset" not in text.lower()
    line = next(line.split() for line in text.splitlines() if line.startswith("xring "))
    pins = dict(zip(cells.subckt("ring")[0], line[1:]))
    assert pins["start"] == "rst" and pins["vdd"] == "rail"
    line = next(line.split() for line in text.splitlines() if line.startswith("xvreg "))
    assert dict(zip(cells.subckt("vreg")[0], line[1:])) == {"out": "rail", "vdd": "supply", "vss": "0"}
    assert [pins[f"b{k}"] for k in range(4)] == ["0", "0", "supply", "0"]
    assert [pins[f"f{k}"] for k in range(8)] == ["0"] * 7 + ["supply"]


def test_rail_settles_where_it_last_leaves_its_band():
    t = np.linspace(0, 200e-9, 20001)
    v = np.clip(t / 100e-9, 0, 1) * RAIL
    level, up = powerup.settle_time(t, v)
    assert level == pytest.approx(RAIL)
    assert up == pytest.approx(99e-9, abs=2e-11)
    # an overshoot of 2 % that ends at 150 ns moves the time to its end
    v[(t > 120e-9) & (t < 150e-9)] = 1.02 * RAIL
    assert powerup.settle_time(t, v)[1] == pytest.approx(150e-9, abs=2e-11)


def test_rail_that_still_moves_at_the_end_fails():
    t = np.linspace(0, 200e-9, 20001)
    with pytest.raises(ValueError, match="leaves its 1% band"):
        powerup.settle_time(t, np.clip(t / 198e-9, 0, 1) * RAIL)
    with pytest.raises(ValueError, match="no final level"):
        powerup.settle_time(t[:10], t[:10])


def test_figures_report_the_rail(tmp_path):
    # the phases swing on a 1.6 V rail, which never reaches 90 % of vdd
    found = powerup.figures(write_run(tmp_path / "powerup.txt", GROWING, rail=RAIL), VDD)
    assert found["ring_start_ns"] == pytest.approx((3 * PERIOD - 50e-12) * 1e9, abs=2e-3)
    assert found["vreg_powerup_v"] == pytest.approx(RAIL)
    assert found["vreg_powerup_ns"] == pytest.approx(99.0, abs=0.1)
    assert found["vreg_up_before_release_ns"] == pytest.approx(120.05 - 99.0, abs=0.1)


def test_rail_must_be_up_before_the_release(tmp_path):
    # a rail that reaches its level only at 125 ns leaves its band within the last 5 ns before the
    # release at 120 ns
    path = write_run(tmp_path / "powerup.txt", GROWING, rail=RAIL)
    data = spice.read(path)
    data["v(rail)"] = np.clip(data["time"] / 125e-9, 0, 1) * RAIL
    with open(path, "w") as handle:
        handle.write(" ".join(data) + "\n")
        np.savetxt(handle, np.column_stack(list(data.values())), fmt="%.12e")
    with pytest.raises(spice.SimulationError, match="leaves its 1% band"):
        powerup.figures(path, VDD)


def test_a_dip_after_the_release_leaves_the_rail_figures(tmp_path):
    path = write_run(tmp_path / "powerup.txt", GROWING, rail=RAIL)
    data = spice.read(path)
    data["v(rail)"][data["time"] > RELEASE + 1e-9] *= 0.97  # the ring's start loads the rail
    with open(path, "w") as handle:
        handle.write(" ".join(data) + "\n")
        np.savetxt(handle, np.column_stack(list(data.values())), fmt="%.12e")
    found = powerup.figures(path, VDD)
    assert found["vreg_powerup_v"] == pytest.approx(RAIL)
    assert found["vreg_powerup_ns"] == pytest.approx(99.0, abs=0.1)
