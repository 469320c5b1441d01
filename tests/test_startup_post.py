import numpy as np
import pytest

from araqsel import startup_post


def write_record(path, time, current, header="time              i(vmeas)"):
    rows = "\n".join(f" {t:.10e} {i:.10e} " for t, i in zip(time, current))
    path.write_text(f" {header}\n{rows}\n")
    return path


def exponential(tau, final=10e-6, delay=0.0):
    time = np.arange(0, 40e-6 + 1e-12, 5e-9)
    start = startup_post.RAMP_START + delay
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, current


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_exponential_settling(tmp_path, tau):
    path = write_record(tmp_path / "startup.dat", *exponential(tau))
    seconds = startup_post.settling_time(*startup_post.read_record(path))
    assert seconds == pytest.approx(tau * np.log(100), abs=5e-9)


def test_time_counts_from_the_ramp_start(tmp_path):
    path = write_record(tmp_path / "startup.dat", *exponential(1e-6, delay=2e-6))
    seconds = startup_post.settling_time(*startup_post.read_record(path))
    assert seconds == pytest.approx(2e-6 + 1e-6 * np.log(100), abs=5e-9)


def steps(levels):
    time = np.arange(0, 20e-6 + 1e-12, 10e-9)
    current = np.zeros_like(time)
    for start, level in levels:
        current[time >= start] = level
    return time, current


@pytest.mark.parametrize("levels, settled", [
    ([(1e-6, 15e-6), (3e-6, 9.8e-6), (7e-6, 10e-6)], 6e-6),
    ([(1e-6, 9.8e-6), (3e-6, 15e-6), (7e-6, 10e-6)], 6e-6),
    ([(1e-6, 15e-6), (4e-6, 10.05e-6), (5e-6, 10e-6)], 3e-6),
])
def test_last_excursion_sets_the_time(tmp_path, levels, settled):
    path = write_record(tmp_path / "startup.dat", *steps(levels))
    seconds = startup_post.settling_time(*startup_post.read_record(path))
    assert seconds == pytest.approx(settled, abs=10e-9)


def test_main_prints_microseconds(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "startup.dat", *exponential(1e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main([]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "time_us"
    assert float(value) == pytest.approx(4.6052, abs=0.01)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main([]) == 1


@pytest.mark.parametrize("text", [
    "",
    " time i(vmeas)\n",
    " time i(vmeas)\n 0 1e-5\n 1e-6 garbage\n 2e-6 1e-5\n",
    " time v(ibias)\n 0 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n",
    " time i(vmeas)\n 0 1e-5 3\n 1e-6 1e-5 3\n 2e-6 1e-5 3\n",
])
def test_garbled_record_fails(tmp_path, monkeypatch, text):
    (tmp_path / "startup.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main([]) == 1


def test_current_that_never_settles_fails(tmp_path):
    time = np.arange(0, 20e-6, 5e-9)
    current = 10e-6 * (1 + 0.05 * np.sin(2 * np.pi * time / 0.3e-6))
    path = write_record(tmp_path / "startup.dat", time, current)
    with pytest.raises(startup_post.StartupError):
        startup_post.settling_time(*startup_post.read_record(path))


def test_reference_left_off_fails(tmp_path):
    time = np.arange(0, 20e-6, 5e-9)
    path = write_record(tmp_path / "startup.dat", time, np.full_like(time, 2e-9))
    with pytest.raises(startup_post.StartupError):
        startup_post.settling_time(*startup_post.read_record(path))


def test_short_record_fails(tmp_path):
    time = np.arange(0, 1.5e-6, 5e-9)
    path = write_record(tmp_path / "startup.dat", time, np.full_like(time, 10e-6))
    with pytest.raises(startup_post.StartupError):
        startup_post.settling_time(*startup_post.read_record(path))
