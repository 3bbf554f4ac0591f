Quantizer: summer, ladder, two comparator banks and the decision latches
.include ../cells/quantizer.spice

* Supply the block, and the bias block on its own supply, so that vdd reads the quantizer alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
xbias ibias vbp vbn vcmlo vddb 0 bias
vrefp vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vrefn vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 100

* Drive the clock and the phases
* p1 and p2 are high for 47.5 ns with 2.5 ns gaps, and latch is high for 2 ns
* in each gap. clk leads both phases by 0.2 ns, as through clockgen, so it is
* low in the gap after p1 and high in the gap after p2. The first half period
* (p2) only zeroes bank A and is not judged.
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

* Drive the sum inputs
* Each input takes one value a sample, changed 1 ns into the phase. A side is
* vcm plus or minus half the differential value, through 1 kOhm. Odd samples
* go to set A and even ones to set B. Samples 1 to 8 (X of +-0.5 V and 0) give
* gain and memory, 9 to 12 put X on either side of each threshold, 13 to 16
* check the sign of x1, x2 and w3 in both sets, and 17 and 18 add all four.
* From sample 19 on only x moves, driven by the threshold search below.
vincm incm 0 {vcm}
vxp xp_s incm pwl(0 0 51n 0 51.15n 0.25 101n 0.25 101.15n 0 151n 0 151.15n -0.25 201n -0.25 201.15n 0 301n 0 301.15n 0.25 351n 0.25 351.15n 0 401n 0 401.15n -0.25 451n -0.25 451.15n 0.35 501n 0.35 501.15n -0.35 551n -0.35 551.15n -0.05 601n -0.05 601.15n 0.05 651n 0.05 651.15n 0 851n 0 851.15n 0.2 951n 0.2 951.15n 0)
bsearchp xp_t xp_s v=0.5*v(search)
rxp xp_t xp 1k
vxn xn_s incm pwl(0 0 51n 0 51.15n -0.25 101n -0.25 101.15n 0 151n 0 151.15n 0.25 201n 0.25 201.15n 0 301n 0 301.15n -0.25 351n -0.25 351.15n 0 401n 0 401.15n 0.25 451n 0.25 451.15n -0.35 501n -0.35 501.15n 0.35 551n 0.35 551.15n 0.05 601n 0.05 601.15n -0.05 651n -0.05 651.15n 0 851n 0 851.15n -0.2 951n -0.2 951.15n 0)
bsearchn xn_t xn_s v=-0.5*v(search)
rxn xn_t xn 1k
vx1p x1p_s incm pwl(0 0 651n 0 651.15n 0.15 701n 0.15 701.15n 0 851n 0 851.15n 0.1 951n 0.1 951.15n 0)
rx1p x1p_s x1p 1k
vx1n x1n_s incm pwl(0 0 651n 0 651.15n -0.15 701n -0.15 701.15n 0 851n 0 851.15n -0.1 951n -0.1 951.15n 0)
rx1n x1n_s x1n 1k
vx2p x2p_s incm pwl(0 0 701n 0 701.15n -0.15 751n -0.15 751.15n 0 851n 0 851.15n 0.1 951n 0.1 951.15n 0)
rx2p x2p_s x2p 1k
vx2n x2n_s incm pwl(0 0 701n 0 701.15n 0.15 751n 0.15 751.15n 0 851n 0 851.15n -0.1 951n -0.1 951.15n 0)
rx2n x2n_s x2n 1k
vw3p w3p_s incm pwl(0 0 751n 0 751.15n 0.15 851n 0.15 851.15n -0.05 901n -0.05 901.15n 0.15 951n 0.15 951.15n 0)
rw3p w3p_s w3p 1k
vw3n w3n_s incm pwl(0 0 751n 0 751.15n -0.15 851n -0.15 851.15n 0.05 901n 0.05 901.15n -0.15 951n -0.15 951.15n 0)
rw3n w3n_s w3n 1k

