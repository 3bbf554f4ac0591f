* Second-integrator and fs/2-section OTA
.subckt ota2 inp inn outp outn cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd vss

* tail, three PMOS units (30 uA)
xmt tail vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6

* input pair, the first-integrator pair at half width and half current
* The bulk is tied to the tail to keep the threshold low at the 0.3 V input common mode.
xm1a x1 inp tail tail sg13_lv_pmos w=24u l=0.5u ng=6
* input pair, second half
xm1b x2 inn tail tail sg13_lv_pmos w=24u l=0.5u ng=6

* first-stage current source, one NMOS unit (10 uA)
xm3a x1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=1
* first-stage current source, second half
xm3b x2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=1

* common-mode load, a quarter of the second-stage width, so its current (about 10 uA) tracks that stage
* Its gate follows only the first-stage common mode. This keeps the common-mode loop that runs
* through the integrating capacitors and the input pair's tail below unity gain.
xm3da x1 g vss vss sg13_lv_nmos w=4u l=1u ng=1
* common-mode load, second half
xm3db x2 g vss vss sg13_lv_nmos w=4u l=1u ng=1
* common-mode sense, a triode device of 0.3 to 1.1 MOhm (loop2 operating point, four corners, schematic)
xmra x1 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1
* common-mode sense, second half
xmrb x2 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1

* cross-coupled pair, cancels 32 to 54 percent of the first-stage output conductance
* (loop2 operating point, four corners, schematic)
* Keep it well below the load conductance at every corner, or the first stage latches.
xmcca x1 x2 vss vss sg13_lv_nmos w=0.2u l=1u ng=1
* cross-coupled pair, second half
xmccb x2 x1 vss vss sg13_lv_nmos w=0.2u l=1u ng=1

* CMFB input, one NMOS unit, so cmi rests at vbn
* The CMFB current enters the first stage through this mirror, so a rising output
* common mode raises both first-stage outputs and the Miller capacitors set the CM loop.
xm6 h cmi vss vss sg13_lv_nmos w=4u l=2u ng=1
* CMFB mirror diode, two PMOS units, so the injection is halved
xm7 h h vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* CMFB injection, one PMOS unit (5 uA with the two-unit diode)
xm8a x1 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* CMFB injection, second half
xm8b x2 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* second stage, about 42 uA at 2.7 uA per square
xm2a outp x1 vss vss sg13_lv_nmos w=16u l=1u ng=4
* second stage, second half
xm2b outn x2 vss vss sg13_lv_nmos w=16u l=1u ng=4
* second-stage source, four PMOS units (40 uA)
xm5a outp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
* second-stage source, second half
xm5b outn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* Miller nulling resistor, about twice 1/gm of the second stage, puts the zero in the left half plane
xrza x1 za vss rppd w=0.5u l=8u
* Miller nulling resistor, second half
xrzb x2 zb vss rppd w=0.5u l=8u
* Miller capacitor, 0.25 pF
xcc1 za outp cap_cmim w=12.9u l=12.9u
* Miller capacitor, second half
xcc2 zb outn cap_cmim w=12.9u l=12.9u

* CMFB sense capacitor, p side, 25 fF
xcfa outp cmo cap_cmim w=4u l=4u
* CMFB sense capacitor, n side, 25 fF
xcfb outn cmo cap_cmim w=4u l=4u

* CMFB set A, across the outputs in p1 and charged to vcm - vbn in p2
* set A capacitor, p side, 13 fF
xcsap sap sac cap_cmim w=2.9u l=2.9u
* set A capacitor, n side, 13 fF
xcsan san sac cap_cmim w=2.9u l=2.9u
* set A switch to outp, NMOS half
xsapon outp p1 sap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to outp, PMOS half at twice the width for a flat on-resistance
xsapop outp p1b sap vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set A switch to outn, NMOS half
xsanon outn p1 san vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to outn, PMOS half at twice the width for a flat on-resistance
xsanop outn p1b san vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set A switch to cmo, NMOS half
xsacon cmo p1 sac vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to cmo, PMOS half at twice the width for a flat on-resistance
xsacop cmo p1b sac vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set A switch to vcm, p side, NMOS half
xsaprn vcm p2 sap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to vcm, p side, PMOS half at twice the width for a flat on-resistance
xsaprp vcm p2b sap vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set A switch to vcm, n side, NMOS half
xsanrn vcm p2 san vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to vcm, n side, PMOS half at twice the width for a flat on-resistance
xsanrp vcm p2b san vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set A switch to vbn, NMOS half
xsacrn vbn p2 sac vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A switch to vbn, PMOS half at twice the width for a flat on-resistance
xsacrp vbn p2b sac vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* CMFB set B, across the outputs in p2 and charged to vcm - vbn in p1
* set B capacitor, p side, 13 fF
xcsbp sbp sbc cap_cmim w=2.9u l=2.9u
* set B capacitor, n side, 13 fF
xcsbn sbn sbc cap_cmim w=2.9u l=2.9u
* set B switch to outp, NMOS half
xsbpon outp p2 sbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to outp, PMOS half at twice the width for a flat on-resistance
xsbpop outp p2b sbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set B switch to outn, NMOS half
xsbnon outn p2 sbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to outn, PMOS half at twice the width for a flat on-resistance
xsbnop outn p2b sbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set B switch to cmo, NMOS half
xsbcon cmo p2 sbc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to cmo, PMOS half at twice the width for a flat on-resistance
xsbcop cmo p2b sbc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set B switch to vcm, p side, NMOS half
xsbprn vcm p1 sbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to vcm, p side, PMOS half at twice the width for a flat on-resistance
xsbprp vcm p1b sbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set B switch to vcm, n side, NMOS half
xsbnrn vcm p1 sbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to vcm, n side, PMOS half at twice the width for a flat on-resistance
xsbnrp vcm p1b sbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* set B switch to vbn, NMOS half
xsbcrn vbn p1 sbc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* set B switch to vbn, PMOS half at twice the width for a flat on-resistance
xsbcrp vbn p1b sbc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends ota2
