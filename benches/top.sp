birange-pa whole IP self-test with the sequencer RTL
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp
.include $ROOT/benches/seq_cosim.sp

* amplifier and sequencer on the board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
XSEQ clk test en_pin mode_pin clo chi en mode pass result2 result1 result0 vdd18 vss bpa_seq_cosim
rload load 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* pins: full-mode transmission at code 8 when TEST rises at 60 ns
* The clock is the 13.824 MHz reference with 1 ns edges through 100 ohm.
vclk clkp 0 pulse(0 {vdd18} 5n 1n 1n 35.17n 72.338n)
rclk clkp clk 100
vtest testp 0 pwl(0 0 60n 0 61n {vdd18})
rtest testp test 1k
ven enp 0 {vdd18}
ren enp en_pin 1k
vmode modep 0 {vdd18}
rmode modep mode_pin 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* tester inputs on the result pins
cpass pass 0 2p
cr2 result2 0 2p
cr1 result1 0 2p
cr0 result0 0 2p

* 6 dBm available from 50 ohm
vsrc src 0 sin(0 1.262 1.9e9)
rsrc src rfsrc 50

.control
set num_threads=1
* Loosen the step control to keep the 1.6 us record inside its run budget.
option method=gear reltol=3e-3 trtol=20
save v(load) v(en) v(mode) v(clo) v(chi) v(pass) v(result2) v(result1) v(result0) v(xdut.vhold) v(xdut.vholdr) v(xdut.vcas) v(xdut.vcasd) v(xdut.xcmp.lo_a) v(xdut.xcmp.lo_b) v(xdut.xcmp.hi_a) v(xdut.xcmp.hi_b) i(v.xb.vspa)
tran 25p 1.65u 0 25p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata top.dat v(load) v(en) v(mode) v(clo) v(chi) v(pass) v(result2) v(result1) v(result0) v(xdut.vhold) v(xdut.vholdr) v(xdut.vcas) v(xdut.vcasd) v(xdut.xcmp.lo_a) v(xdut.xcmp.lo_b) v(xdut.xcmp.hi_a) v(xdut.xcmp.hi_b) i(v.xb.vspa)
.endc
.end
