* column1024: a full 1024-step conversion at pix 0.7 V
* The ramp starts half a step below its parked level and climbs 1 mV every 100 ns, so the
* trip falls between strobes 1000 and 1001 and the reset plate is held for about 100 us.

.param steps=1024 hold_gmin=1e-15 hold_reltol=1e-6
.param rstart='r0 - 0.5 * lsb'
.include $ROOT/benches/hold.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic_1024.vvp"] delay=0.1n
