"""otadi block: refusals that keep an earlier run's views, and a flow start that removes them."""
import os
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
STRIP = CASES / "block" / "strip.json"
REFUSED = CASES / "block" / "refused"
VIEWS = ("odb", "gds", "v", "sdc", "report", "png", "json")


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


def earlier(out):
    """Final views of an earlier good run, which only a run whose flow starts may remove."""
    out.mkdir(parents=True, exist_ok=True)
    for kind in VIEWS:
        (out / f"bus8.{kind}").write_text(f"earlier {kind}\n")


def kept(out):
    return all((out / f"bus8.{kind}").read_text() == f"earlier {kind}\n" for kind in VIEWS)


def run(capsys, *arguments):
    """otadi block with the strip figures of tests/cases, unless the arguments name others."""
    status = block.main(["--strip", str(STRIP), *(str(argument) for argument in arguments)])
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
    earlier(out)
    status, lines = run(capsys, "--verilog", source, "--build", cells, "--out", out)
    assert status == 2
    assert len(lines) == 1 and "drv7" in lines[0] and "nocell_x1" in lines[0]
    assert kept(out)


def test_open_power_clock_pin_is_refused(tmp_path, cells, capsys):
    source = tmp_path / "open.v"
    source.write_text(BUS8.read_text().replace(".Y_N(y_n[3]), .VA(VA));", ".Y_N(y_n[3]), .VA());"))
    out = tmp_path / "block"
    earlier(out)
    status, lines = run(capsys, "--verilog", source, "--build", cells, "--out", out)
    assert status == 1
    assert any("drv3/VA" in line for line in lines), lines
    assert kept(out)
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
    earlier(out)
    status, lines = run(capsys, "--verilog", BUS8, "--build", tmp_path / "nobuild", "--out", out)
    assert status == 2
    assert len(lines) == 1 and "--build" in lines[0]
    assert kept(out)


def test_missing_flow_home_fails_before_any_stage(tmp_path, cells, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    out = tmp_path / "block"
    earlier(out)
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out)
    assert status == 1
    assert len(lines) == 1 and "FLOW_HOME" in lines[0]
    assert kept(out)
    assert not (out / "work").exists()


@pytest.fixture
def flow_home(tmp_path, monkeypatch):
    """An OpenROAD-flow-scripts folder that passes the check before the flow starts."""
    folder = tmp_path / "flow"
    folder.mkdir()
    (folder / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(folder))
    return folder


# bus8 with drv7 on a cell the library does not have, and with sel0 on VA, so that
# drv0 takes its data from a stage of its own phase
VARIANTS = (("unknown_cell.v", "  adamp_x1 drv7 (", "  nocell_x1 drv7 ("),
            ("swapped_phase.v", ".Y(s_t[0]), .Y_N(s_f[0]), .VA(VP));", ".Y(s_t[0]), .Y_N(s_f[0]), .VA(VA));"))


@pytest.mark.parametrize("arguments, expected, words", [
    (["--verilog"], 2, ["--verilog", "expected one argument"]),
    (["--verilog", "{tmp}/none.v"], 2, ["none.v"]),
    (["--verilog", "{tmp}/folder.v"], 2, ["folder.v"]),
    (["--verilog", CASES / "phase" / "garbled.v"], 2, ["garbled.v", "syntax error"]),
    (["--verilog", "{tmp}/unknown_cell.v"], 2, ["drv7", "nocell_x1"]),
    (["--verilog", "{tmp}/swapped_phase.v"], 1, ["phase", "drv0/A"]),
    (["--jobs", "0"], 2, ["--jobs", "0"]),
    (["--jobs", "x"], 2, ["--jobs", "'x'"]),
    (["--build", "{tmp}/nobuild"], 2, ["--build", "no gds/"]),
    (["--build", "{tmp}/lefless"], 2, ["--build", "no lef/"]),
    (["--config", "{tmp}/none.mk"], 2, ["--config", "none.mk"]),
    (["--sources", "{tmp}/none.toml"], 1, ["sources", "none.toml"]),
    (["--sources", REFUSED / "sources_garbled.toml"], 1, ["sources", "not TOML"]),
    (["--strip", "{tmp}/none.json"], 2, ["--strip", "none.json", "make strip"]),
    (["--strip", REFUSED / "strip_garbled.json"], 2, ["--strip", "not JSON"]),
    (["--strip", REFUSED / "strip_failed.json"], 2, ["--strip", "did not pass"]),
    (["--out", "{tmp}/unknown_cell.v/block"], 2, ["--out", "not a folder"]),
], ids=["no verilog", "missing verilog", "unreadable verilog", "garbled verilog", "unknown cell", "phase fault",
        "jobs below one", "jobs not a number", "missing build", "build without lef", "missing config",
        "missing sources", "garbled sources", "missing strip", "garbled strip", "failed strip run", "out under a file"])
def test_refused_input_keeps_the_earlier_views(tmp_path, cells, capsys, monkeypatch, flow_home, arguments, expected,
                                                words):
    """Each input is read and checked before the views of an earlier good run are removed."""
    (tmp_path / "folder.v").mkdir()
    for name, old, new in VARIANTS:
        text = BUS8.read_text()
        assert text.count(old) == 1, name
        (tmp_path / name).write_text(text.replace(old, new))
    (tmp_path / "lefless" / "gds").mkdir(parents=True)
    flow_started = []
    monkeypatch.setattr(flows, "run", lambda *given, **named: flow_started.append(given))
    out = tmp_path / "block"
    earlier(out)
    given = [str(argument).format(tmp=tmp_path) for argument in arguments]
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out, *given)
    assert status == expected
    assert lines and all(word in lines[0] for word in words), lines
    assert len(lines) == 1 or expected == 1
    assert kept(out)
    assert not (out / "work").exists()
    assert flow_started == []


def test_flow_start_removes_the_earlier_views(tmp_path, cells, capsys, monkeypatch, flow_home):
    """A stand-in flow fails at its first stage; by then the earlier views of bus8, and only they, are gone."""
    out = tmp_path / "block"
    earlier(out)
    (out / "bus8.gds.part").write_text("earlier part\n")
    (out / "other.gds").write_text("another design\n")
    (out / "work").mkdir()
    (out / "work" / "synth.log").write_text("earlier log\n")
    seen = []

    def failing(flow, *given, **named):
        seen.append((finals(out), sorted(path.name for path in flow.work.glob("*"))))
        raise flows.FlowError(f"flow stage synth failed, log {flow.work / 'synth.log'}")

    monkeypatch.setattr(flows, "run", failing)
    status, lines = run(capsys, "--verilog", BUS8, "--build", cells, "--out", out)
    assert status == 1
    assert lines == [f"otadi block: flow stage synth failed, log {out / 'work' / 'synth.log'}"]
    assert seen == [([], [])]
    assert finals(out) == []
    assert (out / "other.gds").read_text() == "another design\n"


def test_jobs_default_to_the_cores_this_process_may_use():
    """The default follows the affinity mask, which taskset or a CI runner may narrow below the machine's cores."""
    script = ("import os; from otadi.block.main import parser; "
              "os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); "
              "print(parser().parse_args(['--verilog', 'bus8.v']).jobs)")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT, check=True)
    assert result.stdout == "1\n"
    assert block.parser().parse_args(["--verilog", "bus8.v"]).jobs == len(os.sched_getaffinity(0))


def test_failing_stage_is_named_and_leaves_no_final_views(tmp_path, cells, capsys):
    """The configuration names a band row the floorplan does not have, so the floorplan stage fails."""
    out = tmp_path / "block"
    earlier(out)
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
