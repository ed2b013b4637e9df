import subprocess
import sys

import numpy as np
import pytest

from juradm import iq, rawfile
from test_spectrum import pwm_edges

VDD = 1.2
TONE = iq.TONE_HZ
EDGE = 1e-12
STEP = 0.4e-6


def wave(rises, falls, stop):
    """Corner points of a two-level wave between 0 and VDD whose crossings are the given edges."""
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    level = 1 - kinds[0]
    points, values = [0.0], [level]
    for moment, kind in zip(times, kinds):
        points += [moment - EDGE, moment + EDGE]
        values += [level, kind]
        level = kind
    points.append(stop)
    values.append(level)
    return np.array(points), VDD * np.array(values)


def write_pair(path, stream_i, stream_q, stop, step=None):
    """A raw file of OUTI and OUTQ on one time axis, as the pair benches write it, with VINI where it steps."""
    corners = [wave(*stream, stop) for stream in (stream_i, stream_q)]
    time = np.unique(np.concatenate([points for points, _ in corners] + ([[step, step + 100e-12]] if step else [])))
    vectors = {"time": time}
    for name, (points, values) in zip(("v(outi)", "v(outq)"), corners):
        vectors[name] = np.interp(time, points, values)
    if step:
        vectors["v(vini)"] = VDD / 2 * (1 + 0.2 * np.clip((time - step) / 100e-12, 0, 1))
    vectors["i(vdd)"] = np.full_like(time, -2e-3)
    rawfile.write(path, "Transient Analysis", vectors)
    return path


def tone_record(path, gain=1.0, phase_deg=0.0, harmonic_i=0.005, harmonic_q=0.0016, stop=None):
    """I = cos and Q = gain * sin, Q shifted by phase_deg, each with a third harmonic."""
    stop = stop or iq.TONE_START + iq.TONE_PERIODS / TONE + 0.2e-6
    omega, shift = 2 * np.pi * TONE, np.radians(phase_deg)
    signal_i = lambda time: 0.5 * np.cos(omega * time) + harmonic_i * np.cos(3 * omega * time)
    signal_q = lambda time: 0.5 * gain * np.sin(omega * time + shift) + harmonic_q * np.sin(3 * omega * time)
    return write_pair(path, pwm_edges(signal_i, stop, 38e6), pwm_edges(signal_q, stop, 37e6), stop)


def expected_irr(gain, phase_deg):
    image = gain * np.exp(1j * np.radians(phase_deg))
    return 20 * np.log10(abs(1 + image) / abs(1 - image))


def test_sndr_of_each_channel(tmp_path):
    print("HD3 at -40 dBc on I and -49.9 dBc on Q")
    figures = iq.tone_figures(rawfile.read(tone_record(tmp_path / "iq_tone.raw")), VDD)
    print(figures)
    assert figures["sndr_i_db"] == pytest.approx(40.0, abs=0.3)
    assert figures["sndr_q_db"] == pytest.approx(20 * np.log10(0.5 / 0.0016), abs=0.3)
    assert figures["f0_i_mhz"] == pytest.approx(38.0, rel=1e-3)
    assert figures["f0_q_mhz"] == pytest.approx(37.0, rel=1e-3)


@pytest.mark.parametrize("gain,phase_deg", [(1.02, 0.0), (0.98, 0.0), (1.0, 1.0), (1.005, -0.5), (0.995, 0.5)])
def test_gain_phase_and_image_rejection(tmp_path, gain, phase_deg):
    figures = iq.tone_figures(rawfile.read(tone_record(tmp_path / "iq_tone.raw", gain, phase_deg)), VDD)
    print(figures)
    assert figures["iq_gain_ratio"] == pytest.approx(gain, abs=2e-4)
    assert figures["phase_err_deg"] == pytest.approx(phase_deg, abs=0.02)
    assert figures["irr_db"] == pytest.approx(expected_irr(gain, phase_deg), abs=0.1)


def test_swapped_channels_have_no_image_rejection(tmp_path):
    # Q = -sin, as with I and Q exchanged at the inputs
    figures = iq.tone_figures(rawfile.read(tone_record(tmp_path / "iq_tone.raw", 1.0, 180.0)), VDD)
    print(figures)
    assert abs(abs(figures["phase_err_deg"]) - 180) < 0.02
    assert figures["irr_db"] < -40


def test_image_rejection_formula():
    assert iq.image_rejection_db(1.0025, 0.0) == pytest.approx(58.1, abs=0.1)
    assert iq.image_rejection_db(1.01, 0.0) == pytest.approx(46.0, abs=0.1)
    assert iq.image_rejection_db(1.0, 1.0) == pytest.approx(expected_irr(1.0, 1.0), abs=1e-9)


def idle_record(path, frequency_i_after, frequency_q_after, shift, spur, stop=None):
    """OUTI steps from 38.3 MHz at duty 0.5 to frequency_i_after at duty 0.6, OUTQ at 38 MHz moves to frequency_q_after.

    OUTQ's baseband shifts by shift and gains a tone of peak spur at the beat after the step.
    """
    beat = abs(frequency_i_after - frequency_q_after)
    step = STEP
    stop = stop or step + iq.STEP_SETTLE + 3.3 / beat
    signal_i = lambda time: 0.2 if time > step else 0.0
    signal_q = lambda time: (shift + spur * np.sin(2 * np.pi * beat * (time - step))) if time > step else 0.0
    stream_i = pwm_edges(signal_i, stop, 38.3e6, step, frequency_i_after)
    stream_q = pwm_edges(signal_q, stop, 38e6, step, frequency_q_after)
    return write_pair(path, stream_i, stream_q, stop, step)


