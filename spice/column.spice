* column: core, latch, bias and the phase level shifters
.include core.spice
.include sidewall.spice
.subckt column avdd dvdd vss iref pix ramp vref phi_az phi1 s1 s2 phi2 en q
xbias iref vbnc vbc vbp vbpc vocm vcm2 avdd vss bias

* PHASE LEVEL SHIFTERS
xlsaz phi_az phi_az_h phi_az_hb dvdd avdd vss lshift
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
xlatch outp outm phi_az phi_az_h phi2 en q qb vcm2 dvdd vss latch

* GAIN RESISTOR SIDEWALL
xsidewall outp xcore.xpreamp.r1 xcore.xpreamp.r2 xcore.xpreamp.r3 xcore.xpreamp.r4 xcore.xpreamp.r5
+ xcore.xpreamp.r6 xcore.xpreamp.r7 xcore.xpreamp.r8 outm vss sidewall

.ends
