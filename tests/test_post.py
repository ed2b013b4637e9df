import numpy as np
import pytest

from juradm import post, rawfile


def square_wave(time, period, duty, swing, phase=0.0):
    return np.where(((time - phase) % period) < duty * period, swing, 0.0)


@pytest.mark.parametrize("duty,offset", [(0.52, -24.0), (0.45, 60.0)])
def test_idle_figures(tmp_path, duty, offset):
    # Ten times the current and another duty before the loop has settled
    time = np.arange(0, 1.4e-6, 5e-12)
    path = tmp_path / "loop_idle.raw"
    current = np.full_like(time, -0.5e-3)
    current[time < post.IDLE_SETTLE] = -5e-3
    out = np.where(time < post.IDLE_SETTLE, square_wave(time, 25e-9, 0.3, 1.2, 0.3e-9), square_wave(time, 25e-9, duty, 1.2, 0.3e-9))
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out, "i(vdd)": current,
                                               "v(xdut.x)": np.full_like(time, 0.6), "v(xdut.fb)": 1.2 - out,
                                               "v(xdut.q)": 1.2 - out})
    figures = post.idle_figures(rawfile.read(path), 1.2)
    print(figures)
    assert figures["f0_mhz"] == pytest.approx(40.0, rel=1e-3)
    assert figures["duty"] == pytest.approx(duty, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("error", [-1e-3, 2e-3])
def test_offset_terms(tmp_path, error):
    # OUT high 50.2% of the time, FB high 49.5% and swinging 5 mV to 1.19 V, X off by error
    # A 1 ps grid keeps the edges' quantization under the path term's tolerance.
    time = np.arange(0, 0.6e-6, 1e-12)
    out = square_wave(time, 25e-9, 0.502, 1.2, 0.3e-9)
    feedback = 0.005 + square_wave(time, 25e-9, 0.495, 1.185, 0.3e-9 + 0.502 * 25e-9)
    path = tmp_path / "loop_idle.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out, "i(vdd)": np.full_like(time, -0.5e-3),
                                               "v(xdut.x)": np.full_like(time, 0.6 + error), "v(xdut.fb)": feedback,
                                               "v(xdut.q)": 1.2 - out})
    figures = post.idle_figures(rawfile.read(path), 1.2)
    print(figures)
    assert figures["offset_ota_mv"] == pytest.approx(2e3 * error, abs=0.01)
    assert figures["offset_path_mv"] == pytest.approx(0.003 * 1.2e3, abs=0.05)
    # mean of FB is 5 mV + 0.495 * 1.185 V against 0.495 * 1.2 V from its duty
    assert figures["offset_fb_mv"] == pytest.approx(-(0.005 - 0.495 * 0.015) * 1e3, abs=0.05)


def idle_raw(path, out, q):
    time = np.arange(0, 0.6e-6, 5e-12)
    values = {"time": time, "v(out)": out(time), "i(vdd)": np.full_like(time, -0.5e-3),
              "v(xdut.x)": np.full_like(time, 0.6), "v(xdut.fb)": 1.2 - out(time), "v(xdut.q)": q(time)}
    rawfile.write(path, "Transient Analysis", values)
    return rawfile.read(path)


def test_idle_start_undecided_fails(tmp_path):
    # Q starts at mid-supply and OUT follows only later
    plot = idle_raw(tmp_path / "loop_idle.raw", lambda time: square_wave(time, 25e-9, 0.5, 1.2, 0.3e-9),
                    lambda time: np.where(time < 1e-9, 0.6, 1.2))
    with pytest.raises(post.StartError, match="between the rails"):
        post.idle_figures(plot, 1.2)


def test_idle_late_start_fails(tmp_path):
    # OUT stays high until 0.2 us, as after a latch that hung or a bias that started late
    plot = idle_raw(tmp_path / "loop_idle.raw",
                    lambda time: np.where(time < 0.2e-6, 1.2, square_wave(time, 25e-9, 0.5, 1.2, 0.3e-9)),
                    lambda time: np.zeros_like(time))
    with pytest.raises(post.StartError, match="first edge"):
        post.idle_figures(plot, 1.2)


@pytest.mark.parametrize("line,reason", [
    ("Note: Transient op started", "transient fallback"),
    ("Operating point simulation skipped by 'uic',", "skipped"),
])
def test_idle_log_refused(tmp_path, line, reason):
    log = tmp_path / "run.log"
    log.write_text(f"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n{line}\n")
    with pytest.raises(post.StartError, match=reason):
        post.check_log(log)


def test_idle_log_stepping_accepted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    post.check_log(log)


def test_idle_log_missing_fails(tmp_path):
    with pytest.raises(OSError):
        post.check_log(tmp_path / "run.log")


@pytest.mark.parametrize("early,late", [(20e-9, 25e-9), (25e-9, 20e-9)])
def test_f0_figures(tmp_path, early, late):
    # One period before the settling time and another after it, in both orders
    time = np.arange(0, 1e-6, 5e-12)
    out = np.where(time < post.F0_SETTLE, square_wave(time, early, 0.5, 1.2), square_wave(time, late, 0.5, 1.2, 0.1e-9))
    path = tmp_path / "loop_f0.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out})
    figures = post.f0_figures(rawfile.read(path), 1.2)
    print(figures)
    assert figures["f0_mhz"] == pytest.approx(1e-6 / late, rel=1e-3)
    assert figures["duty"] == pytest.approx(0.5, abs=1e-3)


def test_f0_garbled_raw_fails(tmp_path):
    path = tmp_path / "loop_f0.raw"
    path.write_bytes(b"Title: garbled\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        post.f0_figures(rawfile.read(path), 1.2)


def test_power_up_time(tmp_path):
    time = np.arange(0, 4e-6, 5e-12)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    out = np.where(time > 1.5e-6, square_wave(time, 25e-9, 0.5, supply), 0.0)
    path = tmp_path / "power_up.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out, "v(vdd)": supply})
    figures = post.power_up_figures(rawfile.read(path), 1.2)
    # VDD crosses 1.08 V at 0.9 us and the first whole period starts at 1.5 us
    assert figures["t_osc_us"] == pytest.approx(0.6, abs=0.03)
    assert figures["t_steady_us"] == pytest.approx(1.5, abs=0.03)
    assert figures["vdd_steady"] == pytest.approx(1.2)
    assert figures["f_steady_mhz"] == pytest.approx(40.0, rel=1e-3)


def test_power_up_before_crossing(tmp_path):
    time = np.arange(0, 4e-6, 5e-12)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    out = np.where(time > 0.5e-6, square_wave(time, 25e-9, 0.5, 1.2), 0.0)
    path = tmp_path / "power_up.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": out, "v(vdd)": supply})
    figures = post.power_up_figures(rawfile.read(path), 1.2)
    print(figures)
    # steady from 0.5 us, before VDD reaches 1.08 V at 0.9 us
    assert figures["t_osc_us"] == 0.0
    assert figures["t_steady_us"] == pytest.approx(0.5, abs=0.03)
    assert figures["vdd_steady"] == pytest.approx(0.6, abs=0.04)


def test_dead_loop_fails(tmp_path):
    time = np.arange(0, 4e-6, 1e-9)
    path = tmp_path / "power_up.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.2)})
    with pytest.raises(ValueError, match="not oscillating"):
        post.power_up_figures(rawfile.read(path), 1.2)
