import numpy as np
import pytest

from rxbench import channel, spice

# tolerance of the transient pulse response against the inverse FFT of S21, a share of the peak
PULSE_TOLERANCE = 0.01
PULSE = (1e-9, 100e-12, 400e-12)


def sdd21(ctx, name, drive, freq=1e9):
    return channel.sdd21(ctx, name, drive, f"lin 1 {freq:g} {freq:g}")[1][0]


def db(x):
    return 20 * np.log10(abs(x))


def test_loss_at_1ghz(ctx):
    assert -db(sdd21(ctx, "thru", "v")) == pytest.approx(14.0, abs=0.5)


@pytest.mark.parametrize("drive", ["a", "b"])
def test_fext_at_1ghz(ctx, drive):
    assert db(sdd21(ctx, f"fext_{drive}", drive)) == pytest.approx(-32.0, abs=1.0)


def test_fext_far_below_thru_at_low_frequency(ctx):
    # crosstalk rises with frequency, so it must be well down at 50 MHz
    assert db(sdd21(ctx, "fext_low", "a", 50e6)) < -45.0


def test_return_loss_holds_100_ohm(ctx):
    body = channel.bench("v") + f"""
.control
{spice.WRITE}
ac dec 20 10e6 1e9
let vin = v(tx_vp)-v(tx_vn)
wrdata rl.dat real(vin) imag(vin)
.endc
"""
    data = spice.read(spice.run(ctx, "return_loss", body) / "rl.dat")
    columns = list(data)
    s11 = 2 * (data[columns[1]] + 1j * data[columns[2]]) - 1
    assert db(s11).max() < -20.0         # at least 20 dB of return loss


def test_pulse_response_matches_s21(ctx):
    period = 40e-9
    points = 1001
    body = channel.bench("v", pulse=PULSE) + f"""
.control
{spice.WRITE}
ac lin {points} 0 {(points - 1) / period:g}
let h = {channel.RESPONSE}
wrdata ac.dat real(h) imag(h)
tran 2p {period:g} 0 2p
let pulse = {channel.RESPONSE}
wrdata tran.dat pulse
.endc
"""
    folder = spice.run(ctx, "pulse", body)
    ac = spice.read(folder / "ac.dat")
    columns = list(ac)
    freq, h = ac[columns[0]], ac[columns[1]] + 1j * ac[columns[2]]
    tran = spice.read(folder / "tran.dat")
    t, expected = channel.trapezoid_response(freq, h, *PULSE)
    measured = np.interp(t, tran["time"], tran["pulse"])

    peak = expected.max()
    assert 0.15 < peak < 0.30        # 0.5 V of long run behind 14 dB at 1 GHz
    assert abs(h[0]) == pytest.approx(0.5, rel=1e-3)
    assert np.abs(measured - expected).max() < PULSE_TOLERANCE * peak
    # the bulk delay puts the peak between 1 and 3 ns after the pulse
    assert 1e-9 < t[np.argmax(measured)] - PULSE[0] < 3e-9


def test_missing_channel_fails(ctx, tmp_path):
    with pytest.raises(spice.SimulationError, match="no channel netlist"):
        channel.bench("v", path=tmp_path / "absent.spice")


@pytest.mark.parametrize("garble", ["truncate", "ports", "header"])
def test_garbled_channel_fails(ctx, tmp_path, garble):
    lines = channel.PATH.read_text().splitlines()
    if garble == "truncate":
        lines = lines[: len(lines) // 2]
    elif garble == "ports":
        lines = [line.replace(" rx_vp rx_vn ", " rx_vn rx_vp ") for line in lines]
    else:
        lines = lines[1:]
    broken = tmp_path / "channel.spice"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError):
        channel.bench("v", path=broken)


def test_garbled_value_fails_in_ngspice(ctx, tmp_path):
    text = channel.PATH.read_text().splitlines()
    text = [line if not line.startswith("Rskin_vp_3h") else line.rsplit(" ", 1)[0] + " abc" for line in text]
    broken = tmp_path / "channel.spice"
    broken.write_text("\n".join(text) + "\n")
    body = channel.bench("v", path=broken) + "\n.control\nac lin 1 1g 1g\n.endc"
    with pytest.raises(spice.SimulationError):
        spice.run(ctx, "garbled", body)


def test_bench_rejects_unknown_lane():
    with pytest.raises(ValueError):
        channel.bench("c")


def test_trapezoid_response_known_answer():
    # a flat H of 0.5 gives back the trapezoid at half height
    period, points = 20e-9, 2001
    freq = np.arange(points) / period
    t, v = channel.trapezoid_response(freq, np.full(points, 0.5), 2e-9, 100e-12, 400e-12)
    assert v.max() == pytest.approx(0.5, rel=0.02)
    high = t[v > 0.25]
    assert high.min() == pytest.approx(2.05e-9, abs=20e-12)
    assert high.max() == pytest.approx(2.55e-9, abs=20e-12)
