clockgen: phases, latch clock, reset and DAC driver on transistors

* supplies, one for each block so that their currents read apart
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}

* clock: 10 MHz, 200 ps edges, rising at 10 ns
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
rclk clks clk 200

* reset held low until 140 ns, so that the phases are seen running in reset
vrst rsts 0 pwl(0 0 140n 0 140.2n {vdd})
rrst rsts rst_n 1k

* thermometer code as the comparator latches leave it
* t2 sets in the gap after p1 at 261 ns. t1 clears at 285 ns while p2d is
* high, which a late decision would do, to exercise the hi/lo interlock.
vt0 t0s 0 {vdd}
rt0 t0s t0 1k
vt1 t1s 0 pwl(0 {vdd} 285n {vdd} 285.2n 0)
rt1 t1s t1 1k
vt2 t2s 0 pwl(0 0 261n 0 261.2n {vdd})
rt2 t2s t2 1k
vt3 t3s 0 0
rt3 t3s t3 1k

* Start Newton from gmin stepping. A plain first iteration on the long
* phase loop returns NaN under PSP, and every fallback then starts from it.
.option noopiter

xclock clk rst_n p1 p1b p2 p2b p1d p1db p2d p2db latch rst rstb vddc 0 clockgen

xdac t0 t1 t2 t3 p1d p2d
+ ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3
+ vddd 0 dac_driver

* phase loads: switch gates and wiring
xwp1 p1 0 cparasitic c=250f
xwp1b p1b 0 cparasitic c=250f
xwp2 p2 0 cparasitic c=250f
xwp2b p2b 0 cparasitic c=250f
xwp1d p1d 0 cparasitic c=450f
xwp1db p1db 0 cparasitic c=450f
xwp2d p2d 0 cparasitic c=450f
xwp2db p2db 0 cparasitic c=450f
* four comparator tails and precharge devices
xwlatch latch 0 cparasitic c=60f
* reset switches of three integrators
xwrst rst 0 cparasitic c=100f
xwrstb rstb 0 cparasitic c=100f

* estimated wiring of the modulator's top level, on top of the gates above
xwirep1 p1 0 cparasitic c=100f
xwirep1b p1b 0 cparasitic c=100f
xwirep2 p2 0 cparasitic c=100f
xwirep2b p2b 0 cparasitic c=100f
xwirep1d p1d 0 cparasitic c=100f
xwirep1db p1db 0 cparasitic c=100f
xwirep2d p2d 0 cparasitic c=100f
xwirep2db p2db 0 cparasitic c=100f
xwirelatch latch 0 cparasitic c=100f
xwirerst rst 0 cparasitic c=50f
xwirerstb rstb 0 cparasitic c=50f

* DAC switch gates, 20 fF on every driver output, and 20 fF of wiring
.subckt dacload n0 n1 n2 n3
xw0 n0 0 cparasitic c=20f
xw1 n1 0 cparasitic c=20f
xw2 n2 0 cparasitic c=20f
xw3 n3 0 cparasitic c=20f
xwire0 n0 0 cparasitic c=20f
xwire1 n1 0 cparasitic c=20f
xwire2 n2 0 cparasitic c=20f
xwire3 n3 0 cparasitic c=20f
.ends dacload
xlahi ahi0 ahi1 ahi2 ahi3 dacload
xlahib ahib0 ahib1 ahib2 ahib3 dacload
xlalo alo0 alo1 alo2 alo3 dacload
xlalob alob0 alob1 alob2 alob3 dacload
xlbhi bhi0 bhi1 bhi2 bhi3 dacload
xlbhib bhib0 bhib1 bhib2 bhib3 dacload
xlblo blo0 blo1 blo2 blo3 dacload
xlblob blob0 blob1 blob2 blob3 dacload

.control
set num_threads=1
save v(clk) v(rst_n) v(vddc) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db) v(p2d) v(p2db)
+ v(latch) v(rst) v(rstb) i(vddc) i(vddd)
+ v(ahi0) v(ahi1) v(ahi2) v(ahi3) v(ahib0) v(ahib1) v(ahib2) v(ahib3)
+ v(alo0) v(alo1) v(alo2) v(alo3) v(alob0) v(alob1) v(alob2) v(alob3)
+ v(bhi0) v(bhi1) v(bhi2) v(bhi3) v(bhib0) v(bhib1) v(bhib2) v(bhib3)
+ v(blo0) v(blo1) v(blo2) v(blo3) v(blob0) v(blob1) v(blob2) v(blob3)
tran 0.1n 330n

