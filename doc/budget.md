# CI budget

CI must end within 60 minutes on a machine of two cores. .ci/run prints the time of every step as `ci: STEP took N s`, and `make check` prints the times of the tests and of the sign-off run and the 20 slowest tests, so each CI log holds its own figures.

The times below come from one run of .ci/run on a clean clone of commit 2a304ad, made on 2026-12-20 on an 8-core machine of the kind that runs CI, with the run pinned to two cores by `taskset -c 0,1`, HOME set to an empty folder and the shared lock beside the clone. Other work ran on the machine's other cores at the same time. The run built five physical cells (ku_fill_16, ku_fill_3, ku_decap_16, ku_decap_32, ku_antdiode_2), placed, routed and built ku_tiehilo_1, routed and built ku_spare_mux2 on its committed placement, placed the other three logic cells, built the routed block and ended SIGNOFF OPEN.

| step | what it runs | measured | planned |
|---|---|---|---|
| apt | apt-get update, then make, python3.11 and python3.11-venv | 3 s | 3 min for all installs |
| venv | the virtual environment with klayout, OR-Tools, PySAT, pytest and NumPy | 17 s | (in the installs) |
| build | layout scripts, GDS, LEF, extraction, DC and timing runs at two corners, Liberty and Verilog of seven cells, the certificate of ku_antdiode_2, placement and routing of ku_tiehilo_1, routing of ku_spare_mux2, placement of three (`make -j2 build`) | 443 s | 3 min placement, 10 min routing, 8 min characterisation |
| routed block | `make block`: OpenROAD-flow-scripts on the block (46 s, as the target printed) and the kit's antenna deck on its GDS, then `make antenna` on ku_antdiode_2 | 53 s, the check step less the tests and the sign-off run | 4 min |
| tests | pytest, 744 tests; the slowest are the second build in a copy of the tracked files (62 s, with the routed layout scripts taken from the main build), the timing characterisation of ku_spare_mux2's schematic at typical (35 s) and the second simulation of internal energy on both netlists (30 s) | 283 s | 6 min |
| signoff run | `signoff run signoff/kuplace.toml` with its four fault replays | 346 s | 12 min |
| fault replays | bound_plus_one, drop_m1_spacing, swap_mux_s_a0 and swap_mux_s_a0_logic, within the signoff run above | 308 s | 5 min |
| total | | 1145 s | 60 min |

The test die (10 min) is not built yet and took no time in this run. Its rows in signoff/pending stay open until it is, and this table gains a row as each step lands.

The steps of ku_spare_mux2 were also measured one by one on the same kind of machine, with other work on the other cores.

| step | what it runs | measured | planned |
|---|---|---|---|
| build, ku_spare_mux2 | `python -m kuplace.layout --placement placements/ku_spare_mux2.json`: the model at 11 sites, one SAT check of 187,205 conflicts (285 s) and CP-SAT to its limit of 60 units (126 s), printed by the command | 7 min | 10 min |
| build, characterisation of ku_spare_mux2 | one ngspice process for each corner on the extracted netlist, `/usr/bin/time` on `python -m kuplace.characterise` | 42 s at typ_1p20V_25C, 45 s at slow_1p08V_125C (wall) | 8 min with the other cells |
| fault replays | `signoff run signoff/kuplace.toml --only faults` with all four entries; drop_m1_spacing's routing with the patched router took a SAT check of 205,877 conflicts in 218 s and CP-SAT 97 s, as its build log printed, and its drc found 208 M1.b errors | 383 s | 5 min |

## ku_spare_mux2

`make search` runs the placer's whole search with the router's checks and writes placements/ku_spare_mux2.json, which records the answer of every width and check. CI does not run it. The figures are those of that file, written on the commit that added the cell.

| width | nodes | searches | partial checks (refused) | complete checks (unroutable, undecided) | answer |
|---|---|---|---|---|---|
| 8 sites | 43 | 1 | 0 | 0 | no placement keeps the rule for columns of two gate nets |
| 9 sites | 3,711 | 1 | 0 | 0 | the same |
| 10 sites | 148,827 | 18 | 14 (5) | 13 (9, 4) | undecided: 4 complete checks ran out of 100,000 conflicts |
| 11 sites | 132,172 | 16 | 13 (0) | 16 (14, 1) | placed, the best of the decided placements |

