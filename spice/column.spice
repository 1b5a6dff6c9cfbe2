* column: core, latch, bias and the phase level shifters
.include core.spice
.include sidewall.spice
.subckt column avdd dvdd vss iref pix ramp vref phi_az phi1 s1 s2 phi2 en q
xbias iref vbnc vbc vbp vbpc vocm vcm2 avdd vss bias

* PHASE LEVEL SHIFTERS
* The latch's input reset has a shifter of its own, and the core's auto-zero phase reaches its
* shifter through two NOR gates, the first loaded by a MIM capacitor. The latch inputs are then
* released 0.24 to 1.0 ns before the core's switches open, so the latch stores the outputs'
* auto-zero difference and not a point of their release transient.
xazdelay1 phi_az vss vss vss dvdd dvdd phi_az_delay sky130_fd_sc_hd__nor2_1
xcazdelay phi_az_delay vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xazdelay2 phi_az_delay vss vss vss dvdd dvdd phi_az_late sky130_fd_sc_hd__nor2_1
xlsaz phi_az_late phi_az_h phi_az_hb dvdd avdd vss lshift
xlsreset phi_az reset_h reset_hb dvdd avdd vss lshift
xls1 phi1 phi1_h phi1_hb dvdd avdd vss lshift
xlss1 s1 s1_h s1_hb dvdd avdd vss lshift
xlss2 s2 s2_h s2_hb dvdd avdd vss lshift

* OUTPUT SHORT PHASE
* The outputs are shorted from the end of phi1 until S2 closes, so the reset plate is
* released with the preamp at its trip condition.
xshort phi1 s2 vss vss dvdd dvdd sh sky130_fd_sc_hd__nor2_1
xlssh sh sh_h sh_hb dvdd avdd vss lshift

xcore outp outm pix ramp vref phi_az_h phi_az_hb phi1_h phi1_hb s1_h s1_hb s2_h s2_hb sh_h sh_hb
+ iref vbnc vbc vbp vbpc vocm avdd vss core
xlatch outp outm phi_az reset_h phi2 en q qb vcm2 dvdd vss latch

* GAIN RESISTOR SIDEWALL
xsidewall outp xcore.xpreamp.r1 xcore.xpreamp.r2 xcore.xpreamp.r3 xcore.xpreamp.r4 xcore.xpreamp.r5
+ xcore.xpreamp.r6 xcore.xpreamp.r7 xcore.xpreamp.r8 outm vss sidewall

.ends
