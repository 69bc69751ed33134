# kuplace

kuplace is a generator and library of physical-only and spare standard cells for IHP SG13G2. Its cells sit in the kit's 3.78 um row beside sg13g2_stdcell and abut it in every flip. Each cell starts as a CDL netlist written for it, is drawn by a generated KLayout Python script, is characterised with ngspice on the netlist that the sign-off extraction writes, and ships with LEF, Liberty at two corners and Verilog.

The library now holds four physical cells, ku_fill_16, ku_fill_3, ku_decap_16 and ku_decap_32, which pass signoff's drc, abutment, lvs, pex, lef, liberty, logic and rebuilt checks and their specification rows. signoff's original check compares the two decaps with every kit cell and leaves out the fillers, which hold no device. ku_antdiode_2, two antenna diodes placed by a CP-SAT model of its own, passes the same checks, original included, and its two specification rows. ku_tiehilo_1, the first logic cell, is placed and routed by the project's placer and router and passes signoff's drc, abutment, lvs, pex, lef, original, liberty, logic and rebuilt checks and its area goal of 1.92 um. The routed block in block/ holds all seven, ku_spare_mux2 sixteen times. ku_spare_mux2 is placed, routed and characterised at 10 sites and passes the same cell checks and its area goal, at 18.144 um2 against at most 18.1445 um2 (`signoff run` within .ci/run on a clean clone of commit 420672a). The routed block routes all sixteen of its instances (see Routed block). The other three logic cells are placed by the search with the router's checks in every build. Their routing, layout and views and the test die are listed as open items in signoff/pending.

## Set-up

On a fresh machine, from the repository root:

    make              # builds every cell and view under build/
    make check        # builds the routed block, runs the kit's antenna deck on ku_antdiode_2 and the block,
                      # prints signoff/pending, runs the tests and `signoff run signoff/kuplace.toml`
    make long-tests   # runs the test cases of several CPU-minutes each, which no other target runs
    make kit-suite    # routes thirteen kit cells at the kit's widths with Metal1 alone and prints a row for each

