Trim logic in d_cosim against a code-controlled stand-in oscillator

* STIMULUS
Ven en_a 0 PWL(0 0 200n 0 202n 1.8)
Vref ref_a 0 PULSE(0 1.8 100n 1n 1n 332.333n 666.667n)

* BRIDGES
abridge_in [en_a ref_a] [en ref] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

abridge_out [done c4 c3 c2 c1 c0] [done_a c4_a c3_a c2_a c1_a c0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* LOGIC
alogic [en osc ref] [done c4 c3 c2 c1 c0] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bandtrim_cal.vvp"] delay=100p

* STAND-IN OSCILLATOR
* Linear in code with a 0.25 MHz step, so code 21 (11.95 MHz, 95.6 counts) keeps its bit and
* code 22 (12.2 MHz, 97.6 counts) clears it whatever the count phase.
Bcode code_a 0 V=(16*v(c4_a)+8*v(c3_a)+4*v(c2_a)+2*v(c1_a)+v(c0_a))/1.8
aoscillator code_a osc standin
.model standin d_osc cntl_array=[0 31] freq_array=[6.7e6 14.45e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p

.control
set num_threads=1
save done_a code_a
tran 1n 52u
meas tran t_done when v(done_a)=0.9 rise=1
meas tran code_final find v(code_a) at=51.9u
if t_done > 0
  let t_done_us = t_done * 1e6
  echo "t_done_us = $&t_done_us"
else
  echo "t_done_us = failed"
end
echo "code = $&code_final"
.endc
.end
