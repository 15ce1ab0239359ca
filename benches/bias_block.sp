birange-pa bias block, class-A DAC step from code 0 to code 8 in full mode

* two copies of the block, one at code 0 and one at code 8, each fed 10 uA into IREF
xcode0 iref0 v18 v18 0 0 0 0 vga0 vgb0 vgd0 vcas0 vcasd0 ibdrv0 vbn0 vbp0 vpa v18 0 bpa_bias
xcode8 iref8 v18 v18 v18 0 0 0 vga8 vgb8 vgd8 vcas8 vcasd8 ibdrv8 vbn8 vbp8 vpa v18 0 bpa_bias
iref0 v18 iref0 10u
iref8 v18 iref8 10u

* supplies
vpa vpa 0 {vdd}
v18 v18 0 {vdd18}

* vga read by two 2.5 um fingers of MA (1/48) under a cascode on the block's own vcas, like its replica
xload0 xa0 vga0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload8 xa8 vga8 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcasc0 da0 vcas0 xa0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xcasc8 da8 vcas8 xa8 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
vda0 vpa da0 0
vda8 vpa da8 0

* the other outputs on fixed resistors
rvgb0 vgb0 0 100k
rvgb8 vgb8 0 100k
ribdrv0 ibdrv0 0 10k
ribdrv8 ibdrv8 0 10k
rvbn0 v18 vbn0 1meg
rvbn8 v18 vbn8 1meg
rvbp0 vbp0 0 1meg
rvbp8 vbp8 0 1meg

.control
set num_threads=1
op
let i0_ua = i(vda0) * 1e6
let i8_ua = i(vda8) * 1e6
let dac_steps = (i8_ua - i0_ua) / 20
let vga8_v = v(vga8)
let xa8_v = v(xa8)
echo "i0_ua = $&i0_ua"
echo "i8_ua = $&i8_ua"
echo "vga8_v = $&vga8_v"
echo "xa8_v = $&xa8_v"
echo "dac_steps = $&dac_steps"
.endc
.end
