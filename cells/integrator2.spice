* Second integrator
.subckt integrator2 inap inan inbp inbn outp outn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd vss

* OTA, common-mode loop closed here
xota vgp vgn outp outn cm cm vbp vbn vcm p1 p1b p2 p2b vdd vss ota2

* Integrating capacitors
xcip vgp outn cap_cmim w=8.11u l=8.11u $ CI2 = 0.1 pF, the same unit as Cs2 for a gain of one
xcin vgn outp cap_cmim w=8.11u l=8.11u

* Reset across outputs and virtual grounds
xrsn outp rst outn vss sg13_lv_nmos w=1u l=0.13u $ a few kOhm clear 0.1 pF well within 1 us
xrsp outp rstb outn vdd sg13_lv_pmos w=2u l=0.13u $ PMOS half for outputs above 0.6 V
xrsv vgp rst vgn vss sg13_lv_nmos w=1u l=0.13u $ virtual grounds near 0.3 V

* The p side integrates into vgn, which CI ties to outp, so the gain from input to output is +1.

* Path A, samples inap/inan in p1 and integrates in p2
xcap tap bap cap_cmim w=8.11u l=8.11u $ Cs2 = 0.1 pF, kT/C here is 16 dB below the first integrator's after its gain
xcan tan ban cap_cmim w=8.11u l=8.11u
xsinap bap p1d inap vss sg13_lv_nmos w=1u l=0.13u $ input switch, a quarter of the first integrator's load so half its width
xsipap bap p1db inap vdd sg13_lv_pmos w=2u l=0.13u $ PMOS twice the NMOS for hole mobility
xsinan ban p1d inan vss sg13_lv_nmos w=1u l=0.13u
xsipan ban p1db inan vdd sg13_lv_pmos w=2u l=0.13u
* Bottom plates go to vcm while integrating, so each transfer also pulls the virtual-ground common mode to vcmlo
xsrnap bap p2d vcm vss sg13_lv_nmos w=1u l=0.13u $ vcm switch, Vgs is only 0.48 V at ss_cold
xsrpap bap p2db vcm vdd sg13_lv_pmos w=2u l=0.13u $ PMOS half carries the switch near 0.6 V
xsrnan ban p2d vcm vss sg13_lv_nmos w=1u l=0.13u
xsrpan ban p2db vcm vdd sg13_lv_pmos w=2u l=0.13u
xstap tap p1 vcmlo vss sg13_lv_nmos w=1u l=0.13u $ top plate to vcmlo while sampling
xstan tan p1 vcmlo vss sg13_lv_nmos w=1u l=0.13u
xsvap tap p2 vgn vss sg13_lv_nmos w=2u l=0.13u $ virtual-ground switch, about 600 Ohm against 0.1 pF
xsvan tan p2 vgp vss sg13_lv_nmos w=2u l=0.13u

* Path B, samples inbp/inbn in p2 and integrates in p1
xcbp tbp bbp cap_cmim w=8.11u l=8.11u
xcbn tbn bbn cap_cmim w=8.11u l=8.11u
xsinbp bbp p2d inbp vss sg13_lv_nmos w=1u l=0.13u
xsipbp bbp p2db inbp vdd sg13_lv_pmos w=2u l=0.13u
xsinbn bbn p2d inbn vss sg13_lv_nmos w=1u l=0.13u
xsipbn bbn p2db inbn vdd sg13_lv_pmos w=2u l=0.13u
xsrnbp bbp p1d vcm vss sg13_lv_nmos w=1u l=0.13u
xsrpbp bbp p1db vcm vdd sg13_lv_pmos w=2u l=0.13u
xsrnbn bbn p1d vcm vss sg13_lv_nmos w=1u l=0.13u
xsrpbn bbn p1db vcm vdd sg13_lv_pmos w=2u l=0.13u
xstbp tbp p2 vcmlo vss sg13_lv_nmos w=1u l=0.13u
xstbn tbn p2 vcmlo vss sg13_lv_nmos w=1u l=0.13u
xsvbp tbp p1 vgn vss sg13_lv_nmos w=2u l=0.13u
xsvbn tbn p1 vgp vss sg13_lv_nmos w=2u l=0.13u

* Estimated wiring
xwvgp vgp vss cparasitic c=10f
xwvgn vgn vss cparasitic c=10f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
.ends integrator2
