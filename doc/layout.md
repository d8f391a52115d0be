# Cell layout

Every cell is drawn by its source cells/CELL/CELL.py, which hands the cell to a composer. The layout is written twice from the same Cell, as GDS by zunal/gds.py and as Magic text by zunal/mag.py, and `make xor` checks that Magic's GDS of the .mag equals the gdstk GDS.

## Frame

The frame comes from templates/sky130_fd_sc_hd.toml, which zunal/template.py measures from the kit. The met1 and li1 rails, the n-well, the nsdm, psdm and hvtp bands and the cell box are those of the kit's cells, and the mcons on the rails sit at the centre of each site. A pwell shape under the n row carries the VNB label and the n-well carries VPB. No cell holds a tap.

## Rows

The n row grows up from 0.235 um, so that the poly end caps stay half a poly spacing inside the cell edge, as in the kit. Each row is one strip with the gate columns in one order, so each poly column is the gate of one nfet and one pfet. Both nfet and pfet of th22_1 and th22n_1 are 0.42 um wide, the least width that the kit's model files bin at L = 0.15 um.

## Composer

zunal/compose.py draws th22_1 and th22n_1 from their CDLs. The cell source names the column order and the widest cell to try, and the composer finds every device pairing and orientation that fits that order without a diffusion break. It works in four steps, and `python -m zunal.compose CELL --plan` prints the result of the first three.

### Placement

Each column pairs an nfet and a pfet on one gate net. The regions between the columns are as short as the rules allow at the kit's pitch, with contacts licon.11a from each gate.

| region | least length (um) |
|---|---|
| end of a strip, contacted | 0.28 |
| between two gates, contacted | 0.27 |
| between two gates, open | 0.21 |

A region is open when its net joins only the two devices beside it in that row. Placements are ranked by sites, then by exact width, then by the largest count of pin nets that cross any point between the rows. The lower bound of a cell is the site count of its best placement.

The p strip is drawn in one of two positions. High, its top is 0.235 um below the cell's upper edge, which leaves the most room between the rows. Low, its top is at 2.125 um as in sky130_fd_sc_hd__maj3_1, and a poly bar at 2.465 to 2.615 um can join the columns of one net above it, with an li track under the VPWR rail. The plan tries the high strip first.

### Routing plan

The plan is an exact model in OR-Tools CP-SAT. The x positions it works on are the contacts of the regions and the centres of the columns, which it calls slots, and the y positions are li levels between the contact rows. Every resource holds the shapes it would draw.

| resource | shapes |
|---|---|
| li node, li wire along a level or between two levels | li, 0.17 um wide |
| pad of a signal contact | li across the cut or along it, one of the two |
| poly contact on a column | cut, poly pad and li pad, the cut on the column or 0.06 um to either side |
| poly bridge between two columns of one net | poly bar with the cut in the gap |
| poly riser and loop bar above the low p strip | poly |
| met1 node, met1 wire, mcon | met1 and the mcon's cut and pad |
| pin access point | the pad of a block's mcon on an li node of the pin |

Rails, rail ties, diffusion contacts and the gate columns are fixed shapes of their nets. Two shapes clash when they come nearer than their layer's spacing, measured as euclidean distance, which is how both DRC decks of `signoff run` measure it. Contact cuts keep their spacing whatever their nets, and an mcon may not overlap a poly or diffusion contact. A clash between shapes at fixed distance forbids two nets from holding both. A clash that depends on the x positions is a least distance between two slots, or between a slot and the cell's edge, which holds whenever different nets hold the two shapes. Each slot has an x position on the 5 nm grid, no nearer its neighbour than the least gap between them. An earlier form of the model gave each gap one stretch from a short list of amounts. It took 367 s to plan th22_1 at commit 99e9d5e and could not decide within 25 minutes whether th22n_1 needs met1 at 9 sites.

Each net joins its terminals, its contacts and gate columns, by a flow from its first terminal, and every pin reaches one access point. met1 carries internal nets only, and no met1 of another net comes within its spacing of a pin's access point. Widths are tried from the placement's lower bound up to the source's limit. At the first width that routes, every placement is solved in rank order, with the high strip and then the low one, for its least count of nets on met1, and a later one replaces the plan only with fewer. The wiring resources are then reduced at the positions of that plan for a second deterministic budget. A width is refused only when the solver proves it infeasible, and a solve that stops at its deterministic limit without a proof is an error that names the cell and the widths tried.

The least count of nets on met1 is found by trying no net on met1, then each internal net alone in order of its span, then each pair, and the first that routes is proven least, since every smaller count was proven infeasible. The solver runs with one worker, a fixed seed and deterministic limits, and OR-Tools is pinned in pyproject.toml, so the plan of a cell repeats. tests/test_compose.py compares the plan of each cell with a fixture in tests/cases/.

A plan is kept under a digest of the composer's source, the devices and pins of the CDL, the rules, the template, the order, the widest cell and the limits, in build/plans for one build and in cells/CELL/CELL.plan.json for the repository, which `make plans` writes from the last build. A layout whose inputs match a stored digest is drawn from that plan without solving, and any change to these inputs makes the composer solve again. A comment in the CDL or the order of its device lines is not part of the digest. A test checks that each committed plan is that of the current inputs.

