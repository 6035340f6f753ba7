# Transconductor layout

The layout is drawn whole by `layout/transconductor.tcl` in batch Magic from the sizes in `build/netlist/transconductor.spice`. Every device is made by the PDK generator (`magic::gencell sg13g2::sg13_hv_nmos` and `sg13_hv_pmos`). Each matched group stands in two rows, and the upper row is the mirror image of the lower about the cell's vertical axis (x = 0), with half of each device's fingers in each row. The two rows give every group coincident centroids, and the mirror maps each device onto its twin, so X onto Y, S1 onto S2 and OUTP onto OUTN.

![Layout of the transconductor](transconductor_layout.png)

The picture is written by `make layout-picture` (`layout/picture.py`, KLayout) from the GDS of the present sources.

## Rows

The cell holds three bands, bottom to top. Each band is a lower row and its mirror image. A group named beside another in a band has one device on each side of the centred group, so that the two still mirror onto each other.

| Band | Group | Lower row | Upper row |
|---|---|---|---|
| tail | M9, M10, M0 | M9 M0 M10 | M10 M0 M9 |
| quad | M1, M2 (beside the quad) | M1 ... M2 | M2 ... M1 |
| quad | M5, M6, M7, M8 | M5 M6 M7 M8 | M8 M7 M6 M5 |
| pmos, in one n-well | M11, M12 (beside the input pair) | M11 ... M12 | M12 ... M11 |
| pmos, in one n-well | M3, M4 | M3 M4 | M4 M3 |

Read left to right, the lower rows are therefore:

| Band | Lower row, with the dummies (D) |
|---|---|
| tail | D M9 M0 M10 D |
| quad | D M1, D M5 M6 M7 M8 D, M2 D |
| pmos | D M11, D M3 M4 D, M12 D |

Each device keeps the finger count of the sizer, split evenly over its two rows:

| Device | Fingers | Per row | Finger W/L (um) |
|---|---|---|---|
| M1, M2 | 2 | 1 | 1/2 |
| M5 to M8 | 2 | 1 | 4/1 |
| M3, M4 | 6 | 3 | 2/1 |
| M9, M10 | 12 | 6 | 6/1 |
| M0 | 6 | 3 | 6/1 |
| M11, M12 | 6 | 3 | 6/1 |

The script refuses a device with an odd finger count, because two rows cannot share it. Within a lower row, the device right of the axis is a flipped copy of its twin on the left, so that the row maps X onto Y on its own. M0 sits on the axis with three fingers per row, which no single row can mirror onto itself, so its upper half is its lower half flipped.

## Dummies

A dummy stands at both ends of every cluster of a row, 24 in all. Each is one finger of its neighbour's width and length, with gate, source and drain on the rail of its row (VSS for NMOS, VDD for PMOS). The source and drain columns go down to the tie bar below on Metal1, and the gate goes up to the tie bar above. LVS drops each as a shorted dummy.

## Spacings

| Value | um | Set by |
|---|---|---|
| dummy to its device, cluster to cluster | 0.21 | Act.b 0.21 |
| device to device | 1.1 | one Metal4 column at the 0.6 um pitch between the end columns of the two |
| M6 to M7, at the axis | 1.7 | the shielded VC run (0.2 um of VC, 0.25 um gaps, 0.2 um VSS lines) and M2.b 0.21 to the devices' Metal2 |
| row to tie bar | 0.65 | Act.b 0.21, TGO.b 0.27, and room for a shielded VC channel over the bar |
| tie bar | 0.36 | Act.a 0.15, Cnt.c 0.07 |
| p+ bar or ring to n-well | 1.0 | NW.f1 0.62 |
| n-well past the n+ ring | 0.62 | NW.e1 0.62 |
| contacts of a horizontal bar short of its ends | 0.56 | Cnt.b 0.18 to the cuts of a crossing side bar |

Every value is written in the script with the rule that sets it. The device gap leaves a free Metal4 column between neighbours, because the one-finger devices of the quad fill every column over their width.