@pytest.mark.parametrize("frequency_i,frequency_q", [
    (36.5e6, 38e6 - 0.05e6),   # I below Q, Q pulled toward I
    (36.5e6, 38e6 + 0.05e6),   # I below Q, Q pushed away
    (39.8e6, 38e6 + 0.12e6),   # I above Q, Q pulled toward I
    (39.8e6, 38e6 - 0.12e6),   # I above Q, Q pushed away
])
def test_pull(tmp_path, frequency_i, frequency_q):
    figures = iq.idle_figures(rawfile.read(idle_record(tmp_path / "iq_idle.raw", frequency_i, frequency_q, 0.0, 0.0)), VDD)
    print(figures)
    assert figures["step_us"] == pytest.approx(STEP * 1e6 + 50e-6, abs=1e-6)
    assert figures["f0_q_before_mhz"] == pytest.approx(38.0, rel=1e-4)
    assert figures["f0_i_after_mhz"] == pytest.approx(frequency_i / 1e6, rel=1e-4)
    assert figures["f0_q_after_mhz"] == pytest.approx(frequency_q / 1e6, rel=1e-4)
    assert figures["detuning_mhz"] == pytest.approx((frequency_i - 38e6) / 1e6, rel=1e-3)
    assert figures["beat_mhz"] == pytest.approx(abs(frequency_i - frequency_q) / 1e6, rel=1e-3)
    assert figures["pull"] == pytest.approx(abs(frequency_q - 38e6) / abs(frequency_i - 38e6), rel=0.01)
    assert figures["beat_periods"] >= iq.BEAT_PERIODS


@pytest.mark.parametrize("shift,spur", [(2e-3, 3e-4), (-7e-4, 5e-4)])
def test_crosstalk_and_spur(tmp_path, shift, spur):
    figures = iq.idle_figures(rawfile.read(idle_record(tmp_path / "iq_idle.raw", 36.5e6, 38e6, shift, spur)), VDD)
    print(figures)
    assert figures["duty_q_before"] == pytest.approx(0.5, abs=1e-5)
    assert figures["crosstalk_dbfs"] == pytest.approx(20 * np.log10(abs(shift)), abs=0.2)
    assert figures["spur_dbfs"] == pytest.approx(20 * np.log10(spur), abs=0.2)
    assert figures["spur_mhz"] == pytest.approx(1.5, rel=0.01)
    assert figures["pull"] < 1e-3


def test_locked_loops_fail(tmp_path):
    # Q pulled all the way to I leaves no beat to fit a window to
    raw = rawfile.read(idle_record(tmp_path / "iq_idle.raw", 36.5e6, 36.5e6, 0.0, 0.0, stop=4e-6))
    with pytest.raises(iq.WindowError, match="beat periods"):
        iq.idle_figures(raw, VDD)


def test_step_that_does_not_detune_fails(tmp_path):
    raw = rawfile.read(idle_record(tmp_path / "iq_idle.raw", 38.2e6, 38e6, 0.0, 0.0, stop=3e-6))
    with pytest.raises(iq.WindowError, match="moved by"):
        iq.idle_figures(raw, VDD)


def test_short_record_fails(tmp_path):
    raw = rawfile.read(tone_record(tmp_path / "iq_tone.raw", stop=iq.TONE_START + (iq.TONE_PERIODS - 1) / TONE))
    with pytest.raises(iq.WindowError, match="before the window ends"):
        iq.tone_figures(raw, VDD)
    raw = rawfile.read(idle_record(tmp_path / "iq_idle.raw", 36.5e6, 38e6, 0.0, 0.0, stop=STEP + 1.5e-6))
    with pytest.raises(iq.WindowError, match="beat periods"):
        iq.idle_figures(raw, VDD)


def test_dead_channel_fails(tmp_path):
    stop = iq.TONE_START + iq.TONE_PERIODS / TONE + 0.2e-6
    stream = pwm_edges(lambda time: 0.0, stop, 38e6)
    path = write_pair(tmp_path / "iq_tone.raw", stream, (np.array([0.5e-6]), np.array([])), stop)
    with pytest.raises(ValueError):
        iq.tone_figures(rawfile.read(path), VDD)


def run_main(bench, raw):
    result = subprocess.run([sys.executable, "-m", "juradm.iq", bench, "--raw", str(raw), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_main_prints_figures(tmp_path):
    result = run_main("tone", tone_record(tmp_path / "iq_tone.raw"))
    assert result.returncode == 0
    assert "irr_db = " in result.stdout and "sndr_q_db = " in result.stdout


@pytest.mark.parametrize("damage", ["garbled", "truncated", "missing"])
def test_broken_raw_fails(tmp_path, damage):
    path = tone_record(tmp_path / "iq_tone.raw")
    blob = path.read_bytes()
    if damage == "garbled":
        path.write_bytes(blob[:200].replace(b"No. Points", b"No. Pints") + blob[200:])
    elif damage == "truncated":
        path.write_bytes(blob[:len(blob) * 2 // 3])
    else:
        path.unlink()
    result = run_main("tone", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().splitlines()[-1].startswith("Error: iq_tone: ")
