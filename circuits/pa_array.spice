* power cell array
* each cs drain is a named net of the array, so that benches probe it by one name on the schematic and the extraction
.subckt pa_array INP INN OUTP OUTN CGP CGN TRAP0 TRAP1 TRAP2 TRAP3 TRAP4 TRAP5 TRAP6 TRAP7 VSS

* p half
xcell0 INP OUTP CGP TRAP0 xcell0_mid VSS pa_cell
xcell1 INP OUTP CGP TRAP1 xcell1_mid VSS pa_cell
xcell2 INP OUTP CGP TRAP2 xcell2_mid VSS pa_cell
xcell3 INP OUTP CGP TRAP3 xcell3_mid VSS pa_cell

* n half
xcell4 INN OUTN CGN TRAP4 xcell4_mid VSS pa_cell
xcell5 INN OUTN CGN TRAP5 xcell5_mid VSS pa_cell
xcell6 INN OUTN CGN TRAP6 xcell6_mid VSS pa_cell
xcell7 INN OUTN CGN TRAP7 xcell7_mid VSS pa_cell
.ends pa_array
