birange-pa output stage block, class-A and class-B currents at one gate bias

* one stage biased on gA alone, one on gB alone, drvo terminated and rfout
* fed through the choke's resistance
XA drvoa rfouta vbias vgnd vcas 0 bpa_out
XB drvob rfoutb vgnd vbias vcas 0 bpa_out
rdrva drvoa 0 50
rdrvb drvob 0 50
rchokea vpaa rfouta 1
rchokeb vpab rfoutb 1

* supplies and biases from dividers
vpaa vpaa 0 {vdd}
vpab vpab 0 {vdd}
v18 v18 0 {vdd18}
rb1 v18 vbias 5k
rb2 vbias 0 4.5k
rgnd vgnd 0 1k
vcs vcsp 0 {vdd}
rcs1 vcsp vcas 10k
rcs2 vcas 0 15k

.control
set num_threads=1
op
let ia_ma = -i(vpaa) * 1000
let ib_ma = -i(vpab) * 1000
let ratio_ba = ib_ma / ia_ma
echo "ia_ma = $&ia_ma"
echo "ib_ma = $&ib_ma"
echo "ratio_ba = $&ratio_ba"
.endc
.end
