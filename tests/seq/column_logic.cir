* Sequencer under d_cosim: phase edges and code readback at the analog pins

.param dvdd=1.8

* LOGIC
* column_logic.vvp must be in the working directory; ngspice lowers the case of sim_args.
* Build it with a 20 ns reset: iverilog -g2012 -P column_logic.RESET_NS=20 -o column_logic.vvp
* -s column_logic benches/column_logic.sv rtl/seq.sv
.model logic d_cosim simulation="ivlng" sim_args=["column_logic.vvp"] delay=0.1n
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n

aq [q] [q_digital] to_digital
alogic [q_digital]
+ [phi_az_digital phi1_digital s1_digital s2_digital phi2_digital en_digital
+  code9_digital code8_digital code7_digital code6_digital code5_digital
+  code4_digital code3_digital code2_digital code1_digital code0_digital
+  done_digital ovr_digital] logic
aout [phi_az_digital phi1_digital s1_digital s2_digital phi2_digital en_digital
+  code9_digital code8_digital code7_digital code6_digital code5_digital
+  code4_digital code3_digital code2_digital code1_digital code0_digital
+  done_digital ovr_digital]
+ [phi_az phi1 s1 s2 phi2 en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  done ovr] to_analog

* LATCH STAND-IN
* Decides 5 ns after the strobe of step 11 in the first conversion, cleared in the next
* phi_az, and never trips in the second (overrange).
vq q 0 pwl(0 0 2210n 0 2210.2n {dvdd} 4400n {dvdd} 4400.2n 0)

.control
tran 0.1n 8.6u

* PHASE EDGES
meas tran phi_az_fall when v(phi_az)=0.9 fall=1
meas tran phi1_fall when v(phi1)=0.9 fall=1
meas tran s1_rise when v(s1)=0.9 rise=1
meas tran s1_fall when v(s1)=0.9 fall=1
meas tran s2_rise when v(s2)=0.9 rise=1
meas tran s2_fall when v(s2)=0.9 fall=1
meas tran phi2_rise when v(phi2)=0.9 rise=1
meas tran phi2_fall when v(phi2)=0.9 fall=1
meas tran en_rise_first when v(en)=0.9 rise=1
meas tran en_fall_first when v(en)=0.9 fall=1
meas tran en_rise_last when v(en)=0.9 rise=32
meas tran done_rise when v(done)=0.9 rise=1
meas tran done_fall when v(done)=0.9 fall=1
meas tran phi_az_next when v(phi_az)=0.9 rise=1 from=1u
meas tran ovr_rise when v(ovr)=0.9 rise=1

* CODE READBACK
* A missing .vvp leaves every output low without an error, so the codes are checked.
compose expected values 11 1023
let mismatches = 0
let conversion = 0
foreach when 4300n 8590n
  meas tran code0_level find v(code0) at=$when
  meas tran code1_level find v(code1) at=$when
  meas tran code2_level find v(code2) at=$when
  meas tran code3_level find v(code3) at=$when
  meas tran code4_level find v(code4) at=$when
  meas tran code5_level find v(code5) at=$when
  meas tran code6_level find v(code6) at=$when
  meas tran code7_level find v(code7) at=$when
  meas tran code8_level find v(code8) at=$when
  meas tran code9_level find v(code9) at=$when
  meas tran done_level find v(done) at=$when
  meas tran ovr_level find v(ovr) at=$when
  let code = (code0_level gt 0.9) + 2 * (code1_level gt 0.9) + 4 * (code2_level gt 0.9)
  + + 8 * (code3_level gt 0.9) + 16 * (code4_level gt 0.9) + 32 * (code5_level gt 0.9)
  + + 64 * (code6_level gt 0.9) + 128 * (code7_level gt 0.9) + 256 * (code8_level gt 0.9)
  + + 512 * (code9_level gt 0.9)
  echo conversion $&conversion at $when
  echo code = $&code
  echo done = $&done_level ovr = $&ovr_level
  let mismatches = mismatches + (code ne expected[conversion])
  let conversion = conversion + 1
end
echo mismatches = $&mismatches
.endc

.end
