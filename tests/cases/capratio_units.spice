* Hand-written integrator1 capacitor netlist with one path A unit 1% wider
.subckt integrator1 inp inn outp outn vss
* sampling units
Xap0 tap bap0 cap_cmim w=8.11u l=8.11u
Xap1 tap bap1 cap_cmim w=8.19u l=8.11u
Xap2 tap bap2 cap_cmim w=8.11u l=8.11u
Xap3 tap bap3 cap_cmim w=8.11u l=8.11u
Xan0 tan ban0 cap_cmim w=8.11u l=8.11u
Xan1 tan ban1 cap_cmim w=8.11u l=8.11u
Xan2 tan ban2 cap_cmim w=8.11u l=8.11u
Xan3 tan ban3 cap_cmim w=8.11u l=8.11u
Xbp0 tbp bbp0 cap_cmim w=8.11u l=8.11u
Xbp1 tbp bbp1 cap_cmim w=8.11u l=8.11u
Xbp2 tbp bbp2 cap_cmim w=8.11u l=8.11u
Xbp3 tbp bbp3 cap_cmim w=8.11u l=8.11u
Xbn0 tbn bbn0 cap_cmim w=8.11u l=8.11u
Xbn1 tbn bbn1 cap_cmim w=8.11u l=8.11u
Xbn2 tbn bbn2 cap_cmim
+ w=8.11u l=8.11u
Xbn3 tbn bbn3 cap_cmim w=8.11u l=8.11u
* integrating units and dummies, not part of either path
Xci0 vgp outn cap_cmim w=8.11u l=8.11u
Xci1 vgn outp cap_cmim w=8.11u l=8.11u
Xd0 vss vss cap_cmim w=8.11u l=8.11u
* switch, ignored
X9 bap0 p1d inp vss sg13_lv_nmos w=2u l=0.13u
* wiring: one plate-to-plate coupling in each path, the rest elsewhere
Cw0 tap bap0 1e-15
Cw1 bbp0 tbp 1f
Cw2 tap tbp 5e-15
Cw3 bap2 vss 3e-15
.ends integrator1
