"""Loop gain of the pump's amplifier on loops with known answers"""

import math
import subprocess
import sys

import numpy as np
import pytest

from towlok import loopgain

FREQUENCY = np.logspace(0, 10, 201)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_answer(gain, first_hz, second_hz):
    """Unity frequency and phase margin of two_pole, from the quadratic in the squared frequency."""
    a = 1 / (first_hz ** 2 * second_hz ** 2)
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    squared = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(squared)
    return unity, 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


def node_impedances(amplifier_siemens, replica_siemens, frequency=FREQUENCY, coupling_farad=0.0):
    """Transfer impedances of two nodes: vpg (1 uS, 10 pF) driven from rep, rep (10 uS, 1 pF) from vpg."""
    s = 2j * np.pi * frequency
    zvv, zrv, zvr, zrr = [], [], [], []
    for point in s:
        coupling = point * coupling_farad
        admittance = np.array([[1e-6 + point * 10e-12 + coupling, -amplifier_siemens - coupling],
                               [replica_siemens - coupling, 1e-5 + point * 1e-12 + coupling]])
        impedance = np.linalg.inv(admittance)
        zvv.append(impedance[0, 0])
        zvr.append(impedance[0, 1])
        zrv.append(impedance[1, 0])
        zrr.append(impedance[1, 1])
    return [np.array(values) for values in (zvv, zrv, zvr, zrr)]


def log_text(frequency, impedances, count=None):
    lines = ["cp_loopgain: vcp held at 0.6 V"]
    for index, hertz in enumerate(frequency):
        numbers = [hertz]
        for values in impedances:
            numbers += [values[index].real, values[index].imag]
        lines.append("loop_point " + " ".join(f"{number:.6g}" for number in numbers))
    lines.append(f"cp_loopgain: {len(frequency) if count is None else count} frequencies")
    return "\n".join(lines) + "\n"


def figures(lines):
    found = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


def test_two_pole_loop_reads_its_margin():
    unity, margin = two_pole_answer(1000, 1e4, 20e6)
    result = loopgain.margins(FREQUENCY, two_pole(1000, 1e4, 20e6))
    assert result["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["crossings"] == 1


def test_second_pole_at_half_the_frequency_costs_margin():
    wide = loopgain.margins(FREQUENCY, two_pole(1000, 1e4, 20e6))["phase_margin_deg"]
    narrow = loopgain.margins(FREQUENCY, two_pole(1000, 1e4, 10e6))["phase_margin_deg"]
    assert narrow == pytest.approx(two_pole_answer(1000, 1e4, 10e6)[1], abs=0.3)
    assert wide - narrow > 10


def test_third_pole_gives_a_gain_margin():
    s = 2j * np.pi * FREQUENCY
    gain = two_pole(1000, 1e4, 20e6) / (1 + s / (2 * np.pi * 50e6))
    result = loopgain.margins(FREQUENCY, gain)
    # The phase passes -180 degrees where the two high poles give 90: at sqrt(20 MHz * 50 MHz)
    crossing = math.sqrt(20e6 * 50e6)
    expected = -20 * math.log10(abs(1000 / ((1j * crossing / 1e4) * (1 + 1j * crossing / 20e6)
                                            * (1 + 1j * crossing / 50e6))))
    assert result["gain_margin_db"] == pytest.approx(expected, abs=0.2)


def test_nodes_give_the_loop_of_their_transconductances():
    frequency = FREQUENCY
    result = loopgain.loop_gain(*node_impedances(1e-3, 1e-4))
    s = 2j * np.pi * frequency
    expected = 1e-3 * 1e-4 / ((1e-6 + s * 10e-12) * (1e-5 + s * 1e-12))
    assert np.allclose(result, expected, rtol=1e-9)
    assert 20 * math.log10(abs(result[0])) == pytest.approx(80, abs=1e-6)


def test_half_the_amplifier_reads_6_db_less():
    full = loopgain.loop_gain(*node_impedances(1e-3, 1e-4))
    half = loopgain.loop_gain(*node_impedances(0.5e-3, 1e-4))
    assert 20 * math.log10(abs(full[0] / half[0])) == pytest.approx(6.02, abs=0.01)


def test_test_current_sign_and_node_order_do_not_matter():
    zvv, zrv, zvr, zrr = node_impedances(1e-3, 1e-4, coupling_farad=1e-12)
    reference = loopgain.loop_gain(zvv, zrv, zvr, zrr)
    assert np.allclose(loopgain.loop_gain(-zvv, -zrv, -zvr, -zrr), reference)
    assert np.allclose(loopgain.loop_gain(zrr, zvr, zrv, zvv), reference)


def test_floating_probe_fails():
    zvv, zrv, zvr, zrr = node_impedances(1e-3, 1e-4)
    with pytest.raises(loopgain.LoopGainError, match="net is missing"):
        loopgain.loop_gain(np.full_like(zvv, 1e12), np.zeros_like(zrv), np.zeros_like(zvr), zrr)


def test_positive_feedback_fails():
    impedances = node_impedances(-1e-3, 1e-4)
    with pytest.raises(loopgain.LoopGainError, match="positive feedback"):
        loopgain.margins(FREQUENCY, loopgain.loop_gain(*impedances))


def test_whole_log_prints_the_figures():
    impedances = node_impedances(1e-3, 1e-4)
    lines = loopgain.report(log_text(FREQUENCY, impedances))
    found = figures(lines)

    # 80 dB with poles at 1e5 and 1e7 rad/s
    unity, margin = two_pole_answer(1e4, 1e5 / (2 * np.pi), 1e7 / (2 * np.pi))
    assert found["dc_gain_db"] == pytest.approx(80, abs=0.01)
    assert found["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert "gain margin: the phase stays above -180 degrees" in "\n".join(lines)


def crossing_gain(first_margin, second_margin):
    """A loop gain that falls through unity at 1 MHz, rises again at 10 MHz and falls at 100 MHz."""
    frequency = np.logspace(3, 10, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [3, 4, 6, 7, 8, 10], [40, 40, 0, -10, 0, -80])
    phase = np.interp(decades, [3, 4, 6, 7, 8, 10],
                      [0, -10, first_margin - 180, -120, second_margin - 180, -250])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60, 30), (30, 60)])
