birange-pa self-test sequencer demo

.include $ROOT/benches/seq_cosim.sp

.param t_clk = 72.338n
.param t_test = 400n
.param t_release = 2.8u
.param wrong_chi = 0
.csparam t_clk = {t_clk}
.csparam t_test = {t_test}

* supply and pins
vsup vdd18 0 {vdd18}
vclk clk_src 0 pulse(0 {vdd18} 10n 1n 1n {t_clk / 2 - 1n} {t_clk})
rclk clk_src clk 100
vtest test_src 0 pwl(0 0 {t_test} 0 {t_test + 1n} {vdd18} {t_release} {vdd18} {t_release + 1n} 0)
rtest test_src test 1k
ven en_src 0 {vdd18}
ren en_src en_pin 1k
vmode mode_src 0 0
rmode mode_src mode_pin 1k

xseq clk test en_pin mode_pin clo chi en_pa mode_pa pass result2 result1 result0 vdd18 0 bpa_seq_cosim

* bias inputs and tester pins
cen en_pa 0 50f
cmode mode_pa 0 50f
cpass pass 0 0.5p
cr2 result2 0 0.5p
cr1 result1 0 0.5p
cr0 result0 0 0.5p

* comparator stand-in
* CLO follows EN and CHI follows MODE through 50 ns of RC. Setting wrong_chi = 1 makes CHI follow EN
* instead, which is the wrong level in the BACK-OFF step only.
rclo en_pa clo 10k
cclo clo 0 5p
rchi_mode mode_pa chi {wrong_chi ? 1g : 10k}
rchi_en en_pa chi {wrong_chi ? 10k : 1g}
cchi chi 0 5p

.control
save v(test) v(en_pa) v(mode_pa) v(pass) v(result2) v(result1) v(result0)
tran 0.1n 3.2u

* check the pass-through and the drivers' swing
let t_before = t_test - 10n
let t_off = t_test + 6 * t_clk
meas tran en_pa_high_v find v(en_pa) at=$&t_before
meas tran mode_pa_low_v find v(mode_pa) at=$&t_before
meas tran en_pa_low_v find v(en_pa) at=$&t_off

* time the BACK-OFF step
meas tran t_backoff when v(en_pa)=0.9 rise=1 td=$&t_test
meas tran t_full when v(mode_pa)=0.9 rise=1 td=$&t_test
let step_clocks = (t_full - t_backoff) / t_clk
echo "step_clocks = $&step_clocks"

* read the tester pins 32 clocks after TEST
let t_read = t_test + 32 * t_clk
meas tran pass_v find v(pass) at=$&t_read
meas tran result0_v find v(result0) at=$&t_read
meas tran result1_v find v(result1) at=$&t_read
meas tran result2_v find v(result2) at=$&t_read
let pass_bit = pass_v gt 0.9
let result0_bit = result0_v gt 0.9
let result1_bit = result1_v gt 0.9
let result2_bit = result2_v gt 0.9
echo "pass = $&pass_bit"
echo "result0 = $&result0_bit"
echo "result1 = $&result1_bit"
echo "result2 = $&result2_bit"

* time PASS only when it rose
if pass_bit > 0.5
  meas tran t_pass_rise when v(pass)=0.9 rise=1
  meas tran t_test_rise when v(test)=0.9 rise=1
  let pass_rise_clocks = (t_pass_rise - t_test_rise) / t_clk
  echo "pass_rise_clocks = $&pass_rise_clocks"
end

* check that TEST low clears the pins
meas tran pass_cleared_v find v(pass) at=3.2u
meas tran en_pa_restored_v find v(en_pa) at=3.2u
.endc

.end
