Comparator offsets: each comparator's threshold referred to V, without the summer
* The model bench runs this deck once on the corner's plain models and once a
* draw on the kit's mismatch section, and takes the difference as the random
* part of each threshold. It gives .param held_gain, the summer's held gain
* from the quantizer bench at the same corner. The summing nodes come from
* ideal sources here, so that all eight comparators are searched at once, in
* a fifth of the quantizer bench's simulated time.

* Supply the comparators, and the bias block on its own supply
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
xbias ibias vbp vbn vcmlo vddb 0 bias
vrefp vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50

* Drive the clock and the phases as in the quantizer bench
* p2 comes first and only zeroes bank A. Bank A decides in the gap after p1
* (latch rising at 97.8 ns + 100 ns k), bank B in the gap after p2 (147.8 ns
* + 100 ns k).
vclk clk_s 0 pulse(0 {vdd} 47.2n 150p 150p 49.85n 100n)
rclk clk_s clk 100
vp1 p1_s 0 pulse(0 {vdd} 50n 150p 150p 47.35n 100n)
rp1 p1_s p1 100
vp1b p1b_s 0 pulse({vdd} 0 50n 150p 150p 47.35n 100n)
rp1b p1b_s p1b 100
vp2 p2_s 0 pulse(0 {vdd} 0 150p 150p 47.35n 100n)
rp2 p2_s p2 100
vp2b p2b_s 0 pulse({vdd} 0 0 150p 150p 47.35n 100n)
rp2b p2b_s p2b 100
vlatch latch_s 0 pulse(0 {vdd} 47.8n 150p 150p 1.85n 50n)
rlatch latch_s latch 100

* Search every threshold at once by successive approximation
* Each comparator of each bank has its own accumulator, which starts at zero
* with V at the ideal threshold (-0.6, -0.2, 0.2, 0.6 V) and takes eight steps
* of 256 mV down to 2 mV, each in a 10 ns window after the bank's decision,
* while its set resets. The last step leaves the accumulator at the threshold
* error within 2 mV, over a range of 510 mV either way.
vwindowa windowa 0 pulse(0 1 105n 100p 100p 10n 100n)
vwindowb windowb 0 pulse(0 1 155n 100p 100p 10n 100n)
bstep0a 0 acc0a i=0.0265 * v(windowa) * exp(-0.693147 * (time - 105e-9) / 100e-9) * (v(t0) > {vdd / 2} ? -1 : 1)
bstep1a 0 acc1a i=0.0265 * v(windowa) * exp(-0.693147 * (time - 105e-9) / 100e-9) * (v(t1) > {vdd / 2} ? -1 : 1)
bstep2a 0 acc2a i=0.0265 * v(windowa) * exp(-0.693147 * (time - 105e-9) / 100e-9) * (v(t2) > {vdd / 2} ? -1 : 1)
bstep3a 0 acc3a i=0.0265 * v(windowa) * exp(-0.693147 * (time - 105e-9) / 100e-9) * (v(t3) > {vdd / 2} ? -1 : 1)
bstep0b 0 acc0b i=0.0265 * v(windowb) * exp(-0.693147 * (time - 155e-9) / 100e-9) * (v(t0) > {vdd / 2} ? -1 : 1)
bstep1b 0 acc1b i=0.0265 * v(windowb) * exp(-0.693147 * (time - 155e-9) / 100e-9) * (v(t1) > {vdd / 2} ? -1 : 1)
bstep2b 0 acc2b i=0.0265 * v(windowb) * exp(-0.693147 * (time - 155e-9) / 100e-9) * (v(t2) > {vdd / 2} ? -1 : 1)
bstep3b 0 acc3b i=0.0265 * v(windowb) * exp(-0.693147 * (time - 155e-9) / 100e-9) * (v(t3) > {vdd / 2} ? -1 : 1)
cacc0a acc0a 0 1n
cacc1a acc1a 0 1n
cacc2a acc2a 0 1n
cacc3a acc3a 0 1n
cacc0b acc0b 0 1n
cacc1b acc1b 0 1n
cacc2b acc2b 0 1n
cacc3b acc3b 0 1n

