"""Sign-off decks run on the ideal stand-ins, for the deck tests"""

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


class DeckError(RuntimeError):
    pass


def run_deck(folder, deck, edit=None, **parameters):
    """Run a sign-off deck on the ideal stand-ins at tt; return its printed figures.

    edit, if given, turns the deck's body into the text that is run.
    """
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
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    if edit is not None:
        body = edit(body)
    (folder / "deck.sp").write_text("* test of " + deck + "\n" + "\n".join(header) + "\n" + body)
    shutil.copy(MODELS / ".spiceinit", folder)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = spice.errors_in(log)
    if done.returncode != 0 or errors:
        raise DeckError(f"ngspice failed on {deck} (status {done.returncode}): {errors[:3]}; see {folder / 'run.log'}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
