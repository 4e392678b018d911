import numpy as np
import pytest

from rxbench import measure, spice, tia


# CLOSED-LOOP BANDWIDTH

FREQ = np.logspace(6, 10.5, 181)


def test_bandwidth_of_one_pole():
    h = 200.0 / (1 + 1j * FREQ / 3e9)
    assert measure.bandwidth_hz(FREQ, h) == pytest.approx(3e9, rel=5e-3)


def test_bandwidth_of_second_order_butterworth():
    s = 1j * FREQ / 4e9
    h = 1 / (s**2 + np.sqrt(2) * s + 1)
    assert measure.bandwidth_hz(FREQ, h) == pytest.approx(4e9, rel=5e-3)


def test_bandwidth_takes_first_fall_after_peaking():
    s = 1j * FREQ / 2e9
    h = 1 / (s**2 + 0.5 * s + 1)
    # |h| = 1/sqrt((1 - x^2)^2 + 0.25 x^2) reaches 1/sqrt(2) at x^2 = 0.875 + sqrt(0.875^2 + 1)
    expected = 2e9 * np.sqrt(0.875 + np.sqrt(0.875**2 + 1))
    assert measure.bandwidth_hz(FREQ, h) == pytest.approx(expected, rel=5e-3)


def test_bandwidth_drop_is_relative_to_first_point():
    h = 0.01 / (1 + 1j * FREQ / 1e9)
    assert measure.bandwidth_hz(FREQ, h, drop_db=6.0) == pytest.approx(1e9 * np.sqrt(10 ** 0.6 - 1), rel=5e-3)


def test_bandwidth_rejects_bad_input():
    with pytest.raises(ValueError, match="never falls"):
        measure.bandwidth_hz(FREQ, np.ones(FREQ.size))
    with pytest.raises(ValueError, match="points against"):
        measure.bandwidth_hz(FREQ, np.ones(FREQ.size - 1))
    with pytest.raises(ValueError, match="increasing"):
        measure.bandwidth_hz(FREQ[::-1], 1 / (1 + 1j * FREQ / 3e9))
    with pytest.raises(ValueError, match="NaN"):
        measure.bandwidth_hz(FREQ, np.where(FREQ > 1e9, np.nan, 1.0))
    with pytest.raises(ValueError, match="not numeric"):
        measure.bandwidth_hz(FREQ, ["garbled"] * FREQ.size)


# FEEDBACK RESISTORS FOUND BY THEIR NETS

EXTRACTED = """\
.subckt ctle inp inn outp outn vss
X9 fop inp vss sky130_fd_pr__res_high_po w=1 l=1
.ends
.subckt tia inp inn outp outn ibias vdd vss
X0 inp fop vss sky130_fd_pr__res_high_po
+ w=5.3 l=0.65
X1 fon inn vss sky130_fd_pr__res_high_po w=5.3 l=0.65 $ first finger
X2 fon inn vss sky130_fd_pr__res_high_po w=5.3 l=0.65
X3 drn gp vss sky130_fd_pr__res_high_po w=2 l=0.8
X4 fop inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 fop inp 1.2f
C1 fop vss 3.4f
.ends tia
"""


def test_feedback_resistors_by_nets():
    _, found = tia.feedback_resistors(EXTRACTED)
    assert [statement.split()[0] for _, _, statement in found] == ["X0", "X1", "X2"]
    first, last, statement = found[0]
    assert (first, last) == (4, 5)
    assert "w=5.3 l=0.65" in statement


def test_missing_feedback_resistor_fails():
    without = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X1", "X2")))
    with pytest.raises(spice.SimulationError, match="fon and inn"):
        tia.feedback_resistors(without)
    with pytest.raises(spice.SimulationError, match="subckt tia"):
        tia.feedback_resistors(EXTRACTED.replace(".subckt tia", ".subckt other"))


