"""OpenROAD-flow-scripts run of a block, one stage at a time."""
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class FlowError(Exception):
    pass


@dataclass(frozen=True)
class Flow:
    design: str
    config: Path
    verilog: Path
    build: Path
    work: Path
    jobs: int

    @property
    def results(self) -> Path:
        return self.work / "results" / PLATFORM / self.design / VARIANT

    @property
    def logs(self) -> Path:
        return self.work / "logs" / PLATFORM / self.design / VARIANT

    @property
    def reports(self) -> Path:
        return self.work / "reports" / PLATFORM / self.design / VARIANT


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set; it names OpenROAD-flow-scripts' flow folder")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"FLOW_HOME: no Makefile in {home}")
    return Path(home)


def command(flow: Flow, target: str) -> list[str]:
    make = shutil.which("make")
    if make is None:
        raise FlowError("make is not on PATH")
    return [
        make, "-f", str(flow_home() / "Makefile"),
        f"DESIGN_CONFIG={flow.config}",
        f"WORK_HOME={flow.work}",
        f"VERILOG_FILES={flow.verilog}",
        f"OTADI_ROOT={ROOT}",
        f"OTADI_BUILD={flow.build}",
        f"NUM_CORES={flow.jobs}",
        target,
    ]


def run(flow: Flow, stages=STAGES, progress=print) -> dict[str, float]:
    """Runs the stages in order; a failing stage raises FlowError naming it and its log."""
    flow.work.mkdir(parents=True, exist_ok=True)
    seconds = {}
    for stage in stages:
        log = flow.work / f"{stage}.log"
        start = time.monotonic()
        with log.open("w") as output:
            result = subprocess.run(command(flow, stage), stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, cwd=flow.work)
        seconds[stage] = time.monotonic() - start
        if result.returncode != 0:
            raise FlowError(f"flow stage {stage} failed, log {log}")
        progress(f"otadi block: {flow.design} {stage} {seconds[stage]:.0f} s")
    return seconds


def final(flow: Flow) -> dict[str, Path]:
    """The final database, layout, netlist and constraints, which must all exist."""
    files = {kind: flow.results / f"6_final.{kind}" for kind in ("odb", "gds", "v", "sdc")}
    for kind, path in files.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"flow stage finish left no {path.name}")
    return files


def route_violations(flow: Flow) -> int:
    """The detailed router's last violation count."""
    log = flow.logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"no detailed-route log {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log.name}: no violation count")
    return int(counts[-1])
