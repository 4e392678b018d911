import subprocess
from pathlib import Path

import numpy as np
import pytest

from rxbench import measure
from rxbench.prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model" / "single_cursor.txt"
BUILD = ROOT / "build" / "model"
SOURCES = ["model_params", "tx_model", "channel_frontend", "slicer_model", "delay_model", "ring_model",
           "demux_model", "lane_model"]
UI = 500e-12
MAIN = 0.1                     # V, the single cursor of the case


# BUILD AND RUN

@pytest.fixture(scope="module")
def harness():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: BUILD / name / f"V{name}_tb" for name in ("eye", "ring", "slicer", "lane", "monitor")}


def run(binary, *args, fail=False):
    result = subprocess.run([str(binary), *map(str, args)], capture_output=True, text=True, timeout=120)
    if fail:
        assert result.returncode != 0, result.stdout
        return result.stdout + result.stderr
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def variant(tmp_path, name, replace=None, drop=None, add=None):
    """Copy of the case with whole lines replaced by name, one dropped, or one added."""
    lines = []
    for line in CASE.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key == drop:
            continue
        if replace and key in replace:
            line = f"{key} {replace[key]}"
        lines.append(line)
    if add:
        lines.append(add)
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def values(name):
    for line in CASE.read_text().splitlines():
        if line.split()[:1] == [name]:
            return np.array([float(value) for value in line.split("#")[0].split()[1:]])
    raise KeyError(name)


def wave(harness, tmp_path, params, label, bits=64, extra=()):
    out = tmp_path / f"{label}.txt"
    run(harness["eye"], f"+params={params}", f"+bits={bits}", "+start_s=20e-9", f"+out={out}", *extra)
    header, rows = {}, []
    for line in out.read_text().splitlines():
        words = line.split()
        if words[0] == "#":
            header[words[1]] = words[2]
        else:
            rows.append([float(words[0]), float(words[1])])
    rows = np.array(rows)
    bits = np.array([int(bit) for bit in header["bits"]])
    return rows[:, 0], rows[:, 1], float(header["first_bit_s"]) + float(header["crossing_s"]), bits


def eye(harness, tmp_path, params, label, extra=()):
    t, v, first, bits = wave(harness, tmp_path, params, label, extra=extra)
    return measure.eye(t, v, UI, first, bits)


# EYE HARNESS

def test_single_cursor_gives_its_eye_height(harness, tmp_path):
    result = eye(harness, tmp_path, CASE, "single")
    assert result["height"] == pytest.approx(2 * MAIN, abs=1e-9)
    assert 0.85 < result["width_ui"] <= 1.0


def test_eye_bits_are_prbs7_from_the_first_bit_after_start(harness, tmp_path):
    _, _, first, bits = wave(harness, tmp_path, CASE, "bits")
    assert first == pytest.approx(20e-9 + 475e-12, abs=1e-15)
    assert np.array_equal(bits, prbs(7, 40 + 64)[40:])


def payload(seed, count):
    state, bits = seed, []
    while len(bits) < count:
        state = (state * 1664525 + 1013904223) % 2**32
        bits += [(state >> (24 + k)) & 1 for k in range(8)]
    return np.array(bits[:count])


@pytest.mark.parametrize("pattern, expected", [
    ("prbs31", prbs(31, 40 + 64)[40:]),
    ("payload", payload(5, 40 + 64)[40:]),
])
def test_victim_patterns(harness, tmp_path, pattern, expected):
    seed = "+tx_seed=5" if pattern == "payload" else "+tx_seed=2147483647"
    _, _, _, bits = wave(harness, tmp_path, CASE, pattern, extra=[f"+pattern={pattern}", seed])
    assert np.array_equal(bits, expected)


def test_faster_transmitter_has_a_shorter_ui(harness, tmp_path):
    out = tmp_path / "fast.txt"
    run(harness["eye"], f"+params={CASE}", "+bits=16", "+tx_ppm=1000", f"+out={out}")
    ui = float(out.read_text().splitlines()[0].split()[2])
    assert ui == pytest.approx(UI / 1.001, rel=1e-9)


def test_stopped_victim_holds_its_last_bit(harness, tmp_path):
    t, v, _, _ = wave(harness, tmp_path, CASE, "stop", extra=["+stop_at_us=0.03"])
    held = v[t > 30e-9 + 1.1e-9]
    assert abs(held[0]) == pytest.approx(MAIN, abs=1e-12)
    assert np.all(held == held[0])
    assert np.ptp(v[t < 30e-9]) == pytest.approx(2 * MAIN, abs=1e-12)