def test_length_is_scaled_alone():
    assert tia._scaled("x w=5.3 l=0.65 nf=1", "l", 1.4) == "x w=5.3 l=0.91 nf=1"
    assert tia._scaled("x W=5.3 L=0.65u", "l", 2) == "x W=5.3 L=1.3u"
    with pytest.raises(spice.SimulationError, match="no l="):
        tia._scaled("x w=5.3", "l", 2)


def test_length_scale_counts_the_heads():
    # 60 ohm of heads and 60 ohm of body: 20 % more resistance needs 40 % more body
    scales = np.linspace(0.2, 2.6, 49)
    ohms = 60 + 60 * scales
    assert tia.length_scale(scales, ohms, 1.2) == pytest.approx(1.4, abs=1e-9)
    assert tia.length_scale(scales, ohms, 0.8) == pytest.approx(0.6, abs=1e-9)


def test_length_scale_rejects_bad_input():
    scales = np.linspace(0.2, 2.6, 49)
    with pytest.raises(ValueError, match="outside"):
        tia.length_scale(scales, 100 + scales, 1.2)
    with pytest.raises(ValueError, match="rise with length"):
        tia.length_scale(scales, 100 - scales, 1.2)
    with pytest.raises(ValueError, match="rise with length"):
        tia.length_scale(scales, np.where(scales > 1, np.nan, scales), 1.2)
    with pytest.raises(ValueError, match="equal count"):
        tia.length_scale(scales, scales[:-1], 1.2)


def test_plain_resistors_are_stepped_and_nothing_else(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace(
        "X0 inp fop vss sky130_fd_pr__res_high_po\n+ w=5.3 l=0.65", "R0 inp fop 118").replace(
        "X1 fon inn vss sky130_fd_pr__res_high_po w=5.3 l=0.65 $ first finger", "R1 fon inn 0.236k").replace(
        "X2 fon inn vss sky130_fd_pr__res_high_po w=5.3 l=0.65\n", ""))
    ctx = spice.Context("tt", 1.8, 27.0, tmp_path / "header.spice", netlist, tmp_path)
    stepped = tia.stepped_netlist(ctx, 1.2, "up").read_text().splitlines()
    assert "R0 inp fop 141.6" in stepped
    assert "R1 fon inn 283.2" in stepped
    unchanged = [line for line in EXTRACTED.splitlines() if line.startswith(("C0", "C1", "X3", "X4", "X9"))]
    assert all(line in stepped for line in unchanged)


# SHIFT FIGURES

@pytest.mark.parametrize("up, down", [(110.0, 85.0), (85.0, 110.0)])
def test_shift_takes_the_worse_step_in_both_orders(up, down):
    signed, worst = tia.shift_pct(100.0, {"up": up, "down": down})
    assert signed == pytest.approx({"up": up - 100, "down": down - 100})
    assert worst == pytest.approx(15.0)


@pytest.mark.parametrize("nominal, stepped", [(0.0, {"up": 1.0}), (100.0, {"up": np.nan}), (100.0, {}), (np.inf, {"up": 1.0})])
def test_shift_rejects_garbled_values(nominal, stepped):
    with pytest.raises(ValueError):
        tia.shift_pct(nominal, stepped)


# DRIVE THROUGH THE BACK TERMINATION

def test_back_termination_is_taken_out_of_the_input_impedance():
    # 60 ohm and a 200 fF pad against 100 ohm of back termination, with 1 A of transmitter current
    freq = np.array([1e6, 1e9, 5e9])
    zin = 1 / (1 / 60 + 2j * np.pi * freq * 100e-15)
    pad = 1 / (1 / zin + 1 / (2 * tia.BACK_OHMS))
    taken = 1 - pad / (2 * tia.BACK_OHMS)
    data = {"real(pad)": pad.real, "imag(pad)": pad.imag, "real(taken)": taken.real, "imag(taken)": taken.imag}
    assert tia.input_impedance(data) == pytest.approx(zin, rel=1e-12)
