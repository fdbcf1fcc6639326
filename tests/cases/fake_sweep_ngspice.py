"""Stands in for `ngspice -b DECK` on the energy sweep's batch decks.

The T-gate is 1 kohm, the switched capacitance is the load on Y with its
coupling, and the energy of a cycle through VA is 2 C V^2 R C / T, with 1 fJ
from VDD and none from the inputs. Operating points print 1 nW of leakage and
0.1 nA through VA.

FAKE_SWEEP picks a fault for the runs whose comment line FAKE_SWEEP_MATCH (a
regular expression) finds: silent (no values for the run), negative (the VA
energy is -1 pJ) or coarse (the VA energy is 1 + FAKE_SWEEP_ERROR / N^2 times
the right one, N the run's step refinement)."""

import os
import re
import sys

RUN = re.compile(r'^echo "otadi run (\d+)"$')
END = re.compile(r'^echo "otadi end (\d+)"$')
COMMENT = re.compile(r"^\* run \d+: (.*)$")
ECHO = re.compile(r'^echo "(\w+) = \$&\w+"$')
LOAD = re.compile(r"^alter @c(y|ky_y_n)\[capacitance\] = (\S+)$")
SUPPLY = re.compile(r"^VVDD VDD 0 (\S+)$")
RAMP = re.compile(r"T = ([0-9.e+-]+) ns")
FINER = re.compile(r", ([0-9.e+-]+) times finer")
RESISTANCE = 1000.0


def values(label, names, loads, vdd):
    capacitance = sum(loads.values())
    found = {}
    for name in names:
        if name == "current_ua":
            found[name] = (10.0 if "VA above" in label else -10.0)
        elif name == "leakage_nw":
            found[name] = 1.0
        elif name == "va_current_na":
            found[name] = 0.1
        elif name == "charge":
            found[name] = capacitance * vdd * 1e12
        elif name == "held_ns":
            found[name] = 50.0
        elif name == "va_energy":
            full = float(RAMP.search(label).group(1)) * 1e-9
            found[name] = 2 * capacitance * vdd ** 2 * RESISTANCE * capacitance / full * 1e12
        elif name == "vdd_energy":
            found[name] = 0.001
        else:
            found[name] = 0.0
    return found


def main():
    deck = open(sys.argv[-1]).read().splitlines()
    fault = os.environ.get("FAKE_SWEEP", "")
    match = re.compile(os.environ.get("FAKE_SWEEP_MATCH", "$^"))
    vdd = next(float(found.group(1)) for found in map(SUPPLY.match, deck) if found)
    accepted, label, names, loads = 0, "", [], {}
    for line in deck:
        if RUN.match(line):
            print(f"otadi run {RUN.match(line).group(1)}")
            label, names = "", []
        elif COMMENT.match(line):
            label = COMMENT.match(line).group(1)
        elif LOAD.match(line):
            loads[LOAD.match(line).group(1)] = float(LOAD.match(line).group(2))
        elif line == "rusage accept":
            accepted += 100
            print(f"Accepted timepoints = {accepted}")
        elif ECHO.match(line):
            names.append(ECHO.match(line).group(1))
        elif END.match(line):
            picked = bool(match.search(label))
            if not (picked and fault == "silent"):
                for name, value in values(label, names, loads, vdd).items():
                    if picked and fault == "negative" and name == "va_energy":
                        value = -1.0
                    if picked and fault == "coarse" and name == "va_energy":
                        finer = FINER.search(label)
                        refinement = float(finer.group(1)) if finer else 1.0
                        value *= 1 + float(os.environ["FAKE_SWEEP_ERROR"]) / refinement ** 2
                    print(f"{name} = {value:.9g}")
            print(f"otadi end {END.match(line).group(1)}")
        elif line == 'echo "otadi batch finished"':
            print("otadi batch finished")


if __name__ == "__main__":
    main()
