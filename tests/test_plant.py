import copy
import json
from pathlib import Path

import pytest

import logic_bench
from dropinsynth.plant import Plant, PlantError, load_parameters, prescaler_edges

VOLTS = [0.0, 0.4, 0.9, 1.4, 1.8]
KVCO = -100e6


def parameters(centre=3.0e9, kvco=KVCO, step=15e6):
    """Linear bank: code 0 highest, frequency falling with vctrl."""
    table = [[centre - step * (code - 32) + kvco * (volt - 0.9) for volt in VOLTS] for code in range(64)]
    return {"corner": "tt", "vdd": 1.8,
            "oscillator": {"vctrl_v": VOLTS, "frequency_hz": table, "varactor_farad": [1e-12] * 64},
            "pump": {"icp_a": 100e-6},
            "filter": {"c1_f": 5.7e-12, "r2_ohm": 9.6e3, "c2_f": 200e-12, "r3_ohm": 11e3, "c3_f": 0.2e-12}}


def count_window(plant, p, s, cycles=64, code=32, hold=1):
    for _ in range(1500):                    # hold settled, and the divider loads the moduli at its next count
        plant.step(code, hold, 0, 0, 0, p, s)
    for _ in range(cycles):
        plant.step(code, hold, 1, 0, 0, p, s)
    _, count, _ = plant.step(code, hold, 0, 0, 0, p, s)
    return count


# COUNTS
def test_prescaler_edges_in_a_count():
    assert prescaler_edges(7, 2, 30) == 7
    assert prescaler_edges(7, 2, 9.9) == 1
    assert prescaler_edges(7, 2, 14) == 3
    assert prescaler_edges(7, 0, 28) == 7
    assert prescaler_edges(7, 0, 27.9) == 6


def test_count_without_swallow():
    counts = {count_window(Plant(parameters(3.001e9), start_phase=phase / 4), 7, 0) for phase in range(4)}
    assert counts <= {480, 481} and counts                      # 3.001 GHz x 640 ns / 4 = 480.16


def test_count_with_swallow():
    counts = {count_window(Plant(parameters(3.001e9), start_phase=phase / 4), 7, 2) for phase in range(4)}
    assert counts <= {448, 449} and counts                      # 7 edges in 30 cycles: 448.15


def test_count_follows_the_hold_level():
    plant = Plant(parameters())
    centre = count_window(plant, 7, 0)
    low_edge = count_window(plant, 7, 0, hold=2)
    assert 6 <= low_edge - centre <= 10                         # +50 MHz at the low edge is 8 counts


def test_power_down_counts_nothing():
    plant = Plant(parameters())
    for _ in range(70):
        plant.step(32, 1, 1, 0, 1, 7, 0)
    assert plant.step(32, 1, 0, 0, 1, 7, 0)[1] == 0


# HOLD START-UP AND COUNTER RIPPLE
def vctrl_after(plant, seconds, pd=0):
    for _ in range(round(seconds * 100e6)):
        plant.step(32, 1, 0, 0, pd, 7, 0)
    return plant.vctrl


def test_hold_starts_from_zero():
    plant = Plant(parameters())
    assert vctrl_after(plant, 0.45e-6) < 1e-3                   # bias and amplifier still starting
    assert 0.35 < vctrl_after(plant, 0.25e-6) < 0.7             # 0.7 us: slewing at 3.1 V/us
    assert 0.82 < vctrl_after(plant, 1.3e-6) < 0.86             # 2 us: C2 charging through R2 and 1.36 kOhm
    assert abs(vctrl_after(plant, 8e-6) - 0.9) < 5e-3


def test_hold_waits_for_power_up():
    plant = Plant(parameters())
    assert vctrl_after(plant, 5e-6, pd=1) < 1e-3
    assert vctrl_after(plant, 0.45e-6) < 1e-3                   # the start counts from pd's fall


def test_count_settles_a_cycle_after_the_gate():
    plant = Plant(parameters(3.001e9))
    vctrl_after(plant, 15e-6)
    counts = [plant.step(32, 1, 1, 0, 0, 7, 0)[1] for _ in range(64)]
    closed = [plant.step(32, 1, 0, 0, 0, 7, 0)[1] for _ in range(3)]
    assert counts[0] == 0
    assert 7 <= closed[0] - counts[-1] <= 8                     # the last cycle's 7.5 edges, a cycle late
    assert closed[0] == closed[1] == closed[2] and closed[0] in (480, 481)


