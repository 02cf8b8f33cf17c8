import importlib.util
import json
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
spec = importlib.util.spec_from_file_location("tap_driver", SPICE / "tap_driver.py")
tap_driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tap_driver)


def sizes():
    return json.loads((SPICE / "tap_driver.json").read_text())


def test_committed_netlist_is_the_generated_one():
    assert (SPICE / "tap_driver.spice").read_text() == tap_driver.netlist(sizes())


def test_every_chain_is_written_once():
    text = tap_driver.netlist(sizes())
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    expected = [f"{side}_{'close' if slot in (1, 2, 3, 5) else 'open'}{slot}" for slot in range(1, 9) for side in "pn"]
    assert names == expected


@pytest.mark.parametrize("side, kind, edges", [
    ("p", "close", ["f", "r", "f", "r", "f"]),
    ("n", "close", ["r", "f", "r", "f", "r"]),
    ("p", "open", ["f", "r", "f", "r"]),
    ("n", "open", ["r", "f", "r", "f"]),
])
def test_closing_gates_fall_on_the_p_side_and_rise_on_the_n_side(side, kind, edges):
    assert tap_driver.directions(side, kind) == edges


def test_wide_device_is_fingered_with_shared_diffusions():
    line = tap_driver.device("XA", "D", "G", "S", "B", "n", 18)
    assert " nf=3 " in line
    # three fingers of 6 um: two drains and two sources of 0.29 um by 6 um
    assert "ad=3.48 as=3.48" in line


@pytest.mark.parametrize("width", [5.0, 6.5, 7.0])
def test_devices_in_the_bad_bin_stay_whole(width):
    assert " nf=" not in tap_driver.device("XA", "D", "G", "S", "B", "n", width)


def test_widths_snap_to_the_grid_and_minimum():
    assert " w=0.42 " in tap_driver.device("XA", "D", "G", "S", "B", "p", 0.1)
    assert " w=3.35 " in tap_driver.device("XA", "D", "G", "S", "B", "p", 3.33)


def test_missing_chain_sizes_fail():
    broken = sizes()
    del broken["n_open7"]
    with pytest.raises(KeyError):
        tap_driver.netlist(broken)