let supply = mean(v(vddc))
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* gaps, p1 falling at 260 ns and p2 falling at 310 ns
meas tran gap12 trig v(p1) val=$&half fall=1 td=250n targ v(p2) val=$&half rise=1 td=250n
meas tran gap21 trig v(p2) val=$&half fall=1 td=300n targ v(p1) val=$&half rise=1 td=300n
let gap_ns = 1e9*min(vecmin(gap12), vecmin(gap21))
let gap_max_ns = 1e9*max(vecmax(gap12), vecmax(gap21))

* bottom-plate delay, and margin before the other phase rises
meas tran bpd1 trig v(p1) val=$&half fall=1 td=250n targ v(p1d) val=$&half fall=1 td=250n
meas tran bpd2 trig v(p2) val=$&half fall=1 td=300n targ v(p2d) val=$&half fall=1 td=300n
let bpd_ns = 1e9*bpd1
let bpd2_ns = 1e9*bpd2
meas tran pdm1 trig v(p1d) val=$&half fall=1 td=250n targ v(p2) val=$&half rise=1 td=250n
meas tran pdm2 trig v(p2d) val=$&half fall=1 td=300n targ v(p1) val=$&half rise=1 td=300n
let bottom_margin_ns = 1e9*min(vecmin(pdm1), vecmin(pdm2))

* integration window, each delayed phase rising to its phase falling
meas tran int2 trig v(p2d) val=$&half rise=1 td=250n targ v(p2) val=$&half fall=1 td=250n
meas tran int1 trig v(p1d) val=$&half rise=1 td=200n targ v(p1) val=$&half fall=1 td=200n
let integration_ns = 1e9*min(int1, int2)

* latch window in both gaps
meas tran latch12 trig v(latch) val=$&half rise=1 td=250n targ v(latch) val=$&half fall=1 td=250n
meas tran latch21 trig v(latch) val=$&half rise=1 td=300n targ v(latch) val=$&half fall=1 td=300n
let latch_ns = 1e9*min(vecmin(latch12), vecmin(latch21))
meas tran lat_after1 trig v(p1) val=$&half fall=1 td=250n targ v(latch) val=$&half rise=1 td=250n
meas tran lat_after2 trig v(p2) val=$&half fall=1 td=300n targ v(latch) val=$&half rise=1 td=300n
meas tran lat_before1 trig v(latch) val=$&half fall=1 td=250n targ v(p2) val=$&half rise=1 td=250n
meas tran lat_before2 trig v(latch) val=$&half fall=1 td=300n targ v(p1) val=$&half rise=1 td=300n
let latch_after_ns = 1e9*min(vecmin(lat_after1), vecmin(lat_after2))
let latch_before_ns = 1e9*min(vecmin(lat_before1), vecmin(lat_before2))

* skew of each complement against its phase, both edges
let skew = 0
foreach phase p1 p2 p1d p2d
  meas tran sk_rise trig v($phase) val=$&half rise=1 td=200n targ v({$phase}b) val=$&half fall=1 td=200n
  meas tran sk_fall trig v($phase) val=$&half fall=1 td=200n targ v({$phase}b) val=$&half rise=1 td=200n
  let skew = max(skew, max(abs(sk_rise), abs(sk_fall)))
end
let skew_ps = 1e12*skew

* slowest 10-90% edge of each group of outputs
let edge_phase_ns = 0
foreach out p1 p1b p2 p2b
  meas tran tr trig v($out) val=$&low rise=1 td=200n targ v($out) val=$&high rise=1 td=200n
  meas tran tf trig v($out) val=$&high fall=1 td=200n targ v($out) val=$&low fall=1 td=200n
  let edge_phase_ns = max(edge_phase_ns, 1e9*max(tr, tf))
end
let edge_bottom_ns = 0
foreach out p1d p1db p2d p2db
  meas tran tr trig v($out) val=$&low rise=1 td=200n targ v($out) val=$&high rise=1 td=200n
  meas tran tf trig v($out) val=$&high fall=1 td=200n targ v($out) val=$&low fall=1 td=200n
  let edge_bottom_ns = max(edge_bottom_ns, 1e9*max(tr, tf))
end
meas tran tr trig v(latch) val=$&low rise=1 td=200n targ v(latch) val=$&high rise=1 td=200n
meas tran tf trig v(latch) val=$&high fall=1 td=200n targ v(latch) val=$&low fall=1 td=200n
let edge_latch_ns = 1e9*max(tr, tf)
meas tran tr trig v(rst) val=$&high fall=1 td=100n targ v(rst) val=$&low fall=1 td=100n
meas tran tf trig v(rstb) val=$&low rise=1 td=100n targ v(rstb) val=$&high rise=1 td=100n
let edge_reset_ns = 1e9*max(tr, tf)