### Strips of mixed widths

A strip may hold devices of several widths. Every device lines up on the strip's rail edge. A region between gates of two widths is drawn at the narrower width, with a wide part poly.7 long beside the wider gate, so the diffusion steps on the channel side as one notched polygon. The region is at least poly.7 plus poly.4 long, 0.325 um, and its contacts sit at the rail edge within the narrower part. Since the wide part reaches within 0.075 um of the narrow gate, the poly contact levels of a column are those that clear the widest device of the column and its two neighbours. The design review's fourth round measured the kit's own GDS, where 774 source and drain regions in 186 cells of sky130_fd_sc_hd join gates of different widths in this way, none shorter than 0.325 um.

tests/cases/compose/step_1.cdl holds a p strip of 0.64, 0.42 and 0.64 um gates with one contacted and one open region between them. tests/test_compose.py draws it in the order A B C, compares its plan with tests/cases/compose/step_1.plan, and checks the step distances and the clearance of every poly contact from the wide parts. In that layout the contacted region is 0.43 um long and the open one 0.35 um, both stepping 0.25 um from the wider gate. `signoff run --only drc,lvs,lef` on a configuration that lists this cell alone passed it, and zunal/poly7.py measured 0.250 um at its steps.

### Compaction and writing

Compaction takes each slot as far left as the plan's own shapes allow, from the least gaps and the clashes between the shapes that the plan holds, so every gap is as wide as its contents need. The shapes of every net are written, notches narrower than a layer's spacing inside one net are filled, and an npc band across the cell covers the poly contacts. Each pin is labelled at its access point and ZN at its n-row contact. The writers of zunal/gds.py and zunal/mag.py then write the cell.

## Channel composer

th23_1 and th34w2_1 are still drawn by the channel composer of zunal/channel.py. It places every contact at the rail edge of its strip under li that reaches 0.08 um past the cut on both sides, which sets a gate pitch of 0.50 um, and routes on five li levels with spare positions after the contacts of chosen regions.

The channel composer draws one width across a row, so the pfets that are widened for the delay limit, as doc/sizing.md describes, take the whole p row with them. The poly contacts sit in the channel below the p strip, so from 0.49 um the channel loses its top poly contact level, and from 0.59 um the rail contact beside a widened pfet takes a second cut, which pushes the li levels down onto the n row. The widest p row that the channel composer draws in either cell is 0.585 um.

The channel router lets a pin net take a met1 jumper, which the LEF covers with an obstruction, so a layout that routes in the channel can still leave a pin that OpenROAD cannot reach. The searches below kept only layouts that pass `make route`.

th23_1 has every pfet at 0.585 um in the column order A C C Z B A Z B ZN, 14 sites wide, with spare positions after the contacts of the second, third, fifth and sixth regions. Every node of its two networks joins an even count of devices, so each row starts and ends on its rail, which leaves four gate orders common to both rows, in two pairs of mirrors, each with the inverter at either end. With two poly contact levels, this order at 14 sites was the only layout among the orders and spare settings tried that routed and passed `make route`. At 13 sites the layouts that routed left pin B under a jumper.

