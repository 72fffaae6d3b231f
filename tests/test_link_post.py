import os
import subprocess
import sys

import pytest

from conftest import ROOT, synthetic_link, write_record


def run(path, *options, vdd="1.8", environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env["PYTHONPATH"] = str(ROOT / "python")
    env.update(environment or {})
    command = [sys.executable, "-m", "butterm.link_post", str(path), *options]
    if vdd is not None:
        command += ["--vdd", vdd]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["errors", "eye_mv", "bits", "clk_q_min_ps",
                                                        "clk_q_max_ps", "rail_excursion_mv"]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# NORMAL RECORDS

@pytest.mark.parametrize("rate_gbps", [1, 2])
@pytest.mark.parametrize("swing, isi, second_isi, offset, eye_mv", [
    (0.030, 0.008, 0.000, 0.003, 44.0),
    (0.020, 0.002, 0.000, -0.004, 36.0),
    (0.020, 0.003, -0.002, 0.000, 30.0),
    (0.010, 0.006, 0.006, 0.001, -4.0),
])
def test_known_eye(record, rate_gbps, swing, isi, second_isi, offset, eye_mv):
    path = record(rate_gbps=rate_gbps, swing=swing, isi=isi, second_isi=second_isi, offset=offset)
    result = figures(run(path, "--rate-gbps", str(rate_gbps)))
    assert result["errors"] == 0
    assert result["eye_mv"] == pytest.approx(eye_mv, abs=0.05)
    assert 290 <= result["bits"] <= 310


@pytest.mark.parametrize("latency", [0.0, 0.5e-9, 0.9e-9, 1.63e-9])
def test_eye_any_latency(record, latency):
    result = figures(run(record(latency=latency, clock_to_q=0.7e-9), "--rate-gbps", "1"))
    assert result["errors"] == 0
    assert result["eye_mv"] == pytest.approx(44.0, abs=0.05)


@pytest.mark.parametrize("clock_to_q", [0.3e-9, 0.65e-9])
def test_clock_to_output(record, clock_to_q):
    result = figures(run(record(clock_to_q=clock_to_q), "--rate-gbps", "1"))
    assert result["clk_q_min_ps"] == pytest.approx(clock_to_q * 1e12, abs=1)
    assert result["clk_q_max_ps"] == pytest.approx(clock_to_q * 1e12, abs=1)
    assert result["rail_excursion_mv"] == 0


def test_supply_from_environment(record):
    path = record()
    result = figures(run(path, "--rate-gbps", "1", vdd=None, environment={"SIGNOFF_VDD": "1.8"}))
    assert result["errors"] == 0
    failed(run(path, "--rate-gbps", "1", vdd=None), "no supply")


def test_other_column_order(record):
    header = ("v(cal_done)", "v(clk)", "time", "v(d1)", "v(d0)", "v(rxn)", "v(rxp)")
    result = figures(run(record(header=header), "--rate-gbps", "1"))
    assert result["errors"] == 0
    assert result["eye_mv"] == pytest.approx(44.0, abs=0.05)


# SWAPPED SIGNALS

@pytest.mark.parametrize("rate_gbps", [1, 2])
def test_inverted_data_fails(record, rate_gbps):
    result = figures(run(record(rate_gbps=rate_gbps, invert_data=True), "--rate-gbps", str(rate_gbps)))
    assert result["errors"] >= 0.4 * result["bits"]


def test_swapped_inputs_close_the_eye(record):
    result = figures(run(record(swap_rx=True), "--rate-gbps", "1"))
    assert result["eye_mv"] == pytest.approx(-76.0, abs=0.05)


@pytest.mark.parametrize("rate_gbps", [1, 2])
def test_swapped_samplers_fail(record, rate_gbps):
    result = figures(run(record(rate_gbps=rate_gbps, swap_samplers=True), "--rate-gbps", str(rate_gbps)))
    assert result["errors"] >= 0.2 * result["bits"]


# BROKEN RECORDS

def test_too_few_bits_fails(record):
    path = record(checked=240)
    failed(run(path, "--rate-gbps", "1"), "at least 254 needed")
    assert figures(run(path, "--rate-gbps", "1", "--min-bits", "200"))["errors"] == 0


def test_truncated_record_fails(record):
    path = record()
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    failed(run(path, "--rate-gbps", "1"), "needed")
    path.write_text("".join(lines[:-1]) + lines[-1][:50])
    failed(run(path, "--rate-gbps", "1"), "fields")


def test_garbled_record_fails(record):
    path = record()
    lines = path.read_text().splitlines(keepends=True)
    lines[20000] = lines[20000].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    failed(run(path, "--rate-gbps", "1"), "line 20001: not a number")


def test_missing_column_fails(record):
    path = record(rename={"v(d1)": "v(dl)"})
    failed(run(path, "--rate-gbps", "1"), "missing column d1")


def test_missing_file_fails(tmp_path):
    failed(run(tmp_path / "link.txt", "--rate-gbps", "1"), "cannot read")


def test_no_calibration_fails(record):
    failed(run(record(calibrates=False), "--rate-gbps", "1"), "cal_done never rises")


def test_wrong_rate_fails(record):
    failed(run(record(rate_gbps=1), "--rate-gbps", "2"), "clk period")
