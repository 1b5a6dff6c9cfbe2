v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=inap}
C {iopin.sym} -1000 -580 0 0 {name=p2 lab=inam}
C {iopin.sym} -1000 -560 0 0 {name=p3 lab=inbp}
C {iopin.sym} -1000 -540 0 0 {name=p4 lab=inbm}
C {iopin.sym} -1000 -520 0 0 {name=p5 lab=outp}
C {iopin.sym} -1000 -500 0 0 {name=p6 lab=outm}
C {ipin.sym} -1000 -480 0 0 {name=p7 lab=pix}
C {ipin.sym} -1000 -460 0 0 {name=p8 lab=ramp}
C {ipin.sym} -1000 -440 0 0 {name=p9 lab=vref}
C {ipin.sym} -1000 -420 0 0 {name=p10 lab=phi_az}
C {ipin.sym} -1000 -400 0 0 {name=p11 lab=phi_az_b}
C {ipin.sym} -1000 -380 0 0 {name=p12 lab=phi1}
C {ipin.sym} -1000 -360 0 0 {name=p13 lab=phi1_b}
C {ipin.sym} -1000 -340 0 0 {name=p14 lab=s1}
C {ipin.sym} -1000 -320 0 0 {name=p15 lab=s1_b}
C {ipin.sym} -1000 -300 0 0 {name=p16 lab=s2}
C {ipin.sym} -1000 -280 0 0 {name=p17 lab=s2_b}
C {ipin.sym} -1000 -260 0 0 {name=p18 lab=sh}
C {ipin.sym} -1000 -240 0 0 {name=p19 lab=sh_b}
C {iopin.sym} -1000 -220 0 0 {name=p20 lab=avdd}
C {iopin.sym} -1000 -200 0 0 {name=p21 lab=vss}
T {UNIT CAPACITORS: 8 units of 400 fF, each drawn as two 10 x 10 um halves of 200 fF (the kit draws mismatch per instance, as 1/sqrt(area): two halves of 100 um2 keep the sigma of one 196 um2 unit), top plates on the gates} 0 -680 0 0 0.3 0.3 {}
T {quiet gate A+: four halves to vref} 20 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=CA1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l500 lab=inap}
C {lab_pin.sym} 0 -470 0 1 {name=l501 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -500 0 0 {name=CA2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 -530 0 1 {name=l502 lab=inap}
C {lab_pin.sym} 100 -470 0 1 {name=l503 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=CA3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 1 {name=l504 lab=inap}
C {lab_pin.sym} 200 -470 0 1 {name=l505 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=CA4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 1 {name=l506 lab=inap}
C {lab_pin.sym} 300 -470 0 1 {name=l507 lab=vref}
T {active gate A-: signal plate} 420 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=CA5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=l508 lab=inam}
C {lab_pin.sym} 400 -470 0 1 {name=l509 lab=psig}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -500 0 0 {name=CA6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l510 lab=inam}
C {lab_pin.sym} 500 -470 0 1 {name=l511 lab=psig}
T {ramp plate wired to the ramp bus, never switched} 620 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=CA7 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 1 {name=l512 lab=inam}
C {lab_pin.sym} 600 -470 0 1 {name=l513 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=CA8 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l514 lab=inam}
C {lab_pin.sym} 700 -470 0 1 {name=l515 lab=ramp}
T {quiet gate B+} 820 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=CB1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l516 lab=inbp}
C {lab_pin.sym} 800 -470 0 1 {name=l517 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=CB2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l518 lab=inbp}
C {lab_pin.sym} 900 -470 0 1 {name=l519 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=CB3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 1 {name=l520 lab=inbp}
C {lab_pin.sym} 1000 -470 0 1 {name=l521 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -500 0 0 {name=CB4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -530 0 1 {name=l522 lab=inbp}
C {lab_pin.sym} 1100 -470 0 1 {name=l523 lab=vref}
T {active gate B-: reset plate, the only one released} 1220 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CB5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l524 lab=inbm}
C {lab_pin.sym} 1200 -470 0 1 {name=l525 lab=prst}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=CB6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 1 {name=l526 lab=inbm}
C {lab_pin.sym} 1300 -470 0 1 {name=l527 lab=prst}
T {ref plate wired to vref} 1420 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -500 0 0 {name=CB7 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 1 {name=l528 lab=inbm}
C {lab_pin.sym} 1400 -470 0 1 {name=l529 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -500 0 0 {name=CB8 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l530 lab=inbm}
C {lab_pin.sym} 1500 -470 0 1 {name=l531 lab=vref}
T {AUTO-ZERO: each gate to its own drain, half-size dummies on the gate side} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MAZN0 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l38 lab=outm}
C {lab_pin.sym} 20 -170 0 1 {name=l39 lab=inap}
C {lab_pin.sym} -20 -200 0 0 {name=l40 lab=phi_az}
C {lab_pin.sym} 20 -200 0 1 {name=l41 lab=vss}
T {TG: ~10 kOhm, AZ pole above loop crossover} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -200 0 0 {name=MAZP0 L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l42 lab=outm}
C {lab_pin.sym} 170 -170 0 1 {name=l43 lab=inap}
C {lab_pin.sym} 130 -200 0 0 {name=l44 lab=phi_az_b}
C {lab_pin.sym} 170 -200 0 1 {name=l45 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MDN0 L=0.5 W=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l46 lab=inap}
C {lab_pin.sym} 320 -170 0 1 {name=l47 lab=inap}
C {lab_pin.sym} 280 -200 0 0 {name=l48 lab=phi_az_b}
C {lab_pin.sym} 320 -200 0 1 {name=l49 lab=vss}
T {dummies take back half the channel charge} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -200 0 0 {name=MDP0 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l50 lab=inap}
C {lab_pin.sym} 470 -170 0 1 {name=l51 lab=inap}
C {lab_pin.sym} 430 -200 0 0 {name=l52 lab=phi_az}
C {lab_pin.sym} 470 -200 0 1 {name=l53 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MAZN1 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 520 -170 0 1 {name=l55 lab=inam}
C {lab_pin.sym} 480 -200 0 0 {name=l56 lab=phi_az}
C {lab_pin.sym} 520 -200 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -200 0 0 {name=MAZP1 L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l58 lab=outp}
C {lab_pin.sym} 670 -170 0 1 {name=l59 lab=inam}
C {lab_pin.sym} 630 -200 0 0 {name=l60 lab=phi_az_b}
C {lab_pin.sym} 670 -200 0 1 {name=l61 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MDN1 L=0.5 W=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l62 lab=inam}
C {lab_pin.sym} 820 -170 0 1 {name=l63 lab=inam}
C {lab_pin.sym} 780 -200 0 0 {name=l64 lab=phi_az_b}
C {lab_pin.sym} 820 -200 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 -200 0 0 {name=MDP1 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 -230 0 1 {name=l66 lab=inam}
C {lab_pin.sym} 970 -170 0 1 {name=l67 lab=inam}
C {lab_pin.sym} 930 -200 0 0 {name=l68 lab=phi_az}
C {lab_pin.sym} 970 -200 0 1 {name=l69 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MAZN2 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 1020 -170 0 1 {name=l71 lab=inbp}
C {lab_pin.sym} 980 -200 0 0 {name=l72 lab=phi_az}
C {lab_pin.sym} 1020 -200 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 -200 0 0 {name=MAZP2 L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 -230 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 1170 -170 0 1 {name=l75 lab=inbp}
C {lab_pin.sym} 1130 -200 0 0 {name=l76 lab=phi_az_b}
C {lab_pin.sym} 1170 -200 0 1 {name=l77 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MDN2 L=0.5 W=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l78 lab=inbp}
C {lab_pin.sym} 1320 -170 0 1 {name=l79 lab=inbp}
C {lab_pin.sym} 1280 -200 0 0 {name=l80 lab=phi_az_b}
C {lab_pin.sym} 1320 -200 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -200 0 0 {name=MDP2 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 -230 0 1 {name=l82 lab=inbp}
C {lab_pin.sym} 1470 -170 0 1 {name=l83 lab=inbp}
C {lab_pin.sym} 1430 -200 0 0 {name=l84 lab=phi_az}
C {lab_pin.sym} 1470 -200 0 1 {name=l85 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MAZN3 L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l86 lab=outm}
C {lab_pin.sym} 1520 -170 0 1 {name=l87 lab=inbm}
C {lab_pin.sym} 1480 -200 0 0 {name=l88 lab=phi_az}
C {lab_pin.sym} 1520 -200 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 -200 0 0 {name=MAZP3 L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1670 -230 0 1 {name=l90 lab=outm}
C {lab_pin.sym} 1670 -170 0 1 {name=l91 lab=inbm}
C {lab_pin.sym} 1630 -200 0 0 {name=l92 lab=phi_az_b}
C {lab_pin.sym} 1670 -200 0 1 {name=l93 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -200 0 0 {name=MDN3 L=0.5 W=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l94 lab=inbm}
C {lab_pin.sym} 1820 -170 0 1 {name=l95 lab=inbm}
C {lab_pin.sym} 1780 -200 0 0 {name=l96 lab=phi_az_b}
C {lab_pin.sym} 1820 -200 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -200 0 0 {name=MDP3 L=0.5 W=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1970 -230 0 1 {name=l98 lab=inbm}
C {lab_pin.sym} 1970 -170 0 1 {name=l99 lab=inbm}
C {lab_pin.sym} 1930 -200 0 0 {name=l100 lab=phi_az}
C {lab_pin.sym} 1970 -200 0 1 {name=l101 lab=avdd}
T {PLATE SWITCHES} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1SN L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l102 lab=vref}
C {lab_pin.sym} 20 230 0 1 {name=l103 lab=psig}
C {lab_pin.sym} -20 200 0 0 {name=l104 lab=phi1}
C {lab_pin.sym} 20 200 0 1 {name=l105 lab=vss}
T {phi1: signal plate to vref} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 200 0 0 {name=M1SP L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l106 lab=vref}
C {lab_pin.sym} 170 230 0 1 {name=l107 lab=psig}
C {lab_pin.sym} 130 200 0 0 {name=l108 lab=phi1_b}
C {lab_pin.sym} 170 200 0 1 {name=l109 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M1RN L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l110 lab=vref}
C {lab_pin.sym} 320 230 0 1 {name=l111 lab=prst}
C {lab_pin.sym} 280 200 0 0 {name=l112 lab=phi1}
C {lab_pin.sym} 320 200 0 1 {name=l113 lab=vss}
T {phi1: reset plate to vref} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 200 0 0 {name=M1RP L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l114 lab=vref}
C {lab_pin.sym} 470 230 0 1 {name=l115 lab=prst}
C {lab_pin.sym} 430 200 0 0 {name=l116 lab=phi1_b}
C {lab_pin.sym} 470 200 0 1 {name=l117 lab=avdd}
T {S1: PMOS alone, released before its dummy turns on} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 200 0 0 {name=MS1P L=0.5 W=1.68 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l122 lab=pix}
C {lab_pin.sym} 770 230 0 1 {name=l123 lab=prst}
C {lab_pin.sym} 730 200 0 0 {name=l124 lab=s1_b}
C {lab_pin.sym} 770 200 0 1 {name=l125 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=MS2N L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l126 lab=pix}
C {lab_pin.sym} 920 230 0 1 {name=l127 lab=psig}
C {lab_pin.sym} 880 200 0 0 {name=l128 lab=s2}
C {lab_pin.sym} 920 200 0 1 {name=l129 lab=vss}
T {S2 closed to the end of phi2} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 200 0 0 {name=MS2P L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l130 lab=pix}
C {lab_pin.sym} 1070 230 0 1 {name=l131 lab=psig}
C {lab_pin.sym} 1030 200 0 0 {name=l132 lab=s2_b}
C {lab_pin.sym} 1070 200 0 1 {name=l133 lab=avdd}
T {OUTPUT SHORT: outputs held equal while the reset plate is released} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MSHN L=0.5 W=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l134 lab=outp}
C {lab_pin.sym} 20 530 0 1 {name=l135 lab=outm}
C {lab_pin.sym} -20 500 0 0 {name=l136 lab=sh}
C {lab_pin.sym} 20 500 0 1 {name=l137 lab=vss}
T {opens after S1 has opened} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 500 0 0 {name=MSHP L=0.5 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 470 0 1 {name=l138 lab=outp}
C {lab_pin.sym} 170 530 0 1 {name=l139 lab=outm}
C {lab_pin.sym} 130 500 0 0 {name=l140 lab=sh_b}
C {lab_pin.sym} 170 500 0 1 {name=l141 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 380 0 0 {name=MS1DP L=0.5 W=0.84 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 770 350 0 1 {name=l405 lab=prst}
C {lab_pin.sym} 770 410 0 1 {name=l406 lab=prst}
C {lab_pin.sym} 730 380 0 0 {name=l407 lab=s1}
C {lab_pin.sym} 770 380 0 1 {name=l408 lab=avdd}