`make` creates a Python 3.11 virtual environment in .venv and installs the packages that pyproject.toml names, which are the ones the code imports: klayout, OR-Tools and PySAT (python-sat), and pytest and NumPy for the tests. All were served from PyPI. PyPI holds python-sat only as pre-releases, so 1.9.dev24 is pinned. The flow needs these tools on PATH, as the machine provides them: ngspice, Magic, Netgen, KLayout, Yosys, OpenSTA (`sta`) and `signoff`, with the kit under `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

`make` writes only under build/. The committed layout scripts, LEF, Liberty and Verilog are updated from the build by `make refresh`, after a deliberate change to a generator or a cell, and the refreshed files are committed with that change. signoff's rebuilt check compares the committed views with the build, which is why `make` never overwrites them.

`signoff` is the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its reason, and no release is cut while that list holds a row.

## Cells

| cell | function | width | sites | nearest kit cells |
|---|---|---|---|---|
| ku_fill_16 | filler with the row's well and substrate ties | 7.68 um | 16 | two sg13g2_fill_8 |
| ku_fill_3 | filler with the row's well and substrate ties | 1.44 um | 3 | sg13g2_fill_1 with sg13g2_fill_2 |
| ku_decap_16 | decoupling capacitor, no gate on a rail | 7.68 um | 16 | two sg13g2_decap_8 (6.72 um) |
| ku_decap_32 | decoupling capacitor, no gate on a rail | 15.36 um | 32 | four sg13g2_decap_8 (13.44 um) |
| ku_antdiode_2 | two antenna diodes to VSS, on A and B | 1.92 um | 4 | sg13g2_antennanp (1.44 um, one pin) |

Every cell has VDD and VSS on its Metal1 rails, at VSS y = -0.22 to 0.22 um and VDD y = 3.56 to 4.00 um. The row template, read from the kit's own cells by `python -m kuplace.template --read`, is kept in kuplace/template_sg13g2.py. The rule values come from the kit's KLayout deck through rules/read_deck.py, which writes rules/sg13g2.py.

ku_decap_16 holds a PMOS capacitor (W 1.24 um, L 6.27 um) whose gate is the low node X and an NMOS capacitor (W 0.42 um, L 5.76 um) whose gate is the high node Y. MP1 pulls Y up when X is low, MN1 pulls X down when Y is high, and the diode-connected MN2 clamps X near VSS from any start state, so the pair comes up with both capacitors in inversion. ku_decap_32 is the same circuit with capacitors of L 13.95 um and 13.44 um. The NMOS capacitor is kept narrow because its gate leaks about six times more current per fF than the PMOS one. One ngspice run of a 1 um by 1 um device of each type at tt, 1.2 V and 27 C, made while the cell was designed and not kept in the repository, gave 40 pA/fF for the NMOS and 6.5 pA/fF for the PMOS. The start-up of both decaps is simulated at both corners from all four start states of X and Y by tests/test_startup.py, and the same test shows that the pair without MN2 stays in its wrong state from X high and Y low.

The kit ships no sg13g2_nand2_4. Wherever the project's drive 4 ring NAND is compared with the kit, sg13g2_nand2_2 stands in for it, stage for stage.

kuplace.characterise has a role for logic cells. It writes 5 by 5 tables of delay and output slew for every arc at both corners, on five of the seven points of the kit's own grid for the nearest kit cell, with S to X of ku_spare_mux2 split by `when` as the kit splits sg13g2_mux2_1. It also gives pin capacitance as charge over swing, internal energy and leakage for every input state, and the Verilog writer gives specify blocks from the typical tables. tests/test_characterise.py characterises the kit's extracted sg13g2_mux2_1 with it and meets the kit's Liberty within 2.5 % on the delays and slews of A0 to X at the middle point, as printed by `pytest -s tests/test_characterise.py` on the commit that added the role ("Characterisation of logic cells"). Input energy while the output holds, which the kit gives for S when A0 equals A1, is not characterised. ku_spare_mux2 is the first project cell characterised with the role.

## Antenna diode

ku_antdiode_2 holds two dantenna diodes from VSS to its pins A and B, one for each of two nets that a router protects with one cell. Each diode is 0.74 by 0.83 um (0.6142 um2), at least the 0.6084 um2 of the dantenna in sg13g2_antennanp and far above the 0.16 um2 of Ant.g. Both lie outside NWell by NW.d (0.31 um), as Ant.h requires of a dantenna, under the diode marker (Recog.diode, 0.02 um beyond the Activ, as the kit draws it), without which neither Magic nor the kit's LVS deck finds a diode. Its LEF marks the cell CORE ANTENNACELL and gives both pins ANTENNADIFFAREA 0.6142, so that OpenROAD counts the cell as protection. The Liberty cell carries dont_touch and dont_use, as the kit's antenna cell does, so that no optimiser uses it for logic or removes it.

The diodes and their pins are placed by a CP-SAT model in kuplace/antdiode.py. Each diode is a rectangle of the CDL's w and l, either way round, on the 5 nm grid, Act.b from the other and from the cell's sides, between the substrate tie and NWell. Each holds a contact and a Via1 landing at a crossing of the track grid, and the two landings are M1.b apart and from the rail. The model is solved from one site below its lower bound upwards, with one worker, seed 1, 100,000 conflicts and 20 units of deterministic time. certificates/ku_antdiode_2.json records the answer at the width found and at one site less. It is marked optimal: OPTIMAL at 4 sites (1.92 um) and INFEASIBLE at 3. The drawn diodes are checked again by the rule functions of Ant.g, Ant.h, Cnt.a, Cnt.b, Cnt.c, M1.a, M1.b and M1.c1. signoff extracts the cell with capacitance only, the default, since Magic's resistance extraction can fail on diodes.

benches/antdiode_dc.sp measures each pin's forward current at 0.5 V below VSS against the dantenna of sg13g2_antennanp, and each pin's reverse leakage at VDD, as magnitudes for each pin before the worst pin is taken. tests/test_benches.py compares the forward current of one dantenna with a hand calculation from the model's saturation current, emission coefficient and area scaling, within 2 %. The pin capacitance in Liberty is the charge over the swing from 0 to VDD, integrated from the small-signal capacitance at 25 bias points, because a transient ramp leaves the kit's dantenna model stuck near -78 mV in ngspice 45.

signoff runs no antenna rules, so `make antenna` runs the kit's antenna deck (run_drc.py with --antenna_only) on the cell through kuplace/antenna.py, which fails on any violation, on a missing, cut-off or foreign report and on a deck that cannot run. tests/test_antenna.py shows that a diode inside NWell fails it (Ant.h). A diode of 0.09 um2 passes it, because the deck judges Ant.g only on nets that reach a gate. That case is kept as a listed miss, and the project's own Ant.g function refuses such a diode when the cell is built.

## Logic cells

The logic cells are static CMOS netlists in cells/, drawn from the FET counts of the first release. Each FET gate sits on a signal, never on VDD or VSS. Every build places each of them from its CDL by the search with the router's checks, Metal1 alone first (see Placement and Routing), and routes and draws ku_tiehilo_1 and ku_spare_mux2. ku_spare_a, ku_nand2_ro_4 and ku_inv_ro_8 each hold a placement that the SAT check found routable, but they are not routed and drawn yet, so their area goals stay open. The widths are those of placements/, which the build must reproduce.

| cell | function | FETs | fingers, PMOS + NMOS | placed width | layers at that width | nearest kit cells |
|---|---|---|---|---|---|---|
| ku_tiehilo_1 | HI = 1, LO = 0 | 4 | 2 + 2 | 4 sites (1.92 um), routed | Metal1 alone | sg13g2_tiehi with sg13g2_tielo (8 sites) |
| ku_spare_mux2 | X = S ? A1 : A0 | 12 | 6 + 6 | 10 sites (4.80 um), routed; 8 and 9 refused by the placement rule; two better placements undecided | Metal1 and Metal2, Metal1 alone undecided | sg13g2_mux2_1 (10 sites) |
| ku_spare_a | Y1 = !(A1 & B1), Y2 = !(A2 \| B2), Y3 = !A3 | 10 | 5 + 5 | 8 sites, searched; 7 refused by the placement rule | Metal1 and Metal2, Metal1 alone undecided | sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_inv_1 (11 sites) |
| ku_nand2_ro_4 | Y = !(A & B) at drive 4 | 4 | 8 + 8 | 10 sites, searched, equal to its gap bound | Metal1 alone | sg13g2_nand2_2 (6 sites) |
| ku_inv_ro_8 | Y = !A at drive 8 | 2 | 8 + 8 | 10 sites, searched, equal to its gap bound | Metal1 alone | sg13g2_inv_8 (10 sites) |

ku_spare_mux2 is routed at 10 sites, the width of sg13g2_mux2_1, and its pins hold a Via1 landing clear of the cell's Metal2, so OpenROAD reaches every pin in the routed block. At 8 and 9 sites no placement keeps the rule for columns of two gate nets. At 10 sites Metal1 alone was refused for 17 complete placements and left undecided for four, after 166,065 conflicts in all, so Metal2 is admitted there with an open item in signoff/pending. With Metal2 the checks of two placements of lower cost ran out of their 20,000 conflicts, so the placement is the best of those decided rather than the best of its width. The routing draws 29 Metal2 and Via1 shapes where the kit's cell holds none, and the count is not proved least. Its search took 887.6 s of CPU, more than the plan's 5 minutes. These figures come from `make -j5 build` on commit 4025343, which doc/budget.md records. The kit netlist suite shows what sg13g2_mux2_1 draws and the model lacks (gates staggered between the two rows, a contact on a poly bar between them, a second row of contacts), which signoff/pending names. The first router placed the cell at 11 sites (commit 83eccfb), with 10 sites undecided after four checks of 100,000 conflicts each.

Liberty for ku_spare_mux2 comes from its extracted netlist at both corners, with S to X split by `when`. tests/test_internal_power.py compares the internal energy of A0 to X and of S to X (when A0&!A1) at the middle table point with a second ngspice run that integrates the supply current over the edge, on the schematic and on the extracted netlist, within 2 %. The same runs give the energy of an input edge while X holds (S with A0 and A1 both high), which Liberty does not carry yet: about -0.2 fJ on the rising edge of S and 6.5 fJ on the falling edge at typical, on the schematic. The test holds both figures to within 0.05 fJ, a margin that a factor of 2 or a swapped edge would fall outside.

ku_nand2_ro_4 has four times and ku_inv_ro_8 eight times the width of every FET of sg13g2_nand2_1 and sg13g2_inv_1. In ku_tiehilo_1, MP1 pulls HI high with its gate on LO and MN1 pulls LO low with its gate on HI. The diode-connected MP2 (on HI) and MN2 (on LO) conduct only while HI is low or LO is high, so they push the pair out of its wrong state and carry no current once it has settled. tests/test_cells.py simulates the CDL netlists with the kit's models. Every output sits on its rail for every input vector at both corners, and the tie cell comes up with HI high and LO low from all four start states at both corners, with VDD ramped in 100 ns, and from HI low and LO high with VDD held. The same tests show what the kickers do, in figures printed by `pytest -s tests/test_cells.py` on commit 10f4f8e. With VDD held and the start state HI low and LO high, HI crosses VDD/2 after 54 ps at typical and 100 ps at slow. Without MP2 and MN2 the pair leaves that state only by leakage, after 3.5 us at typical and 530 ns at slow, so it is still wrong at 2 us at typical (HI 0.052 V). Under the 100 ns ramp the pair without them is lifted out of its wrong state by coupling at both corners. The cases in which the pair without kickers was expected to stay wrong for 2 us and did not (the ramp at both corners, VDD held at slow) are kept as listed misses in signoff/pending.

## Placement

`python -m kuplace.placer --cdl cells/NAME.cdl --out NAME.json` places the FETs of a logic cell in one PMOS row over one NMOS row on geometry alone. The build places every logic cell by the same search with the router's checks (`python -m kuplace.search` or `python -m kuplace.layout`, see Routing). Each FET is folded into the least number of equal fingers that fit its diffusion band (1.12 um for PMOS, 0.74 um for NMOS), and the CDL's ng times m must equal that number.

A row is a sequence of slots of one contacted gate pitch, 0.51 um (the gate length of 0.13 um plus Cnt.a and twice Cnt.f). Neighbouring fingers share their diffusion when their facing nets are equal. Otherwise a break is inserted, which costs one slot, because the two Activ ends (Cnt.f + Cnt.a + Cnt.c each) and Act.b between them take 0.89 um against 0.38 um for a shared contact. A row of n slots is (n - 1) 0.51 + 0.13 + 2 x 0.34 + 0.21 um wide, with half of Act.b on each side of the cell, and the width is rounded up to whole sites of 0.48 um. One slot gives 3 sites, two 4 sites, four 6 sites and eight 10 sites, as sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nand2_2 and sg13g2_inv_8 have.

The placement minimises, in this order:

1. the width in sites,
2. the netlength plus one gate pitch for each column whose PMOS and NMOS gates are on different nets, where the netlength is the sum of the x extents of the nets other than VDD and VSS,
3. the largest number of those nets that cross one vertical line,
4. the finger order and flips, compared by FET name, so that the result is reproducible.

The search is a depth-first branch and bound over the PMOS row and then the NMOS row, with the fingers of one FET taken as a multiset. A partial placement is cut only when a lower bound on the whole objective is no better than the best complete placement found. The width bound of a row counts one break fewer than the least number of trails that cover the edges of its diffusion graph, one edge for each finger, which is the gap bound gaps1. The form for n rows, max(0, gaps1 - (n - 1)), is kept for a later double-height option. The netlength, misalignment and cut of the fingers placed so far bound the rest of the objective. The result must be at least as wide as the gap bound, and a search that reaches its node limit (2,000,000 nodes) fails.

Two test cases of twelve fingers a row at drive 2 reach that limit: ku_case_aoai_2, Y = !((A | (D & B)) & (C | (B & A))), and ku_case_aoi222_2, Y = !((B & C) | (C & A) | (D & C)). Both still reach it at 10,000,000 nodes. No cell of the first release has more than eight fingers a row, so the limit stays, and both cases are listed misses in signoff/pending. A run to the limit takes about five minutes of CPU, so the tests of both carry the pytest marker `long`. pyproject.toml leaves such tests out of every pytest run that does not ask for them with `-m long`, as `make long-tests` does. The reference paper proposes its block-based branch and bound for cells of this size (Placement Algorithms, Block-Based Branch-and-Bound), which is left for a later release.

A column whose PMOS and NMOS gates are different nets needs two gate contacts, which do not fit between the bands at the contacted gate pitch. Such a column is legal only beside an empty slot, one that holds no finger in either row, into which one contact moves. kuplace/rules/placement.py holds this rule, and the placer refuses a complete placement that breaks it before any routability check, while the router refuses to route one. The rule leaves the objective as it is, so the misalignment cost still counts. It takes ku_spare_mux2 from its diffusion bound of 8 sites to 10, the width of sg13g2_mux2_1, by placement alone, and ku_spare_a from 7 sites to 8. The enumeration test applies the rule with code of its own and takes the best placement that keeps to it.

Without a routability check (`python -m kuplace.placer`) the search ends there, and the report says that no check was made. With the router's check (`python -m kuplace.search`) each width is tried in turn from the lower bound up, at most four sites above it. At each width every placement that keeps the placement rule and fits is listed and sorted by the objective. The router's model of that width is asked first whether any placement of the width is routable at all, then each listed placement in turn, its PMOS row first as a partial placement. The first placement that is routable is the best of its width, and the first width that holds one is the cell's. A PMOS row that the partial check refuses takes all its placements with it. A complete check that runs out of its budget is undecided: that placement is neither taken nor counted as unroutable, and the search goes on to the next. A width stops after 400 complete checks or 4 undecided ones, and one that stops so, or that has undecided placements and no routable one, is recorded as undecided before the next width is tried. A routable placement found after undecided ones is recorded as the best of the decided placements. Each report in build/search/ and build/route/ gives the placement, the cell's width (sites times 0.48 um) and, as row_um, the width of the rows' used slots, the objective, the lower bound, the nodes visited, and for each width the placements listed, the checks made and their answers.

tests/test_enumeration.py enumerates every finger order and flip of ku_tiehilo_1, ku_nand2_ro_4, ku_inv_ro_8 and nine small cases (an inverter, NAND2, NOR2 and AOI21 at drive 1 and folded at drive 2, and ku_case_aoi_split) in NumPy, with code of its own for the objective and the placement rule, and compares the best placement that keeps the rule with the placer's. For ku_nand2_ro_4 that is 17,920 rows of each type and 3.2e8 pairs. ku_case_aoi_split, Y = !(C & (D | B) & (B | A)) at drive 1, is a case because its best placement on geometry alone (7 sites) breaks the rule, while the best one that keeps it is the placer's (8 sites, cost 24, cut 3). The enumeration holds each row's columns as bit masks and asks the rule only of pairs no worse than the least found so far. Its tests compare the bit masks with a plain Python form of the rule on every pair of three small cells and on 20,000 pairs of ku_case_aoi_split drawn with a fixed seed. The planted fault tests/faults/bound_plus_one.patch adds one to gaps1, and signoff's faults check requires the enumeration test to fail on it for ku_inv_ro_8 and ku_nand2_ro_4. Two more faults are planted on ku_spare_mux2. tests/faults/drop_m1_spacing.patch takes the checking function of M1.b out of the router, and its build routes the clean build's placement of the cell again (`python -m kuplace.layout --placement build/route/ku_spare_mux2.json`), so that signoff's drc must fail on the cell. That build starts from the clean build's routing, which keeps M1.b, and CP-SAT stops at its work limit next to it, so no spacing error is drawn and the entry stands open in signoff/pending. The entry drop_m1_spacing_tiehilo plants the same patch on ku_tiehilo_1, whose CP-SAT routing reaches a cheaper answer once M1.b is gone (a wire cost of 4,325 against 4,710 in a development run), and signoff's drc must fail on it. tests/faults/swap_mux_s_a0.patch swaps the labels of S and A0 in the cell's layout script, and signoff's lvs and logic must fail on it, in two entries of the same patch.

## Routing

`python -m kuplace.layout --cdl cells/NAME.cdl --out build/layout/NAME.py --report build/route/NAME.json --search build/search/NAME.json` places a logic cell by the placer's search with the router's checks, routes the placement found and writes its layout script, a generated file in the form of the physical cells' scripts. `python -m kuplace.search --cdl cells/NAME.cdl --out build/search/NAME.json` runs the same search alone. `make` runs the first for ku_tiehilo_1 and ku_spare_mux2 and the second for ku_spare_a, ku_nand2_ro_4 and ku_inv_ro_8, so every logic cell's placement is searched again from its CDL in every build and no committed placement is an input. The search report records every width with its model size and answer and every check with its placement, conflicts and answer. placements/NAME.json holds the report that the build must reproduce, copied by `make refresh`, and tests/test_search.py fails when the build's report differs from it in anything but CPU time. The routing report adds the solvers' figures.

The router's model is built once for each cell and width. A width of W sites holds the most slots whose row fits in it, and the finger positions are literals of the model: one literal for each finger, slot and flip, with one position for each finger and at most one finger in each slot. The fingers of one FET keep their order from left to right. Every shape that a placement may fix is in the model with a literal that holds exactly when the placement draws it: each finger's Activ at each width of its row, shortened at a column that a narrower finger shares, and the gate lines of a slot, joined through the gap where both gates of the slot are one net. The rails are always there. The placement rule for columns of two gate nets is a clause of the same model, and a column's diffusion carries the one net of the fingers beside it. A finger narrower than its band sits at the rail side, so that its gate line reaches the gap between the bands beside no Activ.

| shape | where it can be | rules that check it |
|---|---|---|
| contact stack | on every diffusion column, from one contact to the most that fit in the widest finger of the row, at the top or bottom of the range of each finger width; a stack that leaves the range of a narrower finger beside it is refused | Cnt.a, Cnt.b, Cnt.c, M1.c1 |
| gate contact | on a poly head (Cnt.a + 2 Cnt.d square) at y = 1.68 um, on the gate, 0.10 um to either side of it, or one or two half pitches to either side, with a stem to its own gate line | Cnt.e, Cnt.j, Gat.a, Gat.b, Gat.d, M1.c1 |
| poly bar | between neighbouring gates of one net in one row, Gat.d from the band | Gat.a, Gat.b, Gat.d |
| Metal1 wire | vertical on the columns and gates, every half pitch, and horizontal on rows every 0.21 um from y = 0.63 to 3.15 um | M1.a, M1.b, M1.d |
| rail strap | vertical Metal1 from a rail to the nearest row | M1.b, M1.d |
| pin pad | Metal1 of a Via1 landing (0.21 by 0.29 um, either way round, from V1.a, V1.c and V1.c1) at a crossing of the 0.48 by 0.42 um tracks | M1.b, M1.d, pin_landing |
| Metal2 | vertical on the x tracks between the track rows, and horizontal on the track rows between neighbouring vias | M2.a, M2.b, M2.d |
| Via1 | at a track crossing, with its Metal1 and Metal2 pads | V1.a, V1.b, V1.c1, M2.c1 |

Every shape that is used carries one net, and two shapes that touch carry the same one, which is how a short is refused apart from every spacing rule. The rules are applied by query and checking functions in kuplace/rules/functions.py, registered under the rules' names, with values from rules/sg13g2.py. Two shapes closer than a spacing rule that do not touch may not both be used, unless a third shape that covers the gap between them is used as well. The same holds for two shapes that join but leave a notch narrower than the spacing rule between two of their other rectangles, unless one of the two fills it. Two shapes that join through a neck narrower than the width rule (an overlap whose diagonal is below Gat.a, M1.a or M2.a) may not both be used. A shape below the area rule needs one touching neighbour that brings it to the limit, or two that do together. The rules of the layers in scope that no function checks are listed in the same file with the reason, most of them met by the row template or by the construction of the shapes. A device shape that only some placements draw enters the same constraints under its own literal, so a rule that two device shapes break together refuses that placement.

Each net is wired as a multicommodity flow from one root terminal to each of its others. The terminals are the source, drain and gate of every finger, the rail of a supply and the pin of a signal. A finger's source or drain joins the diffusion of its column under the literal of the finger's position, and the diffusion of a column joins the contact stacks on it, so two fingers that share a column need no wire between them. A gate joins the gate line of its slot. The root is the rail, or else the first finger terminal by name, and never a pin, because a pin joins every pad of its net and paths through it would leave the net in pieces. A pin joins a pad only under the pad's landing literal, which holds exactly while the pad's zone holds no Metal2 or Via1 shape. The zone is the Metal2 of the kit's Via1_YY_s (0.20 by 0.72 um) centred on the track crossing and grown by M2.b on every side, and a shape on its edge counts as in it. The pin landing rule (pin_landing in kuplace/rules/functions.py, which reads the value of M2.b) finds the shapes in each zone, so every signal pin keeps one Via1 landing on the track grid that the block's router can extend. The LEF writer refuses a pin that holds no Via1 pad at a track crossing, and a pin whose every such crossing has the cell's Metal2 in its zone. A model built with landing=False lets a pin join any Metal1 of its net, on the track grid or off it, for netlists whose pins miss the grid. In the routings of ku_spare_mux2 made before the landing rule, the cell's Metal2 came within M2.b of the Metal2 of a via on pin A0's pad, so OpenROAD found no access point on A0. The routing under the rule reaches every pin in the routed block (see Routed block). In a development run before the greedy router kept Metal2 off a pin's landing, the SAT check of the 10-site placement of ku_spare_mux2 under the rule, started from its routing made before the rule, stayed undecided within 500,000 conflicts; the search of the build now routes that placement in 3,074 conflicts.

The flow runs over nodes rather than shapes. Shapes that exclude one another (two stacks of one column, a wire and a contact closer than M1.b, two shapes that touch without a common net) are grouped greedily into cliques, in a fixed order, and each clique is one node of the flow whose members are drawn at most one at a time, as in the reference paper's contraction of routing shapes (Routing, section on routing shapes). A node has one literal for each net its members may carry. Two nodes that touch get one link literal, which holds only where two of their members touch and are drawn and then asks both nodes for one net, with one clause for each net. Each commodity has a flow literal for each direction of each link whose nodes may carry its net, and a flow into a node needs only the link, because the net travels along the path from the source. A node on a path is entered once and left once, through a literal of its own for each commodity. Each at-most-one group is encoded pairwise, by a sequential counter, by the two-product encoding or bitwise, whichever has the fewest clauses and variables together for its size (kuplace/router/encode.py, tests/test_encode.py), and CP-SAT takes the groups and the flow balances as its own constraints.

Routability is a SAT question for Cadical195 from PySAT, which keeps one solver for each width and asks it again under the literals of each placement, so that clauses learned on one placement serve the next. Cadical runs in its stable mode only, without its inprocessing (elimination, subsumption, probing, vivification) and without its lucky and local-search phases. A restart takes back the placement's assumptions and propagates them again over the whole model, and the inprocessing works over all of it between conflicts, so each conflict cost about three times as much CPU in Cadical's default mode (doc/budget.md). The question for a whole width (no literals) and for a partial placement (the PMOS row, with the breaks inside it empty) gets a budget of 2,000 conflicts, and an undecided answer cuts nothing. A complete placement gets 20,000 conflicts in the search. Its check is first asked whole under 2,000 of them, which decides most refusals. Then a greedy router (kuplace/router/guide.py) routes the placement net by net over the shapes that it allows, with negotiated costs for shapes that two nets want or that lie closer than a spacing rule on two nets, and for Metal2 in the zone of a pin's landing. After each of its passes a spacing rule broken within one net is mended by drawing one of the shapes that bridge the gap, and an area rule by drawing one of the shapes that bring the polygon to the limit. What stays broken counts as a clash in the next pass, and the router stops at the first pass without a clash, or after 60. The solver is then asked whether that routing can be completed, with its shapes as assumptions, under 2,000 conflicts, which a routing that still clashes fails at once. Where the routing clashes, the solver is asked next, under 500 conflicts, to complete the shapes that neither clash nor touch a shape that clashes, and so to redraw the parts about the clashes. A refusal names the shapes to blame, which the next greedy routing avoids, for up to eight rounds. A completion is a routing of the whole model and answers the check. Otherwise the check is asked whole once more with the rest of its budget and the last greedy routing as the solver's preferred phases. The guide changes where the solver looks first, never what it may answer. A placement given to the layout command must name each finger at the slot that its row gives it, or the run fails. It is checked once under 500,000 conflicts, and an undecided answer there fails the run.

Metal1 comes first. The model holds one literal whose assumption forbids every Metal2 and Via1 shape, and the search asks each width under it first, from the width check to the complete placements. Only where Metal1 alone is refused for the whole width, or left undecided, is the same width searched again with Metal2 admitted, so a routing in Metal1 alone at a width beats a routing with Metal2 of a placement of lower cost there. The search report says which layers held at the reported width and how many conflicts Metal1 alone spent. An undecided Metal1 answer at the reported width adds an open item to the report, `plan:router:metal1_undecided:CELL` with the width and the conflicts, and tests/test_search.py requires that row in signoff/pending. A width that no placement keeps the placement rule for is not searched twice.

The chosen placement is routed in two steps on the same model. The count of Metal2 and Via1 shapes comes first. Metal1 alone is asked first, as a guided check under the literal that forbids Metal2, so that the greedy router looks for a routing in Metal1. If that is refused or undecided, the count is bisected between the greatest count refused and the count of the last routing found, with a totalizer over the literals of the Metal2 and Via1 shapes in the solver of the width and each bound under 20,000 conflicts, and the refusal of k - 1 proves k least. A count above the totalizer's 64 outputs or a bound left undecided after Metal1 alone is reported as not proved. The routing counted is the one that the search's own check found, so the chosen placement is not checked twice. OR-Tools CP-SAT then minimises the rest of the cost with the Metal2 count fixed and the least-count routing as its hint, with one worker, seed 1, 200,000 conflicts, 60 units of deterministic time and no linear relaxation (linearization_level 0, chosen by the comparison in doc/budget.md): wire length in nm, 200 for a gate contact and 100 for a pad or for a contact missing from a full stack (Metal2 at four times its length and 2,000 for a via stay in the cost, at a fixed count). A status other than OPTIMAL or FEASIBLE fails the run. The report gives the proved count, and the status, objective, bound and gap of the wire cost. The flow relaxation gives CP-SAT a weak bound, so the gap is printed and is not an open item. A shape of the answer that reaches no device or rail carries nothing, and it is left out of the layout and counted in the report.

ku_case_nand2_2 and ku_case_nand2_2_swapped hold one NAND2 at drive 2, Y = !(A & B), with the names of its two PMOS swapped. The placer gives them mirror-image placements at 6 sites, as sg13g2_nand2_2 has, which a test checks in every run. At review, the router of the time gave one of the two 7 Metal2 shapes and the other none. The router described here routes both at 6 sites with no Metal2, proved least by Metal1 alone. tests/test_router.py asks the SAT check and the least Metal2 count of both in every run, without CP-SAT, in 26.7 s and 20.6 s in the CI run on commit febfd9a.

The kit's own cells are the reference for Metal1 routing. `python -m kuplace.kit_suite --cell NAME --out build/suite/NAME.json` reads one of thirteen sg13g2_stdcell cells from the kit's CDL, reads its width and the Metal1 of its signal pins from the kit's LEF, and searches that width with the router's checks and Metal2 and Via1 forbidden. The kit's files are read in place under $PDK_ROOT and nothing drawn from them is kept. A FET wider than the template's band is folded into the fingers that the band takes, and the report notes it. A cell whose kit pins hold no Via1 landing on the track grid (sg13g2_xor2_1's X) runs a second time with the pin landing rule off. Each run is classed as routed with Metal1 alone, needing Metal2 (Metal1 alone refused for every placement and a placement routable with Metal2), needing more width (no placement fits, or Metal2 is refused too) or undecided, and its conflicts and CPU time are reported. The suite asks the width under 1,000 conflicts and each complete placement under 4,000, at most 8 complete checks and one undecided one, and no partial check. `make kit-suite` writes every report, two cells at a time under `make -j2`, and prints the table, and `make` writes the reports too. tests/test_kit_suite.py passes a row routed with Metal1 alone and takes any other row as a listed miss in signoff/pending, whose reason names the shape that the kit draws and the model lacks or the part of the router at fault, or says that the cause is not found. doc/budget.md gives the table and its time.

Horizontal Metal2 runs across the kit's preferred direction for Metal2 (vertical, 0.48 um pitch), and each such wire blocks the block's Metal2 tracks that it crosses. It is in the model because, in SAT runs made while the router was written and not kept, the best placement of ku_spare_mux2 on geometry was unroutable without it at 10, 11 and 12 sites, and so was the same placement with one more empty slot after its first finger at 11 sites. It is charged as all Metal2 is.

## Figures

The decap and fill cells have no logic, so the DC benches benches/decap_dc.sp and benches/fill_dc.sp stand in for signoff's logic and arc checks. Each measures the project's cell and the kit's cells of the same width class in the same run, on the extracted netlists. Leakage is the supply current's magnitude at VDD, and capacitance is the reactive supply current at 1 MHz over 2 pi f. The gate of each capacitor of ku_decap_16 and ku_decap_32 reaches its rail through the channel of MP1 or MN1, so the cell's capacitance falls as the frequency rises. In the GHz range it can fall below that of the sg13g2_decap_8 cells that the ratios compare with, whose gates lie on the rails. No bench of the project measures the capacitance above 1 MHz.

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
| antdiode_dc.forward_ratio (the lower pin of ku_antdiode_2 over the dantenna of sg13g2_antennanp, 0.5 V forward) | 1.007 | 1.008 | at least 1.0 |
| antdiode_dc.leak_na (the higher pin at VDD) | 0.089 nA | 0.680 nA | at most 1 nA |

The decap and filler values were printed by `signoff run signoff/kuplace.toml` within a run of .ci/run on a clean clone of commit 54b8deb, and the run on commit f55f20d printed the same. The two antdiode_dc rows were read from build/signoff/kuplace/spec/values.csv of the run of .ci/run on commit 8ce79a2. The diodes are 0.95 % larger than the kit's, and the forward current follows the area, so the ratio passes by 0.7 %. The fillers' supply current is zero because Magic extracts no device from them. The junction between NWell and substrate is not part of the extracted netlist of either the project's or the kit's fillers, so it is not counted in this figure. For the same reason the rows fill_dc.leak_16_pa and fill_dc.leak_3_pa cannot fail while the extraction holds no device for a filler. They are kept, so that they will judge a filler whose extracted netlist gains a device.

## Use in OpenROAD-flow-scripts

The cells are added to the ihp-sg13g2 platform of OpenROAD-flow-scripts through the platform's ADDITIONAL variables in the design's config.mk. KUPLACE below is the path of a checkout in which `make` has been run, because the GDS is built and not committed.

    export ADDITIONAL_LEFS     = $(wildcard $(KUPLACE)/lef/*.lef)
    export ADDITIONAL_GDS      = $(wildcard $(KUPLACE)/build/gds/*.gds)
    export ADDITIONAL_TYP_LIBS = $(KUPLACE)/lib/kuplace_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(KUPLACE)/lib/kuplace_slow_1p08V_125C.lib
    export FILL_CELLS          = ku_fill_16 ku_fill_3 sg13g2_fill_2 sg13g2_fill_1

The platform builds its Liberty list, and so the list that synthesis and timing read, from TYP_LIB_FILES and ADDITIONAL_TYP_LIBS. A Liberty file given in ADDITIONAL_LIBS alone does not reach that list, so the project's cells are left out of timing. When CORNERS is set, each corner reads its own list, SLOW_LIB_FILES with ADDITIONAL_SLOW_LIBS for the slow one. The library has no fast corner, so a design that sets CORNERS with a fast corner has no Liberty for the project's cells there.

OpenROAD places the cells of FILL_CELLS after detailed routing, greedily from the widest, so FILL_CELLS must hold fillers of distinct widths only. Of two cells of one width, one is never placed. The four fillers above are 16, 3, 2 and 1 sites wide. No decap is put in FILL_CELLS, because a decap placed after routing brings its internal Metal1 beside routed wires and ku_decap_16 has the width of ku_fill_16. ku_decap_16 and ku_decap_32 are instantiated in the design's netlist instead and placed before global routing.

Every LEF of the library must be given, as the wildcard above does. The project has one Liberty file for each corner with all its cells, and OpenROAD marks each Liberty cell without a LEF master dont_use when it links the design. One run of OpenROAD, made while this section was written and not kept in the repository, read the kit's LEFs, lef/ku_tiehilo_1.lef alone of the project's, and the typical Liberty files of the kit and the project. It linked a netlist of ku_tiehilo_1 and one kit gate with `[WARNING ORD-2056] The following 6 liberty cell(s) do not have LEF masters and will be marked as dont-use`, which listed the other six cells. With the block's netlist, which instantiates ku_decap_16, it stopped with `[ERROR ORD-2013] instance decap_16 LEF master ku_decap_16 not found.`

The platform's config.mk sets TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT to sg13g2_tiehi and sg13g2_tielo with a plain `=`, and the flow's Makefile reads it after the design's config. A design that wants ku_tiehilo_1 as the flow's tie cell must therefore set both with `override`:

    override export TIEHI_CELL_AND_PORT = ku_tiehilo_1 HI
    override export TIELO_CELL_AND_PORT = ku_tiehilo_1 LO

Without `override`, the flow's `print-TIEHI_CELL_AND_PORT` target printed `sg13g2_tiehi L_HI` for such a config, and with it `ku_tiehilo_1 HI`. Synthesis ties constants to these cells, and the floorplan step runs repair_tie_fanout on the LO port and then on the HI port. OpenROAD then gives every load a tie instance of its own and uses one output of each. In one run, made while this section was written and not kept in the repository, the two repairs on the block's earlier netlist, with sg13g2_mux2_1 and one ku_tiehilo_1 whose HI drove four inputs and LO five, reported `[INFO RSZ-0042] Inserted 5 tie ku_tiehilo_1 instances.` and `Inserted 4`. The original instance was deleted, and each of the nine new ones had only HI or only LO connected.

repair_antennas takes no diode cell with two signal ports. Named as its diode cell, ku_antdiode_2 stops it with `[ERROR GRT-0073] Diode cell has more than one non power/ground port.`, as a run on the block's routed database of the earlier netlist showed. ku_antdiode_2 is therefore placed by the designer, in the netlist as the routed block has it or by a script of the design's own. The flow's scripts global_route.tcl and detail_route.tcl call repair_antennas without naming a cell, and OpenROAD then takes a master of LEF class CORE ANTENNACELL by itself. The kit's LEF gives that class to sg13g2_antennanp, which has one signal pin, and the flow reads it before ADDITIONAL_LEFS. In the same database, where ku_antdiode_2 is CORE ANTENNACELL too, repair_antennas with no cell and a ratio margin of 99 % inserted nine sg13g2_antennanp. A script of the design's own that calls repair_antennas must name sg13g2_antennanp or another cell with one signal port.

## Routed block

kuplace_block in block/ is a small block that OpenROAD-flow-scripts places and routes on its ihp-sg13g2 platform, with the project's views added as described above. It is the layout that signoff's routed check judges.

The block is a shift register of eight sg13g2_dfrbpq_1 registers with gates between them. Every side input is tied to HI or LO of a ku_tiehilo_1, so that every stage passes its register's value to the next register unchanged. The only exception is the sg13g2_xor2_1 between the fourth and fifth registers, which inverts the data while invert is high. Two stages are chains of eight ku_spare_mux2. In each chain the first, third, fifth and seventh cell has S tied to LO and passes A0, and the others have S tied to HI and pass A1, so the data runs through both data pins. Each chain has a ku_tiehilo_1 of its own, whose HI and LO drive eight inputs each, and a third ku_tiehilo_1 ties the kit gates. One each of ku_fill_16, ku_fill_3, ku_decap_16 and ku_decap_32 is an instance of the netlist, so each is placed before global routing. ku_antdiode_2 protects the inputs data_in and invert, one diode each.

| port | direction | function |
|---|---|---|
| clock | input | clock of every register, 10 ns period in block/kuplace_block.sdc |
| reset_n | input | asynchronous reset of every register, active low |
| data_in | input | data into the first register |
| invert | input | inverts the data between the fourth and fifth registers while high |
| data_out | output | the eighth register's output |

| between | gates | tied inputs |
|---|---|---|
| register_0 and register_1 | sg13g2_nand2_1, sg13g2_nor2_1 | B to HI, B to LO |
| register_1 and register_2 | eight ku_spare_mux2, mux_2_0 to mux_2_7 | S to LO and A1 to HI in mux_2_0, mux_2_2, mux_2_4 and mux_2_6, S to HI and A0 to LO in the others, all to mux_2_tie |
| register_2 and register_3 | sg13g2_nand2_1, sg13g2_inv_1 | B to HI |
| register_3 and register_4 | sg13g2_xor2_1 | none |
| register_4 and register_5 | eight ku_spare_mux2, mux_5_0 to mux_5_7 | S and A1 to LO in mux_5_0, mux_5_2, mux_5_4 and mux_5_6, S and A0 to HI in the others, all to mux_5_tie |
| register_5 and register_6 | sg13g2_nor2_1, sg13g2_nand2_1 | B to LO, B to HI |
| register_6 and register_7 | two sg13g2_inv_1 | none |

The placer takes each cell's orientation from its row, and the rows alternate between R0 and MX. block/place_chains.tcl, which the flow runs at the end of the floorplan step, fixes each chain in two neighbouring rows, four cells to a row at sites 60, 76, 92 and 108: mux_2_0 to mux_2_7 in rows 10 and 11, mux_5_0 to mux_5_7 in rows 15 and 16. Eight cells thus stand in R0 and eight in MX whatever the placer does with the rest. The script stops the flow if either orientation holds fewer than eight.

The kit gates stand in for the NAND2, NOR2 and inverter of ku_spare_a, with the same ties. When those cells are drawn, they join the register path as further stages, and the gated ring of ku_inv_ro_8 and ku_nand2_ro_4 joins with an enable input of its own.

With ku_spare_mux2 routed at 10 sites under the pin landing rule, every pin of the sixteen instances has an access point and the block routes. The routing of the same cell made before the landing rule stopped the flow at pin access in global routing, with `[ERROR DRT-0073] No access point for mux_2_4/A0 (ku_spare_mux2).` and the same on mux_2_0, one instance in each orientation (`make block` on commit b91dd33).

### Flow settings

The settings are in block/config.mk.

| variable | value | reason |
|---|---|---|
| SYNTH_NETLIST_FILES | block/kuplace_block.v | the netlist is structural, and Yosys's opt_clean removes the four fill and decap instances because they drive nothing |
| ADDITIONAL_LEFS, ADDITIONAL_GDS | lef/*.lef, build/gds/*.gds | the project's cells |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS, CORNERS | the two Liberty files in lib/, `typ slow` | the project's cells are timed and repaired at both corners |
| FILL_CELLS | ku_fill_3 sg13g2_fill_2 sg13g2_fill_1 | fillers of distinct widths |
| DIE_AREA, CORE_AREA | die 141.12 by 145.32 um, core (20.16, 22.68) to (120.96, 124.74) um | 27 rows of 210 sites, 20 um inside the die for the platform's power ring, whose stripes stop a core of 50 um with PDN-0185 |
| MAKE_TRACKS | block/make_tracks.tcl | a pitch of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, through the core's lower left corner |
| FASTROUTE_TCL | block/fastroute.tcl | a layer adjustment of 0.3 on Metal2 to Metal5 |
| POST_FLOORPLAN_TCL | block/place_chains.tcl | the chains of ku_spare_mux2 fixed in rows of both orientations before global placement |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits every output to a fanout of 8, the clock tree's too |
| OR_SEED | 1 | the flow's only seed, which detailed routing reads |
| NUM_CORES | the count that `nproc` gives | |

The tracks lie on the grid of the cells' pins, since every row starts at the core's corner. make_tracks counts its offsets from the die's corner, so block/make_tracks.tcl takes the core's distance from it, reduced to one pitch. The platform's own make_tracks.tcl gives each of Metal1 to Metal4 one pitch in both directions (0.48 um on Metal1 and Metal3, 0.42 um on Metal2 and Metal4) and Metal5 a pitch of 3.48 um in x, so it misses that grid in at least one direction on every layer.

### Building and checking

    make block
    signoff run signoff/kuplace.toml --only routed

`make block` depends on the committed LEF and Liberty, the built GDS and the files in block/. It runs the flow in build/block/flow, which it empties first because the flow's own rules do not follow the cells' views, and copies 6_final.odb and 6_final.gds to build/block/, where the [routed] table of signoff/kuplace.toml names them. It removes the two copies of the last run before the flow starts, so that a failed run leaves the routed check no layout to judge. It then runs the kit's KLayout antenna deck (run_drc.py with --antenna_only) on the GDS in build/block/antenna through kuplace/antenna.py, because signoff checks no antenna rule, as `make antenna` does on ku_antdiode_2. The target fails on any violation, on a report that is missing, cut off, about another cell or that lists fewer rules than the deck writes, and when the deck's exit status disagrees with its report. `make block-antenna` runs the antenna check alone. tests/test_antenna.py checks the reader and the runner, and tests/test_block.py the target with a stand-in deck found through PDK_ROOT and a stand-in GDS given as ANTENNA_GDS. tests/test_block.py also counts ku_spare_mux2 by orientation in build/block/6_final.odb, read by OpenROAD's OpenDB through `openroad -python` (kuplace/orientations.py), and fails with fewer than eight in R0 or in MX and on a missing or unreadable database. `python -m kuplace.orientations --odb FILE --cell ku_spare_mux2 --least 8` prints the same count. One run of the deck on a single transistor with a Metal1 plate of 10 by 9.8 um on its gate, made while the check was written and not kept in the repository, gave 7 violations (Ant.b on Metal1 and on each metal above it), which the reader counted and failed.

The figures below come from `make block` and `signoff run signoff/kuplace.toml` on commit 5aa52c5, each pinned to two cores of the 8-core development machine while other work ran on its other cores.

| figure | value | where it was printed |
|---|---|---|
| flow time on two cores | 110 s | `make block` |
| ku_spare_mux2 by orientation | 8 R0, 8 MX | `python -m kuplace.orientations` on build/block/6_final.odb |
| instances | 1,769 | signoff's routed check (routed_instances) |
| antenna deck on the block | 0 violations in 31 rules | `make block` |
| routed check | every row cell used as now drawn, DRC and LVS passed, 62 s beside the other checks | `signoff run signoff/kuplace.toml` |

The block with sg13g2_mux2_1 in both multiplexer stages and a single ku_tiehilo_1 took 99 s for the flow and held 1,802 instances (the .ci/run on commit 8ce79a2).

In a run made while the flow was set up, before ku_antdiode_2 joined the block, the final DEF of a run on eight cores was the same as that of a run on two, apart from its header.

## Repository

| path | contents |
|---|---|
| cells/ | CDL netlists, one per cell |
| rules/ | the rule table and its generator |
| kuplace/ | the Python package: template, rule table access and rule functions, physical cells, netlist reader, placer, router, layout writer, characterisation, views |
| layout/ | generated KLayout Python scripts, one per cell |
| lef/, lib/, verilog/ | committed views |
| benches/ | ngspice decks for the specification's rows |
| block/ | the routed block's netlist, constraints and flow settings |
| certificates/ | width certificates as JSON |
| signoff/ | kuplace.toml, the locked kuplace.limits.toml, pending |
| doc/ | design_review.rst, budget.md |
| tests/ | pytest suites, tests/cases/ (the inputs that the project writes for them) and tests/faults/ (planted faults) |

The layout scripts, LEF, Liberty and Verilog are generated and committed. CI builds them again under build/ and signoff's rebuilt check compares the two. GDS, extraction output and logs stay under build/.
