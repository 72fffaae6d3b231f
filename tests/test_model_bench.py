import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, synthetic_link
from butterm import MeasurementError
from butterm.model_bench import (SOURCE_EDGE, adjacent_steps, first_arrival, fit_line, model_errors, read_figures,
                                 record_eye, sampler_trim_tables, search_code_difference, search_codes, settled,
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


# TRIMS

def test_adjacent_steps():
    assert adjacent_steps([-1.0, 0.0, 2.0, 2.5]) == (0.5, 2.0)


def test_adjacent_steps_finds_a_fall_in_either_half():
    assert adjacent_steps([0.0, 1.0, 0.4, 2.0, 3.0]) == pytest.approx((-0.6, 1.6))
    assert adjacent_steps([0.0, 1.0, 2.0, 1.7, 3.0]) == pytest.approx((-0.3, 1.3))


def test_adjacent_steps_refuses_short_or_unknown_tables():
    with pytest.raises(MeasurementError):
        adjacent_steps([1.0])
    with pytest.raises(MeasurementError):
        adjacent_steps([0.0, float("nan"), 1.0])


def trim_log(path, slopes=(-3.0, -2.5), offsets=(4.0, -1.0), skip=None, garble=None):
    """A sampler trim deck's log with linear thresholds, as ngspice's echo and print write them."""
    with open(path, "w") as handle:
        handle.write("Circuit: sampler_trim\n")
        for sampler in (0, 1):
            for code in range(32):
                name = f"strim{sampler}_threshold_mv_{code}"
                value = f"{offsets[sampler] + slopes[sampler] * (code - 16):g}"
                if name == skip:
                    continue
                if name == garble:
                    value = "1.2.3"
                handle.write(f"{name} = {value}\n")
        handle.write("strim_step_min_mv           =  2.500000e+00\n")


def test_sampler_trim_tables(tmp_path):
    path = tmp_path / "sampler_trim.log"
    trim_log(path)
    tables = sampler_trim_tables(read_figures(path), path)
    assert tables[0][16] == 0.0 and tables[1][16] == 0.0
    assert tables[0][31] == pytest.approx(45.0)
    assert tables[1][0] == pytest.approx(-40.0)
    assert adjacent_steps(tables[1]) == pytest.approx((2.5, 2.5))


@pytest.mark.parametrize("fault", [{"skip": "strim1_threshold_mv_7"}, {"garble": "strim0_threshold_mv_30"}])
def test_sampler_trim_tables_refuse_a_missing_code(tmp_path, fault):
    path = tmp_path / "sampler_trim.log"
    trim_log(path, **fault)
    with pytest.raises(MeasurementError, match="threshold_mv_(7|30)"):
        sampler_trim_tables(read_figures(path), path)


# SEARCH CODES

def test_search_codes_from_a_deck_log(tmp_path):
    path = tmp_path / "model_eye.log"
    path.write_text("code0               =  1.400000e+01\ncode1               =  1.500000e+01\n")
    assert search_codes(read_figures(path), path) == [14, 15]


@pytest.mark.parametrize("text", ["code0 = 14.5\ncode1 = 15\n", "code0 = 14\ncode1 = 32\n", "code0 = 14\n",
                                  "code0 = 14\ncode1 = fifteen\n"])
def test_search_codes_refuse_what_is_no_code(tmp_path, text):
    path = tmp_path / "model_eye.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        search_codes(read_figures(path), path)


def test_search_code_difference_takes_the_worst_search():
    assert search_code_difference([16, 15], [16, 15]) == 0
    assert search_code_difference([14, 15], [15, 18]) == 3
    assert search_code_difference([18, 15], [15, 14]) == 3


# MODEL RUNS
# The model compiled as mk/model.mk compiles it, run on the example parameters
# and on receivers broken in the preamp and in one sampler.

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model.vvp"
    sources = [ROOT / "model" / "model_params.sv"]
    sources += sorted(path for path in (ROOT / "model").glob("*.sv") if path.name != "model_params.sv")
    sources.append(ROOT / "rtl" / "rx_cal.sv")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True)
    return image


def run_link(image, folder, changes=""):
    params = folder / "params.txt"
    params.write_text((CASES / "model_params_example.txt").read_text() + changes)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", "+mode=link", "+bits=300",
                             f"+out={folder / 'model'}"], check=True, capture_output=True, text=True)
    log = folder / "model_link.log"
    log.write_text(result.stdout)
    return read_figures(log), model_errors(folder / "model.bits.txt")[0], search_codes(read_figures(log), log)


def test_model_link_example(model_image, tmp_path):
    figures, errors, codes = run_link(model_image, tmp_path)
    assert errors == 0
    assert codes == [16, 15]
    assert figures["cal_fail"] == 0
    assert figures["cal_mv"] < 1.0


def test_model_rows_catch_a_slow_preamp(model_image, tmp_path):
    _, errors, codes = run_link(model_image, tmp_path, "preamp_pole_ghz = 0.05\n")
    assert errors > 0
    assert search_code_difference(codes, [16, 15]) <= 1


def test_model_rows_catch_a_sampler_offset(model_image, tmp_path):
    figures, _, codes = run_link(model_image, tmp_path, "threshold0_mv = 40\n")
    assert search_code_difference(codes, [16, 15]) > 1
    assert figures["cal_fail"] == 1


def test_model_rows_catch_both(model_image, tmp_path):
    _, errors, codes = run_link(model_image, tmp_path, "threshold0_mv = 40\npreamp_pole_ghz = 0.05\n")
    assert errors > 0
    assert search_code_difference(codes, [16, 15]) > 1


@pytest.mark.parametrize("changes", ["threshold0_mv = 2.9\nthreshold1_mv = -0.4\n",
                                     "threshold0_mv = -0.4\nthreshold1_mv = 2.9\n"])
def test_model_link_reports_the_worse_sampler(model_image, tmp_path, changes):
    figures, _, _ = run_link(model_image, tmp_path, changes)
    offsets = (abs(figures["offset0_mv"]), abs(figures["offset1_mv"]))
    assert offsets[0] != pytest.approx(offsets[1], abs=0.05)
    assert figures["cal_mv"] == pytest.approx(max(offsets), abs=1e-3)
