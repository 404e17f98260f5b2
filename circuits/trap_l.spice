* trap down-bonds
.subckt trap_l TRAP0 TRAP1 TRAP2 TRAP3 TRAP4 TRAP5 TRAP6 TRAP7 TGND

* the eight 0.45 mm down-bonds stand in one row along the core's TRAP edge, at the drawn TRAP ports:
* a 0.25 mm pitch within a half and 0.26 mm between the inner pair, so every pair couples.
* self inductance is taken as 1 nH/mm. mutuals follow the parallel-filament formula
* 0.2 l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l) nH, with l and d in mm.
* in the even mode each bond carries about 0.7 nH, and 1.63 ohm gives it a Q of 10 at 3.7 GHz.

* trap routes inside the core
* each cell's two capacitors reach their TRAP port over 127 and 108 um, about 1 nH/mm,
* which the capacitance-only extraction does not see. the two routes are in parallel.
Lr0 TRAP0 pad0 58p
Lr1 TRAP1 pad1 58p
Lr2 TRAP2 pad2 58p
Lr3 TRAP3 pad3 58p
Lr4 TRAP4 pad4 58p
Lr5 TRAP5 pad5 58p
Lr6 TRAP6 pad6 58p
Lr7 TRAP7 pad7 58p

* bonds
L0 pad0 n0 0.45n
R0 n0 TGND 1.63
L1 pad1 n1 0.45n
R1 n1 TGND 1.63
L2 pad2 n2 0.45n
R2 n2 TGND 1.63
L3 pad3 n3 0.45n
R3 n3 TGND 1.63
L4 pad4 n4 0.45n
R4 n4 TGND 1.63
L5 pad5 n5 0.45n
R5 n5 TGND 1.63
L6 pad6 n6 0.45n
R6 n6 TGND 1.63
L7 pad7 n7 0.45n
R7 n7 TGND 1.63

* mutuals within a half, 0.069, 0.038 and 0.026 nH at 1, 2 and 3 pitches
K01 L0 L1 0.1524
K02 L0 L2 0.0851
K03 L0 L3 0.0584
K12 L1 L2 0.1524
K13 L1 L3 0.0851
K23 L2 L3 0.1524
K45 L4 L5 0.1524
K46 L4 L6 0.0851
K47 L4 L7 0.0584
K56 L5 L6 0.1524
K57 L5 L7 0.0851
K67 L6 L7 0.1524

* mutuals between the halves, from 0.067 nH for the inner pair down to 0.011 nH for the outer
K04 L0 L4 0.1478
K05 L0 L5 0.0835
K06 L0 L6 0.0576
K07 L0 L7 0.0439
K14 L1 L4 0.0835
K15 L1 L5 0.0576
K16 L1 L6 0.0439
K17 L1 L7 0.0353
K24 L2 L4 0.0576
K25 L2 L5 0.0439
K26 L2 L6 0.0353
K27 L2 L7 0.0296
K34 L3 L4 0.0439
K35 L3 L5 0.0353
K36 L3 L6 0.0296
K37 L3 L7 0.0254
.ends trap_l
