import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "latchup.py"
WRITER = ROOT / "tests" / "cases" / "latchup_layout.py"

# a substrate tie: Activ under pSD, 10 um by 1 um, top edge at y = 1
TIE = "1/0:0,0,10,1;14/0:-0.2,-0.2,10.2,1.2"


def n_activ(y1, y2, x1=0.0, x2=2.0):
    return f"1/0:{x1},{y1},{x2},{y2}"


CASES = {
    # a 0.5 um part whose far edge is 19.5 um above the tie's top edge
    "inside": [TIE, n_activ(20.0, 20.5)],
    # a 1 um part whose far edge is 21 um from the tie
    "beyond": [TIE, n_activ(21.0, 22.0)],
    # one part from 4 um to 25 um: the kit's deck passes it, as its lower end is near
    "long": [TIE, n_activ(5.0, 26.0)],
    # two parts whose far edges lie 19 and 23 um from the tie, listed in both orders
    "two_19_23": [TIE, n_activ(19.5, 20.0), n_activ(23.5, 24.0, 4.0, 6.0)],
    "two_23_19": [TIE, n_activ(23.5, 24.0), n_activ(19.5, 20.0, 4.0, 6.0)],
    # N+Activ in an n-well 40 um away is a well tie, not a substrate diffusion
    "well_tie": [TIE, n_activ(10.0, 11.0), "1/0:0,40,2,41;31/0:-1,39,3,42"],
    "no_tie": [n_activ(0.0, 1.0)],
    "no_n_activ": [TIE],
}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    spec = "|".join(f"{name}={';'.join(shapes)}" for name, shapes in CASES.items())
    subprocess.run(["klayout", "-b", "-r", str(WRITER), "-rd", f"out={folder}",
                    "-rd", f"cases={spec}"], check=True)
    return folder


def check(gds):
    result = subprocess.run(["klayout", "-b", "-r", str(CHECK), "-rd", f"gds={gds}"],
                            capture_output=True, text=True)
    match = re.search(r"LU\.b worst = ([0-9.]+) um", result.stdout)
    return result.returncode, float(match.group(1)) if match else None, result.stdout


def test_diffusion_inside_the_limit_passes_with_its_distance(layouts):
    code, worst, _ = check(layouts / "inside.gds")
    assert code == 0
    assert worst == pytest.approx(19.5, abs=0.02)


def test_diffusion_beyond_the_limit_fails_and_is_placed(layouts):
    code, worst, out = check(layouts / "beyond.gds")
    assert code == 1
    assert worst == pytest.approx(21.0, abs=0.02)
    assert "LU.b miss at (1.00, 21.50)" in out


def test_one_long_part_with_its_near_end_at_a_tie_still_fails(layouts):
    code, worst, out = check(layouts / "long.gds")
    assert code == 1
    assert worst == pytest.approx(25.0, abs=0.02)
    assert "LU.b miss at (1.00, 23.50)" in out


@pytest.mark.parametrize("name", ["two_19_23", "two_23_19"])
def test_worst_of_two_parts_in_either_order(layouts, name):
    code, worst, out = check(layouts / f"{name}.gds")
    assert code == 1
    assert worst == pytest.approx(23.0, abs=0.02)
    assert out.count("LU.b miss") == 1


def test_n_activ_in_nwell_is_not_judged(layouts):
    code, worst, _ = check(layouts / "well_tie.gds")
    assert code == 0
    assert worst == pytest.approx(10.0, abs=0.02)


def test_no_tie_at_all_fails(layouts):
    code, worst, out = check(layouts / "no_tie.gds")
    assert code == 1 and worst is None
    assert "no substrate tie" in out


def test_no_n_activ_fails(layouts):
    code, worst, out = check(layouts / "no_n_activ.gds")
    assert code == 1 and worst is None
    assert "nothing judged" in out


def test_missing_and_garbled_layouts_fail(tmp_path, cases):
    assert check(tmp_path / "absent.gds")[0] != 0
    assert check(cases / "garbled_stream.txt")[0] != 0
