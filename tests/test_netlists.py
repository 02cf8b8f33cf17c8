import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
DIFFUSION = 0.29  # um, contacted source or drain

MOSFET = re.compile(r"^x\S*\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet\S*\s", re.IGNORECASE)


def parameters(line):
    return {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([-\d.eE+]+)", line)}


def junctions(width, fingers):
    """Areas and perimeters of the drain and source of a device of the given fingers, inner diffusions shared."""
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers // 2 + 1 if fingers % 2 == 0 else (fingers + 1) // 2
    area, perimeter = DIFFUSION * finger, 2 * (finger + DIFFUSION)
    return {"ad": drains * area, "as": sources * area, "pd": drains * perimeter, "ps": sources * perimeter}


def mosfets(folder=SPICE):
    found = []
    for path in sorted(folder.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if MOSFET.match(line):
                found.append((f"{path.name}:{number}", line))
    return found


def junction_faults(line):
    values = parameters(line)
    fingers = int(values.get("nf", 1))
    expected = junctions(values["w"], fingers)
    faults = []
    for key, value in expected.items():
        if key not in values:
            faults.append(f"{key} missing")
        elif abs(values[key] - value) > 0.02 * value + 0.006:  # two decimals
            faults.append(f"{key}={values[key]:g}, {value:.4g} for w={values['w']:g} nf={fingers}")
    return faults


def test_the_netlists_have_mosfets():
    assert len(mosfets()) > 200


@pytest.mark.parametrize("place, line", mosfets(), ids=[place for place, _ in mosfets()])
def test_every_mosfet_has_its_junctions(place, line):
    assert junction_faults(line) == []


def test_a_fingered_device_shares_its_inner_diffusions():
    two = junctions(8, 2)
    assert two["ad"] == pytest.approx(0.29 * 4)
    assert two["as"] == pytest.approx(2 * 0.29 * 4)
    three = junctions(9, 3)
    assert three["ad"] == pytest.approx(three["as"]) == pytest.approx(2 * 0.29 * 3)


def test_missing_or_default_junctions_are_caught():
    assert junction_faults("XM1 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8") == [
        "ad missing", "as missing", "pd missing", "ps missing"]
    wrong = "XM1 d g s b sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=50.58 ps=50.58"
    assert len(junction_faults(wrong)) == 4


def test_a_file_without_areas_is_found(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nXM1 a b 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n")
    [(place, line)] = mosfets(tmp_path)
    assert place == "cell.spice:2"
    assert junction_faults(line)
