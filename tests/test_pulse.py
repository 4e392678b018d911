import numpy as np
import pytest

from rxbench import channel, pulse, spice, transmitter
from rxbench.levels import UI

TAU = 200e-12


def frequencies(step=pulse.STEP, top=pulse.TOP):
    return np.arange(int(round(top / step)) + 1) * step


def single_pole(freq, tau=TAU, gain=1.0, delay=0.0):
    return gain * np.exp(-2j * np.pi * freq * delay) / (1 + 2j * np.pi * freq * tau)


def rc_in_time(t, tau=TAU):
    """RC driven by one transmitter symbol, stepped exactly over a fine grid of the PWL input."""
    times, share = transmitter.steering(np.array([1, 0]), UI, 1e-9)
    times = times - 1e-9
    fine = np.arange(-1e-9, t[-1], 0.05e-12)
    drive = pulse.OPEN_CIRCUIT * np.interp(fine, times, share, left=0.0)
    decay = np.exp(-np.diff(fine) / tau)
    out = np.zeros_like(fine)
    for k in range(1, fine.size):
        out[k] = drive[k - 1] + (out[k - 1] - drive[k - 1]) * decay[k - 1]
    return np.interp(t, fine, out)


# SINGLE POLE

def test_rc_gives_the_exponential_pulse():
    t, p = pulse.to_time(frequencies(), single_pole(frequencies()))
    window = (t > -0.5e-9) & (t < 5e-9)
    expected = rc_in_time(t[window])
    assert np.abs(p[window] - expected).max() < 0.005 * expected.max()
    # peak on the falling edge, 0.4 V (1 - exp(-T / tau)) less a little for the edges
    assert p.max() == pytest.approx(pulse.OPEN_CIRCUIT * (1 - np.exp(-UI / TAU)), rel=0.05)
    assert UI - transmitter.RAMP / 2 < t[np.argmax(p)] < UI


def test_rc_tail_decays_with_its_time_constant():
    t, p = pulse.to_time(frequencies(), single_pole(frequencies()))
    tail = (t > 1e-9) & (t < 2e-9)
    slope = np.polyfit(t[tail], np.log(p[tail]), 1)[0]
    assert -1 / slope == pytest.approx(TAU, rel=0.02)


def test_doubled_gain_doubles_the_pulse():
    freq = frequencies()
    _, once = pulse.to_time(freq, single_pole(freq))
    _, twice = pulse.to_time(freq, single_pole(freq, gain=2.0))
    assert np.allclose(twice, 2 * once, rtol=0, atol=1e-12)


def test_delay_shifts_the_pulse_exactly():
    freq = frequencies()
    t, p = pulse.to_time(freq, single_pole(freq))
    shift = 7
    delay = shift * (t[1] - t[0])
    _, later = pulse.to_time(freq, single_pole(freq, delay=delay))
    assert np.allclose(later, np.roll(p, shift), rtol=0, atol=1e-9 * p.max())
    _, back = pulse.to_time(freq, single_pole(freq, delay=delay), delay=delay)
    assert np.allclose(back, p, rtol=0, atol=1e-9 * p.max())


def test_edges_are_the_transmitter_ones():
    # numerical transform of the slope of one PWL edge from the transmitter, centred on 0
    times, share = transmitter.steering(np.array([1]), UI, 1e-9)
    times = times - 1e-9
    fine = np.linspace(times[1], times[-1], 20001)
    slope = np.gradient(np.interp(fine, times, share), fine)
    freq = np.array([0.0, 1e9, 3e9, 5e9])
    expected = [np.trapezoid(slope * np.exp(-2j * np.pi * f * fine), fine) for f in freq]
    assert np.allclose(pulse.edge_spectrum(freq), expected, atol=2e-3)
    assert np.ptp(np.interp([0.1, 0.9], share[1:], times[1:])) == pytest.approx(transmitter.EDGE, rel=1e-3)


# GARBLED INPUTS

@pytest.mark.parametrize("case, message", [
    ("uneven", "not uniform"),
    ("offset", "not 0"),
    ("short", "at least 16"),
    ("nan", "NaN"),
    ("length", "response points"),
    ("low", "stops too low"),
    ("zero", "zero everywhere"),
])
def test_garbled_responses_fail(case, message):
    freq = frequencies()
    h = single_pole(freq)
    if case == "uneven":
        freq = freq.copy()
        freq[5] += 1e6
    elif case == "offset":
        freq = freq + 1e6
    elif case == "short":
        freq, h = freq[:8], h[:8]
    elif case == "nan":
        h = h.copy()
        h[3] = np.nan
    elif case == "length":
        h = h[:-1]
    elif case == "low":
        freq = frequencies(top=1e9)
        h = np.ones(freq.size)
    elif case == "zero":
        h = np.zeros(freq.size)
    with pytest.raises(ValueError, match=message):
        pulse.to_time(freq, h)


