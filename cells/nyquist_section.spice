* fs/2 section
* Path B takes x2 crossed, so the section integrates x2 times (-1)^n and places the NTF zero at fs/2.
* The summer reads the output straight in set A and crossed in set B.
.subckt nyquist_section inp inn outp outn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd vss
xint inp inn inn inp outp outn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd vss integrator2
.ends nyquist_section
