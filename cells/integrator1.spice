* First integrator
.subckt integrator1 inp inn outp outn vrefp vrefn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3
+ rst rstb vdd vss

* OTA, common-mode loop closed here
xota vgp vgn outp outn cm cm vbp vbn vcm p1 p1b p2 p2b vdd vss ota1

* Integrating capacitors
xcip0 vgp outn cap_cmim w=8.11u l=8.11u $ CI1 = 4 units of 0.1 pF a side, unit-matched to the sampling capacitors
xcip1 vgp outn cap_cmim w=8.11u l=8.11u
xcip2 vgp outn cap_cmim w=8.11u l=8.11u
xcip3 vgp outn cap_cmim w=8.11u l=8.11u
xcin0 vgn outp cap_cmim w=8.11u l=8.11u
xcin1 vgn outp cap_cmim w=8.11u l=8.11u
xcin2 vgn outp cap_cmim w=8.11u l=8.11u
xcin3 vgn outp cap_cmim w=8.11u l=8.11u

* Reset across outputs and virtual grounds, never across CI1, to keep the input pair near vcmlo
xrsn outp rst outn vss sg13_lv_nmos w=1u l=0.13u $ 1 us reset only needs a few kOhm
xrsp outp rstb outn vdd sg13_lv_pmos w=2u l=0.13u $ PMOS half covers outputs near 0.9 V
xrsv vgp rst vgn vss sg13_lv_nmos w=1u l=0.13u $ virtual grounds sit near 0.3 V, NMOS alone is strong there

* The p side integrates into vgn, which CI ties to outp, so a p-side sample above its DAC level raises outp - outn.

* Path A, samples in p1 and integrates in p2
xcap0 tap bap0 cap_cmim w=8.11u l=8.11u $ 0.1 pF unit, shared by input sampling and the DAC
xsinap0 bap0 p1d inp vss sg13_lv_nmos w=2u l=0.13u $ input switch, with the PMOS below under 5 kOhm at 0.55 V, ss_cold
xsipap0 bap0 p1db inp vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS width for the lower hole mobility
xsrpap0 bap0 ahib0 vrefp vdd sg13_lv_pmos w=2u l=0.13u $ to vrefp, Vsg = 1 V so 2 um keeps R*C under 0.1 ns
xsrnap0 bap0 alo0 vrefn vss sg13_lv_nmos w=1u l=0.13u $ to vrefn, Vgs near 0.9 V
xcap1 tap bap1 cap_cmim w=8.11u l=8.11u
xsinap1 bap1 p1d inp vss sg13_lv_nmos w=2u l=0.13u
xsipap1 bap1 p1db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpap1 bap1 ahib1 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnap1 bap1 alo1 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcap2 tap bap2 cap_cmim w=8.11u l=8.11u
xsinap2 bap2 p1d inp vss sg13_lv_nmos w=2u l=0.13u
xsipap2 bap2 p1db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpap2 bap2 ahib2 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnap2 bap2 alo2 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcap3 tap bap3 cap_cmim w=8.11u l=8.11u
xsinap3 bap3 p1d inp vss sg13_lv_nmos w=2u l=0.13u
xsipap3 bap3 p1db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpap3 bap3 ahib3 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnap3 bap3 alo3 vrefn vss sg13_lv_nmos w=1u l=0.13u
xstap tap p1 vcmlo vss sg13_lv_nmos w=2u l=0.13u $ top plate to vcmlo while sampling, opens before the bottom plate
xsvap tap p2 vgn vss sg13_lv_nmos w=4u l=0.13u $ virtual-ground switch, about 300 Ohm against 0.4 pF
xcan0 tan ban0 cap_cmim w=8.11u l=8.11u
xsinan0 ban0 p1d inn vss sg13_lv_nmos w=2u l=0.13u
xsipan0 ban0 p1db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpan0 ban0 alob0 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnan0 ban0 ahi0 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcan1 tan ban1 cap_cmim w=8.11u l=8.11u
xsinan1 ban1 p1d inn vss sg13_lv_nmos w=2u l=0.13u
xsipan1 ban1 p1db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpan1 ban1 alob1 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnan1 ban1 ahi1 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcan2 tan ban2 cap_cmim w=8.11u l=8.11u
xsinan2 ban2 p1d inn vss sg13_lv_nmos w=2u l=0.13u
xsipan2 ban2 p1db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpan2 ban2 alob2 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnan2 ban2 ahi2 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcan3 tan ban3 cap_cmim w=8.11u l=8.11u
xsinan3 ban3 p1d inn vss sg13_lv_nmos w=2u l=0.13u
xsipan3 ban3 p1db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpan3 ban3 alob3 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnan3 ban3 ahi3 vrefn vss sg13_lv_nmos w=1u l=0.13u
xstan tan p1 vcmlo vss sg13_lv_nmos w=2u l=0.13u
xsvan tan p2 vgp vss sg13_lv_nmos w=4u l=0.13u

