"""Logic constants read from the RTL package"""

import pytest

from towlok import logic_params

TEXT = """package towlok_pkg;
  // Count window
  localparam int WINDOW_CYCLES = 64;
  localparam int RESIDUAL_MIN = -4;  // clamp
  localparam logic [2:0] OTHER = 3'd2;
endpackage
"""


def test_reads_every_int_localparam():
    assert logic_params.parse(TEXT) == {"WINDOW_CYCLES": 64, "RESIDUAL_MIN": -4}


@pytest.mark.parametrize("line", [
    "  localparam int SETTLE_CYCLES = 2 * 8;",
    "  localparam int SETTLE_CYCLES = 'h10;",
    "  localparam int SETTLE_CYCLES = 13",
    "  localparam int settle = 13;",
])
def test_refuses_a_line_it_cannot_read(line):
    with pytest.raises(logic_params.LogicParamsError):
        logic_params.parse(TEXT + line + "\n")


def test_refuses_a_name_declared_twice():
    with pytest.raises(logic_params.LogicParamsError):
        logic_params.parse(TEXT + "  localparam int WINDOW_CYCLES = 32;\n")


def test_refuses_a_text_without_constants():
    with pytest.raises(logic_params.LogicParamsError):
        logic_params.parse("package towlok_pkg;\nendpackage\n")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_params.read(tmp_path / "towlok_pkg.sv")


def test_package_holds_the_window_and_its_target():
    values = logic_params.read()
    assert values["WINDOW_CYCLES"] == 64
    assert values["TARGET_COUNT"] == 256
    assert values["RESIDUAL_MIN"] == -values["RESIDUAL_MAX"] == -4
    assert values["STARTUP_CYCLES"] * values["LOGIC_PERIOD_PS"] > 700e3


def test_relock_tries_end_within_the_lock_time():
    values = logic_params.read()
    period = values["LOGIC_PERIOD_PS"] * 1e-12
    # A window to see the loss, then every try's wait, settle and count with fb dead
    detection = values["WINDOW_CYCLES"] + values["SAMPLE_DELAY"]
    each = values["RELOCK_HOLD_CYCLES"] + values["SETTLE_CYCLES"] + values["WINDOW_CYCLES"]
    assert values["RELOCK_TRIES"] >= 2
    assert (detection + values["RELOCK_TRIES"] * each) * period < 15e-6
    # The wait covers the slowest corner's cold start four times over
    assert values["RELOCK_HOLD_CYCLES"] * period >= 4 * 509e-9
    assert values["HELD_BAND_COUNTS"] < values["BAND_MISS_COUNTS"]
