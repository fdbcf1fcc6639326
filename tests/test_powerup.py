"""The power-up deck on behavioural stand-ins, and its planted fault."""
import shutil
import subprocess
from pathlib import Path

import pytest

from otadi import ngspice

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "spec" / "powerup.sp"
FAULT = ROOT / "tests" / "faults" / "powerup_va_over.patch"
STAND_INS = Path(__file__).parent / "cases" / "powerup_stand_ins.sp"
NAMES = ("va_static_na", "va_fed_na", "gate_fed_pct")
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def simulate(folder, deck, level):
    """Run a deck as signoff would, with the stand-ins in place of the cells."""
    title, body = deck.read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n.param vdd={VDD}\n.include {STAND_INS}\n"
                                   f"Vlevel level 0 {level}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1"}, timeout=120)
    return ngspice.parse(result.stdout + result.stderr, NAMES)


def test_header_states_the_lowest_allowed_vp():
    assert "VP's lowest allowed high level (VA's high level less 0.1 V, which is VDD)" in \
        DECK.read_text().splitlines()[0]


def test_va_current_of_each_case_at_the_margin(tmp_path):
    values = simulate(tmp_path, DECK, 1.0)
    assert values["va_static_na"] == pytest.approx(100, rel=1e-6)
    assert values["va_fed_na"] == pytest.approx(100, rel=1e-6)
    assert values["gate_fed_pct"] == pytest.approx(100, rel=1e-6)


def test_fed_case_reads_its_own_gate(tmp_path):
    # ao21_x1's Y 1% below VP lowers only the fed case's gate
    values = simulate(tmp_path, DECK, 0.99)
    assert values["va_static_na"] == pytest.approx(100, rel=1e-6)
    assert values["va_fed_na"] == pytest.approx(1e9 * 1e-6 * (VDD + 0.1 - 0.99 * VDD), rel=1e-6)
    assert values["gate_fed_pct"] == pytest.approx(99, rel=1e-6)


def test_planted_fault_raises_va_by_a_step(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches" / "spec").mkdir(parents=True)
    shutil.copy(DECK, copy / "benches" / "spec" / DECK.name)
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s"], input=text, cwd=copy, text=True, check=True, timeout=30)
    values = simulate(tmp_path, copy / "benches" / "spec" / DECK.name, 1.0)
    assert values["va_static_na"] == pytest.approx(150, rel=1e-6)
    assert values["va_fed_na"] == pytest.approx(150, rel=1e-6)


def test_deck_without_a_cell_fails(tmp_path):
    deck = tmp_path / "powerup.sp"
    deck.write_text(DECK.read_text().replace("ao21_x1", "nokit_ao21"))
    with pytest.raises(ngspice.NgspiceError):
        simulate(tmp_path, deck, 1.0)
