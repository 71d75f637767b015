"""The NWell junction cards of models/nwell_junction.lib against the kit's ddnwpsub."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "tests", "cases", "nwell_junction", "kit_against_cards.sp")
CARDS = os.path.abspath(os.path.join(ROOT, "models", "nwell_junction.lib"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DIO = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerDIO.lib")
TEMPS = (-40, 27, 125)


def read_figures(text):
    """name = number lines of an ngspice log; a line that names a figure but is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(leak|cap)_(kit|cards)_(-?\d+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1), match.group(2), int(match.group(3))] = float(match.group(4))
    return figures


def run(tmp_path):
    deck = open(DECK).read().replace("{kit_dio}", KIT_DIO).replace("{cards}", CARDS)
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    return read_figures(result.stdout)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    found = run(tmp_path_factory.mktemp("junction"))
    missing = [(kind, side, t) for kind in ("leak", "cap") for side in ("kit", "cards") for t in TEMPS
               if (kind, side, t) not in found]
    assert not missing, f"ngspice printed no figure for {missing}"
    return found


def test_capacitance_equals_the_kits(figures):
    for t in TEMPS:
        assert figures["cap", "cards", t] == pytest.approx(figures["cap", "kit", t], rel=0.01)
    # 23 x 15 um at 0.6 V: about 45 to 50 fF, so a lost factor of 2 shows
    assert 40e-15 < figures["cap", "cards", 27] < 55e-15


def test_leakage_equals_the_kits_when_hot(figures):
    assert figures["leak", "cards", 125] == pytest.approx(figures["leak", "kit", 125], rel=0.02)
    assert 0.3e-9 < figures["leak", "cards", 125] < 0.7e-9
    # cold and at room temperature both are a few fA, out of A
    for t in (-40, 27):
        assert 0 <= figures["leak", "cards", t] < 10e-15
        assert abs(figures["leak", "cards", t] - figures["leak", "kit", t]) < 2e-15


def test_reader_keeps_signs_and_refuses_garbled_lines():
    text = "cap_kit_27 = 5.0e-14\nleak_cards_-40 = 1e-18\ncap_cards_27 = nan\nleak_kit_125 = x"
    with pytest.raises(ValueError):
        read_figures(text)
    assert read_figures("leak_cards_-40 = -1e-18")["leak", "cards", -40] == -1e-18


def test_every_run_loads_the_kits_junction():
    # the pending tool row rests on this: the diode corner library that every run's header loads defines ddnwpsub
    text = open(KIT_DIO).read()
    included = set(re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.MULTILINE | re.IGNORECASE))
    assert "diodes.lib" in included
    library = open(os.path.join(os.path.dirname(KIT_DIO), "diodes.lib")).read()
    assert re.search(r"^\s*\.subckt\s+ddnwpsub\b", library, re.MULTILINE | re.IGNORECASE)