* Drive each comparator's summing nodes
* A set carries g V from its phase's start through the gap after it and sits
* at vcm while the other phase resets it, as the summer's sets do. The 1 kOhm
* stands for the summer's switches.
.param vhalf={held_gain / 2}
bs0ap s0ap_s 0 v={vcm} + {vhalf} * (-0.6 + v(acc0a)) * (1 - v(p2) / {vdd})
bs0an s0an_s 0 v={vcm} - {vhalf} * (-0.6 + v(acc0a)) * (1 - v(p2) / {vdd})
bs1ap s1ap_s 0 v={vcm} + {vhalf} * (-0.2 + v(acc1a)) * (1 - v(p2) / {vdd})
bs1an s1an_s 0 v={vcm} - {vhalf} * (-0.2 + v(acc1a)) * (1 - v(p2) / {vdd})
bs2ap s2ap_s 0 v={vcm} + {vhalf} * (0.2 + v(acc2a)) * (1 - v(p2) / {vdd})
bs2an s2an_s 0 v={vcm} - {vhalf} * (0.2 + v(acc2a)) * (1 - v(p2) / {vdd})
bs3ap s3ap_s 0 v={vcm} + {vhalf} * (0.6 + v(acc3a)) * (1 - v(p2) / {vdd})
bs3an s3an_s 0 v={vcm} - {vhalf} * (0.6 + v(acc3a)) * (1 - v(p2) / {vdd})
bs0bp s0bp_s 0 v={vcm} + {vhalf} * (-0.6 + v(acc0b)) * (1 - v(p1) / {vdd})
bs0bn s0bn_s 0 v={vcm} - {vhalf} * (-0.6 + v(acc0b)) * (1 - v(p1) / {vdd})
bs1bp s1bp_s 0 v={vcm} + {vhalf} * (-0.2 + v(acc1b)) * (1 - v(p1) / {vdd})
bs1bn s1bn_s 0 v={vcm} - {vhalf} * (-0.2 + v(acc1b)) * (1 - v(p1) / {vdd})
bs2bp s2bp_s 0 v={vcm} + {vhalf} * (0.2 + v(acc2b)) * (1 - v(p1) / {vdd})
bs2bn s2bn_s 0 v={vcm} - {vhalf} * (0.2 + v(acc2b)) * (1 - v(p1) / {vdd})
bs3bp s3bp_s 0 v={vcm} + {vhalf} * (0.6 + v(acc3b)) * (1 - v(p1) / {vdd})
bs3bn s3bn_s 0 v={vcm} - {vhalf} * (0.6 + v(acc3b)) * (1 - v(p1) / {vdd})
rs0ap s0ap_s s0ap 1k
rs0an s0an_s s0an 1k
rs1ap s1ap_s s1ap 1k
rs1an s1an_s s1an 1k
rs2ap s2ap_s s2ap 1k
rs2an s2an_s s2an 1k
rs3ap s3ap_s s3ap 1k
rs3an s3an_s s3an 1k
rs0bp s0bp_s s0bp 1k
rs0bn s0bn_s s0bn 1k
rs1bp s1bp_s s1bp 1k
rs1bn s1bn_s s1bn 1k
rs2bp s2bp_s s2bp 1k
rs2bn s2bn_s s2bn 1k
rs3bp s3bp_s s3bp 1k
rs3bn s3bn_s s3bn 1k

* The quantizer without its summer, wired as in the quantizer cell
xladder vrefp vrefn rh2 rh1 rl1 rl2 0 ladder
xlines rh2 rh1 rl1 rl2 p1 p2 outer1 outer2 inner1 inner2 vdd 0 thresholds
xcmpa0 s0ap s0an outer1 outer2 p2b latcha abovea0 belowa0 vbn vdd 0 comparator
xcmpa1 s1ap s1an inner1 inner2 p2b latcha abovea1 belowa1 vbn vdd 0 comparator
xcmpa2 s2ap s2an inner2 inner1 p2b latcha abovea2 belowa2 vbn vdd 0 comparator
xcmpa3 s3ap s3an outer2 outer1 p2b latcha abovea3 belowa3 vbn vdd 0 comparator
xcmpb0 s0bp s0bn outer2 outer1 p1b latchb aboveb0 belowb0 vbn vdd 0 comparator
xcmpb1 s1bp s1bn inner2 inner1 p1b latchb aboveb1 belowb1 vbn vdd 0 comparator
xcmpb2 s2bp s2bn inner1 inner2 p1b latchb aboveb2 belowb2 vbn vdd 0 comparator
xcmpb3 s3bp s3bn outer1 outer2 p1b latchb aboveb3 belowb3 vbn vdd 0 comparator
xdecide clk latch latcha latchb
+ abovea0 belowa0 aboveb0 belowb0 abovea1 belowa1 aboveb1 belowb1
+ abovea2 belowa2 aboveb2 belowb2 abovea3 belowa3 aboveb3 belowb3
+ t0 t1 t2 t3 vdd 0 decision

* The quantizer cell's estimated wiring on the lines that set timing
couter1 outer1 0 10f
couter2 outer2 0 10f
cinner1 inner1 0 10f
cinner2 inner2 0 10f
clatcha latcha 0 30f
clatchb latchb 0 30f
ct0 t0 0 30f
ct1 t1 0 30f
ct2 t2 0 30f
ct3 t3 0 30f

.option method=gear reltol=1e-4

.control
save v(t0) v(t1) v(t2) v(t3) v(acc0a) v(acc1a) v(acc2a) v(acc3a) v(acc0b) v(acc1b) v(acc2b) v(acc3b)
* Start from zero: with mismatch the latches can have no operating point that ngspice finds. A 200 ps
* maximum step gives the same thresholds within 0.1 mV as 50 ps at a third of the CPU (tt, one draw).
tran 20p 870n 0 200p uic
rusage time
foreach c 0 1 2 3
  meas tran error_a find v(acc{$c}a) at=865n
  meas tran error_b find v(acc{$c}b) at=865n
  let error_a_mv = error_a * 1e3
  let error_b_mv = error_b * 1e3
  echo "threshold{$c}_a_mv = $&error_a_mv"
  echo "threshold{$c}_b_mv = $&error_b_mv"
end
.endc
