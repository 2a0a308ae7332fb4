"""Stands in for `ngspice -b deck.sp` in the levels bench's command-line tests.

LEVELS_FAKE picks the behaviour: good, silent, garbled, missing or error. The transfer
table has its gain -1 points at 0.55 V and 0.95 V. Every evaluation reads 1.0 V and
every spacer 0.5 V.
"""

import os
import re
import sys


def transfer(x):
    """z with a gain of 0, ramping to -4 over 0.5..0.7 V, -4 to 0.8 V, back to 0 at 1.0 V."""
    if x <= 0.5:
        return 1.5
    if x <= 0.7:
        return 1.5 - 10 * (x - 0.5) ** 2
    if x <= 0.8:
        return 1.1 - 4 * (x - 0.7)
    if x <= 1.0:
        return 0.7 - 4 * (x - 0.8) + 10 * (x - 0.8) ** 2
    return 0.3


mode = os.environ.get("LEVELS_FAKE", "good")
deck = open(sys.argv[-1]).read()
if mode == "silent":
    sys.exit(0)
if mode == "error":
    print("Error: the fake simulator was told to fail")
    sys.exit(0)
if ".dc " in deck.lower():
    rows = [" v-sweep v(z) v(z_n)"]
    for step in range(1501):
        x = step / 1000
        rows.append(f" {x:.8e} {transfer(x):.8e} {transfer(x):.8e}")
    open("transfer.txt", "w").write("\n".join(rows) + "\n")
    sys.exit(0)
names = re.findall(r"(?im)^\.meas tran (\S+) FIND", deck)
if mode == "missing":
    names = names[:-1]
for number, name in enumerate(names):
    value = "1.0.3" if mode == "garbled" and number == 3 else ("1.000000e+00" if "_e" in name else "5.000000e-01")
    print(f"{name:20s}=  {value}")
