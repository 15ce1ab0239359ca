birange-pa S-parameters in both modes, no drive
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp
.csparam vdd18_cs = {vdd18}

* amplifier on its board between two 50 ohm ports
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
vport1 rfsrc 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls, set per sweep below
ven enp 0 {vdd18}
ren enp en 1k
vmode modep 0 {vdd18}
rmode modep mode 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
vb2 b2p 0 0
rb2 b2p b2 1k
vb1 b1p 0 0
rb1 b1p b1 1k
vb0 b0p 0 0
rb0 b0p b0 1k
cclo clo 0 5f
cchi chi 0 5f

.control
set num_threads=1
let Rbase = 50

* Sweep both modes at codes 8, 0 and 15, then again on the robustness package:
* every bond and package inductance raised by half and the substrate link halved.
foreach robust 0 1
  set package = nominal
  if $robust = 1
    set package = robust
    alterparam bpa_board kpkg = 1.5
    alterparam bpa_analog ksub = 0.5
    reset
  end
  foreach full 1 0
    set mode = backoff
    alter vmode dc = 0
    if $full = 1
      set mode = full
      alter vmode dc = $&vdd18_cs
    end
    foreach code 8 0 15
      alter vb3 dc = $&vdd18_cs
      if $code = 0
        alter vb3 dc = 0
      end
      if $code = 15
        alter vb2 dc = $&vdd18_cs
        alter vb1 dc = $&vdd18_cs
        alter vb0 dc = $&vdd18_cs
      else
        alter vb2 dc = 0
        alter vb1 dc = 0
        alter vb0 dc = 0
      end
      sp lin 295 0.1e9 6e9
      wrs2p {$package}_{$mode}_code{$code}.s2p
    end
  end
end
unlet Rbase
.endc
.end
