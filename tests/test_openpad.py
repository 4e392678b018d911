from pathlib import Path

import numpy as np
import pytest

from rxbench import openpad, spice

CASES = Path(__file__).resolve().parent / "cases" / "openpad"
T = np.arange(0, openpad.STOP, 1e-12)


def ring(start, tau, freq=5e9, amplitude=0.1):
    """A damped sine that starts at start, zero before it."""
    age = np.clip(T - start, 0, None)
    return np.where(T >= start, amplitude * np.exp(-age / tau) * np.sin(2 * np.pi * freq * age), 0.0)


def expected(tau, freq=5e9):
    # The first lobe peaks a quarter period after the kick. The envelope falls to a tenth of that lobe
    # at quarter + tau ln 10, and the last crossing comes within half a period before it. The residual
    # window opens on a lobe 20 ns + a quarter period after the kick.
    quarter = 0.25 / freq
    return {"ringdown": quarter + tau * np.log(10), "attenuation": 20 * 20e-9 / tau / np.log(10)}


# KICK RESPONSE

@pytest.mark.parametrize("tau", [1e-9, 4e-9])
def test_damped_sine_has_its_ringdown_and_residual(tau):
    response = openpad.kick_response(T, 0.58 + ring(1e-9, tau), 1e-9)
    assert response["peak"] == pytest.approx(0.1 * np.exp(-0.05e-9 / tau), rel=1e-3)
    assert response["ringdown"] == pytest.approx(expected(tau)["ringdown"], abs=0.1e-9)
    if tau > 2e-9:
        assert openpad.attenuation_db(response) == pytest.approx(expected(tau)["attenuation"], abs=0.05)


def test_sign_of_the_kick_does_not_matter():
    up = openpad.kick_response(T, ring(1e-9, 4e-9), 1e-9)
    down = openpad.kick_response(T, -ring(1e-9, 4e-9), 1e-9)
    assert up == pytest.approx(down)


def test_growing_ring_gives_negative_attenuation():
    growing = openpad.kick_response(T, ring(1e-9, -30e-9), 1e-9)
    assert openpad.attenuation_db(growing) < 0
    assert growing["ringdown"] == pytest.approx(openpad.RESIDUAL_AFTER, abs=0.1e-9)


def test_rest_level_is_taken_before_the_kick():
    response = openpad.kick_response(T, 1.2 + ring(5e-9, 4e-9), 5e-9)
    assert response["peak"] == pytest.approx(0.1, rel=2e-2)


def test_kick_without_rest_or_residual_window_fails():
    with pytest.raises(ValueError, match="rest"):
        openpad.kick_response(T, ring(0.0, 1e-9), 0.0)
    with pytest.raises(ValueError, match="residual"):
        openpad.kick_response(T, ring(30e-9, 1e-9), 30e-9)
    with pytest.raises(ValueError, match="no response"):
        openpad.kick_response(T, np.zeros(T.size), 1e-9)


# WORST OF THE TWO MODES

def modes(dm_tau, cm_tau):
    return {"time": T, "dm": ring(openpad.KICKS["dm"], dm_tau), "cm": 0.58 + ring(openpad.KICKS["cm"], cm_tau)}


@pytest.mark.parametrize("dm_tau, cm_tau", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_ring_figure_is_the_worse_mode_in_both_orders(dm_tau, cm_tau):
    figures = openpad.ring_figures(modes(dm_tau, cm_tau))
    assert figures["open_pad_ring_db"] == pytest.approx(expected(4e-9)["attenuation"], abs=0.05)
    assert figures["open_pad_ringdown_dm_ns"] == pytest.approx(1e9 * expected(dm_tau)["ringdown"], abs=0.1)
    assert figures["open_pad_ringdown_cm_ns"] == pytest.approx(1e9 * expected(cm_tau)["ringdown"], abs=0.1)
    slower = "cm" if cm_tau > dm_tau else "dm"
    assert figures["open_pad_ring_db"] == figures[f"open_pad_ring_{slower}_db"]


def test_missing_mode_fails():
    data = modes(1e-9, 1e-9)
    del data["cm"]
    with pytest.raises(ValueError, match="no cm"):
        openpad.ring_figures(data)


# KICK SOURCES

def test_kicks_carry_their_charge_and_sign():
    text = openpad.kick_source("ikickn", "padn", {"dm": -1, "cm": 1})
    values = [float(x) for x in text[text.index("pwl(") + 4:-1].split()]
    t, current = np.array(values[0::2]), np.array(values[1::2])
    for mode, sign in (("dm", -1), ("cm", 1)):
        start = openpad.KICKS[mode]
        inside = (t >= start - 1e-9) & (t <= start + 1e-9)
        charge = np.trapezoid(current[inside], t[inside])
        assert charge == pytest.approx(sign * openpad.KICK_AMPS * openpad.KICK_WIDTH, rel=1e-6)
    assert text.startswith("ikickn 0 padn dc 0 ac 1 ")


# COMMON-MODE IMPEDANCE

FREQ = np.logspace(6, np.log10(20e9), 431)


def test_resonance_peak_and_frequency():
    z = 270 / (1 + 3j * (FREQ / 3.1e9 - 3.1e9 / FREQ)) + 20
    peak, where = openpad.impedance_peak(FREQ, z)
    assert where == pytest.approx(3.1e9, rel=2e-3)
    assert peak == pytest.approx(290, rel=2e-3)


def test_falling_impedance_peaks_at_the_first_point():
    z = 20 / (1 + 1j * FREQ / 1e9)
    assert openpad.impedance_peak(FREQ, z) == pytest.approx((20.0, FREQ[0]), rel=1e-6)


def test_garbled_impedance_fails():
    with pytest.raises(ValueError):
        openpad.impedance_peak(FREQ, np.where(FREQ > 1e9, np.nan, 1.0))
    with pytest.raises(ValueError):
        openpad.impedance_peak(FREQ[::-1], np.ones(FREQ.size))


# DATA FILES

def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    np.savetxt(folder / name, rows, header=" ".join(names), comments=" ")


def good_folder(folder):
    write(folder, "operating.txt", {"incm": np.array([0.58])})
    z = 270 / (1 + 3j * (FREQ / 3.1e9 - 3.1e9 / FREQ)) + 20
    write(folder, "zcm.txt", {"frequency": FREQ, "real(zcm)": z.real, "imag(zcm)": z.imag})
    data = modes(1e-9, 4e-9)
    write(folder, "kick.txt", {"time": T[::10], "dm": data["dm"][::10], "cm": data["cm"][::10]})


def test_files_give_every_figure(tmp_path):
    good_folder(tmp_path)
    figures = openpad.figures(tmp_path)
    assert figures["open_pad_input_cm_v"] == pytest.approx(0.58)
    assert figures["tia_zin_cm_peak_ghz"] == pytest.approx(3.1, rel=2e-3)
    assert figures["tia_zin_cm_dc_ohm"] == pytest.approx(20, rel=1e-2)
    assert figures["open_pad_ring_db"] == pytest.approx(expected(4e-9)["attenuation"], abs=0.3)


@pytest.mark.parametrize("name", ["operating.txt", "zcm.txt", "kick.txt"])
def test_missing_file_fails(tmp_path, name):
    good_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(spice.SimulationError, match="no data file"):
        openpad.figures(tmp_path)


def test_garbled_kick_file_fails(tmp_path):
    good_folder(tmp_path)
    (tmp_path / "kick.txt").write_text((CASES / "kick_garbled.txt").read_text())
    with pytest.raises(ValueError):
        openpad.figures(tmp_path)
