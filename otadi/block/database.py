"""What the final-database checks need from an OpenROAD database, dumped to JSON by OpenROAD itself.

Run by OpenROAD as `openroad -python -exit database.py DATABASE JSON`, this file reads
the database with odb and writes the JSON. Imported, it runs OpenROAD that way and
reads the JSON back. Lengths are in um.
"""

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TIMEOUT = 300

# Keys of the JSON, by entry
KEYS = {
    "top": ("database", "dbu", "block", "die", "rows", "masters", "instances", "nets", "ports"),
    "row": ("name", "site", "orient", "box"),
    "master": ("width", "height", "pins"),
    "master pin": ("direction", "use"),
    "instance": ("name", "master", "orient", "status", "box", "pins", "shapes"),
    "net": ("name", "special", "use", "wire", "swires"),
    "swire": ("layer", "box", "shape", "via"),
    "port": ("name", "net", "direction", "use", "shapes"),
}


class DatabaseError(Exception):
    pass


# Inside OpenROAD

def _microns(value, dbu):
    return round(value / dbu, 6)


def _box(shape, dbu):
    return [_microns(value, dbu) for value in (shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax())]


def _swires(net, dbu):
    """Every shape of the net's special wiring, a via as one shape on each of its layers."""
    shapes = []
    for swire in net.getSWires():
        for box in swire.getWires():
            kind = box.getWireShapeType()
            if not box.isVia():
                shapes.append({"layer": box.getTechLayer().getName(), "box": _box(box, dbu),
                               "shape": kind, "via": None})
                continue
            via = box.getTechVia() or box.getBlockVia()
            x, y = box.getViaXY()
            for part in via.getBoxes():
                layer = part.getTechLayer()
                shapes.append({"layer": layer.getName() if layer else None,
                               "box": [_microns(value, dbu) for value in (
                                   x + part.xMin(), y + part.yMin(), x + part.xMax(), y + part.yMax())],
                               "shape": kind, "via": via.getName()})
    return shapes


def read(path):
    import odb

    database = odb.dbDatabase.create()
    odb.read_db(database, str(path))
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise DatabaseError(f"{path}: the database holds no block")
    dbu = block.getDbUnitsPerMicron()

    rows = [{"name": row.getName(), "site": row.getSite().getName(), "orient": row.getOrient(),
             "box": _box(row.getBBox(), dbu)} for row in block.getRows()]

    masters, instances = {}, []
    for instance in block.getInsts():
        master = instance.getMaster()
        if master.getName() not in masters:
            masters[master.getName()] = {
                "width": _microns(master.getWidth(), dbu), "height": _microns(master.getHeight(), dbu),
                "pins": {term.getName(): {"direction": term.getIoType(), "use": term.getSigType()}
                         for term in master.getMTerms()}}
        pins, shapes = {}, {}
        for iterm in instance.getITerms():
            name = iterm.getMTerm().getName()
            net = iterm.getNet()
            pins[name] = net.getName() if net else None
            shapes[name] = [[layer.getName(), _box(rect, dbu)] for layer, rect in iterm.getGeometries()]
        instances.append({"name": instance.getName(), "master": master.getName(), "orient": instance.getOrient(),
                          "status": instance.getPlacementStatus(), "box": _box(instance.getBBox(), dbu),
                          "pins": pins, "shapes": shapes})

    nets = [{"name": net.getName(), "special": bool(net.isSpecial()), "use": net.getSigType(),
             "wire": net.getWire() is not None, "swires": _swires(net, dbu)} for net in block.getNets()]

    ports = []
    for term in block.getBTerms():
        net = term.getNet()
        ports.append({"name": term.getName(), "net": net.getName() if net else None,
                      "direction": term.getIoType(), "use": term.getSigType(),
                      "shapes": [[box.getTechLayer().getName(), _box(box, dbu)]
                                 for pin in term.getBPins() for box in pin.getBoxes()]})

    return {"database": str(path), "dbu": dbu, "block": block.getName(), "die": _box(block.getDieArea(), dbu),
            "rows": rows, "masters": masters, "instances": instances, "nets": nets, "ports": ports}


