# CI budget

CI must end within 60 minutes on a machine of two cores. .ci/run prints the time of every step as `ci: STEP took N s`, and `make check` prints the times of the tests and of the sign-off run, so each CI log holds its own figures.

The times below come from one run of .ci/run on a clean clone of commit 54b8deb, made on 2026-12-19 on an 8-core machine of the kind that runs CI, with the run pinned to two cores by `taskset -c 0,1`, HOME set to an empty folder and the shared lock beside the clone. The run built four cells (ku_fill_16, ku_fill_3, ku_decap_16, ku_decap_32) and ended SIGNOFF OPEN.

| step | what it runs | measured | planned |
|---|---|---|---|
| apt | apt-get update, then make, python3.11 and python3.11-venv | 3 s | 5 min for all installs |
| venv | the virtual environment with klayout and pytest | 19 s | (in the installs) |
| build | layout scripts, GDS, LEF, extraction, leakage runs at two corners, Liberty and Verilog of four cells (`make -j2 build`) | 8 s | 3 min placement and routing, 8 min characterisation |
| tests | pytest, 91 tests, among them 20 start-up transients, the bench runs, a second build of the four cells in a copy of the tracked files, and the LEF of seven kit cells | 41 s | 6 min |
| signoff run | `signoff run signoff/kuplace.toml`, no fault entries yet | 33 s | 12 min |
| total | | 104 s | 53 min |

The routed block (4 min planned), the fault replays (5 min) and the test die (10 min) are not built yet and took no time in this run. Their rows in signoff/pending stay open until they are, and this table gains a row as each step lands.
