"""Pin access of a row cell at every offset against the Metal2 grid, by OpenROAD's pin_access.

Run by OpenROAD as `openroad -python -exit access.py LEF CELL JSON`, this file places the
cell at the seven site offsets of the 3.36 um period of sites and Metal2 tracks, in both flips
of an N and an FS row, gives every signal pin a net and runs pin_access. Imported, it runs
OpenROAD that way and reads the JSON back.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

OFFSETS = 7
SITE = 480
ROW = 3780
TIMEOUT = 300
FAILURES = re.compile(r"\[(?:WARNING|ERROR) DRT-(0073|0087)\] (.*)")


class AccessError(Exception):
    pass


# Inside OpenROAD

def probe(lef, cell):
    import odb
    from openroad import Design, Tech

    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    tech = Tech()
    tech.readLef(str(platform / "lef" / "sg13g2_tech.lef"))
    tech.readLef(str(platform / "lef" / "sg13g2_stdcell.lef"))
    tech.readLef(str(lef))
    design = Design(tech)
    database = tech.getDB()
    master = database.findMaster(cell)
    if master is None:
        raise AccessError(f"{lef} has no cell {cell}")
    site = next(lib.findSite("CoreSite") for lib in database.getLibs() if lib.findSite("CoreSite"))
    chip = odb.dbChip.create(database, database.getTech())
    block = odb.dbBlock.create(chip, "probe")

    # Placed copies, one per offset and flip, in an N and an FS row
    pitch = (master.getWidth() + 10 * SITE) // SITE * SITE
    copies = 2 * OFFSETS
    total = copies * pitch + 10 * SITE
    block.setDieArea(odb.Rect(0, 0, total, 8 * ROW))
    count = 0
    for row in range(2):
        y = (2 + row) * ROW
        odb.dbRow.create(block, f"row{row}", site, 0, y, ("R0", "MX")[row], "HORIZONTAL", total // SITE, SITE)
        for offset in range(OFFSETS):
            for flip in range(2):
                instance = odb.dbInst.create(block, master, f"copy{count}")
                instance.setOrient((("R0", "MY"), ("MX", "R180"))[row][flip])
                instance.setLocation((2 * offset + flip) * pitch + offset * SITE + 5 * SITE, y)
                instance.setPlacementStatus("PLACED")
                for term in instance.getITerms():
                    if term.getSigType() in ("POWER", "GROUND", "CLOCK"):
                        continue
                    term.connect(odb.dbNet.create(block, f"copy{count}_{term.getMTerm().getName()}"))
                count += 1

    design.evalTclString(f"source {platform / 'make_tracks.tcl'}")
    design.evalTclString("set_routing_layers -signal Metal2-Metal5")
    try:
        design.evalTclString("pin_access")
        finished = True
    except Exception:
        finished = False
    return {"cell": cell, "copies": count, "finished": finished}


def script(arguments):
    if len(arguments) != 3:
        print("usage: openroad -python -exit access.py LEF CELL JSON", file=sys.stderr)
        return 2
    lef, cell, output = arguments
    try:
        result = probe(lef, cell)
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(json.dumps(result) + "\n")
    return 0


# Outside OpenROAD

def run(lef, cell, openroad="openroad", timeout=TIMEOUT):
    """The pins without an access point and the copies without an access pattern, as lines."""
    lef = Path(lef)
    if not lef.is_file():
        raise AccessError(f"{lef}: no such LEF")
    command = shutil.which(openroad)
    if command is None:
        raise AccessError(f"{openroad} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise AccessError("FLOW_HOME is not set")
    with tempfile.TemporaryDirectory(prefix="otadi-access-") as folder:
        output = Path(folder) / "access.json"
        try:
            result = subprocess.run([command, "-no_splash", "-exit", "-python", __file__, str(lef.resolve()), cell,
                                     str(output)], capture_output=True, text=True, timeout=timeout, cwd=folder)
        except subprocess.TimeoutExpired:
            raise AccessError(f"pin access of {cell} did not finish in {timeout} s") from None
        if result.returncode != 0 or not output.is_file():
            lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
            raise AccessError(f"pin access of {cell} failed: {lines[-1] if lines else 'no output'}")
        summary = json.loads(output.read_text())
    found = [f"DRT-{code} {text.strip()}" for code, text in FAILURES.findall(result.stdout + result.stderr)]
    if not summary["finished"] and not found:
        raise AccessError(f"pin access of {cell} stopped with no reason")
    return found


if __name__ == "__main__":
    sys.exit(script(sys.argv[1:]))
