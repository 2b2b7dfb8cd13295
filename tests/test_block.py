import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import block  # noqa: E402

CORNER = {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
          "params": {"rscale": 1.2, "cscale": 1.15, "cwire": 0.15e-15}}


def test_override_parses_name_and_number():
    assert block.override("temp=-40") == ("temp", -40.0)
    assert block.override(" VDD = 0.665 ") == ("vdd", 0.665)
    assert block.override("cwire=0.3e-15") == ("cwire", 0.3e-15)


@pytest.mark.parametrize("text", ["temp", "temp=", "=-40", "temp=cold", "temp=-40=1", "1x=2", "vdd=nan", "vdd=inf",
                                  "temp -40"])
def test_garbled_override_fails(text):
    with pytest.raises(ValueError):
        block.override(text)


def test_crossing_moves_the_corner_and_names_the_run():
    moved, name = block.crossing(CORNER, ["temp=-40"])
    assert moved["temp"] == -40.0 and moved["vdd"] == 0.665 and moved["params"] == CORNER["params"]
    assert name == "ss_temp_-40.0"
    assert CORNER["temp"] == 125

    moved, name = block.crossing(CORNER, ["rscale=0.8", "cscale=0.85"])
    assert moved["params"]["rscale"] == 0.8 and moved["params"]["cscale"] == 0.85
    assert moved["temp"] == 125 and CORNER["params"]["rscale"] == 1.2
    assert name == "ss_rscale_0.8_cscale_0.85"

    header = block.header(block.crossing(dict(CORNER, name="ff", process="ff"), ["temp=125", "vdd=0.665"])[0])
    assert ".temp 125.0" in header and ".param vdd=0.665" in header and "7nm_FF.pm" in header


def test_no_override_keeps_the_corner():
    moved, name = block.crossing(CORNER, [])
    assert moved == CORNER and name == "ss"


def test_unknown_or_repeated_override_fails():
    with pytest.raises(ValueError):
        block.crossing(CORNER, ["rscal=0.8"])
    with pytest.raises(ValueError):
        block.crossing(CORNER, ["temp=-40", "temp=0"])


def test_command_line_overrides_in_order():
    parser = block.argparse.ArgumentParser()
    block.add_overrides(parser)
    arguments = parser.parse_args(["--param", "rscale=0.8", "--vdd", "0.665", "--temp", "-40", "--param", "cscale=0.85"])
    assert block.overrides_of(arguments) == ["temp=-40", "vdd=0.665", "rscale=0.8", "cscale=0.85"]


def test_locked_corners_carry_the_parameters_overridden():
    for corner in block.corners().values():
        assert {"rscale", "cscale", "cwire"} <= set(corner["params"])