## Rings and ties

A p+ ring tied to VSS encloses the whole cell as one closed loop, 1.0 um outside the n-well. Inside it, p+ tie bars run below, between and above the four NMOS rows and down both sides of them, and join the ring at the bottom. An n+ ring tied to VDD surrounds the two PMOS rows inside the n-well, with one more n+ bar between them. Every row therefore has a tie bar directly below and above it, which takes the supply columns and the dummies' gates. Each bar carries Metal1 and contacts along its length at the kit's contact pitch. A horizontal bar stops its contacts 0.56 um short of a side bar that crosses it, clear of that bar's cuts (Cnt.b).

## Shielded VC line

VC sets Gm through the gates of M6 and M7, so a ripple on it moves Gm directly. It runs on Metal2 from its pin at the left edge to the gate bars of the four halves of M6 and M7, everywhere between two VSS lines on Metal2 0.25 um away, and under a VSS strip on Metal3 that covers it grown by 0.3 um.

| Part | Where |
|---|---|
| channel A | over the p+ bar between the two quad rows, from the pin to M7; a bump down to the gate bar of each lower half of M6 and M7 |
| channel B | over the p+ bar above the quad; a bump down to each upper half |
| run | on the axis through both quad rows, in the 1.7 um gap between M6 and M7, joining the channels and ending closed below the lower row |

Each channel holds a VSS line, VC and a VSS line at 0.25 um spacing, 0.25 um above the gate bars of the row below. VSS drops beside every bump down to its gate bar, and closing bars end each channel and the run. The VSS lines are tied to the p+ ring's Metal1 with Via1 at the left edge and to the Metal3 cover with Via2. The run crosses the lower quad row as well as the upper one, so that the two rows of the quad stay mirror images. The VC pin is labelled on Metal2 0.3 um inside the left edge, where the VSS lines and the cover reach the edge.

## Routing

Every drain, source and gate that is not on a supply or on VC is strapped on Metal3 and taken on a Metal4 column to a Metal5 trunk. Each net has one trunk in each row where it has terminals, and the trunks of one net are joined row to row by Metal4 links. The link of net D between the quad and the PMOS band is drawn in a step of its own, so that the faults `link_ratio` and `link_gm` can leave it out.

Each pin but VC has a Metal5 trunk of its own from the cell edge into the trunk of one row, and the pins of a pair share a height:

| Pin | Edge | Row of its trunk |
|---|---|---|
| INP, INN | left, right | pmos lower |
| OUTP, OUTN | left, right | quad lower |
| VC | left, on Metal2 | channel A of the shield |
| V0 | left | tail lower |
| VDD, VSS | Metal1 tie bars | |

The routing is legal and connected, but it is not yet drawn as mirror images, and its long trunks load the pole nets (see below).

## Layout proof

`make check-layout` runs `rules/layout_proof.py` (KLayout Python) on `build/layout/transconductor.gds`, and CI runs it after `make layout`. It reads the instances by the names that Magic writes into the GDS (`M9_lower`, `M9_upper`, `dummy_tail_lower_1`) and proves, printing one line per proof:

| Proof | Holds when |
|---|---|
| centroids | the area-weighted centroids of the gates of every device of a group lie within 0.01 um of each other |
| dummies | the instance beside each end of every group row is a dummy of one finger with its neighbour's finger width and length |
| mirror | the upper row of every group, reflected about the axis of the cell's Activ and moved down onto the lower row, equals the lower row shape by shape on Activ, GatPoly, Cont, pSD, Metal1, Via1, Metal2, Via2, Metal3, NWell and ThickGateOx |
| pins | every signal pin is labelled within 0.5 um of a side edge of the cell, and the Metal5 labels of INP and INN, and of OUTP and OUTN, stand at mirror positions about the same axis, to the database unit |
| routing | Metal4 stays one tie bar (0.36 um) inside the Activ frame of the ties |
| ring p+ | the p+ substrate ties (Activ and pSD outside the n-well) form one polygon, every gate lies in one of its holes, and its net carries the VSS label and no other |
| nring n+ | every PMOS gate lies in a hole of the n+ ties in the n-well, and their net carries VDD |
| shield gates | the gate-contact boxes on the poly of VC (the poly contacts of each finger grown by 0.4 um) number ng of M6 plus ng of M7 in the cell netlist |
| shield edges | every edge of VC's Metal2, outside those boxes and the pin box (the VC label grown by 0.3 um), faces VSS Metal2 within 0.3 um along its whole length; the last 0.3 um of an edge at a concave corner of VC is allowed, because no VSS can stand within 0.21 um of both edges there |
| shield cover | VSS Metal3 covers VC's Metal2 grown by 0.3 um outside the same boxes |

