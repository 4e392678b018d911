import sys
from pathlib import Path

import numpy as np
import pytest

from rxbench import delay, frontend, measure, model_fit, pulse, ring, slicer, spice
from rxbench.levels import UI
from rxbench.prbs import prbs

CASES = Path(__file__).resolve().parent / "cases"
HARNESS = CASES / "model_eye_standin.py"
sys.path.insert(0, str(CASES))

import standin_blocks  # noqa: E402

BEST = (2, 5)
CODES = [(0, 0), (2, 4), BEST, (3, 4), (3, 5), (7, 7)]
FIGURES = {"demux_latency_ui": 6.5, "ring_drift_min_ppm": -4200.0, "ring_drift_max_ppm": 3900.0}


def single_pole_pulses(best=BEST, codes=CODES):
    """Single-pole pulses whose time constant is shortest, and the eye best, at one code."""
    freq = np.arange(121) * pulse.STEP
    victim, aggressor = {}, {"a": {}, "b": {}}
    for first, second in codes:
        tau = 120e-12 + 40e-12 * (abs(first - best[0]) + abs(second - best[1]))
        h = 1.0 / (1 + 2j * np.pi * freq * tau)
        t, victim[first, second] = pulse.to_time(freq, h)
        coupling = 2j * np.pi * freq * 1e-10 * h / (1 + 2j * np.pi * freq * 1e-10) ** 2
        for lane, share in (("a", 0.04), ("b", 0.03)):
            aggressor[lane][first, second] = share * pulse.to_time(freq, coupling)[1]
    return pulse.Pulses(t, victim, aggressor, 1e-9, {"pulse_tran_error_pct": 3.0}, gain=0.9, v_dc=0.0)


@pytest.fixture
def blocks(monkeypatch):
    monkeypatch.setattr(ring, "table", standin_blocks.ring_table, raising=False)
    monkeypatch.setattr(ring, "kicks", standin_blocks.ring_kicks, raising=False)
    monkeypatch.setattr(delay, "table", standin_blocks.delay_table, raising=False)
    monkeypatch.setattr(slicer, "model_figures", standin_blocks.slicer_figures, raising=False)
    monkeypatch.setattr(frontend, "mute_residual_v", standin_blocks.mute_residual_v, raising=False)
    monkeypatch.setattr(pulse, "responses", lambda ctx: single_pole_pulses(), raising=False)


# CHOICE RULES