* Search each comparator's threshold referred to V, from sample 19 on
* Comparator c is searched in round c (800 ns from 951 ns + 800 ns c), set A
* and set B side by side on alternate samples. Each set starts at the ideal
* threshold (-0.6, -0.2, 0.2, 0.6 V) and takes eight successive-approximation
* steps of 256 mV down to 2 mV, each applied after a decision in a 10 ns
* window while the other set tracks. The last step leaves the accumulator at
* the threshold error within 2 mV, over a range of 510 mV either way, which
* mismatch samples need.
* The sources and accumulators are bench stimulus, outside the quantizer.
vselect select 0 pulse(0 1 951n 150p 150p 49.7n 100n)
vwindowa windowa 0 pulse(0 1 1005n 100p 100p 10n 100n)
vwindowb windowb 0 pulse(0 1 1055n 100p 100p 10n 100n)
venable0a enable0a 0 pwl(0 0 951n 0 951.1n 1 1751n 1 1751.1n 0)
venable0b enable0b 0 pwl(0 0 1001n 0 1001.1n 1 1801n 1 1801.1n 0)
venable1a enable1a 0 pwl(0 0 1751n 0 1751.1n 1 2551n 1 2551.1n 0)
venable1b enable1b 0 pwl(0 0 1801n 0 1801.1n 1 2601n 1 2601.1n 0)
venable2a enable2a 0 pwl(0 0 2551n 0 2551.1n 1 3351n 1 3351.1n 0)
venable2b enable2b 0 pwl(0 0 2601n 0 2601.1n 1 3401n 1 3401.1n 0)
venable3a enable3a 0 pwl(0 0 3351n 0 3351.1n 1 4151n 1 4151.1n 0)
venable3b enable3b 0 pwl(0 0 3401n 0 3401.1n 1 4201n 1 4201.1n 0)

* Accumulate the steps in an ideal 1 nF integrator per comparator and set
bstep0a 0 acc0a i=0.0265 * v(windowa) * v(enable0a) * exp(-0.693147 * (time - 1005e-9) / 100e-9)
+ * (v(t0) > {vdd / 2} ? -1 : 1)
cacc0a acc0a 0 1n
racc0a acc0a 0 1e12
bstep0b 0 acc0b i=0.0265 * v(windowb) * v(enable0b) * exp(-0.693147 * (time - 1055e-9) / 100e-9)
+ * (v(t0) > {vdd / 2} ? -1 : 1)
cacc0b acc0b 0 1n
racc0b acc0b 0 1e12
bstep1a 0 acc1a i=0.0265 * v(windowa) * v(enable1a) * exp(-0.693147 * (time - 1805e-9) / 100e-9)
+ * (v(t1) > {vdd / 2} ? -1 : 1)
cacc1a acc1a 0 1n
racc1a acc1a 0 1e12
bstep1b 0 acc1b i=0.0265 * v(windowb) * v(enable1b) * exp(-0.693147 * (time - 1855e-9) / 100e-9)
+ * (v(t1) > {vdd / 2} ? -1 : 1)
cacc1b acc1b 0 1n
racc1b acc1b 0 1e12
bstep2a 0 acc2a i=0.0265 * v(windowa) * v(enable2a) * exp(-0.693147 * (time - 2605e-9) / 100e-9)
+ * (v(t2) > {vdd / 2} ? -1 : 1)
cacc2a acc2a 0 1n
racc2a acc2a 0 1e12
bstep2b 0 acc2b i=0.0265 * v(windowb) * v(enable2b) * exp(-0.693147 * (time - 2655e-9) / 100e-9)
+ * (v(t2) > {vdd / 2} ? -1 : 1)
cacc2b acc2b 0 1n
racc2b acc2b 0 1e12
bstep3a 0 acc3a i=0.0265 * v(windowa) * v(enable3a) * exp(-0.693147 * (time - 3405e-9) / 100e-9)
+ * (v(t3) > {vdd / 2} ? -1 : 1)
cacc3a acc3a 0 1n
racc3a acc3a 0 1e12
bstep3b 0 acc3b i=0.0265 * v(windowb) * v(enable3b) * exp(-0.693147 * (time - 3455e-9) / 100e-9)
+ * (v(t3) > {vdd / 2} ? -1 : 1)
cacc3b acc3b 0 1n
racc3b acc3b 0 1e12

