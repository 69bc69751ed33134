# kuplace

kuplace is a generator and library of physical-only and spare standard cells for IHP SG13G2. Its cells sit in the kit's 3.78 um row beside sg13g2_stdcell and abut it in every flip. Each cell starts as a CDL netlist written for it, is drawn by a generated KLayout Python script, is characterised with ngspice on the netlist that the sign-off extraction writes, and ships with LEF, Liberty at two corners and Verilog.

The library now holds four physical cells, ku_fill_16, ku_fill_3, ku_decap_16 and ku_decap_32, which pass signoff's drc, abutment, lvs, pex, lef, liberty, logic and rebuilt checks and their specification rows. signoff's original check compares the two decaps with every kit cell and leaves out the fillers, which hold no device. The other cells of the first release, the placer and router, the routed block and the test die are listed as open items in signoff/pending.

## Set-up

On a fresh machine, from the repository root:

    make          # builds every cell and view under build/
    make check    # prints signoff/pending, runs the tests and `signoff run signoff/kuplace.toml`

`make` creates a Python 3.11 virtual environment in .venv and installs the packages that pyproject.toml names, which are the ones the code imports now: klayout, and pytest for the tests. Both were served from PyPI, so nothing is replaced. OR-Tools, python-sat, z3-solver and NumPy join the list with the placer, router and enumeration test that import them. The flow needs these tools on PATH, as the machine provides them: ngspice, Magic, Netgen, KLayout, Yosys, OpenSTA (`sta`) and `signoff`, with the kit under `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

`make` writes only under build/. The committed layout scripts, LEF, Liberty and Verilog are updated from the build by `make refresh`, after a deliberate change to a generator or a cell, and the refreshed files are committed with that change. signoff's rebuilt check compares the committed views with the build, which is why `make` never overwrites them.

`signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its reason, and no release is cut while that list holds a row.

## Cells

| cell | function | width | sites | nearest kit cells |
|---|---|---|---|---|
| ku_fill_16 | filler with the row's well and substrate ties | 7.68 um | 16 | two sg13g2_fill_8 |
| ku_fill_3 | filler with the row's well and substrate ties | 1.44 um | 3 | sg13g2_fill_1 with sg13g2_fill_2 |
| ku_decap_16 | decoupling capacitor, no gate on a rail | 7.68 um | 16 | two sg13g2_decap_8 (6.72 um) |
| ku_decap_32 | decoupling capacitor, no gate on a rail | 15.36 um | 32 | four sg13g2_decap_8 (13.44 um) |

Every cell has VDD and VSS on its Metal1 rails, at VSS y = -0.22 to 0.22 um and VDD y = 3.56 to 4.00 um. The row template, read from the kit's own cells by `python -m kuplace.template --read`, is kept in kuplace/template_sg13g2.py. The rule values come from the kit's KLayout deck through rules/read_deck.py, which writes rules/sg13g2.py.

ku_decap_16 holds a PMOS capacitor (W 1.24 um, L 6.27 um) whose gate is the low node X and an NMOS capacitor (W 0.42 um, L 5.76 um) whose gate is the high node Y. MP1 pulls Y up when X is low, MN1 pulls X down when Y is high, and the diode-connected MN2 clamps X near VSS from any start state, so the pair comes up with both capacitors in inversion. ku_decap_32 is the same circuit with capacitors of L 13.95 um and 13.44 um. The NMOS capacitor is kept narrow because its gate leaks about six times more current per fF than the PMOS one. One ngspice run of a 1 um by 1 um device of each type at tt, 1.2 V and 27 C, made while the cell was designed and not kept in the repository, gave 40 pA/fF for the NMOS and 6.5 pA/fF for the PMOS. The start-up of both decaps is simulated at both corners from all four start states of X and Y by tests/test_startup.py, and the same test shows that the pair without MN2 stays in its wrong state from X high and Y low.

The kit ships no sg13g2_nand2_4. Wherever the project's drive 4 ring NAND is compared with the kit, sg13g2_nand2_2 stands in for it, stage for stage.

## Figures

The decap and fill cells have no logic, so the DC benches benches/decap_dc.sp and benches/fill_dc.sp stand in for signoff's logic and arc checks. Each measures the project's cell and the kit's cells of the same width class in the same run, on the extracted netlists. Leakage is the supply current's magnitude at VDD, and capacitance is the reactive supply current at 1 MHz over 2 pi f.