def test_doubled_pulse_doubles_the_eye(harness, tmp_path):
    pulse = values("pulse_victim")
    pulse[20] = pulse[21] = 0.03           # a post-cursor over the next UI's first 100 ps
    pulse = np.concatenate([pulse, [0.03] * 8, [0.0]])
    single = variant(tmp_path, "isi", {"pulse_victim": " ".join(map(str, pulse))})
    double = variant(tmp_path, "isi_double", {"pulse_victim": " ".join(map(str, 2 * pulse))})
    height = eye(harness, tmp_path, single, "isi")["height"]
    assert height == pytest.approx(2 * (MAIN - 0.03), abs=1e-9)
    assert eye(harness, tmp_path, double, "isi_double")["height"] == pytest.approx(2 * height, abs=1e-9)


def test_silent_aggressor_changes_nothing(harness, tmp_path):
    _, base, _, _ = wave(harness, tmp_path, CASE, "seeds_default")
    _, other, _, _ = wave(harness, tmp_path, CASE, "seeds_other", extra=["+aggressor_seeds=11,22"])
    assert np.array_equal(base, other)

    loud = variant(tmp_path, "loud", {"pulse_aggressor_b": "0 0 0 0 0.02 0.02 0.02 0"})
    _, first, _, _ = wave(harness, tmp_path, loud, "loud_default")
    _, second, _, _ = wave(harness, tmp_path, loud, "loud_other", extra=["+aggressor_seeds=11,22"])
    assert np.max(np.abs(first - base)) == pytest.approx(0.02, abs=1e-9)
    assert not np.array_equal(first, second)


def test_mute_leaves_the_residual(harness, tmp_path):
    t, v, first, bits = wave(harness, tmp_path, CASE, "muted", extra=["+mute"])
    assert set(np.round(v[t > first] * 1e9).astype(int)) == {-50000, 50000}


# SLICER

def threshold(harness, slicer, trim, params=CASE):
    figures = run(harness["slicer"], f"+params={params}", f"+slicer={slicer}", f"+trim={trim}")
    return figures["threshold_after_zero_v"], figures["threshold_after_one_v"]


@pytest.mark.parametrize("slicer, offset", [(3, 4e-3), (6, -7e-3), (8, 2.5e-3)])
def test_trim_moves_the_threshold_by_its_sign(harness, slicer, offset):
    step, hysteresis = 2e-3, 1e-3
    for trim in (20, -20):
        after_zero, after_one = threshold(harness, slicer, trim)
        assert after_zero == pytest.approx(offset + trim * step + hysteresis, abs=1e-6)
        assert after_one == pytest.approx(offset + trim * step - hysteresis, abs=1e-6)


def test_offset_override_replaces_the_file(harness):
    figures = run(harness["slicer"], f"+params={CASE}", "+slicer=5", "+trim=0",
                  "+offsets_mv=0,0,0,0,0,12.5,0,0,0")
    assert figures["offset_v"] == pytest.approx(12.5e-3, abs=1e-6)
    monitor = run(harness["slicer"], f"+params={CASE}", "+slicer=8", "+trim=0", "+offsets_mv=0,0,0,0,0,0,0,0,-3")
    assert monitor["offset_v"] == pytest.approx(-3e-3, abs=1e-6)
    assert "takes nine values, got 8" in run(harness["slicer"], f"+params={CASE}", "+slicer=0", "+trim=0",
                                             "+offsets_mv=0,0,0,0,0,0,0,0", fail=True)


def ones_fraction(harness, params, level):
    return run(harness["slicer"], f"+params={params}", "+slicer=3", f"+level_v={level}", "+trials=4000")["ones_fraction"]


def test_noise_has_the_fitted_sigma(harness, tmp_path):
    noisy = variant(tmp_path, "noisy", {"slicer_noise_v": "1e-3", "slicer_hysteresis_v": "0"})
    assert ones_fraction(harness, noisy, 4e-3 + 1e-3) == pytest.approx(0.8413, abs=0.025)
    assert ones_fraction(harness, noisy, 4e-3 - 2e-3) == pytest.approx(0.0228, abs=0.015)


def test_input_inside_the_sensitivity_is_decided_by_noise(harness, tmp_path):
    blunt = variant(tmp_path, "blunt", {"slicer_noise_v": "1e-3", "slicer_hysteresis_v": "0",
                                        "slicer_sensitivity_v": "5e-3"})
    assert ones_fraction(harness, blunt, 4e-3 + 3e-3) == pytest.approx(0.5, abs=0.04)
    assert ones_fraction(harness, blunt, 4e-3 + 6e-3) > 0.99