def test_a_window_too_short_shows_before_the_symbol():
    t, p = pulse.to_time(frequencies(), single_pole(frequencies(), tau=20e-9))
    assert pulse.alias_share(t, p) > pulse.ALIAS_LIMIT
    t, p = pulse.to_time(frequencies(), single_pole(frequencies()))
    assert pulse.alias_share(t, p) < 3e-3


# CHANNEL DELAY

def test_bulk_delay_of_the_channel():
    assert pulse.bulk_delay() == pytest.approx(1e-9)


def test_bulk_delay_fails_on_a_missing_line(tmp_path):
    lines = channel.PATH.read_text().splitlines()
    broken = tmp_path / "channel.spice"
    broken.write_text("\n".join(line for line in lines if not line.startswith("Tbulk_vn")) + "\n")
    with pytest.raises(spice.SimulationError, match="six bulk-delay lines"):
        pulse.bulk_delay(broken)


def test_bulk_delay_fails_on_unequal_lines(tmp_path):
    text = channel.PATH.read_text().replace("Tbulk_vn vn8 gnd rx_vn gnd z0=50 td=1e-09", "Tbulk_vn vn8 gnd rx_vn gnd z0=50 td=2e-09")
    broken = tmp_path / "channel.spice"
    broken.write_text(text)
    with pytest.raises(spice.SimulationError, match="differ"):
        pulse.bulk_delay(broken)


# ANALYSIS OF A DECK'S FILES

def write_ac(path, freq, h, pad=None):
    columns = [freq, h.real, h.imag] + ([pad.real, pad.imag] if pad is not None else [])
    names = "frequency real(h) imag(h)" + (" real(g) imag(g)" if pad is not None else "")
    np.savetxt(path, np.column_stack(columns), header=names, comments=" ")


def synthetic_run(folder, tau_of=lambda code: TAU * (1 + code[0] / 8), crosstalk=0.05, bad_tail=None):
    """Files as the deck writes them, each code a single pole, the aggressors a fixed share."""
    freq = frequencies()
    (folder / "dc.dat").write_text(" v(si_p)-v(si_n) v(si_p)-v(si_n)\n 1.2e-3 1.2e-3\n")
    delay = pulse.bulk_delay()
    pad = 0.5 * np.exp(-2j * np.pi * freq * delay)
    for first in pulse.STAGE_CODES:
        for second in pulse.STAGE_CODES:
            code = (first, second)
            tau = 20e-9 if code == bad_tail else tau_of(code)
            h = single_pole(freq, tau, 1 + second / 4, delay)
            label = f"{first}{second}"
            write_ac(folder / f"v_{label}.dat", freq, h, pad if code == pulse.RATIO_CODE else None)
            if code in (pulse.RATIO_CODE, pulse.CROSS_CODE):
                for lane in pulse.AGGRESSORS:
                    write_ac(folder / f"{lane}_{label}.dat", freq, crosstalk * h,
                             crosstalk * pad if code == pulse.RATIO_CODE else None)
    return freq


def write_check(folder, pulses, gain):
    t = np.arange(0, pulse.CHECK_STOP, 5e-12)
    rise = gain * np.interp(t - pulse.CHECK_BIT - pulses.bulk_delay, pulses.t, pulses.victim[pulse.CHECK_CODE])
    settled = -0.25
    np.savetxt(folder / "check.dat", np.column_stack([t, settled + 2 * rise]), header="time v(si_p)-v(si_n)",
               comments=" ")


def test_analysis_of_a_synthetic_run(tmp_path):
    synthetic_run(tmp_path)
    t, expected = pulse.to_time(frequencies(), single_pole(frequencies(), TAU * (1 + 3 / 8), 1 + 3 / 4))
    reference = pulse.Pulses(t, {pulse.CHECK_CODE: expected}, {}, pulse.bulk_delay())
    write_check(tmp_path, reference, 0.9)
    pulses = pulse.analyse(tmp_path)
    assert len(pulses.victim) == 64
    assert np.allclose(pulses.victim[pulse.CHECK_CODE], expected, atol=1e-9)
    assert np.allclose(pulses.aggressor["a"][(5, 2)], 0.05 * pulses.victim[(5, 2)], atol=1e-9)
    assert pulses.checks["pulse_crosstalk_ratio_error_pct"] < 1e-6
    assert pulses.gain == pytest.approx(0.9, rel=1e-3)
    assert pulses.v_dc == pytest.approx(1.2e-3)
    assert pulses.checks["pulse_tran_error_pct"] == pytest.approx(10.0, rel=0.02)
    assert pulses.checks["pulse_tran_scaled_error_pct"] < 0.5


