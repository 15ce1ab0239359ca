* detcell: bpa_det alone on a driven drain, staircase and steps

* supplies
VDDB vdd18 0 {vdd18}
VDDD vdd18d 0 {vdd18}

* bias lines as bpa_bias makes them
IBN vdd18 vbn 10u
RBN vdd18 vbn 10meg
XNBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp 0 10u
RBP vbp 0 10meg
XPBP vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain drive
* Amplitudes are sqrt(2 x 40 ohm x P x 1.12) for 7, 17, off, 3, 10, 12.5, 15 and 18.5 dBm,
* then 7 dBm twice more with a 20% second harmonic in phase and in antiphase with the peak.
.param f0=1.9e9
.param a3=0.4233 a7=0.6700 a10=0.9466 a125=1.2623 a15=1.6833 a17=2.1188 a185=2.5173
VAMP amp 0 pwl(0 0 300n 0 301n {a7} 700n {a7} 701n {a17} 1100n {a17} 1101n 0
+ 1400n 0 1401n {a3} 1700n {a3} 1701n {a10} 2000n {a10} 2001n {a125} 2300n {a125}
+ 2301n {a15} 2600n {a15} 2601n {a185} 2900n {a185} 2901n {a7} 3500n {a7})
VH2 h2 0 pwl(0 0 2900n 0 2901n {0.2*a7} 3200n {0.2*a7} 3201n {-0.2*a7} 3500n {-0.2*a7})
VDC dc 0 {vdd-0.2}
BRF src dc v = v(amp)*sin(2*pi*f0*time) - v(h2)*cos(4*pi*f0*time)
RSRC src rfout 20

* device under test, loaded by the comparator and the tester
XDET rfout vbn vdet vdetr vhold vholdr vdd18d 0 0 bpa_det
XCMP vhold vholdr vbn vbp clo chi vdd18 0 bpa_cmp
CPIN vdet 0 50p
CPINR vdetr 0 50p
CCLO clo 0 5f
CCHI chi 0 5f

* second copy for the drain load at 1.9 GHz
VAC rfac 0 dc {vdd-0.2} ac 1
XDAC rfac vbn dac1 dac2 dac3 dac4 vdd18 0 0 bpa_det

.tran 20p 3500n 0 20p

.control
save v(vhold) v(vholdr) v(vdd18d) v(vbn) v(clo) v(chi) i(vddd) i(vac) v(xdet.g) v(xdet.gr) v(xdet.vb)
echo "detcell: staircase transient"
run
let rd = v(vhold) - v(vholdr)

* read each level over its last 100 ns
meas tran r7 avg rd from=600n to=700n
meas tran r17 avg rd from=1000n to=1100n
meas tran roff avg rd from=1300n to=1400n
meas tran r3 avg rd from=1600n to=1700n
meas tran r10 avg rd from=1900n to=2000n
meas tran r125 avg rd from=2200n to=2300n
meas tran r15 avg rd from=2500n to=2600n
meas tran r185 avg rd from=2800n to=2900n
meas tran r7a avg rd from=3100n to=3200n
meas tran r7o avg rd from=3400n to=3500n
let mv = 1000*roff
echo "reading_mv_off = $&mv"
let mv = 1000*r3
echo "reading_mv_3 = $&mv"
let mv = 1000*r7
echo "reading_mv_7 = $&mv"
let mv = 1000*r10
echo "reading_mv_10 = $&mv"
let mv = 1000*r125
echo "reading_mv_12p5 = $&mv"
let mv = 1000*r15
echo "reading_mv_15 = $&mv"
let mv = 1000*r17
echo "reading_mv_17 = $&mv"
let mv = 1000*r185
echo "reading_mv_18p5 = $&mv"

* steps against the thresholds that this run places
meas tran t_on when rd=r3 rise=1 from=300n
meas tran t_up when rd=r125 rise=1 from=700n
meas tran t_down when rd=r3 fall=1 from=1100n
let t_off_to_7_ns = (t_on - 300n)*1e9
let t_7_to_17_ns = (t_up - 700n)*1e9
let t_17_to_off_ns = (t_down - 1100n)*1e9
let settle_ns = max(max(t_off_to_7_ns, t_7_to_17_ns), t_17_to_off_ns)
echo "t_off_to_7_ns = $&t_off_to_7_ns"
echo "t_7_to_17_ns = $&t_7_to_17_ns"
echo "t_17_to_off_ns = $&t_17_to_off_ns"
echo "settle_ns = $&settle_ns"

* second harmonic, local law slope from 3 and 10 dBm
let slope_db = 7/ln(r10/r3)
let h2_aligned_db = slope_db*ln(r7a/r7)
let h2_opposed_db = slope_db*ln(r7o/r7)
let h2_err_db = max(abs(h2_aligned_db), abs(h2_opposed_db))
echo "h2_aligned_db = $&h2_aligned_db"
echo "h2_opposed_db = $&h2_opposed_db"
echo "h2_err_db = $&h2_err_db"

* thin-oxide stress of every detector device
let vgs_main = v(xdet.g) - v(vhold)
let vgd_main = v(xdet.g) - v(vdd18d)
let vgd_replica = v(xdet.gr) - v(vdd18d)
let vgd_sink = v(vbn) - v(vhold)
let vgd_bias = v(vbn) - v(xdet.vb)
meas tran vgs_hi max vgs_main
meas tran vgs_lo min vgs_main
meas tran vgd_hi max vgd_main
meas tran vgd_lo min vgd_main
meas tran vgdr_lo min vgd_replica
meas tran vsink_lo min vgd_sink
meas tran vbias_lo min vgd_bias
let vox = max(max(abs(vgs_hi), abs(vgs_lo)), max(abs(vgd_hi), abs(vgd_lo)))
let vox = max(vox, max(abs(vgdr_lo), max(abs(vsink_lo), abs(vbias_lo))))
let vox_det_v = max(vox, v(vbn)[0])
echo "vox_det_v = $&vox_det_v"

* supply current of bpa_det
meas tran idd_off avg i(vddd) from=200n to=300n
meas tran idd_full avg i(vddd) from=2800n to=2900n
let idd_det_ua = 1e6*max(abs(idd_off), abs(idd_full))
echo "idd_det_ua = $&idd_det_ua"

* window at off, 7 and 17 dBm
meas tran clo_off find v(clo) at=300n
meas tran chi_off find v(chi) at=300n
meas tran clo_7 find v(clo) at=700n
meas tran chi_7 find v(chi) at=700n
meas tran clo_17 find v(clo) at=1100n
meas tran chi_17 find v(chi) at=1100n
let window_ok = (clo_off lt 0.3) and (chi_off lt 0.3) and (clo_7 gt 1.5) and (chi_7 lt 0.3) and (clo_17 gt 1.5) and (chi_17 gt 1.5)
echo "window_ok = $&window_ok"

* drain load at 1.9 GHz
echo "detcell: load at 1.9 GHz"
ac lin 1 1.9e9 1.9e9
let c_rfout_pf = -1e12*imag(i(vac))/(2*pi*1.9e9)
echo "c_rfout_pf = $&c_rfout_pf"
.endc
.end
