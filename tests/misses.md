# Listed misses

Test cases that fail and stay in, and weaknesses found by probes or by
reasoning that no test catches yet. CI prints this list; a miss here does not
fail CI.

| test or case | what fails | since |
|---|---|---|
| (none yet) | | |