The mirror comparison is a region XOR of the merged layers, so a difference of any size fails. The Metal4 and Metal5 routing is not compared. The nets come from a KLayout extraction of diffusion, poly, contacts and Metal1 to Metal5 with the pin labels of the top cell, and VC and VSS are the nets that carry those labels. "Faces" is perpendicular: each edge is swept outward by 0.3 um and one database unit, the VSS Metal2 in that band is projected onto the edge, and the projections must cover it, in exact arithmetic and without sampling. The proof fails on a missing or unreadable GDS or netlist, a missing layer, a missing pin label and a missing device instance. `--only` runs some of the proofs, as the tests of small layouts do.

The extraction is handed each layer cut into pieces without holes. With merged polygons, KLayout 0.30.12 joined the nets inside the closed ring to the ring's own, and the proof reported VC, OUTP, OUTN and V0 shorted to VSS on a cell that the kit's LVS passes.

Its tests (`tests/layout_proof.test`) edit copies of the built GDS with `tests/cases/layout_edit.py`. Half of M5 or M8 moved by 0.03 um puts their centroids 0.015 um apart and fails, and a move of 0.02 um stands on the tolerance and passes that proof. A 0.2 um square added to any one of the eleven layers in the lower tail row alone fails the mirror proof on that layer, and one on Metal4 does not. A pin label moved by one grid step (5 nm) sideways or up fails the pin proof, and so does VC moved 1 um in from the edge. A Metal4 box 5 nm over the inner edge of the tie frame fails the routing proof, and one on the edge passes. A dummy given the cell of a 4 um dummy beside M9 fails the dummy proof. The test `proof_frame_hand_sum` holds the Activ frame that the proof prints (29.30 um by 44.70 um) to a sum of the rows, gaps and bars worked out by hand. A deleted end dummy, a deleted device half, a truncated GDS, a missing GDS and a GDS without Metal2 fail.

The ring and shield proofs are tested on small layouts that `tests/cases/proof_cases.py` draws at test time (the GDS files are not kept), each checked for its proof's line and a figure worked out by hand:

| Case | Result |
|---|---|
| clean: rings, two VC gates, a shielded VC line with its cover | passes; VC Metal2 4.375 um2, 10 edges, 3 concave corners |
| p+ ring with a gap of 5 nm | fails, open at the gap |
| a device 0.5 um outside the ring | fails, 1 gate of 7 outside |
| p+ ring without contacts | fails, its net carries no VSS |
| PMOS outside the n+ ring, n+ ring without contacts | fail on the n+ ring |
| a shield line missing on one side | fails, 10.55 um uncovered |
| a shield line at 0.3 um | passes |
| a shield line at 0.305 um | fails, 12.45 um uncovered |
| a 0.21 um cut in a shield line beside a dummy whose gate is on VSS Metal2 1.0 um from VC | fails, 0.21 um uncovered at the cut |
| a convex end of VC 0.25 um short of its shield | fails, 0.25 um |
| a 0.2 um cut in the Metal3 cover | fails, 0.18 um2 uncovered |
| a VC run between two rows without shield | fails, 1.1 um uncovered |
| an L bend and a T junction | pass, 5 concave corners each, and fail without the corner allowance |
| the VC label missing | fails the shield and pin proofs |
| a gate-contact count other than the netlist's | fails, naming both counts | The test `proof_gate_strap_slip` starts the Metal3 gate strap 0.1 um right of the first column in a copy of the script, a slip that DRC and LVS both pass, and the proof finds the quad's rows unmirrored on Metal3.