* Path B, samples in p2 and integrates in p1
xcbp0 tbp bbp0 cap_cmim w=8.11u l=8.11u
xsinbp0 bbp0 p2d inp vss sg13_lv_nmos w=2u l=0.13u
xsipbp0 bbp0 p2db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpbp0 bbp0 bhib0 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbp0 bbp0 blo0 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbp1 tbp bbp1 cap_cmim w=8.11u l=8.11u
xsinbp1 bbp1 p2d inp vss sg13_lv_nmos w=2u l=0.13u
xsipbp1 bbp1 p2db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpbp1 bbp1 bhib1 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbp1 bbp1 blo1 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbp2 tbp bbp2 cap_cmim w=8.11u l=8.11u
xsinbp2 bbp2 p2d inp vss sg13_lv_nmos w=2u l=0.13u
xsipbp2 bbp2 p2db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpbp2 bbp2 bhib2 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbp2 bbp2 blo2 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbp3 tbp bbp3 cap_cmim w=8.11u l=8.11u
xsinbp3 bbp3 p2d inp vss sg13_lv_nmos w=2u l=0.13u
xsipbp3 bbp3 p2db inp vdd sg13_lv_pmos w=4u l=0.13u
xsrpbp3 bbp3 bhib3 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbp3 bbp3 blo3 vrefn vss sg13_lv_nmos w=1u l=0.13u
xstbp tbp p2 vcmlo vss sg13_lv_nmos w=2u l=0.13u
xsvbp tbp p1 vgn vss sg13_lv_nmos w=4u l=0.13u
xcbn0 tbn bbn0 cap_cmim w=8.11u l=8.11u
xsinbn0 bbn0 p2d inn vss sg13_lv_nmos w=2u l=0.13u
xsipbn0 bbn0 p2db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpbn0 bbn0 blob0 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbn0 bbn0 bhi0 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbn1 tbn bbn1 cap_cmim w=8.11u l=8.11u
xsinbn1 bbn1 p2d inn vss sg13_lv_nmos w=2u l=0.13u
xsipbn1 bbn1 p2db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpbn1 bbn1 blob1 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbn1 bbn1 bhi1 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbn2 tbn bbn2 cap_cmim w=8.11u l=8.11u
xsinbn2 bbn2 p2d inn vss sg13_lv_nmos w=2u l=0.13u
xsipbn2 bbn2 p2db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpbn2 bbn2 blob2 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbn2 bbn2 bhi2 vrefn vss sg13_lv_nmos w=1u l=0.13u
xcbn3 tbn bbn3 cap_cmim w=8.11u l=8.11u
xsinbn3 bbn3 p2d inn vss sg13_lv_nmos w=2u l=0.13u
xsipbn3 bbn3 p2db inn vdd sg13_lv_pmos w=4u l=0.13u
xsrpbn3 bbn3 blob3 vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrnbn3 bbn3 bhi3 vrefn vss sg13_lv_nmos w=1u l=0.13u
xstbn tbn p2 vcmlo vss sg13_lv_nmos w=2u l=0.13u
xsvbn tbn p1 vgp vss sg13_lv_nmos w=4u l=0.13u

.ends integrator1