@pytest.mark.parametrize("code", [(0, 1), (6, 7)])
def test_analysis_fails_on_one_long_tail(tmp_path, code):
    # one code early and one late in the loop, so the worst is found wherever it lies
    synthetic_run(tmp_path, bad_tail=code)
    with pytest.raises(spice.SimulationError, match="window too short"):
        pulse.analyse(tmp_path)


@pytest.mark.parametrize("lane", pulse.AGGRESSORS)
def test_analysis_fails_when_the_aggressor_ratio_does_not_hold(tmp_path, lane):
    freq = synthetic_run(tmp_path)
    label = "".join(map(str, pulse.CROSS_CODE))
    write_ac(tmp_path / f"{lane}_{label}.dat", freq, 0.2 * single_pole(freq, TAU, 1, pulse.bulk_delay()))
    with pytest.raises(spice.SimulationError, match="differs from the ratio"):
        pulse.analyse(tmp_path)


def test_analysis_fails_on_a_missing_file(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "v_43.dat").unlink()
    with pytest.raises(spice.SimulationError, match="no data file"):
        pulse.analyse(tmp_path)


def test_analysis_fails_on_a_garbled_file(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "v_43.dat").write_text(" frequency real(h) imag(h)\n 0 1\n 5e7 1\n")
    with pytest.raises(spice.SimulationError):
        pulse.analyse(tmp_path)


# FIGURES

def test_figures_from_known_cursors():
    dt = UI / 32
    t = np.arange(-64, 1280 - 64) * dt
    victim = np.zeros_like(t)
    peak = 100
    for offset, value in ((-1, 0.05), (0, 0.2), (1, 0.06), (2, -0.02)):
        victim[peak + 32 * offset] = value
    victim = np.convolve(victim, np.ones(3) / 3, mode="same") * 3    # keep each cursor, widen it a sample
    aggressor = np.zeros_like(t)
    aggressor[peak - 16] = 0.01
    aggressor[peak + 16] = -0.004
    aggressor = np.convolve(aggressor, np.ones(3) / 3, mode="same") * 3
    pulses = pulse.Pulses(t, {(1, 2): victim}, {"a": {(1, 2): aggressor}, "b": {(1, 2): 2 * aggressor}}, 1e-9)
    figures = pulse.figures(pulses, (1, 2))
    assert figures["pulse_main_mv"] == pytest.approx(200)
    assert figures["pulse_isi_pct"] == pytest.approx(100 * 0.13 / 0.2)
    assert figures["crosstalk_a_mvpp"] == pytest.approx(28)
    assert figures["crosstalk_b_mvpp"] == pytest.approx(56)


# DECK TEXT

def test_chain_keeps_one_pad_load(ctx):
    text = pulse.chain(ctx, ctx.workdir).lower()
    assert "cpadp" not in text and "cpadn" not in text
    assert "xchannel tx_vp tx_vn tx_ap tx_an tx_bp tx_bn padp padn" in text
    assert text.count("iac_") == 6


def test_front_end_pads_only_where_asked(ctx):
    assert pulse.frontend.netlist(ctx).lower().count("cpad") == 2
    assert "cpad" not in pulse.frontend.netlist(ctx, pads=False).lower()


def test_deck_runs_every_code_and_the_checks(ctx):
    text = pulse.deck(ctx, ctx.workdir, ".nodeset v(si_p)=1.2")
    assert text.count("ac lin 121 0 6e+09") == 64 + 4
    assert text.count("wrdata v_") == 64 and text.count("wrdata a_") == 2 and text.count("wrdata b_") == 2
    assert ".nodeset v(si_p)=1.2" in text and "bypass" not in text
    assert text.count("tran ") == 1 and "alter iac_vp dc=0" in text


def test_transient_check_fails_on_a_short_run(tmp_path):
    synthetic_run(tmp_path)
    t, expected = pulse.to_time(frequencies(), single_pole(frequencies()))
    reference = pulse.Pulses(t, {pulse.CHECK_CODE: expected}, {}, pulse.bulk_delay())
    np.savetxt(tmp_path / "check.dat", np.column_stack([np.arange(50) * 5e-12, np.zeros(50)]),
               header="time v(si_p)-v(si_n)", comments=" ")
    with pytest.raises(spice.SimulationError, match="too short"):
        pulse.transient_check(tmp_path / "check.dat", reference)
