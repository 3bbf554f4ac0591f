* OTA bias and vcmlo
.subckt bias ibias vbp vbn vcmlo vdd vss

* Every bias comes from the 10 uA at ibias, mirrored, so there is no self-biased
* loop and no start-up circuit. OTA current sources are whole multiples of these units:
* PMOS unit w=8u l=1u ng=2 on vbp and NMOS unit w=4u l=2u ng=1 on vbn, 10 uA each.

* input diode for the 10 uA reference, one NMOS unit
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
* mirror of the input diode that feeds the PMOS reference, one NMOS unit
xmn1 vbp ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
* PMOS reference diode, one PMOS unit
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* source for the NMOS reference, one PMOS unit
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* NMOS reference diode, one NMOS unit
xmn2 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1

* vcmlo tracks 0.23 vdd (0.26 to 0.32 V), which keeps the PMOS input pairs' tails
* in saturation at 1.08 V. Three upper segments of 30 kOhm and a shorter lower one set the ratio.
* divider, upper segment
xrt1 vdd t1 vss rppd w=0.5u l=57.5u
* divider, upper segment
xrt2 t1 t2 vss rppd w=0.5u l=57.5u
* divider, upper segment
xrt3 t2 tap vss rppd w=0.5u l=57.5u
* divider, lower segment
xrb tap vss vss rppd w=0.5u l=52u

* source for the replica diode, one PMOS unit
xmp2 rep vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* replica diode, a quarter of the follower at the same current density
xmr rep rep tap vss sg13_lv_nmos w=4u l=1u ng=1
* sink that takes the replica current back out of the divider tap, one NMOS unit
xmrs tap vbn vss vss sg13_lv_nmos w=4u l=2u ng=1
* vcmlo follower, four replica widths
xmf vdd rep vcmlo vss sg13_lv_nmos w=16u l=1u ng=4
* follower sink, four NMOS units (40 uA), leaving the follower near 1.7 kOhm (1/gm estimate)
xmfs vcmlo vbn vss vss sg13_lv_nmos w=16u l=2u ng=4
* vcmlo decoupling, 2 pF, a time constant near 3.5 ns with the follower against sampling kicks
xcd vcmlo vss cap_cmim w=36.5u l=36.5u

.ends bias