def script(arguments):
    if len(arguments) != 2:
        print("usage: openroad -python -exit database.py DATABASE JSON", file=sys.stderr)
        return 2
    database, output = arguments
    try:
        text = json.dumps(read(database), indent=1)
    except DatabaseError as error:
        print(f"database: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text + "\n")
    return 0


# Outside OpenROAD

def _reason(result):
    """The last line that names an error, or the last line."""
    lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    for line in reversed(lines):
        if "ERROR" in line or "Error" in line or line.startswith("database:") or "what():" in line:
            return line
    return lines[-1] if lines else "no output"


def validate(dump, source="dump"):
    """Refuses a dump that lacks a key the checks read."""
    def need(entry, kind, where):
        if not isinstance(entry, dict):
            raise DatabaseError(f"{source}: {where} is not a JSON object")
        missing = [key for key in KEYS[kind] if key not in entry]
        if missing:
            raise DatabaseError(f"{source}: {where} lacks {', '.join(missing)}")

    def listed(entry, key, where):
        if not isinstance(entry[key], list):
            raise DatabaseError(f"{source}: {where} {key} is not a list")
        return entry[key]

    def label(entry):
        return entry.get("name", "?") if isinstance(entry, dict) else repr(entry)

    need(dump, "top", "the dump")
    for row in listed(dump, "rows", "the dump"):
        need(row, "row", f"row {label(row)}")
    if not isinstance(dump["masters"], dict):
        raise DatabaseError(f"{source}: masters is not a JSON object")
    for name, master in dump["masters"].items():
        need(master, "master", f"master {name}")
        for pin, entry in master["pins"].items():
            need(entry, "master pin", f"master {name} pin {pin}")
    for instance in listed(dump, "instances", "the dump"):
        need(instance, "instance", f"instance {label(instance)}")
        if instance["master"] not in dump["masters"]:
            raise DatabaseError(f"{source}: instance {instance['name']} has master {instance['master']}, "
                                f"which the dump does not describe")
    for net in listed(dump, "nets", "the dump"):
        need(net, "net", f"net {label(net)}")
        for shape in listed(net, "swires", f"net {net['name']}"):
            need(shape, "swire", f"a special wire of net {net['name']}")
    for port in listed(dump, "ports", "the dump"):
        need(port, "port", f"port {label(port)}")
    return dump


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatabaseError(f"{path}: {error.strerror}") from None
    try:
        dump = json.loads(text)
    except ValueError as error:
        raise DatabaseError(f"{path}: not JSON ({error})") from None
    return validate(dump, str(path))


def dump(database, output=None, openroad="openroad", timeout=TIMEOUT):
    """The database's dump, written to output when given."""
    database = Path(database)
    if not database.is_file():
        raise DatabaseError(f"{database}: no such database")
    command = shutil.which(openroad)
    if command is None:
        raise DatabaseError(f"{openroad} is not on PATH, so {database} cannot be read")
    with tempfile.TemporaryDirectory(prefix="otadi-database-") as folder:
        target = Path(output) if output else Path(folder) / "database.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.unlink(missing_ok=True)
        try:
            result = subprocess.run([command, "-no_splash", "-exit", "-python", str(Path(__file__).resolve()),
                                     str(database.resolve()), str(target.resolve())],
                                    cwd=folder, capture_output=True, text=True, errors="replace",
                                    timeout=timeout, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
        except subprocess.TimeoutExpired:
            raise DatabaseError(f"{database}: OpenROAD did not finish reading it within {timeout} s") from None
        if result.returncode < 0:
            raise DatabaseError(f"{database}: OpenROAD stopped on signal {-result.returncode}: {_reason(result)}")
        if result.returncode != 0:
            raise DatabaseError(f"{database}: OpenROAD stopped with code {result.returncode}: {_reason(result)}")
        if not target.is_file():
            raise DatabaseError(f"{database}: OpenROAD wrote no dump")
        return load(target)


if __name__ == "__main__":
    sys.exit(script(sys.argv[1:]))
