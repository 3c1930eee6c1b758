"""The pump decks' own arithmetic, on an ideal pump with known answers."""

import math
import re
import shutil
import subprocess

import pytest

from standin_decks import ROOT, DeckError, run_deck


@pytest.mark.parametrize("leak", [1.5e-6, -1.5e-6])
def test_static_phase_error_of_a_known_leak(tmp_path, leak):
    figures = run_deck(tmp_path, "pump.sp", pump_leak=leak)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(leak) * 4e-9 / 300e-6 * 1e12, abs=1.0)
    assert figures["charge_slope_ua"] == pytest.approx(300, rel=0.02)
    # A later fb lengthens the detector's up pulse, which drives the pump's down
    assert figures["charge_slope_signed_ua"] == pytest.approx(-300, rel=0.02)


def test_static_phase_error_scales_with_the_leak(tmp_path):
    small = run_deck(tmp_path, "pump.sp", pump_leak=0.5e-6)["static_phase_error_ps"]
    large = run_deck(tmp_path, "pump.sp", pump_leak=1.5e-6)["static_phase_error_ps"]
    assert large == pytest.approx(3 * small, rel=0.1)


def test_a_dead_pump_gives_no_number(tmp_path):
    try:
        figures = run_deck(tmp_path, "pump.sp", pump_current=0.0)
    except DeckError:
        return
    value = figures.get("static_phase_error_ps", math.nan)
    assert not math.isfinite(value)


@pytest.mark.parametrize("deck", ["pump.sp", "pump_match.sp"])
def test_an_ngspice_error_fails(tmp_path, deck):
    with pytest.raises(DeckError):
        run_deck(tmp_path, deck, pump_current="{undefined_parameter}")


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_current_mismatch_of_a_known_pump(tmp_path, scale):
    figures = run_deck(tmp_path, "pump_match.sp", pump_up_scale=scale)
    assert figures["current_mismatch_pct"] == pytest.approx(abs(scale - 1) / ((scale + 1) / 2) * 100, rel=0.01)
    assert figures["down_current_ua"] == pytest.approx(300, rel=1e-3)


def decoded_bits(folder, deck, code, supply=1.14):
    """icp3..icp0 in volts, from the deck's own parameter and source lines set as signoff sets them."""
    text = (ROOT / "benches" / deck).read_text()
    parameters = re.findall(r"(?m)^\.param (?:vdd|code)=.*$", text)
    sources = list(re.finditer(r"(?m)^vicp([0-3]) icp\1 0 .*$", text))
    if len(parameters) != 2 or sorted(source.group(1) for source in sources) != ["0", "1", "2", "3"]:
        pytest.fail(f"{deck} no longer holds .param vdd, .param code and the four vicp sources")

    # Override the deck's defaults after its own lines, with the code as a float, as signoff does
    body = [f"* code {code} in {deck}", *parameters, *(source.group(0) for source in sources),
            f".param vdd={supply}", f".param code={float(code)}", ".control", "op"]
    for bit in range(4):
        body += [f"let bit{bit} = v(icp{bit})", f'echo "icp{bit} = $&bit{bit}"']
    body += [".endc", ".end"]
    (folder / "decode.sp").write_text("\n".join(body) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(icp[0-3]) = (\S+)$", done.stdout))
    if done.returncode != 0 or len(found) != 4:
        pytest.fail(f"ngspice did not decode code {code} in {deck}: {(done.stdout + done.stderr)[-300:]}")
    return [float(found[f"icp{bit}"]) for bit in (3, 2, 1, 0)]


@pytest.mark.parametrize("deck", ["pump_match.sp", "cp_loopgain.sp"])
@pytest.mark.parametrize("code", [0, 5, 8, 11, 15])
def test_code_decodes_to_the_four_current_bits(tmp_path, deck, code):
    bits = decoded_bits(tmp_path, deck, code)
    print(f"{deck} code {code}: icp3..icp0 = {bits}")
    expected = [1.14 * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
    assert bits == pytest.approx(expected, abs=1e-9)
