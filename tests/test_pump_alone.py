"""The pump-alone deck's own arithmetic, on an ideal pump with known answers."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from towlok import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
BIAS_LINE = re.compile(r"(?m)^\.include \$ROOT/build/netlist/bias\.spice\n")


class DeckError(RuntimeError):
    pass


def run_deck(folder, **parameters):
    """Run benches/pump_alone.sp on the ideal pump and bias at tt; return its printed figures."""
    if shutil.which("ngspice") is None or not MODELS.is_dir():
        pytest.fail("ngspice or the kit's models are missing")
    values = {"pump_current": 300e-6, "pump_up_scale": 1.0, "pump_leak": 0.0, "pump_code_step": 0.0} | parameters
    header = [
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/models/cornerRES.lib res_typ",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        *(f".param {name}={value}" for name, value in values.items()),
        f'.include "{CASES / "pump_standins.spice"}"',
        f'.include "{ROOT / "benches/standin/standins.spice"}"',
    ]

    # Swap the bias cell's netlist for the stand-in, which the header already holds
    body = (ROOT / "benches/pump_alone.sp").read_text().split("\n", 1)[1]
    body, found = BIAS_LINE.subn("", body)
    if found != 1:
        pytest.fail("the deck no longer reads the bias cell's netlist in one line")

    (folder / "deck.sp").write_text("* test of pump_alone.sp\n" + "\n".join(header) + "\n" + body)
    shutil.copy(MODELS / ".spiceinit", folder)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = spice.errors_in(log)
    if done.returncode != 0 or errors:
        raise DeckError(f"ngspice failed (status {done.returncode}): {errors[:3]}; see {folder / 'run.log'}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# A leak into vcp must be met by a longer down pulse, so fb settles late by leak x 4 ns / current
@pytest.mark.parametrize("leak", [1.5e-6, -0.75e-6])
def test_a_known_leak(tmp_path, leak):
    figures = run_deck(tmp_path, pump_leak=leak)
    expected = leak * 4e-9 / 300e-6 * 1e12
    assert figures["static_phase_error_signed_ps"] == pytest.approx(expected, abs=0.5)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(expected), abs=0.5)
    assert figures["charge_slope_signed_ua"] == pytest.approx(-300, rel=0.02)


def test_the_slope_follows_the_current(tmp_path):
    figures = run_deck(tmp_path, pump_current=150e-6, pump_leak=0.75e-6)
    assert figures["charge_slope_signed_ua"] == pytest.approx(-150, rel=0.02)
    assert figures["static_phase_error_signed_ps"] == pytest.approx(20, abs=0.5)


def test_a_dead_pump_gives_no_number(tmp_path):
    try:
        figures = run_deck(tmp_path, pump_current=0.0)
    except DeckError:
        return
    assert not math.isfinite(figures.get("static_phase_error_ps", math.nan))


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck(tmp_path, pump_current="{undefined_parameter}")
