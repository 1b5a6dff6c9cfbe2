* Sidewall capacitance of the preamp's gain resistor, an estimated load
* The combined kit model gives res_high_po its area capacitance only, and Magic extracts no
* parasitic for a resistor body. The kit's libs.tech/ngspice model adds about 21 fF of
* sidewall per 200 um of a 0.35 um segment; half of each segment's share goes to each of its
* ends. Instantiated beside the core on the resistor's own nodes, in schematic and extracted
* runs alike; l is the segment length in um, as in xschem/preamp.sch.
.subckt sidewall outp r1 r2 r3 r4 r5 r6 r7 r8 outm vss l=145
.param cseg={0.105f * l}
cswoutp outp vss {cseg / 2}
csw1 r1 vss {cseg}
csw2 r2 vss {cseg}
csw3 r3 vss {cseg}
csw4 r4 vss {cseg}
csw5 r5 vss {cseg}
csw6 r6 vss {cseg}
csw7 r7 vss {cseg}
csw8 r8 vss {cseg}
cswoutm outm vss {cseg / 2}
.ends
