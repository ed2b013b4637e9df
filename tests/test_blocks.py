"""Tests of the model bench and its block decks"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from juradm import blocks, model_bench, rawfile
from juradm.blocks import BlockError

ROOT = Path(__file__).resolve().parent.parent

# Figures of the comparator deck at tt, as ngspice prints them
COMPARATOR_LOG = """
Using SPARSE 1.3 as Direct Linear Solver
inp_high            =  6.269805e-01
trip_high_mv = 26.9815
trip_low_mv = -21.5378
vcm_v = 0.599999
rise1               =  1.094756e-09 targ=  6.035970e-08 trig=  5.926495e-08
delay_rise_2_ns = 1.09476
delay_fall_2_ns = 1.0736
delay_rise_5_ns = 0.757657
delay_fall_5_ns = 0.904617
delay_rise_12_ns = 0.682957
delay_fall_12_ns = 0.778099
fb_rise_ns = 0.145673
fb_fall_ns = 0.118392
out_rise_ns = 0.0477926
out_fall_ns = 0.084182
fb_high_mv = 1196.4
fb_low_mv = 3.29356
preamp_gain = 16.9621
comparator_noise_uv = 199.358
q_op_v = 1.2e-05
q_slow_v = 1.2e-05
q_ramp_v = 1.1e-05
q_noise_v = 1.3e-05
"""

INTEGRATOR_LOG = """
r_in_kohm = 60.0004
r_fb_kohm = 59.5
vcm_v = 0.599999
x_v = 0.599284
c_int_pf = 1.80377
ota_a0_db = 51.2453
ota_gbw_mhz = 175.54
ota_gbw_light_mhz = 175.54
"""

NOISE_LOG = """
Using SPARSE 1.3 as Direct Linear Solver
noise_input_uv = 147.174
noise_resistors_uv = 90.6648
"""

LOGS = {"comparator": COMPARATOR_LOG, "integrator": INTEGRATOR_LOG, "noise": NOISE_LOG}


def test_parse_known_figures():
    figures = blocks.parse(COMPARATOR_LOG, blocks.COMPARATOR, vdd=1.2)
    print(figures)
    assert figures["trip_high_mv"] == 26.9815
    assert figures["trip_low_mv"] == -21.5378
    assert figures["delay_rise_5_ns"] == 0.757657
    assert figures["delay_fall_5_ns"] == 0.904617
    assert "rise1" not in figures


def test_last_value_wins():
    figures = blocks.parse(INTEGRATOR_LOG + "r_in_kohm = 30.0\n", blocks.INTEGRATOR)
    print(figures)
    assert figures["r_in_kohm"] == 30.0


@pytest.mark.parametrize("log,message", [
    (INTEGRATOR_LOG.replace("c_int_pf = 1.80377\n", ""), "c_int_pf is missing"),
    (INTEGRATOR_LOG.replace("c_int_pf = 1.80377", "c_int_pf = 1.8.0377"), "c_int_pf is not a number"),
    (INTEGRATOR_LOG.replace("c_int_pf = 1.80377", "c_int_pf = "), "c_int_pf is missing"),
    (INTEGRATOR_LOG.replace("ota_gbw_mhz = 175.54", "ota_gbw_mhz = nan"), "ota_gbw_mhz is nan"),
    (INTEGRATOR_LOG.replace("ota_a0_db = 51.2453", "ota_a0_db = -inf"), "ota_a0_db is -inf"),
    (INTEGRATOR_LOG + "Error: RHS \"1e9 * rise1\" invalid\n", "ngspice error"),
    (INTEGRATOR_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n", "ngspice error"),
    (INTEGRATOR_LOG + "noise simulation(s) aborted\n", "ngspice error"),
    (INTEGRATOR_LOG + "Transient op finished successfully\n", "transient fallback"),
])
def test_bad_log_raises(log, message):
    print(f"expecting: {message}")
    with pytest.raises(BlockError, match=message) as raised:
        blocks.parse(log, blocks.INTEGRATOR)
    assert "integrator" in str(raised.value)


def test_comparator_fallback_with_latch_low():
    print("a transient fallback in the comparator deck with Q low at every operating point")
    figures = blocks.parse(COMPARATOR_LOG + "Note: Transient op finished successfully\n", blocks.COMPARATOR, vdd=1.2)
    assert figures["q_noise_v"] == 1.3e-05


@pytest.mark.parametrize("name,value,message", [
    ("q_ramp_v", "0.6", "q_ramp_v is 0.6 V, not low"),
    ("q_noise_v", "1.19", "q_noise_v is 1.19 V, not low"),
    ("q_op_v", None, "q_op_v is missing"),
])
def test_comparator_latch_not_low(name, value, message):
    print(f"comparator deck with {name} at {value}")
    line = next(line for line in COMPARATOR_LOG.split("\n") if line.startswith(name))
    log = COMPARATOR_LOG.replace(line, f"{name} = {value}" if value else "")
    with pytest.raises(BlockError, match=message):
        blocks.parse(log + "Note: Transient op finished successfully\n", blocks.COMPARATOR, vdd=1.2)


def test_comparator_needs_supply():
    print("the latch check can't run without the supply")
    with pytest.raises(BlockError, match="no supply"):
        blocks.parse(COMPARATOR_LOG, blocks.COMPARATOR)


def test_exit_code_raises():
    print("a clean log with exit code 1")
    with pytest.raises(BlockError, match="exited with code 1"):
        blocks.parse(INTEGRATOR_LOG, blocks.INTEGRATOR, returncode=1)


@pytest.mark.parametrize("solver", ["Using KLU as Direct Linear Solver", ""])
def test_noise_needs_sparse(solver):
    print(f"noise log with solver line {solver!r}")
    with pytest.raises(BlockError, match="sparse"):
        blocks.parse(NOISE_LOG.replace("Using SPARSE 1.3 as Direct Linear Solver", solver), blocks.NOISE)


def test_resistor_noise():
    # 8kT R of two 60 kOhm resistors over 4 MHz is about 89 uV rms at 27 C
    expected = blocks.resistor_noise(60e3, 60e3, 27.0) * 1e6
    print(f"expected {expected:.2f} uV")
    assert expected == pytest.approx(89.0, abs=0.5)
    figures = {"r_in_kohm": 60.0, "r_fb_kohm": 60.0}
    blocks.check_resistor_noise(figures | {"noise_resistors_uv": 90.0}, 27.0)
    for silent in (0.0, 45.0, 180.0):
        print(f"resistors at {silent} uV")
        with pytest.raises(BlockError, match="rppd"):
            blocks.check_resistor_noise(figures | {"noise_resistors_uv": silent}, 27.0)


def test_deck_copy(tmp_path):
    path = blocks.deck_copy(blocks.LOOP, tmp_path, "/run/header.spice", "/run/cells.spice", "/pdk")
    lines = path.read_text().split("\n")
    print("\n".join(lines[:6]))
    assert lines[0].startswith("juradm model")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert lines[3] == f'.include "/pdk/{blocks.STANDARD_CELLS}"'
    assert lines[4] == f'.include "{ROOT / "spice" / "juradm.spice"}"'


def test_loop_parameters():
    figures = {}
    for name, log in LOGS.items():
        deck = {"comparator": blocks.COMPARATOR, "integrator": blocks.INTEGRATOR, "noise": blocks.NOISE}[name]
        figures |= {f"{name}_{key}" if key in blocks.SHARED else key: value for key, value in blocks.parse(log, deck, vdd=1.2).items()}
    params = blocks.loop_parameters(figures, 1.2)
    print(params)
    assert params.r_in == pytest.approx(60000.4)
    assert params.r_fb == pytest.approx(59500.0)
    assert params.c_int == pytest.approx(1.80377e-12)
    assert params.trip_high == pytest.approx(0.0269815)
    assert params.trip_low == pytest.approx(-0.0215378)
    assert params.delay_slopes == pytest.approx((2e6, 5e6, 12e6))
    assert params.delay_rise == pytest.approx((1.09476e-9, 0.757657e-9, 0.682957e-9))
    assert params.delay_fall == pytest.approx((1.0736e-9, 0.904617e-9, 0.778099e-9))
    assert params.fb_rise == pytest.approx(0.145673e-9)
    assert params.out_fall == pytest.approx(0.084182e-9)
    assert params.fb_high == pytest.approx(1.1964)
    assert params.vcm == pytest.approx(0.599284)
    assert params.ota_gain == pytest.approx(10 ** (51.2453 / 20))
    assert params.ota_gbw == pytest.approx(175.54e6)
    assert params.comparator_noise == pytest.approx(199.358e-6)
    assert params.input_noise == pytest.approx(147.174e-6)


def test_idle_frequency(tmp_path):
    # 30 MHz square wave with a slow first period
    time = np.arange(0, 1.7e-6, 10e-12)
    out = np.where((time % (1 / 30e6)) < 0.4 / 30e6, 1.2, 0.0)
    out[time < 0.1e-6] = 0.0
    path = tmp_path / "loop.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out})
    frequency = blocks.idle_frequency(path, 1.2)
    print(f"f0 {frequency / 1e6:.4f} MHz")
    assert frequency == pytest.approx(30e6, rel=1e-4)


def test_idle_frequency_truncated(tmp_path):
    path = tmp_path / "loop.raw"
    path.write_bytes(b"Title: juradm\nPlotname: Transient Analysis\nNo. Variables: 2\n")
    print("a truncated raw file")
    with pytest.raises(BlockError, match="loop"):
        blocks.idle_frequency(path, 1.2)


@pytest.fixture
def environment(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "PDK_ROOT": tmp_path,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


@pytest.mark.parametrize("failure", ["exit", "error", "missing"])
def test_failing_deck_fails_the_bench(environment, monkeypatch, capsys, failure):
    def runner(path):
        name = path.stem.removeprefix("model_")
        if name == "integrator":
            return {"exit": (1, INTEGRATOR_LOG), "error": (0, INTEGRATOR_LOG + "Error: no such vector x\n"),
                    "missing": (0, "r_in_kohm = 60\n")}[failure]
        return 0, LOGS.get(name, "")

    monkeypatch.setattr(blocks, "run_ngspice", runner)
    print(f"integrator deck fails by {failure}")
    assert model_bench.main() != 0
    captured = capsys.readouterr()
    assert "integrator" in captured.err
    assert "f0_err_pct" not in captured.out


@pytest.mark.parametrize("script", ["echo 'Error: unknown subckt: juradm_cmp'\nexit 0",
                                    "echo 'ngspice: not installed' >&2\nexit 127"])
def test_simulator_failure_fails_the_bench(environment, tmp_path, script):
    # A stand-in ngspice ahead of the real one on the PATH
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", PYTHONPATH=str(ROOT))
    print(f"model bench with a stand-in ngspice: {script!r}")
    done = subprocess.run([sys.executable, "-m", "juradm.model_bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "comparator" in done.stderr
    assert " = " not in done.stdout


def test_stale_raw_file_is_not_read(environment):
    # A loop.raw from an earlier run, and a loop deck that writes none
    time = np.arange(0, 1.7e-6, 10e-12)
    rawfile.write(environment / "loop.raw", "Transient Analysis",
                  {"time": time, "v(out)": np.where((time % 25e-9) < 12.5e-9, 1.2, 0.0)})
    bench = blocks.Blocks.from_environment(runner=lambda path: (0, ""), progress=print)
    print("loop deck that writes no raw file")
    with pytest.raises(BlockError, match="loop"):
        bench.loop_frequency()