def test_least_margin_of_several_crossings_is_kept(first, second):
    frequency, gain = crossing_gain(first, second)
    result = loopgain.margins(frequency, gain)
    assert result["crossings"] == 3
    assert result["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    expected_hz = 1e6 if first < second else 1e8
    assert result["unity_gain_hz"] == pytest.approx(expected_hz, rel=0.02)


def test_phase_that_turns_a_whole_circle_fails():
    frequency = np.logspace(3, 10, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [3, 4, 7, 10], [40, 40, 0, -60])
    phase = np.interp(decades, [3, 4, 7, 10], [0, 60, 190, 200])
    with pytest.raises(loopgain.LoopGainError, match="whole circle"):
        loopgain.margins(frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))


def test_gain_below_unity_everywhere_reads_its_dc_gain_and_no_margin():
    result = loopgain.margins(FREQUENCY, two_pole(0.5, 1e4, 20e6))
    assert result["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["phase_margin_deg"] is None and result["unity_gain_hz"] is None
    assert result["crossings"] == 0

    # The report gives the reason in place of the margin
    lines = loopgain.report(log_text(FREQUENCY, node_impedances(1e-8, 1e-4)))
    found = figures(lines)
    assert found["dc_gain_db"] == pytest.approx(-20, abs=0.01)
    assert "phase_margin_deg" not in found and "unity_gain_mhz" not in found
    assert any(line.startswith("phase margin not measured") and "no unity crossing" in line for line in lines)


def test_gain_that_rises_through_unity_from_below_fails():
    frequency = np.logspace(3, 10, 141)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [3, 4, 6, 7, 10], [-5, -5, 10, 0, -60])
    phase = np.interp(decades, [3, 4, 7, 10], [0, 30, -90, -200])
    with pytest.raises(loopgain.LoopGainError, match="rises above unity"):
        loopgain.margins(frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))


def test_gain_below_unity_above_its_first_pole_fails():
    with pytest.raises(loopgain.LoopGainError, match="first pole"):
        loopgain.margins(FREQUENCY[80:], two_pole(0.5, 1e4, 20e6, FREQUENCY[80:]))


def test_sweep_starting_above_the_first_pole_fails():
    with pytest.raises(loopgain.LoopGainError, match="first pole"):
        loopgain.margins(FREQUENCY[80:], two_pole(1000, 1e4, 20e6, FREQUENCY[80:]))


def test_gain_above_unity_at_the_end_fails():
    with pytest.raises(loopgain.LoopGainError, match="beyond the sweep"):
        loopgain.margins(FREQUENCY[:100], two_pole(1000, 1e4, 20e6, FREQUENCY[:100]))


def test_garbled_point_fails():
    text = log_text(FREQUENCY, node_impedances(1e-3, 1e-4))
    lines = text.splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(loopgain.LoopGainError, match="9 expected"):
        loopgain.points("\n".join(lines))
    lines = text.splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.points("\n".join(lines))


def test_truncated_or_uncounted_log_fails():
    impedances = node_impedances(1e-3, 1e-4)
    with pytest.raises(loopgain.LoopGainError, match="printed 202"):
        loopgain.points(log_text(FREQUENCY, impedances, count=202))
    text = log_text(FREQUENCY, impedances)
    with pytest.raises(loopgain.LoopGainError, match="count is missing"):
        loopgain.points(text.replace("201 frequencies", ""))
    with pytest.raises(loopgain.LoopGainError, match="0 loop_point lines"):
        loopgain.points("cp_loopgain: 0 frequencies\n")


def test_nan_and_unordered_frequencies_fail():
    impedances = node_impedances(1e-3, 1e-4)
    text = log_text(FREQUENCY, impedances).splitlines()
    words = text[3].split()
    words[2] = "nan"
    with pytest.raises(loopgain.LoopGainError, match="nan"):
        loopgain.points("\n".join(text[:3] + [" ".join(words)] + text[4:]))
    swapped = text[:3] + [text[4], text[3]] + text[5:]
    with pytest.raises(loopgain.LoopGainError, match="rise strictly"):
        loopgain.points("\n".join(swapped))


def test_script_fails_on_a_log_without_points(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    run = subprocess.run([sys.executable, "-m", "towlok.loopgain", str(log)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "phase_margin_deg" not in run.stdout


def test_script_prints_the_dc_gain_of_a_loop_without_crossing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(FREQUENCY, node_impedances(1e-8, 1e-4)))
    run = subprocess.run([sys.executable, "-m", "towlok.loopgain", str(log)], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "dc_gain_db = -20.00" in run.stdout
    assert "phase_margin_deg" not in run.stdout
    assert "phase margin not measured" in run.stdout
