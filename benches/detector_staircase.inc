* detector staircase on the amplifier and its board, for detector.sp and detsettle.sp
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp

* amplifier on its board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
rload load 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls: code 8, full mode in the first run and back-off after the reset
.param full=1
ven enp 0 {vdd18}
ren enp en 1k
vmode modep 0 {vdd18*full}
rmode modep mode 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* input staircases, available power from 50 ohm
* Full mode steps -22, -14, -6 and 6 dBm and back-off -12, -4 and 6 dBm, level seconds a level.
* Each run starts from its own operating point, so no level waits for a mode edge.
venvf envf 0 pwl(0 0.0502 {level} 0.0502 {level+0.5e-9} 0.1262 {2*level} 0.1262 {2*level+0.5e-9} 0.3170
+ {3*level} 0.3170 {3*level+0.5e-9} 1.2619 {4*level} 1.2619)
venvb envb 0 pwl(0 0.1589 {level} 0.1589 {level+0.5e-9} 0.3991 {2*level} 0.3991 {2*level+0.5e-9} 1.2619
+ {3*level} 1.2619)
bsrc src 0 v = (v(envf) * {full} + v(envb) * (1 - {full})) * sin(1.1938052e10 * time)
rsrc src rfsrc 50

