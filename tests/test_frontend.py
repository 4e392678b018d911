import numpy as np
import pytest

from rxbench import cells, frontend, spice


# COMMON-MODE REJECTION

def test_cmrr_known_ratio():
    # differential gain 4, common-mode gain 2
    assert frontend.cmrr_db(4, 1, 0.5, 0.25) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_cmrr_sign_follows_which_gain_is_larger():
    assert frontend.cmrr_db(1, 1, 2, 1) == pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_cmrr_uses_magnitudes_of_phasors():
    assert frontend.cmrr_db(3j, 1, -1.5, 1j) == pytest.approx(20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("values", [(0, 1, 1, 1), (1, 1, 0, 1), (1, np.nan, 1, 1), (1, 1, 1, complex(np.inf, 0))])
def test_cmrr_rejects_zero_or_garbled_phasor(values):
    with pytest.raises(ValueError):
        frontend.cmrr_db(*values)


def sweeps(cm_gains):
    """Two sweeps with a differential gain of 4 and the given common-mode gains."""
    freq = np.array([1e8, 1e9, 3e9][:len(cm_gains)])
    ones = np.ones(freq.size, dtype=complex)
    dm = {"frequency": freq, "padd": ones, "padc": 0.01 * ones, "outd": 4 * ones, "outc": 0.02 * ones}
    cm = {"frequency": freq, "padd": 0.01 * ones, "padc": ones, "outd": 0.03 * ones, "outc": np.array(cm_gains) * ones}
    return dm, cm


@pytest.mark.parametrize("cm_gains, worst, where", [((2, 1, 0.5), 6.0206, 1e8), ((0.5, 1, 2), 6.0206, 3e9)])
def test_cmrr_lowest_in_both_orders(cm_gains, worst, where):
    lowest, found = frontend.cmrr_lowest(*sweeps(cm_gains))
    assert lowest == pytest.approx(worst, abs=1e-3)
    assert found == where


def test_cmrr_lowest_rejects_unequal_sweeps():
    dm, cm = sweeps((1, 1, 1))
    cm["frequency"] = cm["frequency"] * 1.01
    with pytest.raises(ValueError, match="share"):
        frontend.cmrr_lowest(dm, cm)


def test_cmrr_phasors_need_every_column(tmp_path):
    path = tmp_path / "dm_band.dat"
    path.write_text(" frequency real(padd) imag(padd)\n 1e9 1 0\n")
    with pytest.raises(spice.SimulationError, match="padc"):
        frontend.phasors(path)
    with pytest.raises(spice.SimulationError, match="no data file"):
        frontend.phasors(tmp_path / "cm_band.dat")


# COMMON-MODE RANGE

def wave(points, t_end=10e-9, count=201):
    t = np.linspace(0, t_end, count)
    return t, np.interp(t, np.linspace(0, t_end, len(points)), points)


@pytest.mark.parametrize("order", [(1.1, 1.3), (1.3, 1.1)])
def test_cm_range_in_both_orders(order):
    t, middle = wave([1.2, order[0], 1.2, order[1], 1.2])
    swing = 0.2 * np.sin(2 * np.pi * t / 1e-9)
    low, high = frontend.common_mode_range(t, middle + swing, middle - swing, 0.0)
    assert low == pytest.approx(1.1, abs=1e-9)
    assert high == pytest.approx(1.3, abs=1e-9)


def test_cm_range_skips_before_start():
    t, middle = wave([0.5, 1.2, 1.2, 1.25, 1.2])
    low, high = frontend.common_mode_range(t, middle, middle, 4e-9)
    assert low == pytest.approx(1.2, abs=1e-9)
    assert high == pytest.approx(1.25, abs=1e-9)


def test_cm_range_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        frontend.common_mode_range(t, np.ones(11), np.ones(10), 0.0)
    with pytest.raises(ValueError):
        frontend.common_mode_range(t, np.full(11, np.nan), np.ones(11), 0.0)
    with pytest.raises(ValueError):
        frontend.common_mode_range(t, np.ones(11), np.ones(11), 2e-9)


# DEVICE ROLES

def fet(name, drain, gate, source, kind="nfet"):
    return dict(name=name, drain=drain, gate=gate, source=source, model=f"sky130_fd_pr__{kind}_01v8")


def test_roles_follow_the_gate_not_vds():
    devices = [
        fet("xn", "en_b", "en", "vss"), fet("xp", "en_b", "en", "vdd", "pfet"),
        fet("xpass", "a", "en_b", "b"), fet("xcode", "c", "c0", "d"),
        fet("xtail", "s", "bias", "vss"), fet("xsink", "line", "en", "vss"),
        fet("xmirror", "out", "line", "vss"),
    ]
    roles = frontend.device_roles(devices, ("en", "c0"))
    assert [name for name, role in roles.items() if role == "switch"] == ["xn", "xp", "xpass", "xcode", "xsink"]
    # a net pulled low by a single switch is no logic line, so the device it biases stays an amplifier
    assert roles["xmirror"] == "amplifier"
    assert roles["xtail"] == "amplifier"


def test_ctle_roles():
    roles = frontend.device_roles(cells.subckt("ctle")[1], frontend.CONTROLS["ctle"])
    switches = {name for name, role in roles.items() if role == "switch"}
    assert switches == {"xmi1", "xmi2", "xms1", "xms2", "xms3", "xms4", "xms", "xw0", "xw1", "xw2"}


def test_tia_has_no_switch():
    roles = frontend.device_roles(cells.subckt("tia")[1], frontend.CONTROLS["tia"])
    assert set(roles.values()) == {"amplifier"}


def test_roles_reject_a_device_without_gate():
    with pytest.raises(KeyError):
        frontend.device_roles([dict(name="x1", drain="a", source="vss", model="nfet")], ("en",))


# OPERATING POINT

AMPLIFIER = """.subckt amp in out en vdd vss
X1 out in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 vdd out vss sky130_fd_pr__res_high_po w=0.35 l=10
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 vdd en enb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 bias enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 mid en tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R9 bias mid 1k
.ends amp
"""

SUPPLIES = "vdd vdd 0 1.8\nvvss vss 0 0\nven en 0 0\n"


def amplifiers(count):
    """Instances of the amplifier on the slicer-input nets, with a channel and a load beside them."""
    lines = [f"x{k} {'si_p' if k % 2 else 'si_n'} out en vdd vss amp" for k in range(count)]
    return SUPPLIES + "\n".join(lines) + "\nxchannel a b 0 channel\nrload out 0 1k\n"


def test_nodes_are_plain_names_and_voltages():
    log = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
si_p = 1.205569e+00
x0.tail = 3.500000e-01
m.x0.x1.msky130_fd_pr__nfet_01v8#body = 0.000000e+00
vdd#branch = -3.210000e-02
"""
    assert frontend.NODE.findall(log) == [("si_p", "1.205569e+00"), ("x0.tail", "3.500000e-01")]


def test_transistor_nets_leave_out_sources_and_logic_lines(ctx):
    ctx.netlist.write_text(AMPLIFIER)
    nets = frontend.transistor_nets(ctx, amplifiers(2))
    inside = {f"x{k}.{net}" for k in range(2) for net in ("tail", "bias", "mid")}
    assert nets == {"si_p", "si_n", "out"} | inside


def test_nodesets_hold_the_transistor_nets_only(ctx, monkeypatch):
    ctx.netlist.write_text(AMPLIFIER)
    names = ["si_p", "si_n", "out", "en", "vdd", "a", "xchannel.a1"]
    names += [f"x{k}.{net}" for k in range(5) for net in ("tail", "bias", "mid", "enb", "x2.rb")]
    log = "".join(f"{name} = 1.000000e+00\n" for name in names) + "vdd#branch = -3.210000e-02\n"

    def run(ctx, name, body):
        folder = ctx.workdir / name
        folder.mkdir()
        (folder / "run.log").write_text(log)
        return folder
    monkeypatch.setattr(frontend.spice, "run", run)
    lines = frontend.nodesets(ctx, "op", amplifiers(5)).splitlines()
    assert lines[:4] == [".nodeset v(si_p)=1.000000e+00", ".nodeset v(si_n)=1.000000e+00",
                         ".nodeset v(out)=1.000000e+00", ".nodeset v(x0.tail)=1.000000e+00"]
    assert len(lines) == 3 + 5 * 3


def test_nodesets_fail_without_the_slicer_input(ctx, monkeypatch):
    ctx.netlist.write_text(AMPLIFIER)

    def run(ctx, name, body):
        folder = ctx.workdir / name
        folder.mkdir()
        (folder / "run.log").write_text("".join(f"x{k}.tail = 1.000000e+00\n" for k in range(20)))
        return folder
    monkeypatch.setattr(frontend.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="node voltages"):
        frontend.nodesets(ctx, "op", amplifiers(20))
