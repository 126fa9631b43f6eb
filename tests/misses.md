# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| layout/rules.py, dummy rule | the same leaf placed as two separate arrays in one cell is read as one grid, so the gap between them is reported as empty positions; no test case covers it yet (found by reading the check) | first layout rule check |