* Drive x from the accumulator of the set that tracks
bsearch search 0 v=v(select) * (v(enable0a) * (-0.6 + v(acc0a)) + v(enable1a) * (-0.2 + v(acc1a))
+ + v(enable2a) * (0.2 + v(acc2a)) + v(enable3a) * (0.6 + v(acc3a)))
+ + (1 - v(select)) * (v(enable0b) * (-0.6 + v(acc0b)) + v(enable1b) * (-0.2 + v(acc1b))
+ + v(enable2b) * (0.2 + v(acc2b)) + v(enable3b) * (0.6 + v(acc3b)))

* Quantizer
xq xp xn x1p x1n x2p x2n w3p w3n vcm vrefp vrefn vbn clk latch p1 p1b p2 p2b t0 t1 t2 t3 vdd 0 quantizer

* Load every code line with the logic that follows
ct0 t0 0 30f
ct1 t1 0 30f
ct2 t2 0 30f
ct3 t3 0 30f

.option method=gear reltol=1e-4

.control
save v(vdd) i(vdd) v(latch) v(t0) v(t1) v(t2) v(t3) v(xq.rh2) v(xq.rh1) v(xq.rl1) v(xq.rl2) i(vrefp) v(vcm)
+ v(xq.sap) v(xq.san) v(xq.sbp) v(xq.sbn) v(xq.xcmpa3.pa) v(xq.xcmpa3.pb) v(xq.xcmpa3.ptail)
+ v(xq.xcmpa3.gp) v(xq.xcmpa3.gn)
+ v(search) v(acc0a) v(acc0b) v(acc1a) v(acc1b) v(acc2a) v(acc2b) v(acc3a) v(acc3b)
* Start from zero. With mismatch the latches can have no operating point that
* ngspice finds, even by its transient fallback, and the first half period
* (p2) is not judged anyway. A 200 ps maximum step moves a threshold by at
* most one search step against 50 ps, at about a third of the CPU.
tran 20p 4200n 0 200p uic
rusage time

* Set the logic threshold
let half = v(vdd)[0] / 2

* Measure the decision delay, latch rising to the code, in every search
* Each round searches one comparator in both banks with inputs that end
* within 2 mV of its threshold, so these are the slowest decisions. A
* decision that repeats the last one leaves the code line still and is
* skipped.
let delay_ns = 0
let toggles = 0
foreach c 0 1 2 3
  let j = 0
  while j < 16
    let tlatch = 997.875e-9 + 800e-9 * $c + 50e-9 * j
    let crossing = 0
    meas tran crossing when v(t{$c})=$&half cross=1 td=$&tlatch
    if crossing > tlatch
      if crossing < tlatch + 5e-9
        let delay_ns = max(delay_ns, (crossing - tlatch) * 1e9)
        let toggles = toggles + 1
      end
    end
    let j = j + 1
  end
end

* Read the held sum of the set that holds, just before each latch edge
* Even samples are set B's, odd ones set A's.
let suma = v(xq.sap) - v(xq.san)
let sumb = v(xq.sbp) - v(xq.sbn)
meas tran held0 find sumb at=47.75n
meas tran held1 find suma at=97.75n
meas tran held2 find sumb at=147.75n
meas tran held3 find suma at=197.75n
meas tran held4 find sumb at=247.75n
meas tran held5 find suma at=297.75n
meas tran held6 find sumb at=347.75n
meas tran held7 find suma at=397.75n
meas tran held8 find sumb at=447.75n

* Solve for gain and memory
* The held sum is v[k] = g V[k] + m v[k-1]. Samples 2 and 4 have V = 0 and
* give m, samples 1 and 3 (set A) and 6 and 8 (set B) have V = +-0.5 and give g.
* Samples 5 and 7 of set A have V = 0 too, so memory_set is what a set keeps
* of its own last sample.
let memory = (held2 - held4) / (held1 - held3)
let memory_set = (held5 - held7) / (held3 - held5)
let gain_a = ((held1 - held3) - memory * (held0 - held2)) / 1.0
let gain_b = ((held6 - held8) - memory * (held5 - held7)) / 1.0
let gain = (gain_a + gain_b) / 2

