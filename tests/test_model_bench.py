import numpy as np
import pytest

from conftest import synthetic_link
from butterm import MeasurementError
from butterm.model_bench import (SOURCE_EDGE, first_arrival, fit_line, model_errors, record_eye, settled,
                                 step_flatness, step_response, thresholds)
from butterm.prbs import prbs7


# LINE FIT

def test_flat_termination_equations():
    # the specification's short test: 1 ohm into 9.1 ohm gives 0.080 both ways
    assert first_arrival(1.0, 9.1) == pytest.approx(0.080, rel=0.01)
    assert settled(1.0, 9.1) == pytest.approx(0.080, rel=0.01)


def test_fit_recovers_line():
    time = np.arange(0.0, 8e-9, 2e-12)
    r_s, swing = 1.2, 0.8
    flight, rise, tail = 0.45e-9, 0.3e-9, 0.6e-9
    steps = []
    for r_l in (8.7, 11.9, 5.3):
        received = swing * step_response(time - SOURCE_EDGE, r_s, r_l, flight, rise, tail) - 0.03
        steps.append((time, received, r_l))
    found = fit_line(steps, r_s, swing)
    assert found[0] == pytest.approx(flight, abs=20e-12)
    assert found[1] == pytest.approx(rise, rel=0.1)
    assert found[2] == pytest.approx(tail, rel=0.1)
    assert found[3] < 0.2e-3


def test_fit_refuses_short_record():
    time = np.arange(0.0, 1.0e-9, 2e-12)
    with pytest.raises(MeasurementError):
        fit_line([(time, np.zeros_like(time), 8.7)], 1.2, 0.8)


# THRESHOLDS

def ramp_record(threshold0, threshold1, vdd=1.8, stop=160e-9):
    """A rising ramp with two ideal samplers deciding 0.4 ns after their edges."""
    time = np.arange(0.0, stop, 10e-12)
    vin = np.interp(time, [0.0, stop], [-8e-3, 8e-3])
    clk = vdd * ((time % 2e-9) >= 1e-9)
    d0 = np.zeros_like(time)
    d1 = np.zeros_like(time)
    for k, edge in enumerate(np.arange(1e-9, stop, 2e-9)):
        d0[time >= edge + 0.4e-9] = vdd * (np.interp(edge, time, vin) > threshold0)
        d1[time >= edge + 1.4e-9] = vdd * (np.interp(edge + 1e-9, time, vin) > threshold1)
    return {"time": time, "vin": vin, "d0": d0, "d1": d1, "clk": clk}


def test_thresholds_found():
    found = thresholds(ramp_record(-1.5e-3, 2.2e-3), 1.8)
    assert found[0] == pytest.approx(-1.5e-3, abs=0.15e-3)
    assert found[1] == pytest.approx(2.2e-3, abs=0.15e-3)
    assert found[2:] == (0, 0)


def test_threshold_with_a_stray_decision():
    record = ramp_record(-1.5e-3, 0.5e-3)
    stray = (record["time"] > 68e-9) & (record["time"] < 70e-9)
    record["d1"][stray] = 1.8
    found = thresholds(record, 1.8)
    assert found[1] == pytest.approx(0.5e-3, abs=0.15e-3)
    assert found[3] == 1


def test_threshold_outside_ramp_fails():
    with pytest.raises(MeasurementError, match="outside"):
        thresholds(ramp_record(-1.5e-3, 9e-3), 1.8)


# EYES, STEPS AND ERRORS

def test_record_eye_matches_synthetic():
    waves = synthetic_link(swing=0.030, isi=0.008, offset=0.0, calibrated=0.0, checked=300)
    height, bits = record_eye(waves["time"], waves["rxp"] - waves["rxn"], lead_in=16)
    assert bits >= 254
    assert height == pytest.approx(2 * (0.030 - 0.008), abs=1e-4)


def test_record_eye_refuses_short_record():
    waves = synthetic_link(calibrated=0.0, checked=80)
    with pytest.raises(MeasurementError):
        record_eye(waves["time"], waves["rxp"] - waves["rxn"], lead_in=16)


def test_step_flatness():
    time = np.arange(40e-9, 60.5e-9, 10e-12)
    received = np.where(time > 50.5e-9, 0.06 + 0.003 * np.exp(-(time - 50.5e-9) / 1e-9), 0.0)
    flatness, full = step_flatness(time, received, 50.5e-9)
    assert full == pytest.approx(0.06, rel=1e-3)
    assert flatness == pytest.approx(100 * 0.003 * np.exp(-0.3) / 0.06, rel=0.05)


def write_bits(path, stream):
    with open(path, "w") as handle:
        handle.write("time sampler bit\n")
        for k, bit in enumerate(stream):
            handle.write(f"{k * 1e-9:.6e} {k % 2} {bit}\n")


def test_model_errors(tmp_path):
    stream = prbs7(300 + 5)[5:]
    path = tmp_path / "bits.txt"
    write_bits(path, stream)
    assert model_errors(path) == (0, 300)
    stream = stream.copy()
    stream[[10, 200]] ^= 1
    write_bits(path, stream)
    assert model_errors(path)[0] == 2


def test_model_errors_polarity_swapped(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, 1 - prbs7(300))
    assert model_errors(path)[0] > 100
