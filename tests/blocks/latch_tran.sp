* latch: decision time, sign, kickback, input window over a saturated swing
* corners: tt 3.3/1.8/27; ss_cold: section ss, 3.0/1.62/-40, cap high; ff_hot: section ff, 3.6/1.98/85, cap low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param avdd=3.3 dvdd=1.8 vocm=1.9 vcm2=0.8
* differential at outp/outm for 1 mV at the preamp input, about 4 to 6 mV at the latch inputs
.param diff=0.02
.param high={avdd-0.2} low=0.6 dp={vocm+diff/2} dm={vocm-diff/2}

.subckt latch outp outm phi_az phi_az_h phi2 en q qb vcm2 dvdd vss
.include build/xschem/latch.spice
.ends

xlatch outp outm phi_az phi_az_h phi2 en q qb vcm2 dvdd 0 latch
vdvdd dvdd 0 {dvdd}
vbias bias 0 {vcm2}
rbias bias vcm2 50k

* 0.2 ns logic edges; a strobe each 100 ns in phi2, phi_az again at the end to see the clear
vphi_az phi_az 0 pwl(0 {dvdd} 400n {dvdd} 400.2n 0 1270n 0 1270.2n {dvdd})
* the reset switches' phase, as the column's level shifter makes it
vphi_az_h phi_az_h 0 pwl(0 {avdd} 400n {avdd} 400.2n 0 1270n 0 1270.2n {avdd})
vphi2 phi2 0 pwl(0 0 420n 0 420.2n {dvdd} 1250n {dvdd} 1250.2n 0)
ven en 0 pulse(0 {dvdd} 500n 0.2n 0.2n 20n 100n 8)
* outm above outp (q high) twice, then below, then saturated both ways, then back to the first input
voutp outp 0 pwl(0 {vocm} 450n {vocm} 451n {dm} 650n {dm} 651n {dp} 720n {dp} 770n {low}
+ 820n {low} 870n {high} 920n {high} 970n {dm})
voutm outm 0 pwl(0 {vocm} 450n {vocm} 451n {dp} 650n {dp} 651n {dm} 720n {dm} 770n {high}
+ 820n {high} 870n {low} 920n {low} 970n {dp})

.control
save v(q) v(qb) v(en) v(dvdd) v(xlatch.inp) v(xlatch.inm) v(outp) v(outm) i(vdvdd) i(voutp)
tran 20p 1400n
let half = v(dvdd)[0]/2
let vin = v(xlatch.inp) - v(xlatch.inm)
meas tran t_en1 when v(en)=half rise=1
meas tran t_q1 when v(q)=half rise=1 from=500n
meas tran t_en3 when v(en)=half rise=3
meas tran t_qb3 when v(qb)=half rise=1 from=700n
meas tran vin_reset find vin at=399n
meas tran vin_first find vin at=495n
meas tran vin_before find vin at=595n
meas tran vin_back find vin at=1195n
meas tran q1 find v(q) at=590n
meas tran q3 find v(q) at=790n
meas tran q4 find v(q) at=890n
meas tran q5 find v(q) at=990n
meas tran q7 find v(q) at=1190n
meas tran q_cleared find v(q) at=1400n
meas tran inp_max max v(xlatch.inp) from=420n to=1250n
meas tran inp_min min v(xlatch.inp) from=420n to=1250n
meas tran inm_max max v(xlatch.inm) from=420n to=1250n
meas tran inm_min min v(xlatch.inm) from=420n to=1250n
meas tran inp_low find v(xlatch.inp) at=795n
meas tran inm_high find v(xlatch.inm) at=795n
meas tran inp_high find v(xlatch.inp) at=895n
meas tran inm_low find v(xlatch.inm) at=895n
meas tran out_high find v(outm) at=795n
meas tran out_low find v(outp) at=795n
meas tran charge integ i(voutp) from=715n to=795n
meas tran outp_start find v(outp) at=715n
meas tran idvdd avg i(vdvdd) from=1000n to=1200n
let decision_pos_ns = (t_q1 - t_en1)*1e9
let decision_neg_ns = (t_qb3 - t_en3)*1e9
let input_first_mv = vin_first*1e3
let input_mv = vin_before*1e3
let reset_mv = vin_reset*1e3
let return_mv = (vin_back - vin_before)*1e3
let ratio = (inm_high - inm_low)/(out_high - out_low)
let load_ff = 1e15*abs(charge/(out_low - outp_start))
let power_uw = -idvdd*v(dvdd)[0]*1e6
let right_signs = (q1 gt half) + (q3 lt half) + (q4 gt half) + (q5 lt half) + (q7 gt half) + (q_cleared lt half)
let node_min = min(inp_min, inm_min)
let node_max = max(inp_max, inm_max)
let node_low = min(inp_low, inm_low)
let node_high = max(inp_high, inm_high)
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "right_signs = $&right_signs"
echo "input_first_mv = $&input_first_mv"
echo "input_mv = $&input_mv"
echo "reset_mv = $&reset_mv"
echo "return_mv = $&return_mv"
echo "node_low = $&node_low"
echo "node_high = $&node_high"
echo "node_min = $&node_min"
echo "node_max = $&node_max"
echo "ratio = $&ratio"
echo "load_ff = $&load_ff"
echo "power_uw = $&power_uw"
.endc
.end
