v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=outm}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vocm}
C {opin.sym} -600 -340 0 0 {name=p4 lab=cmc}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=avdd}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
T {SENSE PAIRS: outp and outm each against vocm} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MD1 L=3 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=sx}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=s1}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=vss}
T {strong inversion, long: crossover 8 to 10 MHz with the pairs balanced} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MD2 L=3 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l12 lab=cmc}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=vocm}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=MT1 L=8 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l16 lab=s1}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 120 300 0 1 {name=l19 lab=vss}
T {1.2 uA, a tenth of a preamp tail} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MD3 L=3 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l20 lab=sx}
C {lab_pin.sym} 520 130 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=outm}
C {lab_pin.sym} 520 100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MD4 L=3 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l24 lab=cmc}
C {lab_pin.sym} 720 130 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 680 100 0 0 {name=l26 lab=vocm}
C {lab_pin.sym} 720 100 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MT2 L=8 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l28 lab=s2}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 620 300 0 1 {name=l31 lab=vss}
T {DIODE LOADS: cmc mirrors into the preamp loads at 2 to 1} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MX L=4 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 20 -170 0 1 {name=l33 lab=sx}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=sx}
C {lab_pin.sym} 20 -200 0 1 {name=l35 lab=avdd}
T {dummy diode keeps both drains alike} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MY L=4 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l36 lab=avdd}
C {lab_pin.sym} 520 -170 0 1 {name=l37 lab=cmc}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 520 -200 0 1 {name=l39 lab=avdd}
T {1.2 uA, density of the preamp loads} 540 -250 0 0 0.2 0.2 {}
