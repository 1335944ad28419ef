* The cells of bench rx
* tia, extracted by the project
* tia
.subckt tia vdda vss inp inn outp outn
.ends tia
* lo_div2
.subckt lo_div2 vddlo vss en lo2x i ib q qb
.ends lo_div2
* mixer
.subckt mixer rfp rfn g0 g1 g2 g3 ip in qp qn vss
.ends mixer