| figure | typ_1p20V_25C | slow_1p08V_125C | limit |
|---|---|---|---|
| decap_dc.cap_ratio_16 (ku_decap_16 over two sg13g2_decap_8) | 1.818 | 1.818 | at least 1.0 |
| decap_dc.cap_ratio_32 (ku_decap_32 over four sg13g2_decap_8) | 2.031 | 2.030 | at least 1.0 |
| decap_dc.leak_per_cap_ratio_16 | 0.827 | 0.860 | at most 1.1 |
| decap_dc.leak_per_cap_ratio_32 | 0.828 | 0.867 | at most 1.1 |
| ku_decap_16 capacitance and leakage | 129.9 fF, 1.97 nA | 124.0 fF, 0.57 nA | |
| ku_decap_32 capacitance and leakage | 290.0 fF, 4.40 nA | 276.8 fF, 1.27 nA | |
| sg13g2_decap_8 capacitance and leakage | 35.7 fF, 0.65 nA | 34.1 fF, 0.18 nA | |
| fill_dc.leak_16_pa and leak_3_pa | 0 pA | 0 pA | at most 1 pA |
| fill_dc.cap_16_ff and cap_3_ff | 0.50 fF, 0.12 fF | 0.50 fF, 0.12 fF | reported |

These values were printed by `signoff run signoff/kuplace.toml` within a run of .ci/run on a clean clone of commit 54b8deb (doc/budget.md describes that run), and the run on commit f55f20d printed the same. The fillers' supply current is zero because Magic extracts no device from them. The junction between NWell and substrate is not part of the extracted netlist of either the project's or the kit's fillers, so it is not counted in this figure. For the same reason the rows fill_dc.leak_16_pa and fill_dc.leak_3_pa cannot fail while the extraction holds no device for a filler. They are kept, so that they will judge a filler whose extracted netlist gains a device.

## Use in OpenROAD-flow-scripts

The cells are added to the ihp-sg13g2 platform of OpenROAD-flow-scripts through the platform's ADDITIONAL variables in the design's config.mk. KUPLACE below is the path of a checkout in which `make` has been run, because the GDS is built and not committed.

    export ADDITIONAL_LEFS     = $(wildcard $(KUPLACE)/lef/*.lef)
    export ADDITIONAL_GDS      = $(wildcard $(KUPLACE)/build/gds/*.gds)
    export ADDITIONAL_TYP_LIBS = $(KUPLACE)/lib/kuplace_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(KUPLACE)/lib/kuplace_slow_1p08V_125C.lib
    export FILL_CELLS          = ku_fill_16 ku_fill_3 sg13g2_fill_2 sg13g2_fill_1

The platform builds its Liberty list, and so the list that synthesis and timing read, from TYP_LIB_FILES and ADDITIONAL_TYP_LIBS. A Liberty file given in ADDITIONAL_LIBS alone does not reach that list, so the project's cells are left out of timing. When CORNERS is set, each corner reads its own list, SLOW_LIB_FILES with ADDITIONAL_SLOW_LIBS for the slow one. The library has no fast corner, so a design that sets CORNERS with a fast corner has no Liberty for the project's cells there.

OpenROAD places the cells of FILL_CELLS after detailed routing, greedily from the widest, so FILL_CELLS must hold fillers of distinct widths only. Of two cells of one width, one is never placed. The four fillers above are 16, 3, 2 and 1 sites wide. No decap is put in FILL_CELLS, because a decap placed after routing brings its internal Metal1 beside routed wires and ku_decap_16 has the width of ku_fill_16. ku_decap_16 and ku_decap_32 are instantiated in the design's netlist instead and placed before global routing.

## Repository

| path | contents |
|---|---|
| cells/ | CDL netlists, one per cell |
| rules/ | the rule table and its generator |
| kuplace/ | the Python package: template, rule table access, physical cells, netlist reader, characterisation, views |
| layout/ | generated KLayout Python scripts, one per cell |
| lef/, lib/, verilog/ | committed views |
| benches/ | ngspice decks for the specification's rows |
| signoff/ | kuplace.toml, the locked kuplace.limits.toml, pending |
| doc/ | design_review.rst, budget.md |
| tests/ | pytest suites and tests/cases/, the inputs that the project writes for them |

The layout scripts, LEF, Liberty and Verilog are generated and committed. CI builds them again under build/ and signoff's rebuilt check compares the two. GDS, extraction output and logs stay under build/.
