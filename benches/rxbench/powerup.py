import numpy as np

from . import measure, ring, spice

RAMP = 100e-9  # supply from 0 to vdd
# The logic releases demux_rst through two flops on the 62.5 MHz reference, so reset stays high for
# two reference periods after the supply is up. The stage bias lines are still settling 20 ns after it.
HOLD = 32e-9
# The ring's rail is up 0.8 to 1.6 us after the start of a 100 ns supply ramp at the three corners, so
# the lane's reset must be held for 2 us after vdd reaches its level (datasheet, section "Operating
# conditions"), and the deck releases it there.
RAIL_START = 2e-6
RELEASE_EDGE = 100e-12
RUN_AFTER = 30e-9  # after the release, so that the last periods have settled as in the ring bench
BAND = 4  # the logic's reset codes
FINE = 128
REFERENCE = 20e-6
LOW, HIGH = 0.1, 0.9  # a ring phase swings fully when it passes both, as fractions of its rail
RAIL_BAND = 0.01  # the rail is up once it stays within 1 % of its final level
RAIL_FINAL = 5e-9  # the final level is the mean over the last 5 ns
STEP = "10p"
MAX_STEP = "20p"
PHASES = ring.PHASES
PROBES = [f"v(ph{k})" for k in range(PHASES)] + ["v(bk0)", "v(rst)", "v(rail)"]


# DECK

def deck(ctx):
    release = RAMP + RAIL_START + HOLD
    stop = release + RELEASE_EDGE + RUN_AFTER
    nets = ring.ring_nets("rail", start="rst")
    nets.update(ring._code_nets("ring", "b", BAND, "supply"))
    nets.update(ring._code_nets("ring", "f", FINE, "supply"))

    # Reset follows the supply up, as the logic's reset does, and the reference rises with it. The
    # supply node is not called vdd, because ngspice would take that name for the corner's parameter.
    return "\n".join([
        f"vsupply supply 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
        f"vrst rst 0 pwl(0 0 {RAMP:.4g} {{vdd}} {release:.4g} {{vdd}} {release + RELEASE_EDGE:.4g} 0)",
        f"iref supply iref pwl(0 0 {RAMP:.4g} {REFERENCE:.4g})",
        ring._instance("xvreg", "vreg", ring.vreg_nets("rail", "supply")),
        ring._instance("xbias", "bias", ring.bias_nets("supply")),
        ring._instance("xring", "ring", nets),
        # The clock buffers alone load the ring. The lane's delays, slicers and demuxes behind them cost
        # minutes a corner and moved ring_start_ns at tt by less than 0.01 ns.
        ring.buffer_load("supply"),
        "* No device bypass, because it moves the ring's period.",
        ".options klu",
        ".control",
        spice.WRITE,
        f"save {' '.join(PROBES)}",
        f"tran {STEP} {stop:.4g} 0 {MAX_STEP}",
        f"wrdata powerup.txt {' '.join(PROBES)}",
        ".endc",
    ])


# MEASUREMENT

def first_full_swing(t, v, low, high, after):
    """End of the first period after `after` in which v falls to low and rises to high.

    A period runs from one rising crossing of the level halfway between low and high to the next.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not low < high:
        raise ValueError(f"full swing needs low below high, got {low} and {high}")
    rising = measure.crossings(t, v, (low + high) / 2, +1)
    rising = rising[rising >= after]
    for begin, end in zip(rising[:-1], rising[1:]):
        window = (t >= begin) & (t <= end)
        if v[window].max() >= high and v[window].min() <= low:
            return float(end)
    raise ValueError(f"no period after {after:.4g} s swings from {low:.4g} to {high:.4g}")


def settle_time(t, v, band=RAIL_BAND, final=RAIL_FINAL):
    """Final level of v, the mean over its last `final` seconds, and the time after which v stays
    within band of it. A level still outside the band in those last seconds fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tail = t >= t[-1] - final
    if t[-1] - t[0] <= final or tail.sum() < 2:
        raise ValueError(f"a run of {t[-1] - t[0]:.4g} s leaves no final level over {final:.4g} s")
    level = float(v[tail].mean())
    if np.any(np.abs(v[tail] - level) > band * abs(level)):
        raise ValueError(f"the level leaves its {band:.0%} band within the last {final:.4g} s")
    return level, measure.time_within(t, v, level, band)


def release_time(t, reset, vdd):
    """Time at which reset falls through half of vdd after the supply has come up."""
    falling = measure.crossings(t, reset, vdd / 2, -1)
    if falling.size == 0:
        raise ValueError("reset is never released")
    return float(falling[0])


def figures(path, vdd):
    """Start-up figures of a power-up run's data file."""
    data = spice.read(path)
    missing = [name for name in PROBES if name not in data]
    if missing:
        raise spice.SimulationError(f"{path}: no {', '.join(missing)}")
    t = data["time"]
    try:
        release = release_time(t, data["v(rst)"], vdd)
        # The ring's start loads the rail, so the rail's level is read before the release.
        held = t < release
        rail, rail_up = settle_time(t[held], data["v(rail)"][held])
        ends = [first_full_swing(t, data[f"v(ph{k})"], LOW * rail, HIGH * rail, release) for k in range(PHASES)]
        period = ring.settled_period(t, data["v(bk0)"], vdd / 2, ring.KEPT)[0]
    except ValueError as error:
        raise spice.SimulationError(f"powerup: {error}") from None

    # the start switches' hold on stage 0's input pair just before the release
    held = (t >= release - 1e-9) & (t < release - RELEASE_EDGE)
    if not np.any(held):
        raise spice.SimulationError("powerup: no samples before the release")
    hold = data["v(ph4)"][held] - data["v(ph0)"][held]

    return {
        "ring_start_ns": (min(ends) - release) * 1e9,
        "ring_start_all_ns": (max(ends) - release) * 1e9,
        "ring_start_periods": (min(ends) - release) / period,
        "ring_start_hold_v": float(hold.min()),
        "ring_powerup_mhz": 1e-6 / period,
        "vreg_powerup_ns": rail_up * 1e9,
        "vreg_powerup_v": rail,
        "vreg_up_before_release_ns": (release - rail_up) * 1e9,
    }


def run(ctx):
    folder = spice.run(ctx, "powerup", deck(ctx))
    return figures(folder / "powerup.txt", ctx.vdd)
