import pytest

from rxbench import spice


def test_read_gives_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = spice.read(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"].tolist() == [2.0, 4.0]


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no data file"):
        spice.read(tmp_path / "absent.txt")


def test_read_fails_on_garbled_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(a) v(b)\n 0 1\n 1e-9 3\n")
    with pytest.raises(spice.SimulationError, match="3 names but 2 columns"):
        spice.read(path)


def test_run_writes_a_deck_and_returns_its_folder(ctx):
    folder = spice.run(ctx, "divider", """
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
""")
    assert "v(b) = 7.5" in (folder / "run.log").read_text()
    assert 0 <= spice.cpu_seconds(folder) < 60


def test_cpu_seconds_fail_without_a_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="no CPU time"):
        spice.cpu_seconds(tmp_path)


def test_run_fails_when_ngspice_reports_an_error(ctx):
    with pytest.raises(spice.SimulationError, match="broken"):
        spice.run(ctx, "broken", """
v1 a 0 1
x1 a 0 nosuchcell
.control
op
.endc
""")


def test_code_sources_put_the_lsb_first():
    text = spice.code_sources("b", 5, 4, 1.8)
    assert text.splitlines() == ["vb0 b0 0 1.8", "vb1 b1 0 0", "vb2 b2 0 1.8", "vb3 b3 0 0"]
    with pytest.raises(ValueError, match="does not fit"):
        spice.code_sources("b", 16, 4, 1.8)


def test_at_condition_replaces_the_temperature_and_supply(ctx, tmp_path):
    base = tmp_path / "corner.spice"
    base.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    corner = spice.Context("tt", 1.8, 27.0, base, ctx.netlist, tmp_path)
    hot = spice.at_condition(corner, "hot_low", 1.71, 125)
    assert (hot.vdd, hot.temp, hot.workdir) == (1.71, 125, tmp_path / "hot_low")
    assert hot.header.read_text() == "* tt\n.include models.spice\n.temp 125\n.param vdd=1.71\n"
    assert base.read_text().endswith(".temp 27\n.param vdd=1.8\n")


def test_at_condition_fails_on_a_header_without_a_temperature(ctx, tmp_path):
    base = tmp_path / "corner.spice"
    base.write_text("* tt\n.param vdd=1.8\n")
    corner = spice.Context("tt", 1.8, 27.0, base, ctx.netlist, tmp_path)
    with pytest.raises(spice.SimulationError, match="0 .temp lines"):
        spice.at_condition(corner, "cold", 1.8, -40)
