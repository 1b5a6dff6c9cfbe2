v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -800 -360 0 0 {name=p3 lab=vbnc}
C {opin.sym} -800 -350 0 0 {name=p30 lab=vbc}
C {opin.sym} -800 -340 0 0 {name=p4 lab=vbp}
C {opin.sym} -800 -320 0 0 {name=p5 lab=vbpc}
C {opin.sym} -800 -300 0 0 {name=p6 lab=vocm}
C {opin.sym} -800 -280 0 0 {name=p7 lab=vcm2}
C {iopin.sym} -800 -260 0 0 {name=p8 lab=avdd}
C {iopin.sym} -800 -240 0 0 {name=p9 lab=vss}
T {NMOS REFERENCE: iref 5 uA, its pin is also the tails gate line} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN0 L=8 W=8.33 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=vss}
T {diode of the tails, 5 uA; no cascode so it starts alone} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MN1 L=16 W=8.33 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=rt}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 220 100 0 1 {name=l17 lab=vss}
T {tail replica, 0.207 of a tail: the diode's width, twice its length} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN1C L=2 W=2.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l313 lab=vbp}
C {lab_pin.sym} 220 330 0 1 {name=l314 lab=rt}
C {lab_pin.sym} 180 300 0 0 {name=l315 lab=vbnc}
C {lab_pin.sym} 220 300 0 1 {name=l316 lab=vss}
T {tail cascode replica at its current density: rt sits at the tails' drain level} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MN2 L=8 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l18 lab=vbpc}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 420 100 0 1 {name=l21 lab=vss}
T {0.6 uA into the vbpc diode} 440 50 0 0 0.2 0.2 {}
T {PMOS REFERENCE: a replica of the fixed loads and their cascodes} 0 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MP0 L=4 W=1.84 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 20 -370 0 1 {name=l23 lab=pc}
C {lab_pin.sym} -20 -400 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 20 -400 0 1 {name=l25 lab=avdd}
T {the fixed loads get 0.83 of a tail, the CMFB-driven ones the rest at balance; 1.84 um carries as much as 2 um of the 8 um loads} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP0C L=1 W=1.7 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l26 lab=pc}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} -20 -200 0 0 {name=l28 lab=vbpc}
C {lab_pin.sym} 20 -200 0 1 {name=l29 lab=avdd}
T {wide-swing cascode at the load cascodes' density, so pc sits where the loads' drains do} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=MPC L=20 W=0.42 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l30 lab=avdd}
C {lab_pin.sym} 420 -370 0 1 {name=l31 lab=vbpc}
C {lab_pin.sym} 380 -400 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 420 -400 0 1 {name=l33 lab=avdd}
T {long diode: loads 170 mV beyond Vdsat at ss_cold} 440 -450 0 0 0.2 0.2 {}
T {CASCODE, COMMON-MODE AND LATCH LEVELS} 700 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=MP3 L=20 W=0.6 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l34 lab=avdd}
C {lab_pin.sym} 720 -370 0 1 {name=l35 lab=vbnc}
C {lab_pin.sym} 680 -400 0 0 {name=l36 lab=vbpc}
C {lab_pin.sym} 720 -400 0 1 {name=l37 lab=avdd}
T {from vbpc, not vbp: the replica's cascode needs vbnc first} 740 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MNC L=16 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l38 lab=vbnc}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 720 100 0 1 {name=l41 lab=vss}
T {long diode: tails 170 mV beyond Vdsat} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=MP4 L=4 W=0.8 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l42 lab=avdd}
C {lab_pin.sym} 920 -370 0 1 {name=l43 lab=vocm}
C {lab_pin.sym} 880 -400 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 920 -400 0 1 {name=l45 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MNO1 L=20 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l46 lab=vocm}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l48 lab=vocm}
C {lab_pin.sym} 920 100 0 1 {name=l49 lab=vss}
T {long diode in strong inversion: about 2.0 V at every corner} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MP5 L=4 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l54 lab=avdd}
C {lab_pin.sym} 1120 -370 0 1 {name=l55 lab=vcm2}
C {lab_pin.sym} 1080 -400 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1120 -400 0 1 {name=l57 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=MNV L=2 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l58 lab=vcm2}
C {lab_pin.sym} 1120 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l60 lab=vcm2}
C {lab_pin.sym} 1120 100 0 1 {name=l61 lab=vss}
T {latch input level, 0.8 to 1.0 V} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MP6 L=4 W=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l301 lab=avdd}
C {lab_pin.sym} 1320 -370 0 1 {name=l302 lab=vbc}
C {lab_pin.sym} 1280 -400 0 0 {name=l303 lab=vbp}
C {lab_pin.sym} 1320 -400 0 1 {name=l304 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MNB1 L=4 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l305 lab=vbc}
C {lab_pin.sym} 1320 130 0 1 {name=l306 lab=b1}
C {lab_pin.sym} 1280 100 0 0 {name=l307 lab=vbc}
C {lab_pin.sym} 1320 100 0 1 {name=l308 lab=vss}
T {input-cascode gate: the pairs keep 0.49 V beyond saturation at every corner} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=MNB2 L=4 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l309 lab=b1}
C {lab_pin.sym} 1320 330 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l311 lab=b1}
C {lab_pin.sym} 1320 300 0 1 {name=l312 lab=vss}