@pytest.mark.parametrize("order", [1, -1])
def test_best_code_takes_the_larger_smaller_margin_in_either_order(order):
    # (1, 1) is taller but narrower; its width margin 0.45 / 0.40 is below (3, 3)'s height margin 60 / 50
    eyes = {(1, 1): {"height": 0.200, "width_ui": 0.45}, (3, 3): {"height": 0.060, "width_ui": 0.80}}
    eyes = dict(list(eyes.items())[::order])
    assert model_fit.best_code(eyes) == (3, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_breaks_a_tie_on_the_other_margin(order):
    eyes = {(4, 0): {"height": 0.100, "width_ui": 0.60}, (0, 4): {"height": 0.200, "width_ui": 0.60}}
    eyes = dict(list(eyes.items())[::order])
    assert model_fit.best_code(eyes) == (0, 4)


def test_margin_is_the_smaller_share_of_its_limit():
    assert model_fit.margin({"height": 0.100, "width_ui": 0.50}) == pytest.approx(1.25)
    assert model_fit.margin({"height": 0.040, "width_ui": 0.90}) == pytest.approx(0.8)


def test_delay_choice_moves_the_data_clock_to_the_best_phase():
    delays = 100e-12 + 4e-12 * np.arange(128)
    phases = np.linspace(0, 1, 65)
    # crossings at 0.1 UI, best phase at 0.7 UI: the data clock must move 0.1 UI (12.5 codes) late
    margins = -np.abs(phases - 0.7)
    code, phase = model_fit.delay_choice(delays, 0.1, margins, phases)
    assert code in (76, 77)
    assert phase == pytest.approx(0.7, abs=0.005)
    code, phase = model_fit.delay_choice(delays, 0.1, -np.abs(phases - 0.5), phases)
    assert code in (51, 52)


def test_phase_margins_of_a_known_eye():
    t = np.linspace(0, 40 * UI, 40 * 200 + 1)
    bits = prbs(7, 40)
    # a raised-cosine eye 0.2 V high at its centre, closed at the boundaries
    v = (2.0 * bits[np.minimum((t / UI).astype(int), 39)] - 1) * 0.1 * np.sin(np.pi * (t / UI % 1))
    phases = np.linspace(0, 1, 65)
    height, margins = model_fit.phase_margins(t, v, UI, 0.0, bits[:39], phases)
    assert height[32] == pytest.approx(0.2, rel=1e-3)
    assert phases[np.argmax(margins)] == pytest.approx(0.5)
    assert margins[32] == pytest.approx(min(0.2 / 0.05, 0.5 / 0.2), rel=0.02)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path, ctx):
    pulses = single_pole_pulses()
    lines = model_fit.block_parameters(FIGURES, standin_blocks.ring_table(ctx),
                                       standin_blocks.delay_table(ctx), standin_blocks.slicer_figures(ctx),
                                       1e-4, {"slicer_noise_v": 1e-3, "tx_jitter_rms_s": 2e-12}, 1e-3)
    path = model_fit.write(tmp_path / "params.txt", "tt", ["made by a test"], lines, pulses, (3, 4))
    table = model_fit.read(path)
    assert path.read_text().startswith("# made by a test\n")
    assert table["corner"] == "tt" and table["ctle"] == [3, 4]
    assert len(table["delay_s"]) == 128 and len(table["ring_low_hz"]) == 16
    assert len(table["ring_weight_hz"]) == 5 and table["ring_weight_hz"][0][0] == 5
    assert table["pulse_start_s"][0] == pytest.approx(-UI)
    kept = (pulses.t >= -UI - 1e-15) & (pulses.t <= model_fit.PULSE_TO)
    assert np.allclose(table["pulse_victim"], 0.9 * pulses.victim[3, 4][kept], rtol=1e-6, atol=1e-9)
    assert len(table["pulse_aggressor_a"]) == kept.sum()
    assert table["slicer_offset_v"] == [1.5e-3] * 9
    assert table["demux_latency_ui"] == [6.5]
    assert table["ring_drift_ppm"] == [-4200.0, 3900.0]
    assert table["ring_kick_ui_per_unit"] == [1e-3]


@pytest.mark.parametrize("broken, message", [
    ("ring", "16 bands"),
    ("delay", "128 codes"),
    ("weights", "fine weights"),
    ("demux", "no demux_latency_ui"),
    ("drift_min", "no ring_drift_min_ppm"),
    ("drift_max", "no ring_drift_max_ppm"),
    ("drift_order", "ring_drift_min_ppm 500 lies above ring_drift_max_ppm -500"),
    ("kick", "no phase gain per fine-DAC unit"),
])
def test_block_parameters_fail_on_bad_tables(ctx, broken, message):
    table = standin_blocks.ring_table(ctx)
    delays = standin_blocks.delay_table(ctx)
    figures = dict(FIGURES)
    if broken == "ring":
        table["low"] = table["low"][:15]
    elif broken == "delay":
        delays = delays[:64]
    elif broken == "weights":
        table["weights"][7] = table["weights"][7][:7]
    elif broken == "demux":
        del figures["demux_latency_ui"]
    elif broken == "drift_min":
        del figures["ring_drift_min_ppm"]
    elif broken == "drift_max":
        del figures["ring_drift_max_ppm"]
    elif broken == "drift_order":
        figures.update(ring_drift_min_ppm=500.0, ring_drift_max_ppm=-500.0)
    kick = float("nan") if broken == "kick" else 1e-3
    with pytest.raises(spice.SimulationError, match=message):
        model_fit.block_parameters(figures, table, delays, standin_blocks.slicer_figures(ctx), 1e-4,
                                   {"slicer_noise_v": 1e-3, "tx_jitter_rms_s": 2e-12}, kick)