th34w2_1 is drawn in the form whose pull-up A'Z'(B' + C' + D') + B'C'D'(A' + Z') resets ZN through four pfets, with its dual (A + Z + BCD)(B + C + D + AZ) as the pull-down. Its column order is ZN Z C D B Z A B D C A, found among the 1,008 gate orders common to both networks that end on the rails, and it is 19 sites wide with three spare positions after the contacts of the fifth, sixth and ninth regions. With 0.42 um pfets the same order routes at 17 sites, and with every pfet at 0.585 um none of the spare settings tried at 17 or 18 sites routed. The former form (B' + C' + D')(A'Z' + B'C'D')(A' + Z') resets through five pfets. Drawn at 20 sites with every pfet at 0.585 um, its Z fell in 1.185 ns at ss_100C_1v60, against 1.065 ns for the form in the library.

## Cells

The widths, device counts and the met1 inside the rails of th22_1 and th22n_1 are read from the layouts built at commit ffedb2d, those of th23_1 and th34w2_1 from the layouts built at commit cd3cf26, and the kit cells' from their GDS. The wiring capacitance is the sum of every capacitor in the netlist that `signoff extract` wrote from the same layouts, for the kit cells too, and the next column leaves out the capacitance between the rails and the bodies.

| cell | composer | sites | devices | wiring (fF) | wiring without rails and bodies (fF) | met1 between the rails (um2) | mcons between the rails |
|---|---|---|---|---|---|---|---|
| th22_1 | one | 8 | 12 | 5.21 | 3.44 | 0 | 0 |
| th23_1 | channel | 14 | 18 | 9.83 | 6.99 | 2.56 | 14 |
| th22n_1 | one | 9 | 14 | 5.71 | 3.73 | 0 | 0 |
| th34w2_1 | channel | 19 | 22 | 13.18 | 9.46 | 3.40 | 16 |
| sky130_fd_sc_hd__maj3_1 | kit | 8 | 14 | 5.07 | 3.31 | 0 | 0 |
| sky130_fd_sc_hd__and3b_1 | kit | 7 | 10 | 4.38 | 2.73 | 0 | 0 |

th22_1 is drawn in the order ZN Z B A B Z with the p strip high, and no net takes met1. The grid composer with a negotiated router that drew it before was also 8 sites wide, with 5.07 fF of wiring and a met1 jumper on ZN under 2 mcons.

th22n_1 keeps the networks of th22_1 and drives Z with a NOR of ZN and RST, whose two pfets are in series between VPWR and Z. Z therefore ends the p row, the NOR takes the left end of both rows, and the column order is RST ZN Z B A B Z. The plan joins the ZN contacts of the two rows on li around the Z and B tracks, through the poly of the ZN column, with the p strip high and no met1. The grid composer drew th22n_1 at 9 sites too, with 5.64 fF of wiring and a met1 jumper on ZN under 2 mcons.

Both cells are one site over their density goals. `python -m zunal.compose CELL --sites N --every-order` proves every order infeasible at 7 sites for th22_1 and at 8 for th22n_1, with the p strip high and low, in about 3 s a placement and strip. The study below names the point that is full.

### Study of a full point

`python -m zunal.compose CELL --sites N --relax RULE --slots FIRST:LAST` solves each placement and strip of the source's order at N sites with one spacing rule dropped between shapes that both lie within a window of slots, rails included, and says whether it routes. The rules are li.3, poly.2, met1.2, licon.2 and ct.2, stack for an mcon over a contact, and access for met1 near a pin's access point. A window that routes is a place where that rule alone keeps the cell from the width.

| cell | width | rule dropped | window of slots | routes |
|---|---|---|---|---|
| th22_1 | 7 | li.3 | the whole cell | high and low |
| th22_1 | 7 | poly.2, licon.2, ct.2, stack, access or met1.2 | the whole cell | neither |
| th22_1 | 7 | li.3 | 0 to 4 | high |
| th22n_1 | 8 | li.3 | the whole cell | high and low |
| th22n_1 | 8 | poly.2, licon.2, ct.2, stack, access or met1.2 | the whole cell | neither |
| th22n_1 | 8 | li.3 | 10 to 14 | high |

No window of one to four slots routes either cell, and no other window of five. Both windows hold the same arrangement. The internal nets s and sp each join two regions on either side of a region tied to VGND and VPWR, beside the gate columns of B and Z, so they pass the ties on the first li levels clear of them. The composer offers no other resource at that point, and which resource of the kit's cells would free it is not known.

## Routing test

`make route` places each library cell twice, once in each row orientation, between sky130_fd_sc_hd__tapvpwrvgnd_1, inv_1 and nand2_1 neighbours on both sides, ties every signal pin to a port, and routes the design with OpenROAD's global and detailed routers on the sky130hd platform's tracks and layers. A cell passes when detailed routing ends with no violation and every signal net routed. CI runs it on the built LEF views, which the rebuilt check of `signoff run` holds equal to the committed ones. tests/test_route.py runs the check on a copy of th23_1's LEF whose obstructions cover pin A, which must fail, on the same copy without them, which must pass, and on sky130_fd_sc_hd__maj3_1 from the command line.

## Diffusion extension check

The DRC of `signoff run` does not check poly.7 on pfet_01v8_hvt, so `make poly7` measures it in the built GDS of every cell with zunal/poly7.py. A gate is poly over diffusion under psdm, and the check takes every gate that overlaps hvtp. From each side of such a gate it measures in x to the edge of the p diffusion, at every y of the gate's width, so a step to a narrower width counts where it lies, even over only part of the gate. A strip end or a step ends the diffusion, and another gate of the same strip does not. The command prints each cell's least extension with its gate and side, and exits with an error when an extension is below poly.7 in the rule table, when a GDS is missing or unreadable, or when a cell holds no hvt gate. A gate whose poly ends inside the diffusion, or a shape that is not rectilinear, also fails, since the check measures vertical gates only.

The figures below are from `make poly7` on the layouts built at commit ffedb2d. Every p strip of these cells has one width, so each least extension lies at a strip end.

| cell | least extension (um) | side | gate x (um) |
|---|---|---|---|
| th22_1 | 0.280 | left | 0.415 to 0.565 |
| th22n_1 | 0.280 | left | 0.415 to 0.565 |
| th23_1 | 0.320 | left | 0.455 to 0.605 |
| th34w2_1 | 0.320 | left | 0.455 to 0.605 |

tests/test_poly7.py draws small cells of its own. A step 0.245 um past a wide gate must fail and one at 0.250 um must pass, and a step from 0.64 to 0.585 um 0.10 um past the gate must be reported over the top 0.055 um of the gate. The tests also cover two gates of unequal margins in both orders, two gates 0.21 um apart, poly across a strip end, and missing, garbled and gateless files.