## Own measures of LU.b and the wide-line spacing

The kit's DRC deck, which `signoff` runs, judges the layout. `make check-rules` measures two of its rules a second time with scripts of the project's own, and CI runs it before `signoff run`. Each exits non-zero on a violation, a missing or unreadable GDS or a missing layer.

`rules/latchup.py` measures LU.b: every part of an N+ area outside an n-well must lie within 20 um of a substrate tie. An N+ area is Activ outside pSD and the n-well, split by the gates into its source and drain areas. A tie is p+ Activ outside the n-well that reaches the VSS label through Cont and Metal1. For each area the script finds the largest distance from any point of it to the nearest tie by a branch-and-bound over rectangles with proven upper and lower bounds, which end within 0.1 nm of each other, so a far corner cannot hide behind a near one. An area whose bounds have not met after 50,000 splits fails the measure as undecided, because bounds that will not meet would otherwise split without end. The areas of the cell settle in well under a hundred splits each, and an area 10 um long on the ridge between two ties at exactly 20 um takes 12,293 (test `latchup_measure_ridge_inside`). On the cell of commit 3153ad7 it measured 84 areas, the worst 3.925 um from a tie at (-10.275, 4.285), midway between the bottom ring bar and the bar above the lower tail row ((8.21 - 0.36) / 2 um by hand).

The kit's LU.b is more lenient in three ways, each kept as a listed miss of `tests/latchup.test` with its reason: it flags only an N+ area that does not touch the tie grown by 20 um, so an area whose far corner lies 20.009 um away passes; it counts any p+ Activ as a tie, contacted or not; and its octagon growth reaches 21.661 um at the diagonals. On an area 25.179 um from every tie both report LU.b.

`rules/wide_metal.py` measures the space beside a wide line: 0.22 um on Metal1 beside lines wider than 0.3 um (M1.e), 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um over a run above 1 um (Mn.e), 0.6 um where width and run pass 10 um (Mn.f), and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um (TM2.bR). It takes the kit's meanings: a part is wide where it survives sizing down and up by half the width figure, so a line of exactly the figure is not wide; a run counts only when it is longer than its figure; a space on the figure passes. It measures with KLayout's separation check between the wide parts and the layer. On the cell of commit 3153ad7 it printed:

| Layer | Least margin |
|---|---|
| Metal1 | no wide part has a neighbour within 1.2 um |
| Metal2 | 0.010 um (M2.e), a space of 0.25 um against 0.24 um at (-2.505, 28.515), the VC bump beside its VSS drop |
| Metal3 | 0.010 um (M3.e), a space of 0.25 um against 0.24 um at (-4.470, 22.105), in channel A of the shield |
| Metal4, Metal5 | no wide part |
| TopMetal1, TopMetal2 | not drawn |

The shield's spacing of 0.25 um therefore cannot shrink by more than 0.01 um. The kit's deck reports M1.e on the 0.215 um case of `tests/wide_metal.test` and agrees with the script on every case of that test.

## Faults

The fault `ring` (`tests/faults/ring_dropped.patch`) leaves the bars of the substrate ring out of the layout script, so that the PMOS gates stand in no hole of the p+ ties, and `make check-layout` fails with `FAIL ring p+`. The fault `shield` (`tests/faults/shield_cut.patch`) cuts 0.21 um out of the high VSS line of channel A left of the quad, and the proof fails with `FAIL shield edges`, 0.210 um uncovered at (-8.000, 22.880) to (-7.790, 22.880).

The fault `diffusion` (`tests/faults/dummy_spacing.patch`) moves the dummy at the left end of the lower tail row 0.02 um towards M9, so that the two Activ areas stand 0.19 um apart. The kit's DRC deck finds exactly one violation, Act.b at (-11.995, 4.19) in the CI run of commit 3153ad7, and the fault entry expects `drc:transconductor/Act.b` to fail. The clean cell has no violation.

