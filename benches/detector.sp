birange-pa detector reading against output power
.param level=45e-9
.include $ROOT/benches/detector_staircase.inc

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
tran 10p 180n 0 10p
wrdata detector_full.dat v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
alterparam full=0
reset
save v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
tran 10p 135n 0 10p
wrdata detector_backoff.dat v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
.endc
.end
