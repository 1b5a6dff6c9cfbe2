* window32: a 32-step window at pix 0.7 V, measured as the full conversion is
* The window starts 16.5 steps below the ideal trip, as in the column bench.

.param steps=32 hold_gmin=1e-15 hold_reltol=1e-6
.param rstart='r0 + vreset - pix - 16.5 * lsb'
.include $ROOT/benches/hold.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_logic.vvp"] delay=0.1n