Each search is the geometric branch and bound run again with the placements already asked left out, so a width's nodes are those of all its searches. The whole search took 941 s of CPU and its final CP-SAT routing 105 s.

The model of one width has about 0.86 million variables and 3.6 million clauses at 10 sites and 0.99 million and 4.1 million at 11, most of them the flow of 30 commodities, and takes about 8 s to build and 7 s to load into Cadical195.

Each complete check asks the solver of its width under the placement's literals. On the routable placement at 11 sites the shared solver needed 40,251 conflicts (42 s), after the checks before it. A fresh solver under the same literals needed 187,205 conflicts, and a fresh solver given the placement as unit clauses 227,755 (170 s), both on the same model. These come from the search that wrote the placement, from `python -m kuplace.layout --placement` on that placement, and from a script that loaded the model with the unit clauses, all on the model as it stood before the rule for pin access was added. The learned clauses are what make the search's checks affordable.


Of the logic cells only ku_spare_mux2 is characterised in the build. On the schematic netlists, one corner of ku_spare_a takes about 35 s of CPU, ku_nand2_ro_4's 8 s and ku_inv_ro_8's 2 s, as measured while the role was written.

## Placement

The figures of this section and the next come from the run on commit adf2a26, which an earlier version of this file described, before the router's model was built once for each width: the same clean clone, two cores and empty HOME, with 464 tests in 97 s, a sign-off run of 49 s and a total of 199 s. The enumeration test enumerates every pair of a PMOS and an NMOS row of the cells with six FETs or fewer and places each again on geometry alone. Its time for a cell is the pytest duration of that cell's case, which holds both the enumeration and the placement. The build places ku_tiehilo_1 with routability checks (below) and the other four on geometry alone. The two cells of more than six FETs are not enumerated. Their pair counts are given for scale.

| cell | FETs | fingers | rows of each type | pairs | nodes visited | placements evaluated | placer CPU in the build | enumeration test |
|---|---|---|---|---|---|---|---|---|
| ku_tiehilo_1 | 4 | 2 + 2 | 8 | 64 | 23 | 9 | 13.1 s with 9 routability checks | under 0.5 s |
| ku_nand2_ro_4 | 4 | 8 + 8 | 17,920 | 321,126,400 | 3,588 | 18 | 0.14 s | 8.6 s |
| ku_inv_ro_8 | 2 | 8 + 8 | 256 | 65,536 | 155 | 8 | 0.01 s | under 0.5 s |
| ku_spare_a | 10 | 5 + 5 | 3,840 | 14,745,600, not enumerated | 291 | 14 | 0.02 s | |
| ku_spare_mux2 | 12 | 6 + 6 | 46,080 | 2,123,366,400, not enumerated | 889 | 16 | 0.07 s | |

Of the eight small cases in tests/cases/, ku_case_aoi21_2 (33,177,600 pairs) took 1.3 s and every other case less than 0.5 s, since none of them is among the 20 slowest tests. The fault replay runs the enumeration test on ku_inv_ro_8 and ku_nand2_ro_4 twice, once on a clean copy and once with the fault, which is most of its 23 s.

## Routing

ku_tiehilo_1 has 210 candidate shapes at 4 sites. Of the 9 placements that the placer checked, 3 were routable and 6 were not, and the 9 SAT checks took 3.5 s of CPU together, the rest of the 13.1 s being the building of the models. The figures of the chosen placement were read from build/route/ku_tiehilo_1.json of the same run.

| solve | variables | clauses | conflicts | CPU | answer |
|---|---|---|---|---|---|
| SAT check, Cadical195 | 27,172 | 106,701 | 198 | 0.13 s | routable |
| CP-SAT, least cost | the same literals, less the counters of the SAT encoding | the same clauses, with the at-most-one groups as CP-SAT's own constraints | 14,900 | 5.4 s (5.96 units of deterministic time) | OPTIMAL at a cost of 4,110, no Metal2 |