* overlap: the higher of the two lines' lower level, worst over the run
let ov12 = 0.5*(v(p1) + v(p2) - abs(v(p1) - v(p2)))
let ov12d = 0.5*(v(p1d) + v(p2d) - abs(v(p1d) - v(p2d)))
let ov1d2 = 0.5*(v(p1d) + v(p2) - abs(v(p1d) - v(p2)))
let ov2d1 = 0.5*(v(p2d) + v(p1) - abs(v(p2d) - v(p1)))
let phase_overlap_v = max(vecmax(ov12), max(vecmax(ov12d), max(vecmax(ov1d2), vecmax(ov2d1))))

* reset: rst high and phases running while rst_n is low
meas tran rst_in find v(rst) at=100n
meas tran rstb_in find v(rstb) at=100n
meas tran rst_out find v(rst) at=200n
meas tran rstb_out find v(rstb) at=200n
meas tran p1_in_reset when v(p1)=$&half rise=1 td=100n
let reset_errors = (rst_in lt high) + (rstb_in gt low) + (rst_out gt low) + (rstb_out lt high) + (p1_in_reset gt 140n)

* DAC driver levels: path B at 250 ns, path A at 280 ns and after t1 clears at 300 ns
* Each level is the mean over 1 ns around its time.
let at250 = (time ge 249.5n)*(time le 250.5n)
let at280 = (time ge 279.5n)*(time le 280.5n)
let at300 = (time ge 299.5n)*(time le 300.5n)
let dac_errors = 0
foreach out bhi0 bhi1 bhib2 bhib3 blo2 blo3 blob0 blob1 ahib0 ahib1 ahib2 ahib3 alob0 alob1 alob2 alob3
  let dac_errors = dac_errors + (mean(v($out)*at250)/mean(at250) lt high)
end
foreach out bhi2 bhi3 bhib0 bhib1 blo0 blo1 blob2 blob3 ahi0 ahi1 ahi2 ahi3 alo0 alo1 alo2 alo3
  let dac_errors = dac_errors + (mean(v($out)*at250)/mean(at250) gt low)
end
foreach out ahi0 ahi1 ahi2 ahib3 alo3 alob0 alob1 alob2 bhib0 bhib1 bhib2 bhib3 blob0 blob1 blob2 blob3
  let dac_errors = dac_errors + (mean(v($out)*at280)/mean(at280) lt high)
end
foreach out ahi3 ahib0 ahib1 ahib2 alo0 alo1 alo2 alob3 bhi0 bhi1 bhi2 bhi3 blo0 blo1 blo2 blo3
  let dac_errors = dac_errors + (mean(v($out)*at280)/mean(at280) gt low)
end
foreach out ahi0 ahi2 ahib1 ahib3 alo1 alo3 alob0 alob2
  let dac_errors = dac_errors + (mean(v($out)*at300)/mean(at300) lt high)
end
foreach out ahi1 ahi3 ahib0 ahib2 alo0 alo2 alob1 alob3
  let dac_errors = dac_errors + (mean(v($out)*at300)/mean(at300) gt low)
end

* DAC switching after p2d rises, hi and lo paths
meas tran dac_hi trig v(p2d) val=$&half rise=1 td=250n targ v(ahi0) val=$&half rise=1 td=250n
meas tran dac_lo trig v(p2d) val=$&half rise=1 td=250n targ v(alob3) val=$&half fall=1 td=250n
let dac_delay_ns = 1e9*max(dac_hi, dac_lo)

* DAC short: hi with lob on the n side, hib with lo on the p side, as gate drive
let dac_overlap = 0
foreach path a b
  foreach k 0 1 2 3
    let nhi = v({$path}hi{$k})
    let nlob = supply - v({$path}lob{$k})
    let phib = supply - v({$path}hib{$k})
    let plo = v({$path}lo{$k})
    let nside = 0.5*(nhi + nlob - abs(nhi - nlob))
    let pside = 0.5*(phib + plo - abs(phib - plo))
    let dac_overlap = max(dac_overlap, max(vecmax(nside), vecmax(pside)))
  end
end
let dac_overlap_v = dac_overlap

* supply current over the measured period
meas tran iclock avg i(vddc) from=200n to=300n
meas tran idac avg i(vddd) from=200n to=300n
let clock_ua = -1e6*iclock
let dac_ua = -1e6*idac
let supply_ua = clock_ua + dac_ua
let power_uw = supply*supply_ua

print gap_ns gap_max_ns bpd_ns bpd2_ns bottom_margin_ns integration_ns
print latch_ns latch_after_ns latch_before_ns
print skew_ps edge_phase_ns edge_bottom_ns edge_latch_ns edge_reset_ns
print phase_overlap_v
print reset_errors dac_errors dac_delay_ns dac_overlap_v
print clock_ua dac_ua supply_ua power_uw
.endc

.end