# LOOP
def settle(plant, phase, cycles, code=32):
    for _ in range(3000):                    # C2 charges through R2 in about 2 us
        plant.step(code, 1, 0, 0, 0, 7, 2)
    plant.release_phase = phase
    return [plant.step(code, 0, 0, 1, 0, 7, 2) for _ in range(cycles)]


@pytest.mark.parametrize("phase, sign", [(2e-9, -1), (-2e-9, 1)])
def test_correction_sign(phase, sign):
    plant = Plant(parameters())
    settle(plant, phase, 3)
    assert sign * (plant.vctrl - 0.9) > 1e-3                    # a lag pulls vctrl down, so the frequency rises
    assert -sign * (plant.frequency(32, plant.vctrl) - 3.0e9) > 1e5


def test_window_flag():
    plant = Plant(parameters())
    outputs = settle(plant, 2e-9, 1)
    assert outputs[0][2] is False
    plant = Plant(parameters())
    outputs = settle(plant, 0.5e-9, 1)
    assert outputs[0][2] is True


def test_step_settles():
    plant = Plant(parameters())
    outputs = settle(plant, 3e-9, 3000)
    errors = plant.phase_errors[-3000:]
    assert abs(errors[0] - 3e-9) < 0.1e-9
    assert abs(errors[20]) > 0.3e-9                              # not in one cycle: the loop is 500 kHz wide
    assert max(abs(e) for e in errors[-500:]) < 10e-12
    assert all(window for _, _, window in outputs[-500:])
    assert abs(plant.vctrl - 0.9) < 2e-3


def test_divided_edges_follow_the_ratio():
    plant = Plant(parameters())
    for _ in range(1500):
        plant.step(32, 1, 0, 0, 0, 7, 0)
    edges = [len(plant.step(32, 1, 0, 0, 0, 7, 0)[0]) for _ in range(1000)]
    assert sum(edges) in range(1069, 1073)                        # 3.0 GHz / 28 for 10 us


# PARAMETERS
def test_default_case_file_loads():
    loaded = load_parameters(Path(__file__).parent / "cases/measured_tt.json")
    rows = loaded["oscillator"]["frequency_hz"]
    assert rows[0][0] > rows[63][0]                              # code 0 is the fastest


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("pump"),
    lambda d: d["filter"].pop("r3_ohm"),
    lambda d: d["oscillator"]["frequency_hz"].pop(),
    lambda d: d["oscillator"]["varactor_farad"].append(1e-12),
    lambda d: d["oscillator"]["frequency_hz"][5].pop(),
    lambda d: d["oscillator"].__setitem__("vctrl_v", list(reversed(VOLTS))),
    lambda d: d["filter"].__setitem__("c2_f", "200p"),
    lambda d: d["pump"].__setitem__("icp_a", -1e-4),
    lambda d: d.__setitem__("vdd", True),
    lambda d: d.__setitem__("corner", ""),
])
def test_garbled_parameters_raise(garble):
    data = copy.deepcopy(parameters())
    garble(data)
    with pytest.raises(PlantError):
        Plant(data)


def test_unreadable_file_raises(tmp_path):
    with pytest.raises(PlantError):
        load_parameters(tmp_path / "missing.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(parameters())[:-5])
    with pytest.raises(PlantError):
        load_parameters(broken)


# BENCH FIGURES
RESET_OUTPUT = """reset_ratio = 30
reset_pd = 1
reset_unknowns = 0
reset_wait_min = 100
reset_wait_max = 100
reset_exit_ns_min = 20.003
reset_wait_errors = 0
"""


def test_reset_figures_are_read():
    figures = logic_bench.reset_figures(RESET_OUTPUT)
    assert figures["reset_wait_min"] == "100" and figures["reset_exit_ns_min"] == "20.003"


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("reset_wait_errors = 0\n", ""),
    lambda text: text.replace("reset_wait_max = 100", "reset_wait_max = x"),
    lambda text: "",
])
def test_a_missing_reset_figure_fails(garble):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_figures(garble(RESET_OUTPUT))


