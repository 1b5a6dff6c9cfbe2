v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inap}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=inam}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inbp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inbm}
C {opin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outm}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=cmc}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -600 -230 0 0 {name=p90 lab=vbc}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vbp}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=vbpc}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=avdd}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vss}
T {PAIR A: ramp and signal} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MA1 L=1 W=36 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=dm}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=na}
C {lab_pin.sym} -20 100 0 0 {name=l16 lab=inap}
C {lab_pin.sym} 20 100 0 1 {name=l17 lab=vss}
T {pairs: wide for gm at 6 uA each} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MA2 L=1 W=36 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l18 lab=dp}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=na}
C {lab_pin.sym} 180 100 0 0 {name=l20 lab=inam}
C {lab_pin.sym} 220 100 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=MTAC L=2 W=12 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l22 lab=na}
C {lab_pin.sym} 120 330 0 1 {name=l23 lab=ta}
C {lab_pin.sym} 80 300 0 0 {name=l24 lab=vbnc}
C {lab_pin.sym} 120 300 0 1 {name=l25 lab=vss}
T {tail cascode} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=MTA L=8 W=20 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l26 lab=ta}
C {lab_pin.sym} 120 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 80 500 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 120 500 0 1 {name=l29 lab=vss}
T {tail: 12 uA, 160 um2 for 0.5 % sigma} 140 450 0 0 0.2 0.2 {}
T {PAIR B: reference and reset, crossed} 500 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MB1 L=1 W=36 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l30 lab=dp}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=nb}
C {lab_pin.sym} 480 100 0 0 {name=l32 lab=inbp}
C {lab_pin.sym} 520 100 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=MB2 L=1 W=36 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l34 lab=dm}
C {lab_pin.sym} 720 130 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 680 100 0 0 {name=l36 lab=inbm}
C {lab_pin.sym} 720 100 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MTBC L=2 W=12 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=tb}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 620 300 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MTB L=8 W=20 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l42 lab=tb}
C {lab_pin.sym} 620 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 620 500 0 1 {name=l45 lab=vss}
T {CASCODE LOADS} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=MLP L=4 W=8 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l46 lab=avdd}
C {lab_pin.sym} 20 -470 0 1 {name=l47 lab=pp}
C {lab_pin.sym} -20 -500 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 -500 0 1 {name=l49 lab=avdd}
T {fixed part, 9.6 uA: long for low gm/I} 40 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=MCP L=4 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l50 lab=avdd}
C {lab_pin.sym} 220 -470 0 1 {name=l51 lab=pp}
C {lab_pin.sym} 180 -500 0 0 {name=l52 lab=cmc}
C {lab_pin.sym} 220 -500 0 1 {name=l53 lab=avdd}
T {common-mode part, 2.4 uA} 240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MLPC L=1 W=8 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l54 lab=pp}
C {lab_pin.sym} 20 -270 0 1 {name=l55 lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 20 -300 0 1 {name=l57 lab=avdd}
T {load cascode: W=4 starves the CMFB at ss_cold} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -500 0 0 {name=MLM L=4 W=8 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l58 lab=avdd}
C {lab_pin.sym} 520 -470 0 1 {name=l59 lab=pm}
C {lab_pin.sym} 480 -500 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 520 -500 0 1 {name=l61 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=MCM L=4 W=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l62 lab=avdd}
C {lab_pin.sym} 720 -470 0 1 {name=l63 lab=pm}
C {lab_pin.sym} 680 -500 0 0 {name=l64 lab=cmc}
C {lab_pin.sym} 720 -500 0 1 {name=l65 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MLMC L=1 W=8 nf=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l66 lab=pm}
C {lab_pin.sym} 520 -270 0 1 {name=l67 lab=outm}
C {lab_pin.sym} 480 -300 0 0 {name=l68 lab=vbpc}
C {lab_pin.sym} 520 -300 0 1 {name=l69 lab=avdd}
T {GAIN-SETTING LOAD: 1.18 MOhm across the outputs, no common-mode path} 1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -400 0 0 {name=RD1 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 1020 -370 0 1 {name=l71 lab=r1}
C {lab_pin.sym} 1000 -400 0 0 {name=l72 lab=vss}
T {nine 145 um segments: each one's sidewall loads the outputs} 1040 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -400 0 0 {name=RD2 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 1 {name=l73 lab=r1}
C {lab_pin.sym} 1140 -370 0 1 {name=l74 lab=r2}
C {lab_pin.sym} 1120 -400 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -400 0 0 {name=RD3 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 1 {name=l76 lab=r2}
C {lab_pin.sym} 1260 -370 0 1 {name=l77 lab=r3}
C {lab_pin.sym} 1240 -400 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -400 0 0 {name=RD4 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 1 {name=l79 lab=r3}
C {lab_pin.sym} 1380 -370 0 1 {name=l80 lab=r4}
C {lab_pin.sym} 1360 -400 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=RD5 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l82 lab=r4}
C {lab_pin.sym} 1500 -370 0 1 {name=l83 lab=r5}
C {lab_pin.sym} 1480 -400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -400 0 0 {name=RD6 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l85 lab=r5}
C {lab_pin.sym} 1620 -370 0 1 {name=l86 lab=r6}
C {lab_pin.sym} 1600 -400 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -400 0 0 {name=RD7 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1740 -430 0 1 {name=l88 lab=r6}
C {lab_pin.sym} 1740 -370 0 1 {name=l89 lab=r7}
C {lab_pin.sym} 1720 -400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -400 0 0 {name=RD8 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1860 -430 0 1 {name=l91 lab=r7}
C {lab_pin.sym} 1860 -370 0 1 {name=l92 lab=r8}
C {lab_pin.sym} 1840 -400 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -400 0 0 {name=RD9 W=0.35 L=145 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1980 -430 0 1 {name=l94 lab=r8}
C {lab_pin.sym} 1980 -370 0 1 {name=l95 lab=outm}
C {lab_pin.sym} 1960 -400 0 0 {name=l96 lab=vss}
T {INPUT CASCODES: keep the drains off the floating gates} 1000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MCAP L=0.5 W=8 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1020 130 0 1 {name=l202 lab=dp}
C {lab_pin.sym} 980 100 0 0 {name=l203 lab=vbc}
C {lab_pin.sym} 1020 100 0 1 {name=l204 lab=vss}
T {12 uA each, short and narrow for speed} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MCAM L=0.5 W=8 nf=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l205 lab=outm}
C {lab_pin.sym} 1220 130 0 1 {name=l206 lab=dm}
C {lab_pin.sym} 1180 100 0 0 {name=l207 lab=vbc}
C {lab_pin.sym} 1220 100 0 1 {name=l208 lab=vss}
