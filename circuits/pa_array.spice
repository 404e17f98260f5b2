* power cell array
.subckt pa_array INP INN OUTP OUTN CGP CGN TRAP0 TRAP1 TRAP2 TRAP3 TRAP4 TRAP5 TRAP6 TRAP7 VSS

* p half
xcell0 INP OUTP CGP TRAP0 VSS pa_cell
xcell1 INP OUTP CGP TRAP1 VSS pa_cell
xcell2 INP OUTP CGP TRAP2 VSS pa_cell
xcell3 INP OUTP CGP TRAP3 VSS pa_cell

* n half
xcell4 INN OUTN CGN TRAP4 VSS pa_cell
xcell5 INN OUTN CGN TRAP5 VSS pa_cell
xcell6 INN OUTN CGN TRAP6 VSS pa_cell
xcell7 INN OUTN CGN TRAP7 VSS pa_cell
.ends pa_array