## Area and wiring

The figures below come from the clean-clone CI run of commit 3153ad7 on two cores (`.ci/run`, whose `signoff run` wrote `build/signoff/transconductor/spec/values.csv`) and from `make prediction-study` on the same commit.

The Activ frame, the outside of the substrate ring, is 33.56 um by 48.48 um, and the hand sum of the test `proof_frame_hand_sum` gives the same. By its bounding box, which the thick-oxide marker sets 0.27 um outside the ring on each side, the cell is 1671.6 um2 (`transconductor.area_um2`), against the 20000 um2 of the area row and 171.6 um2 over the 1500 um2 that the finished cell aimed at. The rings and the shield cost 279.3 um2 over the 1392.3 um2 of the cell without them (commit f8443ba): the p+ ring stands 1.0 um outside the n-well on every side, and the gaps between the rows and their bars grew from 0.5 um to 0.65 um to make room for the VC channels.

`umami-gm predict` summed this wiring from the extracted netlist of that run (fF, each capacitor counted on both of its nets; VSS includes the substrate):

| Net | All | VSS | VDD | V0 | Other nets | Largest other |
|---|---|---|---|---|---|---|
| X | 21.745 | 6.694 | 1.262 | 0.163 | 13.625 | Y 2.85, T 2.22, INN 2.22, INP 1.80 |
| Y | 20.746 | 7.020 | 1.287 | 0.163 | 12.277 | X 2.85, T 2.47, INN 2.09, D 1.64 |
| S1 | 22.474 | 8.185 | 0.002 | 6.902 | 7.385 | S2 2.43, OUTP 1.69, D 1.06, X 0.98 |
| S2 | 23.231 | 8.653 | 0.003 | 6.990 | 7.585 | S1 2.43, OUTN 1.50, Y 1.16, D 1.05 |
| OUTP | 5.528 | 1.683 | 0.005 | 0.397 | 3.443 | S1 1.69, X 0.75, S2 0.36, Y 0.33 |
| OUTN | 5.264 | 1.801 | 0.004 | 0.083 | 3.376 | S2 1.50, Y 0.79, X 0.48, D 0.28 |

All nets carry 188.974 fF (`transconductor.wiring_fF`), 22.2 fF more than before the rings and the shield, mostly between VC, VSS and their neighbours. S1 and S2 couple to V0 through the gates of M9 and M10, which lie under their own drain straps. X and Y are 4.8 % apart and OUTP and OUTN 5.0 %.

The least bandwidth over the VC range of the tune bench, on the schematic and after extraction:

| Corner | Schematic (MHz) | Extracted (MHz) | Change (%) |
|---|---|---|---|
| tt_27 | 400.9 | 224.8 | -43.9 |
| tt_m40 | 436.0 | 247.9 | -43.1 |
| tt_125 | 344.2 | 190.5 | -44.7 |
| ss_m40 | 428.7 | 242.0 | -43.6 |
| ss_125 | 338.0 | 186.1 | -44.9 |
| ff_m40 | 443.5 | 254.5 | -42.6 |
| ff_125 | 350.8 | 195.2 | -44.4 |

Every tune row holds after extraction at all seven corners (least bandwidth 186.1 MHz against 50 MHz, least ratio 1.712 against 1.4, largest bandwidth spread 3.51 % against 10 %), DRC is clean, LVS matches the 13 devices and 8 ports of the schematic with the dummies dropped, the layout proof holds, and the faults `link_ratio`, `link_gm`, `ring`, `shield`, `diffusion`, `k3k5_gm` and `hand_width` are caught.

The wiring of the pole nets is the whole loss, and it is larger than in the single-row layout before the matched placement (12.6 fF on X, 247.8 MHz at ss_125 after extraction). Each net has a trunk in every row where it has terminals, and the links between them cross the cell. The matched placement of commit f8443ba, before the rings and the shield, read 21.561 fF on X, 19.870 fF on Y and 188.8 MHz at ss_125.

