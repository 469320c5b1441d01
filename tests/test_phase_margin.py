import math

import numpy as np
import pytest

from araqsel import phase_margin
from araqsel.phase_margin import LoopError

FREQUENCY = np.logspace(4, math.log10(3e9), 220)
DC_GAIN = 1000.0
FIRST_POLE = 100e3
SECOND_POLE = 150e6


def two_pole(frequency, gain=DC_GAIN, first=FIRST_POLE, second=SECOND_POLE):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain=DC_GAIN, first=FIRST_POLE, second=SECOND_POLE):
    """Unity crossing and phase margin of the two-pole loop, from the quadratic in f squared."""
    a, b = first ** 2, second ** 2
    square = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - gain ** 2) / (a * b))) * a * b / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    return unity, margin


def write_wrdata(path, frequency, columns):
    names = " ".join(f"{name:<17} {name:<17}" for name in columns)
    rows = [f" frequency         {names}"]
    for index, value in enumerate(frequency):
        fields = [f"{value: .10e}"]
        for vector in columns.values():
            fields += [f"{vector[index].real: .10e}", f"{vector[index].imag: .10e}"]
        rows.append(" " + " ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def injection_ratios(loop, impedance_ratio):
    """Voltage and current injection ratios that a break with this impedance ratio would show."""
    voltage = loop * (1 + impedance_ratio) + impedance_ratio
    current = loop * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    return voltage, current


def test_two_pole_margin():
    unity, margin = two_pole_answer()
    result = phase_margin.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    assert result.margin_deg == pytest.approx(margin, abs=0.1)
    assert result.unity_hz == pytest.approx(unity, rel=0.01)
    assert result.low_gain_db == pytest.approx(20 * math.log10(abs(two_pole(FREQUENCY[0]))), abs=1e-6)


def test_twice_the_gain_lowers_the_margin():
    single = phase_margin.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    double = phase_margin.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain=2 * DC_GAIN))
    unity, margin = two_pole_answer(gain=2 * DC_GAIN)
    assert double.margin_deg == pytest.approx(margin, abs=0.1)
    assert double.unity_hz == pytest.approx(unity, rel=0.01)
    assert single.margin_deg - double.margin_deg > 5


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="positive"):
        phase_margin.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_below_unity_fails():
    with pytest.raises(LoopError, match="never crosses"):
        phase_margin.phase_margin(FREQUENCY, two_pole(FREQUENCY) / 2000)


def test_loop_above_unity_fails():
    with pytest.raises(LoopError, match="stays above"):
        phase_margin.phase_margin(FREQUENCY[:60], two_pole(FREQUENCY[:60]))


@pytest.mark.parametrize("first_phase, second_phase", [(-100.0, -150.0), (-150.0, -100.0)])
def test_worst_crossing_is_taken(first_phase, second_phase):
    # the gain dips below unity, recovers and falls again, with a set phase at each crossing
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6])
    gain_db = np.array([20.0, 10.0, -10.0, 10.0, 10.0, -10.0, -20.0])
    phase = np.array([-10.0, first_phase, first_phase, -60.0, second_phase, second_phase, -170.0])
    loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    result = phase_margin.phase_margin(frequency, loop)
    assert result.margin_deg == pytest.approx(30.0, abs=1e-9)


def test_middlebrook_recovers_the_loop():
    loop = two_pole(FREQUENCY)
    ratio = 0.3 * (1 + 1j * FREQUENCY / 40e6)
    voltage, current = injection_ratios(loop, ratio)
    assert np.allclose(phase_margin.middlebrook(voltage, current), loop, rtol=1e-9)


def test_middlebrook_sees_a_swapped_injection():
    loop = two_pole(FREQUENCY)
    voltage, current = injection_ratios(loop, 0.3)
    with pytest.raises(LoopError):
        phase_margin.phase_margin(FREQUENCY, phase_margin.middlebrook(-voltage, -current))


def test_file_round_trip(tmp_path):
    loop = two_pole(FREQUENCY)
    voltage, current = injection_ratios(loop, 0.3)
    path = tmp_path / "loop.txt"
    write_wrdata(path, FREQUENCY, {"tv": voltage, "ti": current})
    _, margin = two_pole_answer()
    assert phase_margin.margin_of_file(path).margin_deg == pytest.approx(margin, abs=0.1)
    assert phase_margin.main([str(path)]) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopError):
        phase_margin.margin_of_file(tmp_path / "absent.txt")
    assert phase_margin.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, FREQUENCY, {"tv": two_pole(FREQUENCY), "ti": two_pole(FREQUENCY)})
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        phase_margin.margin_of_file(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, FREQUENCY, {"tv": two_pole(FREQUENCY), "iy": two_pole(FREQUENCY)})
    with pytest.raises(LoopError, match="expected ti"):
        phase_margin.margin_of_file(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, FREQUENCY, {"tv": two_pole(FREQUENCY), "ti": two_pole(FREQUENCY)})
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LoopError):
        phase_margin.margin_of_file(path)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, FREQUENCY[::-1], {"tv": two_pole(FREQUENCY), "ti": two_pole(FREQUENCY)})
    with pytest.raises(LoopError, match="rise"):
        phase_margin.margin_of_file(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("")
    with pytest.raises(LoopError):
        phase_margin.margin_of_file(path)
