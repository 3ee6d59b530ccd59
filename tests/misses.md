# Listed misses

Test cases that fail stay in the tests and are listed here, with what fails
and why. They do not fail CI.

| Case | What fails | Why |
|---|---|---|

No case fails at present (cargo tests, `make test` and the size cases of
tests/cases/dac_sizes/, runs of 2026-12-20).
