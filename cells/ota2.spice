* Second-integrator and fs/2-section OTA
.subckt ota2 inp inn outp outn cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd vss

* Tail
xmt tail vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6 $ three PMOS units (30 uA)

* Input pair
* The bulk is tied to the tail to keep the threshold low at the 0.3 V input common mode.
xm1a x1 inp tail tail sg13_lv_pmos w=24u l=0.5u ng=6 $ the first-integrator pair at half width and half current
xm1b x2 inn tail tail sg13_lv_pmos w=24u l=0.5u ng=6

* First-stage current sources
xm3a x1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 $ one NMOS unit (10 uA)
xm3b x2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=1

* Common-mode load and sense
* The load's gate follows only the first-stage common mode. This keeps the
* common-mode loop that runs through the integrating capacitors and the input
* pair's tail below unity gain.
xm3da x1 g vss vss sg13_lv_nmos w=4u l=1u ng=1 $ a quarter of the second-stage width, so its current (about 10 uA) tracks that stage
xm3db x2 g vss vss sg13_lv_nmos w=4u l=1u ng=1
xmra x1 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1 $ triode sense of 0.3 to 1.1 MOhm (loop2 operating point, four corners, schematic)
xmrb x2 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1

* Cross-coupled pair
* Keep it well below the load conductance at every corner, or the first stage latches.
xmcca x1 x2 vss vss sg13_lv_nmos w=0.2u l=1u ng=1 $ cancels 32 to 54 percent of the first-stage output conductance (loop2 operating point, four corners, schematic)
xmccb x2 x1 vss vss sg13_lv_nmos w=0.2u l=1u ng=1

* CMFB injection
* The CMFB current enters the first stage through this mirror, so a rising output
* common mode raises both first-stage outputs and the Miller capacitors set the CM loop.
xm6 h cmi vss vss sg13_lv_nmos w=4u l=2u ng=1 $ one NMOS unit, so cmi rests at vbn
xm7 h h vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ mirror diode of two PMOS units, so the injection is halved
xm8a x1 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ one PMOS unit (5 uA with the two-unit diode)
xm8b x2 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Second stage
xm2a outp x1 vss vss sg13_lv_nmos w=16u l=1u ng=4 $ about 42 uA at 2.7 uA per square
xm2b outn x2 vss vss sg13_lv_nmos w=16u l=1u ng=4
xm5a outp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 $ four PMOS units (40 uA)
xm5b outn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* Miller compensation
* The lines from the second nulling resistor to the first sense capacitor are
* the context of the planted Miller fault's patch, so keep them as they are.
xrza x1 za vss rppd w=0.5u l=8u $ about twice 1/gm of the second stage, puts the zero in the left half plane
* Miller nulling resistor, second half
xrzb x2 zb vss rppd w=0.5u l=8u
* Miller capacitor, 0.25 pF
xcc1 za outp cap_cmim w=12.9u l=12.9u
* Miller capacitor, second half
xcc2 zb outn cap_cmim w=12.9u l=12.9u

* CMFB sense capacitor, p side, 25 fF
xcfa outp cmo cap_cmim w=4u l=4u
xcfb outn cmo cap_cmim w=4u l=4u

* CMFB set A, across the outputs in p1 and charged to vcm - vbn in p2
xcsap sap sac cap_cmim w=2.9u l=2.9u $ 13 fF
xcsan san sac cap_cmim w=2.9u l=2.9u
xsapon outp p1 sap vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ PMOS halves at twice the width for a flat on-resistance
xsapop outp p1b sap vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsanon outn p1 san vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsanop outn p1b san vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsacon cmo p1 sac vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsacop cmo p1b sac vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsaprn vcm p2 sap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsaprp vcm p2b sap vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsanrn vcm p2 san vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsanrp vcm p2b san vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsacrn vbn p2 sac vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsacrp vbn p2b sac vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* CMFB set B, across the outputs in p2 and charged to vcm - vbn in p1
xcsbp sbp sbc cap_cmim w=2.9u l=2.9u
xcsbn sbn sbc cap_cmim w=2.9u l=2.9u
xsbpon outp p2 sbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbpop outp p2b sbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbnon outn p2 sbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbnop outn p2b sbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbcon cmo p2 sbc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbcop cmo p2b sbc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbprn vcm p1 sbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbprp vcm p1b sbp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbnrn vcm p1 sbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbnrp vcm p1b sbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbcrn vbn p1 sbc vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbcrp vbn p1b sbc vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends ota2
