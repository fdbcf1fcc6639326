"""otadi block: refusals before placement, a failing flow stage, and no final views left behind."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from otadi.block import flow as flows
from otadi.block import main as block

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUS8 = CASES / "bus8.v"
FAILING = CASES / "block" / "failing" / "config.mk"


@pytest.fixture
def cells(tmp_path):
    """A build folder with the layouts and the LEF, as make build leaves it."""
    folder = tmp_path / "build"
    built = ROOT / "build"
    if not (built / "gds").is_dir() or not (built / "lef").is_dir():
        pytest.fail("build/gds and build/lef are missing; run make build first")
    shutil.copytree(built / "gds", folder / "gds")
    shutil.copytree(built / "lef", folder / "lef")
    return folder


def stale(out):
    """Final views of an earlier run, which a refused run must remove."""
    out.mkdir(parents=True, exist_ok=True)
    for kind in ("odb", "gds", "v", "report"):
        (out / f"bus8.{kind}").write_text("stale\n")


def run(capsys, *arguments):
    status = block.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.err.strip().splitlines()


def finals(out):
    return sorted(path.name for path in out.glob("bus8.*"))


def test_missing_verilog_is_refused(tmp_path, cells, capsys):
    out = tmp_path / "block"
    status, lines = run(capsys, "--verilog", tmp_path / "none.v", "--build", cells, "--out", out)
    assert status == 2
    assert len(lines) == 1 and "none.v" in lines[0]
    assert not (out / "work").exists()


def test_unreadable_verilog_is_refused(tmp_path, cells, capsys):
    folder = tmp_path / "folder.v"
    folder.mkdir()
    status, lines = run(capsys, "--verilog", folder, "--build", cells, "--out", tmp_path / "block")
    assert status == 2
    assert len(lines) == 1 and "folder.v" in lines[0]


def test_unknown_cell_is_refused_by_instance(tmp_path, cells, capsys):
    source = tmp_path / "unknown.v"
    source.write_text(BUS8.read_text().replace("adamp_x1 drv7", "nocell_x1 drv7"))
    out = tmp_path / "block"
    stale(out)
    status, lines = run(capsys, "--verilog", source, "--build", cells, "--out", out)
    assert status == 2
    assert len(lines) == 1 and "drv7" in lines[0] and "nocell_x1" in lines[0]
    assert finals(out) == []


def test_open_power_clock_pin_is_refused(tmp_path, cells, capsys):
    source = tmp_path / "open.v"
    source.write_text(BUS8.read_text().replace(".Y_N(y_n[3]), .VA(VA));", ".Y_N(y_n[3]), .VA());"))
    out = tmp_path / "block"
    stale(out)
    status, lines = run(capsys, "--verilog", source, "--build", cells, "--out", out)
    assert status == 1
    assert any("drv3/VA" in line for line in lines), lines
    assert finals(out) == []
    assert not (out / "work").exists()


def test_phase_fault_places_nothing(tmp_path, cells, capsys):
    source = tmp_path / "swapped.v"
    source.write_text(BUS8.read_text().replace(".Y(s_t[0]), .Y_N(s_f[0]), .VA(VP));",
                                               ".Y(s_t[0]), .Y_N(s_f[0]), .VA(VA));"))
    out = tmp_path / "block"
    status, lines = run(capsys, "--verilog", source, "--build", cells, "--out", out)
    assert status == 1
    assert lines and all(line.startswith("otadi block: phase: ") for line in lines)
    assert any("drv0/A" in line and "s_t[0]" in line for line in lines), lines
    assert not (out / "work").exists()


def test_bad_sources_place_nothing(tmp_path, cells, capsys):
    sources = tmp_path / "sources.toml"
    sources.write_text("garbled = [\n")
    out = tmp_path / "block"
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out, "--sources", sources)
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("otadi block: sources: ")
    assert not (out / "work").exists()


def test_missing_build_folder_is_refused(tmp_path, capsys):
    out = tmp_path / "block"
    stale(out)
    status, lines = run(capsys, "--verilog", BUS8, "--build", tmp_path / "nobuild", "--out", out)
    assert status == 2
    assert len(lines) == 1 and "--build" in lines[0]
    assert finals(out) == []


def test_missing_flow_home_fails_before_any_stage(tmp_path, cells, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    out = tmp_path / "block"
    stale(out)
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out)
    assert status == 1
    assert len(lines) == 1 and "FLOW_HOME" in lines[0]
    assert finals(out) == []


def test_failing_stage_is_named_and_leaves_no_final_views(tmp_path, cells, capsys):
    """The configuration names a band row the floorplan does not have, so the floorplan stage fails."""
    out = tmp_path / "block"
    stale(out)
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out, "--config", FAILING, "--jobs", 2)
    assert status == 1
    assert len(lines) == 1 and "flow stage floorplan failed" in lines[0], lines
    assert finals(out) == []
    log = out / "work" / "floorplan.log"
    assert "band VP names row 99" in log.read_text()


def test_stage_order():
    assert flows.STAGES == ("synth", "floorplan", "place", "cts", "route", "finish")


def test_violation_count_is_read_from_the_last_line(tmp_path):
    flow = flows.Flow("bus8", tmp_path / "config.mk", BUS8, tmp_path, tmp_path / "work", 1)
    flow.logs.mkdir(parents=True)
    (flow.logs / "5_2_route.log").write_text("Number of violations = 12\n...\nNumber of violations = 0\n")
    assert flows.route_violations(flow) == 0
    (flow.logs / "5_2_route.log").write_text("Number of violations = 0\nNumber of violations = 3\n")
    assert flows.route_violations(flow) == 3


def test_violation_count_missing_fails(tmp_path):
    flow = flows.Flow("bus8", tmp_path / "config.mk", BUS8, tmp_path, tmp_path / "work", 1)
    with pytest.raises(flows.FlowError, match="no detailed-route log"):
        flows.route_violations(flow)
    flow.logs.mkdir(parents=True)
    (flow.logs / "5_2_route.log").write_text("routing done\n")
    with pytest.raises(flows.FlowError, match="no violation count"):
        flows.route_violations(flow)


def test_command_line_reaches_block():
    result = subprocess.run([sys.executable, "-m", "otadi.cli", "block", "--verilog"], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stderr.startswith("otadi block: ")
