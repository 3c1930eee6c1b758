"""The headroom deck's choice of points, signs and units, on a stand-in pump with known biases."""

import os
import re
import shutil
import subprocess

import pytest

from standin_decks import CASES, MODELS, DeckError, run_deck

STANDIN = CASES / "cp_headroom_standin.spice"
PUMP_LINE = re.compile(r"(?m)^(xcp .* vdd 0) cp$")


def on_standin(remove=None):
    """Swap the pump for the stand-in; remove drops one of its devices."""
    def edit(body):
        body, found = PUMP_LINE.subn(r"\1 headroom_cp", body)
        if found != 1:
            pytest.fail("the deck no longer places the pump in one line")
        text = STANDIN.read_text()
        if remove is not None:
            text = re.sub(rf"(?m)^{remove} .*$", "", text)
        return text + "\n" + body
    return edit


def margin_alone(folder, device, vgs, vds):
    """Vds - Vdsat in mV of one lone device at tt, as the kit's model gives it."""
    sign = -1 if device == "pmos" else 1
    deck = "\n".join([
        "* lone device",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"xm d g 0 0 sg13_lv_{device} w={'4u' if device == 'pmos' else '2u'} l=0.5u ng=1 m=1",
        ".control",
        "op",
        f"let margin = (abs(@n.xm.nsg13_lv_{device}[vds]) - abs(@n.xm.nsg13_lv_{device}[vdss])) * 1000",
        'echo "margin = $&margin"',
        ".endc",
        ".end",
    ])
    (folder / "lone.sp").write_text(deck)
    shutil.copy(MODELS / ".spiceinit", folder)
    done = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    found = re.search(r"(?m)^margin = (\S+)$", done.stdout)
    if found is None:
        pytest.fail(f"lone device deck printed no margin: {done.stdout[-300:]}")
    return float(found.group(1))


@pytest.fixture(scope="module")
def expected(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lone")

    # PMOS worst at vcp 0.8 V on the 1.14 V supply, NMOS worst at vcp 0.4 V
    # PMOS and NMOS are worst at opposite ends of the points, so a first or last point fails one of them
    return {
        "pmos": margin_alone(folder, "pmos", 0.55, 1.14 - 0.8),
        "nmos": margin_alone(folder, "nmos", 0.55, 0.4),
    }


def test_margins_at_the_worst_point(tmp_path, expected):
    print("headroom deck on the stand-in, skew -10 % at code 15")
    figures = run_deck(tmp_path, "cp_headroom.sp", on_standin(), headroom_skew15=-0.1, headroom_skew8=0.3)
    print(f"expected {expected}, read {figures}")
    assert figures["points"] == 8
    for name in ("mpout", "mpoutc", "mprep", "mprepc"):
        assert figures[f"margin_{name}_mv"] == pytest.approx(expected["pmos"], abs=2)
    for name in ("mnout", "mnoutc", "mnrep", "mnrepc"):
        assert figures[f"margin_{name}_mv"] == pytest.approx(expected["nmos"], abs=2)


@pytest.mark.parametrize("skew", [-0.1, 0.1])
def test_code_15_short_either_sign(tmp_path, skew):
    print(f"headroom deck on the stand-in, skew {skew:+.0%} at code 15")
    figures = run_deck(tmp_path, "cp_headroom.sp", on_standin(), headroom_skew15=skew, headroom_skew8=0.3)
    assert figures["code15_mismatch_pct"] == pytest.approx(10, abs=0.05)


def test_a_missing_device_fails(tmp_path):
    print("headroom deck on the stand-in without MNREPC")
    with pytest.raises(DeckError):
        run_deck(tmp_path, "cp_headroom.sp", on_standin(remove="XMNREPC"), headroom_skew15=0, headroom_skew8=0)