# RING AND DELAY

def table_frequency(band, fine):
    low, high = values("ring_low_hz")[band], values("ring_high_hz")[band]
    weights = {7: values_line(7), 8: values_line(8)}
    if band not in weights:
        return low + (high - low) * fine / 255
    values_of_band = weights[band]
    return (low + sum(weight for bit, weight in enumerate(values_of_band[:8]) if fine >> bit & 1)
            + values_of_band[8] * fine**2)


def values_line(band):
    for line in CASE.read_text().splitlines():
        words = line.split("#")[0].split()
        if words[:2] == ["ring_weight_hz", str(band)]:
            return [float(value) for value in words[2:]]
    raise KeyError(band)


@pytest.mark.parametrize("band, fine", [(7, 181), (8, 127), (8, 128), (3, 100), (15, 255)])
def test_ring_period_follows_the_table(harness, band, fine):
    figures = run(harness["ring"], f"+params={CASE}", f"+band={band}", f"+fine={fine}")
    assert figures["period_s"] * table_frequency(band, fine) == pytest.approx(1.0, abs=1e-6)


def test_halved_fine_msb_folds_the_ring_back(harness):
    below = run(harness["ring"], f"+params={CASE}", "+band=8", "+fine=127")["frequency_hz"]
    above = run(harness["ring"], f"+params={CASE}", "+band=8", "+fine=128")["frequency_hz"]
    assert above < below


@pytest.mark.parametrize("start, step, units", [(127, 128, 128), (128, 127, 127), (144, 145, 1)])
def test_a_fine_step_moves_the_phase_by_its_units_switched_on(harness, tmp_path, start, step, units):
    kicked = variant(tmp_path, "kicked", {"ring_kick_ui_per_unit": "0.002"})
    args = ["+band=7", f"+fine={start}", "+step_cycle=20", f"+step_fine={step}", "+cycles=200"]
    plain = run(harness["ring"], f"+params={CASE}", *args)
    moved = run(harness["ring"], f"+params={kicked}", *args)
    # both end on the same edge at the new code's frequency, the kicked ring 0.002 UI a unit earlier,
    # to within the 1 fs time step
    ui = 0.25 / table_frequency(7, step)
    assert (plain["last_edge_s"] - moved["last_edge_s"]) / ui == pytest.approx(0.002 * units, abs=1e-5)
    assert moved["period_s"] < plain["period_s"]


def test_a_ring_without_its_fine_step_gain_fails(harness, tmp_path):
    output = run(harness["ring"], f"+params={variant(tmp_path, 'no_kick', drop='ring_kick_ui_per_unit')}",
                 "+band=7", "+fine=100", fail=True)
    assert "ring_kick_ui_per_unit is missing" in output


@pytest.mark.parametrize("end, drift_ppm", [("least", -15000), ("greatest", 12000)])
def test_ring_holds_at_an_end_of_its_drift(harness, end, drift_ppm):
    figures = run(harness["ring"], f"+params={CASE}", "+band=7", "+fine=181", f"+drift={end}")
    assert figures["frequency_hz"] == pytest.approx(table_frequency(7, 181) * (1 + drift_ppm * 1e-6), rel=1e-9)


def test_ring_drift_ends_are_read_only_when_asked_for(harness, tmp_path):
    params = variant(tmp_path, "no_drift", drop="ring_drift_ppm")
    figures = run(harness["ring"], f"+params={params}", "+band=7", "+fine=181")
    assert figures["period_s"] * table_frequency(7, 181) == pytest.approx(1.0, abs=1e-6)
    assert "ring_drift_ppm is missing" in run(harness["ring"], f"+params={params}", "+drift=least", fail=True)
    swapped = variant(tmp_path, "swapped", {"ring_drift_ppm": "12000 -15000"})
    assert "least drift above its greatest" in run(harness["ring"], f"+params={swapped}", "+drift=greatest", fail=True)


