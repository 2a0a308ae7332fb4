# Studies

Short studies that settle a question about the cells. Each script runs from the project
root, fails with a message when a tool, file or value is missing, and prints a table; the
`.txt` beside it is its printout from the run that doc/design_review.rst quotes. None of
them runs in CI, apart from the tests of their arithmetic in tests/test_review_cases.py.

| script | question |
|---|---|
| `python3 -m studies.early_evaluation` | does sdmlp_and2_1 evaluate before its later input pair arrives (second review, case 1) |
| `$PYTHON_EXE studies/nbulay_offsets.py` | which site offsets and flips of SDMLp cells and kit cells in adjacent rows break the nBuLay rules (case 2); about 21 minutes on four cores |
| `python3 -m studies.input_pair_capacitance` | how far the paired nets of the extracted cells differ in wiring capacitance today (case 4) |

They read what `make` builds: build/gds for the layouts and build/extracted for the
netlists.
