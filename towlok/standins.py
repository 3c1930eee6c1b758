"""Behavioural stand-ins for loop bring-up"""

import re
from pathlib import Path

LIBRARY = Path(__file__).resolve().parent.parent / "benches/standin/standins.spice"
SUBCIRCUIT = re.compile(r"(?ims)^(\.subckt\s+(\w+)\b.*?^\.ends\b[^\n]*)")


class StandinError(ValueError):
    pass


def parse(names):
    """Cell names from a list with commas between them; empty entries are dropped."""
    return [name.strip() for name in names.split(",") if name.strip()]


def select(names, text=None):
    """The named stand-ins, and only those, as one SPICE text; an unknown or repeated name raises."""
    text = LIBRARY.read_text() if text is None else text
    found = {name.lower(): block for block, name in SUBCIRCUIT.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise StandinError(f"no stand-in for {', '.join(missing)}")
    if len({name.lower() for name in names}) != len(names):
        raise StandinError(f"a stand-in is named twice: {', '.join(names)}")
    return "* bring-up stand-ins\n" + "\n\n".join(found[name.lower()] for name in names) + "\n"
