import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import magvoc_model as magvoc  # noqa: E402
import model as bench  # noqa: E402


def parameters(**changes):
    base = magvoc.Parameters(
        voc=1.1, isc=10e-6, c_cell=1e-6, slope=8, load_track=0.0, load_open=0.0,
        tap985=0.985, share_gain=0.7, c_hold=40e-12, leak=0.0, tap970=0.97,
        low_offset=0.0, low_delay=0.0, high_offset=0.0, high_delay=0.0,
        sw2_cell=(0.5, 1.2), sw2_current=(1e-3, 1e-3), vsto=0.45, temp_c=-273.15)
    return replace(base, **changes)


# cell

def test_cell_current_ends_and_middle():
    model = magvoc.Model(parameters())
    assert model.cell_current(0.0) == pytest.approx(10e-6)
    assert model.cell_current(1.1) == pytest.approx(0.0, abs=1e-15)
    expected = 10e-6 * (1 - math.expm1(5.6) / math.expm1(8))
    assert model.cell_current(0.77) == pytest.approx(expected, rel=1e-9)


def test_maximum_power_point_at_0756_voc():
    model = magvoc.Model(parameters())
    best = model.mpp_power()
    assert best == pytest.approx(0.756 * 1.1 * model.cell_current(0.756 * 1.1), rel=1e-3)


def test_load_interpolates_between_its_two_points():
    model = magvoc.Model(parameters(load_track=60e-9, load_open=90e-9))
    assert model.load(0.77) == pytest.approx(60e-9)
    assert model.load(1.1) == pytest.approx(90e-9)
    assert model.load(0.935) == pytest.approx(75e-9)


# sample and window

def test_sample_of_a_settled_cell():
    model = magvoc.Model(parameters())
    _, volts, held = model.open_load(0.0, 1.1, 0.2)
    assert volts[-1] == pytest.approx(1.1, abs=1e-6)
    assert held == pytest.approx(0.6895 * 1.1, rel=1e-6)


def test_ideal_window_mean_is_its_middle():
    # fast SW2 and no offsets: the cell ramps between VH and VH / 0.97
    error, samples = magvoc.cell_error_pct(magvoc.Model(parameters()))
    held = samples[0][1]
    middle = 0.5 * (held + held / 0.97)
    assert error == pytest.approx(100 * (middle / 0.77 - 1), abs=0.05)
    assert abs(error) < 0.5


@pytest.mark.parametrize("name", ["low_offset", "high_offset"])
def test_offsets_move_the_mean_up(name):
    base, _ = magvoc.cell_error_pct(magvoc.Model(parameters()))
    shifted, _ = magvoc.cell_error_pct(magvoc.Model(parameters(**{name: 5e-3})))
    lowered, _ = magvoc.cell_error_pct(magvoc.Model(parameters(**{name: -5e-3})))
    assert lowered < base < shifted
    # half of 5 mV on a window mean of 0.77 V, within a quarter
    assert shifted - base == pytest.approx(100 * 2.5e-3 / 0.77, rel=0.25)


def test_rise_delay_overshoots_upwards():
    base, _ = magvoc.cell_error_pct(magvoc.Model(parameters()))
    late, _ = magvoc.cell_error_pct(magvoc.Model(parameters(high_delay=1e-3)))
    # about 9 mV/ms for 1 ms, half of it on the mean
    assert late - base == pytest.approx(100 * 4.5e-3 / 0.77, rel=0.3)


def test_leakage_out_of_the_hold_lowers_the_window():
    base, _ = magvoc.cell_error_pct(magvoc.Model(parameters()))
    drained, _ = magvoc.cell_error_pct(magvoc.Model(parameters(leak=4e-12)))
    filled, _ = magvoc.cell_error_pct(magvoc.Model(parameters(leak=-4e-12)))
    assert drained < base < filled


def test_noise_is_seeded_and_sized():
    warm = parameters(temp_c=27.0)
    helds = [magvoc.Model(warm, seed).open_load(0.0, 1.1, 0.2)[2] for seed in range(200)]
    sigma = math.sqrt(magvoc.BOLTZMANN * 300.15 / 40e-12)
    assert np.std(np.array(helds)) == pytest.approx(sigma, rel=0.2)
    again = magvoc.Model(warm, 3).open_load(0.0, 1.1, 0.2)[2]
    assert again == helds[3]


def test_time_mean_known_answer_and_weight():
    time = np.linspace(0.0, 1.0, 101)
    assert magvoc.time_mean(time, time, np.ones_like(time), 0.0, 1.0) == pytest.approx(0.5)
    weight = (time <= 0.5).astype(float)
    assert magvoc.time_mean(time, 2 * time, weight, 0.0, 1.0) == pytest.approx(0.5, abs=0.02)
    with pytest.raises(ValueError):
        magvoc.time_mean(time, time, np.zeros_like(time), 0.0, 1.0)


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters().__dict__))
    assert magvoc.Parameters.load(path) == parameters()


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"voc": 1.1}),
    json.dumps({**parameters().__dict__, "voc": float("nan")}),
    json.dumps({**parameters().__dict__, "surprise": 1}),
    json.dumps({**parameters().__dict__, "sw2_cell": [1.0, 0.5]}),
    json.dumps({**parameters().__dict__, "c_hold": -40e-12}),
])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(magvoc.ParameterError):
        magvoc.Parameters.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(magvoc.ParameterError):
        magvoc.Parameters.load(tmp_path / "absent.json")


# the bench's reading of ngspice output

def test_figures_from_output():
    text = "\n".join([
        "tap                 =  1.083500e+00",
        "share_gain = 0.699882",
        "sw2_point = 0.748 91.0642",
        "sw2_point = 0.759 91.5394",
        "load_na_1 = ",
        "Circuit: * model block load",
    ])
    found = bench.parse_figures(text)
    assert bench.one(found, "share_gain", "deck") == pytest.approx(0.699882)
    assert found["sw2_point"] == [[0.748, 91.0642], [0.759, 91.5394]]
    with pytest.raises(bench.SimulationError):
        bench.one(found, "load_na_1", "deck")
    with pytest.raises(bench.SimulationError):
        bench.one(found, "sw2_point", "deck")
    with pytest.raises(bench.SimulationError):
        bench.one(found, "absent", "deck")


def test_failed_measure_is_seen():
    assert bench.FAILED.search(" meas tran tap find v(t985) at=20.99m failed!")
    assert bench.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-3")
    assert not bench.FAILED.search("Warning: Dynamic gmin stepping failed")


def test_slope_for_the_maximum_power_point():
    assert magvoc.slope_for_mpp(0.756) == pytest.approx(8.0, abs=0.02)
    softer = magvoc.slope_for_mpp(0.70)
    model = magvoc.Model(parameters(slope=softer))
    assert model.mpp_power() == pytest.approx(0.77 * model.cell_current(0.77), rel=1e-4)
