"""Stands in for `ngspice -b DECK` in the characterisation tests.

It prints each value that the deck echoes as 1, except in a setup or hold deck, whose supply
energy is 1.2 pJ when the data arrives too close to VA and 1 pJ otherwise, and whose data
pins take no charge. The limit is
limit() below, measured before VA's rising 50% point (setup) or after its falling one (hold).
The tests call output() in-process too, where a process for each run would be too slow.

FAKE_NGSPICE picks a fault for the decks that FAKE_NGSPICE_MATCH (a regular expression,
default all) finds: fail (status 1), silent (no values), garbled (values that are not
numbers), below (the energy never rises), above (it has risen already at the safe end) or
wide (the limit lies beyond the bracket, within its one widening).
Each call appends the deck's title to the file FAKE_NGSPICE_LOG when that is set."""

import os
import re
import sys

SOURCE = re.compile(r"^V(\w+) (\w+) 0 PWL\((.*)\)$", re.M)
TITLE = re.compile(r"^\* \w+ (setup|hold)$")
ECHO = re.compile(r'^echo "(\w+) = \$&\w+"$', re.M)


def limit(kind, rising, va_full, data_full):
    """The offset in ns below which the cycle energy has risen, from the full ramps in ns."""
    share = {("setup", True): 0.3, ("setup", False): 0.25, ("hold", True): 0.4, ("hold", False): 0.15}
    return (0.5 if rising else 0.45) * va_full + share[kind, rising] * data_full


def safe_end(va_full, data_full):
    """The safe end of the searches' bracket, as otadi.char.constraints.bracket places it."""
    return 0.55 * va_full + 0.5 * data_full + 1.0


def points(text):
    words = text.split()
    return [(float(words[at].rstrip("n")), float(words[at + 1])) for at in range(0, len(words), 2)]


def cycle_energy(kind, deck, mode):
    waves = {node: points(text) for _, node, text in SOURCE.findall(deck)}
    clock = waves.pop("VA")
    true = next(node for node in waves if not node.endswith("_N"))
    data = waves[true]
    rising = data[-1][1] > data[0][1]
    va_full = clock[1][0] - clock[0][0]
    data_full = data[1][0] - data[0][0]
    arrival = (data[0][0] + data[1][0]) / 2
    if kind == "setup":
        offset = (clock[0][0] + clock[1][0]) / 2 - arrival
    else:
        offset = arrival - (clock[2][0] + clock[3][0]) / 2

    if mode == "below":
        return 1.0
    if mode == "wide":
        # the limit lies halfway into the one widening beyond the bracket's other end
        return 1.2 if offset < 0.4 * va_full - (0.4 * va_full + 0.5 * data_full) / 2 else 1.0
    if mode == "above":
        # risen everywhere short of the baseline, which lies a full data ramp and 20 ns beyond the safe end
        return 1.2 if offset < safe_end(va_full, data_full) + data_full + 19.0 else 1.0
    return 1.2 if offset < limit(kind, rising, va_full, data_full) else 1.0


def output(deck, mode):
    """Exit status and printed text for one deck."""
    if mode == "fail":
        return 1, "simulation interrupted\n"
    if mode == "silent":
        return 0, ""
    search = TITLE.match(deck.splitlines()[0])
    lines = []
    for name in ECHO.findall(deck):
        value = 1.0
        if search and name == "supply_energy":
            value = cycle_energy(search.group(1), deck, mode)
        elif search and name.startswith("charge_"):
            value = 0.0
        lines.append(f"{name} = {'0.5x' if mode == 'garbled' else value}\n")
    return 0, "".join(lines)


def mode_for(deck, environment):
    if re.search(environment.get("FAKE_NGSPICE_MATCH", ""), deck, re.M):
        return environment.get("FAKE_NGSPICE", "")
    return ""


def main():
    deck = open(sys.argv[-1]).read()
    if os.environ.get("FAKE_NGSPICE_LOG"):
        with open(os.environ["FAKE_NGSPICE_LOG"], "a") as log:
            log.write(deck.splitlines()[0] + "\n")
    status, text = output(deck, mode_for(deck, os.environ))
    sys.stdout.write(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
