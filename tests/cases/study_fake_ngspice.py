"""Stands in for `ngspice -b deck.sp` in the study bench's tests.

STUDY_FAKE picks the behaviour: silent writes nothing, error prints an ngspice error,
header writes a trace whose columns differ from the deck's wrdata line, short writes a
trace with a short row, and nan one with a NaN.
"""

import os
import re
import sys

mode = os.environ.get("STUDY_FAKE", "silent")
deck = open(sys.argv[-1]).read()
if mode == "silent":
    sys.exit(0)
if mode == "error":
    print("Error: the fake simulator was told to fail")
    sys.exit(0)
names = ["time"] + re.search(r"(?m)^wrdata trace\.txt (.*)$", deck)[1].split()
if mode == "header":
    names[1] = "v(cell_z)"
rows = [" ".join(names)]
for step in range(5):
    values = [f"{step * 5e-12:.8e}"] + ["0.00000000e+00"] * (len(names) - 1)
    if step == 3 and mode == "short":
        values = values[:-1]
    if step == 3 and mode == "nan":
        values[2] = "nan"
    rows.append(" ".join(values))
open("trace.txt", "w").write("\n".join(rows) + "\n")
