* Offset-stored comparator
.subckt comparator sump sumn linep linen zerob latch above below vbn vdd vss

* While zerob is low the preamplifier is closed on itself, the summing nodes
* sit at vcm and the threshold lines at their zeroing taps, so the input
* capacitors store the preamplifier's offset. When the summing nodes then
* carry the held sum and the lines move to their other taps, the gates see
* (sump - sumn) - (line step) / 2 with the offset removed. The latch offset
* is divided by the preamplifier's gain.

* Input and threshold capacitors
xc_sump1 gp sump cap_cmim w=2.53u l=2.53u $ 10 fF units, two from the summing node and one from the line, so the line step counts exactly half
xc_sump2 gp sump cap_cmim w=2.53u l=2.53u
xc_sumn1 gn sumn cap_cmim w=2.53u l=2.53u
xc_sumn2 gn sumn cap_cmim w=2.53u l=2.53u
xc_linep gp linep cap_cmim w=2.53u l=2.53u
xc_linen gn linen cap_cmim w=2.53u l=2.53u

* Preamplifier
xm_prep pa gp ptail vss sg13_lv_nmos w=2u l=0.3u ng=1 $ moderate inversion at 2.5 uA for gm/Id near 20, small gate beside the 30 fF of capacitors
xm_pren pb gn ptail vss sg13_lv_nmos w=2u l=0.3u ng=1
xm_ptail ptail vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 $ half an NMOS unit of the bias block, 5 uA
xr_loadp vdd pa vss rppd w=0.5u l=230u $ 120 kOhm drops 0.3 V, which leaves the tail in saturation at 1.08 V
xr_loadn vdd pb vss rppd w=0.5u l=230u

* Hold the preamplifier's output
* The summer's input switches step the held sum by several percent as p1
* falls, less than a nanosecond before the decision. This capacitor keeps
* the output pole near 6 ns, so that the latch sees a small, steady share of
* that step at every corner, and the output still settles within a phase.
xc_hold pa pb cap_cmim w=3.62u l=3.62u $ 20 fF across the outputs, 40 fF for the differential pole

* Close the preamplifier on itself while zerob is low
xm_zerop gp zerob pa vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, because its charge lands on the floating gate
xm_zeron gn zerob pb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* StrongARM latch
xm_tail tail latch vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm_ina da pa tail vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 2 um2 a device, its offset divided by the preamplifier's gain
xm_inb db pb tail vss sg13_lv_nmos w=4u l=0.5u ng=1
xm_latchna xa xb da vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_latchnb xb xa db vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_latchpa xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_latchpb xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Precharge while latch is low
xm_resetxa xa latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetxb xb latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetda da latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetdb db latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Buffer each side into the decision latch
* A high sum lowers pa, so xb falls first and above rises.
xm_aboven above xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one inverter a side, whose input load does not depend on the stored bit
xm_abovep above xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_belown below xa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_belowp below xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends comparator
