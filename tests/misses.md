# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | a unit's members are split into arrays wherever a gap leaves room for one more unit, so a 2-D array whose rows (or columns) are spread by a routing channel at least one unit wide is judged as separate rows: the dummy rows (columns) along its far sides are then not required, only each row's end dummies; no test case covers it yet (found by reasoning on the split) | rppd leaf and split of arrays |