* Read the ladder taps and current
meas tran vh2 find v(xq.rh2) at=90n
meas tran vh1 find v(xq.rh1) at=90n
meas tran vl1 find v(xq.rl1) at=90n
meas tran vl2 find v(xq.rl2) at=90n
meas tran iref find i(vrefp) at=90n
let ladder_gain = (vh1 - vl1) / 0.2
let ladder_gain_outer = (vh2 - vl2) / 0.6
let gain_error_pct = 100 * (gain / ladder_gain - 1)
let ladder_ua = -iref * 1e6

* Read the common mode of each set against the middle of the taps
* Samples 1 (set A) and 6 (set B) hold V = +0.5 V; the summing nodes
* are the inputs of the comparators' capacitors.
let summode_a = (v(xq.sap) + v(xq.san)) / 2
let summode_b = (v(xq.sbp) + v(xq.sbn)) / 2
meas tran cm_a find summode_a at=97.75n
meas tran cm_b find summode_b at=347.75n
let tap_middle = (vh1 + vl1) / 2
let input_cm_a_mv = (cm_a - tap_middle) * 1e3
let input_cm_b_mv = (cm_b - tap_middle) * 1e3

* Read the preamplifier of comparator 3 in bank A while it zeroes
* The gate sits on the output then, so the output common mode is the input's too.
let outmode = (v(xq.xcmpa3.pa) + v(xq.xcmpa3.pb)) / 2
meas tran preamp_out find outmode at=145n
meas tran preamp_tail find v(xq.xcmpa3.ptail) at=145n

* Average the supply power over the judged samples
meas tran isupply avg i(vdd) from=50n to=950n
let supply_uw = -isupply * v(vdd)[0] * 1e6

* Print the analog figures
echo "gain = $&gain"
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "memory = $&memory"
echo "memory_set = $&memory_set"
echo "ladder_gain = $&ladder_gain"
echo "ladder_gain_outer = $&ladder_gain_outer"
echo "gain_error_pct = $&gain_error_pct"
echo "input_cm_a_mv = $&input_cm_a_mv"
echo "input_cm_b_mv = $&input_cm_b_mv"
echo "preamp_out_v = $&preamp_out"
echo "preamp_tail_v = $&preamp_tail"
if toggles > 0
  echo "delay_ns = $&delay_ns"
  echo "delay_decisions = $&toggles"
else
  echo "no code line toggled after a search decision, no delay"
end
echo "ladder_ua = $&ladder_ua"
echo "supply_uw = $&supply_uw"

* Read the threshold errors after the last step of each search
* This comes before linearize, which leaves only the code bits in the plot.
let worst = 0
foreach c 0 1 2 3
  meas tran error_a find v(acc{$c}a) at=4190n
  meas tran error_b find v(acc{$c}b) at=4190n
  let error_a_mv = error_a * 1e3
  let error_b_mv = error_b * 1e3
  let larger_mv = error_a_mv * (abs(error_a_mv) ge abs(error_b_mv)) + error_b_mv * (abs(error_a_mv) lt abs(error_b_mv))
  echo "threshold{$c}_a_mv = $&error_a_mv"
  echo "threshold{$c}_b_mv = $&error_b_mv"
  echo "threshold{$c}_mv = $&larger_mv"
  let worst = max(worst, abs(larger_mv))
end
echo "threshold_worst_mv = $&worst"

* Sample the code 20 ns after each decision on a 20 ps grid
set threshold = "$&half"
linearize v(t0) v(t1) v(t2) v(t3)
compose expected values 3 2 1 2 2 3 2 1 4 0 2 2 3 1 3 1 4 3
let correct = 0
let k = 1
while k <= 18
  let index = (50n * (k + 1) + 20n) / 20p
  let code = (v(t0)[index] gt $threshold) + (v(t1)[index] gt $threshold) + (v(t2)[index] gt $threshold) + (v(t3)[index] gt $threshold)
  let wanted = expected[k - 1]
  let correct = correct + (code eq wanted)
  echo "sample $&k code $&code expected $&wanted"
  let k = k + 1
end
let errors = 18 - correct
echo "code_errors = $&errors"

.endc

.end
