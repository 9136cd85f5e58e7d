# ----------------------------------------------------------------------------
# test_logic_power.py  inputs of the sequencer power estimate
# ----------------------------------------------------------------------------

import pytest

from measure import logic_power
from measure.figures import MeasureError


def test_supply_power_is_read(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("supply_w 0.0029\n")
    assert logic_power.supply_power(path) == pytest.approx(0.0029)


@pytest.mark.parametrize("text", ["", "supply_w\n", "supply_w abc\n", "power 0.0029\n", "supply_w -0.001\n", "supply_w 2.9\n"])
def test_garbled_supply_power_fails(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        logic_power.supply_power(path)


def test_missing_supply_power_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        logic_power.supply_power(tmp_path / "absent.txt")


def test_unknown_corner_fails():
    with pytest.raises(MeasureError, match="no Liberty"):
        logic_power.liberty_path("nokit")


def test_command_exits_non_zero_on_bad_input(tmp_path, capsys):
    assert logic_power.main([str(tmp_path / "absent.txt"), "--corner", "typical"]) == 2
    assert "no such file" in capsys.readouterr().err