def test_read_fails_on_a_repeated_name(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("ui_s 5e-10\nui_s 5e-10\n")
    with pytest.raises(ValueError, match="given twice"):
        model_fit.read(path)


# MODEL WAVEFORM

HEADER = "# ui_s 5e-10\n# first_bit_s 1e-9\n# crossing_s 6e-10\n# bits 0110\n"
ROWS = "".join(f"{1e-9 + k * 1e-11:.6e} {0.1 * np.sin(k):.6e}\n" for k in range(40))


@pytest.mark.parametrize("text, message", [
    (ROWS, "no ui_s, first_bit_s, crossing_s, bits"),
    (HEADER.replace("0110", "01x0") + ROWS, "not 0 and 1"),
    (HEADER + "# noise 3\n" + ROWS, "unknown header line"),
    (HEADER + ROWS + "2e-9 0.1 0.2\n", "expected time and value"),
    (HEADER + ROWS + "3e-9 x\n", "could not convert"),
    (HEADER + ROWS + "1e-9 0.1\n", "does not rise"),
    (HEADER + ROWS[:200], "fewer than 16 rows"),
])
def test_read_wave_fails_on_garbled_output(tmp_path, text, message):
    path = tmp_path / "eye.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        model_fit.read_wave(path)


def test_read_wave_of_a_good_file(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text(HEADER + ROWS)
    t, v, header = model_fit.read_wave(path)
    assert t.size == 40 and header["crossing_s"] == 6e-10 and header["bits"].tolist() == [0, 1, 1, 0]


def test_model_eye_fails_without_the_harness(ctx, tmp_path):
    with pytest.raises(spice.SimulationError, match="no model eye harness"):
        model_fit.model_eye(ctx, tmp_path / "p.txt", prbs(7, 40), UI, 1e-9, (1, 2), harness=tmp_path / "Veye")


def test_model_eye_refuses_other_bits(ctx, tmp_path):
    with pytest.raises(ValueError, match="not PRBS7"):
        model_fit.model_eye(ctx, tmp_path / "p.txt", 1 - prbs(7, 40), UI, 1e-9, (1, 2), harness=HARNESS)


def test_fit_fails_when_a_block_function_is_missing(ctx, monkeypatch):
    monkeypatch.setattr(pulse, "responses", lambda ctx: single_pole_pulses(), raising=False)
    monkeypatch.delattr(ring, "table", raising=False)
    with pytest.raises(AttributeError):
        model_fit.fit(ctx, FIGURES, harness=HARNESS)


# WHOLE FIT ON STAND-INS

def test_fit_on_stand_ins(ctx, blocks):
    path, codes, printed = model_fit.fit(ctx, FIGURES, harness=HARNESS)
    assert path == ctx.workdir / "model_params.txt"
    assert (codes["ctle1"], codes["ctle2"]) == BEST
    table = model_fit.read(path)
    assert table["ctle"] == list(BEST)
    assert printed["model_margin"] == pytest.approx(min(printed["model_height_margin"], printed["model_width_margin"]))
    assert printed["model_eye_height_mv"] > 50 and 0.4 < printed["model_eye_width_ui"] <= 1.0
    # the stand-in delay moves 2.5 ps a code, and its eye is best half a UI from the crossings
    assert abs(codes["delay"] - model_fit.MIDDLE) <= 16
    assert printed["model_eye_height_at_delay_mv"] == pytest.approx(printed["model_eye_height_mv"], rel=0.1)

    # model_eye over a later part of a longer pattern, at a UI a little off 500 ps
    bits = prbs(7, 160)
    ui = 1.001 * UI
    eye = model_fit.model_eye(ctx, path, bits, ui, 1.3e-9, (0x1234567, 0x5A5A5A5), harness=HARNESS, first=40)
    t, v, header = model_fit.read_wave(ctx.workdir / "model_eye" / "eye.txt")
    assert header["ui_s"] == pytest.approx(ui) and header["bits"].tolist() == bits.tolist()
    assert eye == measure.eye(t, v, ui, 1.3e-9 + header["crossing_s"] + 40 * ui, bits[40:])
    assert eye["height"] > 0.05


def test_typical_set_says_it_is_generated(tmp_path, ctx, blocks):
    path, _, _ = model_fit.fit(ctx, FIGURES, harness=HARNESS)
    out = tmp_path / "params_tt.txt"
    model_fit.typical(out, ctx.workdir)
    first = out.read_text().splitlines()[0]
    assert first.startswith("# Generated by benches/rxbench/model_fit.py")
    assert model_fit.read(out)["ctle"] == list(BEST)
    assert model_fit.read(out)["ring_drift_ppm"] == [-4200.0, 3900.0]


def test_typical_set_refuses_another_corner(tmp_path):
    (tmp_path / "model_params.txt").write_text("corner ss\nui_s 5e-10\n")
    with pytest.raises(spice.SimulationError, match="not tt"):
        model_fit.typical(tmp_path / "out.txt", tmp_path)


def test_ring_frequency_uses_the_measured_weights_of_a_band():
    table = {"ring_low_hz": [400e6 + 10e6 * band for band in range(16)],
             "ring_high_hz": [500e6 + 10e6 * band for band in range(16)],
             "ring_weight_hz": [[3] + [1e5 * 2 ** bit for bit in range(7)] + [6.4e6, -2.0]]}
    assert model_fit.ring_frequency(table, 3, 0) == pytest.approx(430e6)
    assert model_fit.ring_frequency(table, 3, 129) == pytest.approx(430e6 + 1e5 + 6.4e6 - 2.0 * 129**2)
    assert model_fit.ring_frequency(table, 3, 128) < model_fit.ring_frequency(table, 3, 127)
    assert model_fit.ring_frequency(table, 4, 255) == pytest.approx(540e6)
    assert model_fit.ring_frequency(table, 4, 51) == pytest.approx(440e6 + 20e6)
    with pytest.raises(ValueError):
        model_fit.ring_frequency(table, 16, 0)


def test_delay_choice_stays_within_half_a_ui_of_the_middle():
    # steps of 0.02 UI reach well past one UI, as at ss, and the best phase lies 0.3 UI before the
    # middle: the code must move the clock 14 codes early, never 0.7 UI late into the next bit
    delays = 1e-9 + 10e-12 * np.arange(128)
    phases = np.linspace(0, 1, 65)
    code, phase = model_fit.delay_choice(delays, 0.98, -np.abs(phases - 0.2), phases)
    assert code in (49, 50, 51)
    assert phase == pytest.approx(0.2, abs=0.02)
    code, _ = model_fit.delay_choice(delays, 0.02, -np.abs(phases - 0.8), phases)
    assert code in (77, 78, 79)


def test_block_parameters_leave_the_drift_line_out_on_request(ctx):
    figures = {name: value for name, value in FIGURES.items() if not name.startswith("ring_drift")}
    lines = model_fit.block_parameters(figures, standin_blocks.ring_table(ctx), standin_blocks.delay_table(ctx),
                                       standin_blocks.slicer_figures(ctx), 1e-4, {"slicer_noise_v": 1e-3, "tx_jitter_rms_s": 2e-12},
                                       1e-3, with_drift=False)
    assert not any(line.startswith("ring_drift_ppm") for line in lines)
    with pytest.raises(spice.SimulationError, match="no ring_drift_min_ppm"):
        model_fit.block_parameters(figures, standin_blocks.ring_table(ctx), standin_blocks.delay_table(ctx),
                                   standin_blocks.slicer_figures(ctx), 1e-4, {"slicer_noise_v": 1e-3, "tx_jitter_rms_s": 2e-12}, 1e-3)
