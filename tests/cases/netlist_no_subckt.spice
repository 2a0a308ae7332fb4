* A file with comments only.

* No .subckt follows.