## Wiring budget

A two-pole fit of the extracted cell asks for at most 3.5 fF of wiring on each of X and Y and 4 fF on each of S1 and S2, with X against Y and OUTP against OUTN within 5 %, for a least extracted bandwidth within 10 % of the schematic's at every corner. The layout does not meet it, and no route can: the devices and their Metal3 straps alone carry more than the budget before any Metal4 or Metal5 is drawn.

`make wiring-floor` (`benches/wiring_floor.tcl`) draws a copy of the layout that stops after the straps, extracts it with Magic and sums the capacitance from the nodes of each pole net to every other node. On the layout of commit f8443ba it wrote `build/wiring_floor/floor.md`:

| Net | Budget (fF) | Floor without routing (fF) | Present (fF) |
|---|---|---|---|
| X | 3.5 | 10.259 | 21.561 |
| Y | 3.5 | 10.259 | 19.870 |
| S1 | 4 | 13.857 | 21.519 |
| S2 | 4 | 13.754 | 22.333 |
| OUTP | | 0.848 | 5.667 |
| OUTN | | 0.848 | 5.970 |

The floor of X lies in the drain columns, gate contacts and gate bars that the kit's generator draws for the two halves of M5 and of M3 and for the gates of M1, in their Metal2 pads and Metal3 straps, and in their coupling to the neighbouring columns, the substrate and the n-well under M3. The floors of X and Y are equal, because the rows are mirror images. S1 and S2 differ by 0.1 fF, because M0 cannot be its own mirror image. On the finished cell of commit 3153ad7, with the rings and the shield, the same study reads 10.764 fF on X and Y, 14.673 fF on S1, 14.570 fF on S2 and 0.875 fF on OUTP and OUTN; the shield channel runs over the whole width between the quad rows, so that X and Y keep equal floors.

Four changes of the routing were tried on copies of commit e4fae52, each measured with `make predict` after `make layout` and checked clean in DRC and LVS (`signoff run --only drc,lvs`):

| Attempt | Change | X | Y | S1 | S2 | OUTP | OUTN | All nets |
|---|---|---|---|---|---|---|---|---|
| present | trunk in every row, links in order of height, 3 um reach | 21.561 | 19.870 | 21.519 | 22.333 | 5.667 | 5.970 | 166.767 |
| 1 | M11 and M12 centred in the pmos band and M3, M4 beside them, so that each side of X lies in one column of rows | 24.541 | 23.538 | 21.513 | 22.341 | 5.671 | 5.968 | 172.987 |
| 2 | links by the shortest tree of each net (gap between hulls plus height) | 25.636 | 22.053 | 21.192 | 21.412 | 6.227 | 6.640 | 171.978 |
| 3 | attempts 1 and 2 together | 24.089 | 22.384 | 21.046 | 21.318 | 6.075 | 6.798 | 171.827 |
| 4 | trunks at twice the pitch, to halve their coupling | not routed: no column for the X strap of M5_upper | | | | | | |

None improved on the routing of commit f8443ba, which was kept as it was. Its figures are the best reached, and the budget stands in `signoff/pending` as out of reach with them (`umami:wiring_budget`). The crossings that a common-centroid group needs are what the router spends: X has its halves in the lower rows on the left and in the upper rows on the right, so every link between rows crosses the axis. Routing X, Y, S1, S2, OUTP and OUTN as mirror images of each other, with the crossings on alternate layers, is not built (`umami:mirrored_routing`).

`signoff run` bounds the cell's whole wiring with a goal on `transconductor.wiring_fF` at 207.9 fF, the 188.974 fF of the finished cell plus 10 %, because the 50 MHz row would let a much longer route pass. It was set at 183.4 fF, 166.767 fF plus 10 %, before the rings and the shield added their 22.2 fF, of which each pole net took under 1 fF. The goal bounds the layout as it stands, not the budget.