def test_delay_code_moves_only_the_data_clocks(harness):
    middle = run(harness["ring"], f"+params={CASE}", "+band=8", "+fine=0", "+delay=64")
    early = run(harness["ring"], f"+params={CASE}", "+band=8", "+fine=0", "+delay=24")
    ui = 0.25 / 500e6
    assert middle["edge_clock_0_ui"] == pytest.approx(0.5, abs=1e-6)
    assert early["edge_clock_0_ui"] == pytest.approx(0.5 + 40 * 5e-12 / ui, abs=1e-6)
    assert early["data_clock_1_ui"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("delay, monitor_delay, at_ui", [(64, 64, 0.0), (64, 24, -0.4), (24, 64, 0.4), (100, 100, 0.0)])
def test_monitor_clock_follows_its_own_delay_code(harness, delay, monitor_delay, at_ui):
    # 5 ps a code at 500 MHz, against data clock 0
    figures = run(harness["ring"], f"+params={CASE}", "+band=8", "+fine=0", f"+delay={delay}",
                  f"+monitor_delay={monitor_delay}")
    assert figures["monitor_clock_ui"] == pytest.approx(at_ui, abs=1e-6)
    assert figures["data_clock_1_ui"] == pytest.approx(1.0, abs=1e-6)


# LANE

def lane(harness, *args):
    # band 8 at fine 0 runs at exactly 500 MHz, the transmitter's rate at 0 ppm
    return run(harness["lane"], f"+params={CASE}", "+band=8", "+fine=0", "+limit_us=2", "+settle_us=0.5", *args)


def test_lane_recovers_prbs7_and_reports_its_phase(harness):
    start = lane(harness, "+tx_phase_ui=0")
    assert start["bit_errors"] == 0 and start["bits_checked"] > 2000
    later = lane(harness, "+tx_phase_ui=0.2")
    shift = later["phase_error_mean_ui"] - start["phase_error_mean_ui"]
    assert (shift + 0.5) % 1.0 - 0.5 == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("delay, same, after", [(114, 1.0, 0.5), (14, 0.5, 1.0)])
def test_edge_bits_sit_between_their_data_bits(harness, delay, same, after):
    # Half a UI of delay either way puts the data clocks on the edge clocks, so eq[k] repeats
    # dq[k] when they are late and dq[k + 1] when they are early.
    figures = lane(harness, f"+delay={delay}")
    assert figures["edge_equals_bit_before"] / figures["bits_checked"] == pytest.approx(same, abs=0.05)
    assert figures["edge_equals_bit_after"] / figures["bits_checked"] == pytest.approx(after, abs=0.05)


def test_phase_step_makes_the_edge_clocks_early(harness):
    plain = lane(harness)["phase_error_mean_ui"]
    stepped = lane(harness, "+step_at_us=0.3", "+step_ui=0.25")["phase_error_mean_ui"]
    assert (stepped - plain + 0.5) % 1.0 - 0.5 == pytest.approx(-0.25, abs=1e-6)


# MONITOR SLICER
# A post-cursor of half the cursor over the next UI gives ones of 150 and 50 mV and zeros of -50
# and -150 mV where data slicer 0 samples, which is 10 ps into the cursor at the middle code.

def postcursor(tmp_path):
    pulse = " ".join(["0"] * 10 + ["0.1"] * 10 + ["0.05"] * 10 + ["0", "0"])
    return variant(tmp_path, "postcursor", {"pulse_victim": pulse})


def monitor(harness, params, *args):
    figures = run(harness["monitor"], f"+params={params}", "+band=8", "+fine=0", "+limit_us=2", "+settle_us=0.5",
                  *args)
    assert figures["bit_errors"] == 0 and figures["monitor_compared"] > 700
    assert figures["monitor_ones"] > 300 and figures["monitor_zeros"] > 300
    return figures


@pytest.mark.parametrize("delay", [64, 100])
def test_monitor_at_the_data_codes_agrees_with_data_slicer_0(harness, tmp_path, delay):
    figures = monitor(harness, postcursor(tmp_path), f"+delay={delay}")
    assert figures["monitor_delay"] == delay and figures["monitor_trim"] == 0
    assert figures["monitor_ones_differ"] == 0 and figures["monitor_zeros_differ"] == 0


@pytest.mark.parametrize("steps, ones, zeros", [(30, True, False), (-30, False, True)])
def test_monitor_trim_off_the_data_trim_misses_one_side(harness, tmp_path, steps, ones, zeros):
    # 30 steps of 2 mV put the threshold past the 50 mV bits of one side only
    figures = monitor(harness, postcursor(tmp_path), f"+trim_steps={steps}")
    assert (figures["monitor_ones_differ"] > 0) == ones
    assert (figures["monitor_zeros_differ"] > 0) == zeros
    assert figures["monitor_ones_differ"] + figures["monitor_zeros_differ"] < figures["monitor_compared"] / 2


def test_early_monitor_decides_the_bit_before(harness, tmp_path):
    # 40 codes (200 ps) early samples the previous bit's cursor, so the monitor disagrees with data
    # slicer 0 wherever two bits differ, and mq still pairs with dq[0] and dq[4] of its own ring cycle.
    figures = monitor(harness, postcursor(tmp_path), "+delay_steps=-40")
    assert figures["monitor_delay"] == 24
    assert figures["monitor_ones_differ"] > 0 and figures["monitor_zeros_differ"] > 0
    assert figures["monitor_equals_bit_before"] == figures["monitor_compared"]


def test_monitor_later_than_the_word_stops_the_model(harness, tmp_path):
    delays = [180e-12 + 5e-12 * code for code in range(127)] + [5e-9]
    params = variant(tmp_path, "late_code", {"delay_s": " ".join(map(str, delays))})
    output = run(harness["monitor"], f"+params={params}", "+band=8", "+fine=0", "+limit_us=0.5", "+delay_steps=63",
                 fail=True)
    assert "monitor's decisions of word" in output


def test_lane_stops_on_a_ctle_code_other_than_the_pulses(harness):
    assert "fitted at 2 5" in run(harness["lane"], f"+params={CASE}", "+ctle1=3", "+limit_us=0.1", fail=True)


# INPUTS THAT MUST FAIL

def test_missing_parameter_file_fails(harness, tmp_path):
    assert "no parameter file" in run(harness["eye"], f"+out={tmp_path / 'x.txt'}", fail=True)
    assert "cannot read" in run(harness["eye"], f"+params={tmp_path / 'none.txt'}", f"+out={tmp_path / 'x.txt'}",
                                fail=True)


@pytest.mark.parametrize("change, message", [
    ({"replace": {"ui_s": "5e-10x"}}, "not a number"),
    ({"replace": {"delay_s": " ".join(["5e-10"] * 127)}}, "takes 128 values"),
    ({"add": "ring_low_hz_extra 1"}, "unknown parameter"),
    ({"add": "v_dc 0"}, "given twice"),
    ({"add": "ring_weight_hz 16 1 1 1 1 1 1 1 1 0"}, "not a new band"),
    ({"drop": "slicer_noise_v"}, "slicer_noise_v is missing"),
    ({"drop": "pulse_victim"}, "pulse_victim is missing"),
    ({"replace": {"ring_drift_ppm": "-15000"}}, "ring_drift_ppm takes 2 values, got 1"),
    ({"replace": {"slicer_offset_v": " ".join(["0"] * 8)}}, "slicer_offset_v takes 9 values, got 8"),
])
def test_bad_parameter_file_fails(harness, tmp_path, change, message):
    params = variant(tmp_path, "bad", **change)
    assert message in run(harness["lane"], f"+params={params}", "+limit_us=0.1", fail=True)


# ICARUS

def icarus(tmp_path, top, names):
    binary = tmp_path / f"{top}.vvp"
    sources = [ROOT / "model" / f"{name}.sv" for name in names] + [ROOT / "model" / "harness" / f"{top}.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def test_victim_jitter_has_the_fitted_rms(tmp_path):
    binary = icarus(tmp_path, "tx_tb", ["model_params", "tx_model"])
    jittered = variant(tmp_path, "jittered", {"tx_jitter_rms_s": "2e-12"})
    figures = run("vvp", "-n", binary, f"+params={jittered}")
    assert figures["jitter_rms_s"] == pytest.approx(2e-12, rel=0.05)
    assert abs(figures["jitter_mean_s"]) < 0.2e-12
    assert run("vvp", "-n", binary, f"+params={CASE}")["jitter_rms_s"] == 0.0


def test_icarus_gives_the_verilator_eye(harness, tmp_path):
    binary = icarus(tmp_path, "eye_tb", SOURCES)
    out = {}
    for name, command in (("icarus", ["vvp", "-n", str(binary)]), ("verilator", [str(harness["eye"])])):
        out[name] = tmp_path / f"{name}.txt"
        subprocess.run(command + [f"+params={CASE}", "+bits=16", f"+out={out[name]}"], check=True,
                       capture_output=True)
    # the two round a delay of half a femtosecond differently
    first, second = (np.loadtxt(out[name]) for name in ("icarus", "verilator"))
    assert first.shape == second.shape
    assert np.max(np.abs(first - second)) < 1e-5
