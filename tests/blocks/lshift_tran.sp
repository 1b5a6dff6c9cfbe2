* lshift: delays of out and outb on both edges, their skew, static current
* corners: tt 3.3/1.8/27; ss_cold: section ss, 3.0/1.62/-40; ff_hot: section ff, 3.6/1.98/85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param avdd=3.3 dvdd=1.8

.subckt lshift in out outb dvdd avdd vss
.include build/xschem/lshift.spice
.ends

xshift in out outb dvdd avdd 0 lshift
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {avdd}
* bridge-like input, 0.2 ns edges
vin in 0 pwl(0 0 10n 0 10.2n {dvdd} 40n {dvdd} 40.2n 0)
* a few transmission-gate switch gates on each output
cout out 0 30f
coutb outb 0 30f

.control
save v(in) v(out) v(outb) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5p 70n
let hd = v(dvdd)[0]/2
let ha = v(avdd)[0]/2
meas tran t_in_rise when v(in)=hd rise=1
meas tran t_in_fall when v(in)=hd fall=1
meas tran t_out_rise when v(out)=ha rise=1
meas tran t_outb_fall when v(outb)=ha fall=1
meas tran t_out_fall when v(out)=ha fall=1
meas tran t_outb_rise when v(outb)=ha rise=1
meas tran ia_high avg i(vavdd) from=35n to=39n
meas tran id_high avg i(vdvdd) from=35n to=39n
meas tran ia_low avg i(vavdd) from=65n to=69n
meas tran id_low avg i(vdvdd) from=65n to=69n
let out_rise_ns = (t_out_rise - t_in_rise)*1e9
let outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let out_fall_ns = (t_out_fall - t_in_fall)*1e9
let outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
let skew_rise_ns = abs(out_rise_ns - outb_fall_ns)
let skew_fall_ns = abs(out_fall_ns - outb_rise_ns)
let static_na = 1e9*max(max(abs(ia_high), abs(ia_low)), max(abs(id_high), abs(id_low)))
echo "out_rise_ns = $&out_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "static_na = $&static_na"
.endc
.end
