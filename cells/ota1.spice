* First-integrator OTA
.subckt ota1 inp inn outp outn cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd vss

* First stage. The input pair's bulk is tied to the tail to keep its threshold low at the 0.3 V input common mode.
xmt tail vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=12 $ tail, six PMOS units (60 uA)
xm1a x1 inp tail tail sg13_lv_pmos w=48u l=0.5u ng=12 $ input pair at 0.65 uA/um, low enough in current density for the tail to stay saturated at ss_cold
xm1b x2 inn tail tail sg13_lv_pmos w=48u l=0.5u ng=12
xm3a x1 vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 $ current source, two NMOS units (20 uA)
xm3b x2 vbn vss vss sg13_lv_nmos w=8u l=2u ng=2

* Common-mode load. Its gate follows only the first-stage common mode. This keeps the common-mode loop that runs
* through the integrating capacitors and the input pair's tail below unity gain.
xm3da x1 g vss vss sg13_lv_nmos w=8u l=1u ng=2 $ a quarter of the second-stage width, so its current (about 20 uA) tracks that stage
xm3db x2 g vss vss sg13_lv_nmos w=8u l=1u ng=2
xmra x1 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1 $ common-mode sense, a triode device of 0.3 to 1.1 MOhm (loop1 operating point, four corners, schematic)
xmrb x2 vdd g vss sg13_lv_nmos w=0.15u l=20u ng=1

* Cross-coupled pair. Keep it well below the load conductance at every corner, or the first stage latches.
xmcca x1 x2 vss vss sg13_lv_nmos w=0.4u l=1u ng=1 $ cancels 37 to 49 percent of the first-stage output conductance (loop1 operating point, four corners, schematic)
xmccb x2 x1 vss vss sg13_lv_nmos w=0.4u l=1u ng=1

* CMFB mirror. The CMFB current enters the first stage here, so a rising output common mode raises both
* first-stage outputs and the Miller capacitors set the CM loop.
xm6 h cmi vss vss sg13_lv_nmos w=4u l=2u ng=1 $ input, one NMOS unit, so cmi rests at vbn
xm7 h h vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ diode, one PMOS unit
xm8a x1 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ injection, one PMOS unit (10 uA)
xm8b x2 h vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Second stage
xm2a outp x1 vss vss sg13_lv_nmos w=32u l=1u ng=8 $ about 85 uA at 2.7 uA per square
xm2b outn x2 vss vss sg13_lv_nmos w=32u l=1u ng=8
xm5a outp vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16 $ source, eight PMOS units (80 uA)
xm5b outn vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16

* Miller compensation
xrza x1 za vss rppd w=0.5u l=4u $ nulling resistor, about twice 1/gm of the second stage, puts the zero in the left half plane
xrzb x2 zb vss rppd w=0.5u l=4u
xcc1 za outp cap_cmim w=18.2u l=18.2u $ 0.5 pF
xcc2 zb outn cap_cmim w=18.2u l=18.2u

* CMFB sense capacitors
xcfa outp cmo cap_cmim w=5.7u l=5.7u $ 50 fF
xcfb outn cmo cap_cmim w=5.7u l=5.7u

* CMFB set A, across the outputs in p1 and charged to vcm - vbn in p2
xcsap sap sac cap_cmim w=4u l=4u $ 25 fF
xcsan san sac cap_cmim w=4u l=4u
xsapon outp p1 sap vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsapop outp p1b sap vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ PMOS half at twice the width for a flat on-resistance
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
xcsbp sbp sbc cap_cmim w=4u l=4u
xcsbn sbn sbc cap_cmim w=4u l=4u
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

.ends ota1
