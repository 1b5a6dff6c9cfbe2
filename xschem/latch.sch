v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=phi_az}
C {ipin.sym} -400 100 0 0 {name=p11 lab=phi_az_h}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phi2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcm2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=dvdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mazp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=phi_az}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {input buffer} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mazn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=az_b}
C {lab_pin.sym} -20 120 2 0 {name=l6 sig_type=std_logic lab=phi_az}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Maz2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 280 0 2 0 {name=l10 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=az}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=dvdd}
T {SR clear drive} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=Maz2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 sig_type=std_logic lab=az}
C {lab_pin.sym} 280 120 2 0 {name=l14 sig_type=std_logic lab=az_b}
C {lab_pin.sym} 320 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mphip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 0 2 0 {name=l18 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=dvdd}
T {input buffer} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=Mphin L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l21 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 580 120 2 0 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 620 150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 880 0 2 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=dvdd}
T {input buffer} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 880 120 2 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mstrobe_p1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1180 0 2 0 {name=l34 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=dvdd}
T {stacked pull-up, wide} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=Mstrobe_p2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l37 sig_type=std_logic lab=strobe_mid}
C {lab_pin.sym} 1180 120 2 0 {name=l38 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1220 150 0 0 {name=l39 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 120 0 0 {name=l40 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Mstrobe_n1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l41 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1180 240 2 0 {name=l42 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=Mstrobe_n2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l45 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1480 240 2 0 {name=l46 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 530 0 0 {name=l50 sig_type=std_logic lab=outp}
T {coupling 11 fF: small load on the preamp output} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=Ccouple_m model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l51 sig_type=std_logic lab=inm}
C {lab_pin.sym} 300 530 0 0 {name=l52 sig_type=std_logic lab=outm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=Cnode_p model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 730 0 0 {name=l54 sig_type=std_logic lab=vss}
T {node cap 14 fF: keeps the coupling ratio} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=Cnode_m model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l55 sig_type=std_logic lab=inm}
C {lab_pin.sym} 300 730 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=Mreset_p L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l57 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 580 500 2 0 {name=l58 sig_type=std_logic lab=phi_az_h}
C {lab_pin.sym} 620 530 0 0 {name=l59 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 500 0 0 {name=l60 sig_type=std_logic lab=vss}
T {5 V NMOS on the AVDD phase: a 1.8 V device at DVDD 1.62 V stays off with its source at vcm2} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=Mreset_m L=0.5 W=0.42 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 880 500 2 0 {name=l62 sig_type=std_logic lab=phi_az_h}
C {lab_pin.sym} 920 530 0 0 {name=l63 sig_type=std_logic lab=inm}
C {lab_pin.sym} 920 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Minput_p L=1.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l65 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 1000 2 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1030 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
T {input pair, area for offset} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Minput_m L=1.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l69 sig_type=std_logic lab=drain_m}
C {lab_pin.sym} 280 1000 2 0 {name=l70 sig_type=std_logic lab=inm}
C {lab_pin.sym} 320 1030 0 0 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1200 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1170 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 1200 2 0 {name=l74 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 170 1230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {tail switch} 210 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcross_p L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l77 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -20 800 2 0 {name=l78 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 800 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Mcross_m L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l81 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 280 800 2 0 {name=l82 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 320 830 0 0 {name=l83 sig_type=std_logic lab=drain_m}
C {lab_pin.sym} 320 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {regenerative pair} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mload_p L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l85 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 800 2 0 {name=l86 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 620 830 0 0 {name=l87 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 620 800 0 0 {name=l88 sig_type=std_logic lab=dvdd}
T {regenerative pair} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=Mload_m L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l89 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 880 800 2 0 {name=l90 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 920 830 0 0 {name=l91 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 920 800 0 0 {name=l92 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mprecharge_reset_b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l93 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1180 800 2 0 {name=l94 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 830 0 0 {name=l95 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1220 800 0 0 {name=l96 sig_type=std_logic lab=dvdd}
T {precharge} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Mprecharge_set_b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l97 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1480 800 2 0 {name=l98 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1520 830 0 0 {name=l99 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1520 800 0 0 {name=l100 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=Mprecharge_drain_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l101 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1780 800 2 0 {name=l102 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1820 830 0 0 {name=l103 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1820 800 0 0 {name=l104 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=Mprecharge_drain_m L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l105 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 2080 800 2 0 {name=l106 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2120 830 0 0 {name=l107 sig_type=std_logic lab=drain_m}
C {lab_pin.sym} 2120 800 0 0 {name=l108 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mset_invp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l109 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 1500 2 0 {name=l110 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 1530 0 0 {name=l111 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1500 0 0 {name=l112 sig_type=std_logic lab=dvdd}
T {equal loads: no state-dependent offset} 60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=Mset_invn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l113 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 1620 2 0 {name=l114 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 1650 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=Mreset_invp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l117 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 280 1500 2 0 {name=l118 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 320 1530 0 0 {name=l119 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 1500 0 0 {name=l120 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1620 0 0 {name=Mreset_invn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l121 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 1620 2 0 {name=l122 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 320 1650 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1620 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=Mq_p1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l125 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 680 1500 2 0 {name=l126 sig_type=std_logic lab=reset}
C {lab_pin.sym} 720 1530 0 0 {name=l127 sig_type=std_logic lab=mq_mid1}
C {lab_pin.sym} 720 1500 0 0 {name=l128 sig_type=std_logic lab=dvdd}
T {cleared by phi_az} 760 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=Mq_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1500 2 0 {name=l130 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1620 0 0 {name=Mq_p2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l133 sig_type=std_logic lab=mq_mid1}
C {lab_pin.sym} 680 1620 2 0 {name=l134 sig_type=std_logic lab=qb}
C {lab_pin.sym} 720 1650 0 0 {name=l135 sig_type=std_logic lab=mq_mid2}
C {lab_pin.sym} 720 1620 0 0 {name=l136 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1620 0 0 {name=Mq_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1590 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1620 2 0 {name=l138 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 1650 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1620 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1740 0 0 {name=Mq_p3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1710 0 0 {name=l141 sig_type=std_logic lab=mq_mid2}
C {lab_pin.sym} 680 1740 2 0 {name=l142 sig_type=std_logic lab=az}
C {lab_pin.sym} 720 1770 0 0 {name=l143 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 1740 0 0 {name=l144 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1740 0 0 {name=Mq_n3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1710 0 0 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 1740 2 0 {name=l146 sig_type=std_logic lab=az}
C {lab_pin.sym} 1020 1770 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1740 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=Mqb_p1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l149 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 1380 1500 2 0 {name=l150 sig_type=std_logic lab=set}
C {lab_pin.sym} 1420 1530 0 0 {name=l151 sig_type=std_logic lab=mqb_mid1}
C {lab_pin.sym} 1420 1500 0 0 {name=l152 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=Mqb_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 0 {name=l153 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 1500 2 0 {name=l154 sig_type=std_logic lab=set}
C {lab_pin.sym} 1720 1530 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1500 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1620 0 0 {name=Mqb_p2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 0 {name=l157 sig_type=std_logic lab=mqb_mid1}
C {lab_pin.sym} 1380 1620 2 0 {name=l158 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 1650 0 0 {name=l159 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 1620 0 0 {name=l160 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1620 0 0 {name=Mqb_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1590 0 0 {name=l161 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 1620 2 0 {name=l162 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 1650 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1620 0 0 {name=l164 sig_type=std_logic lab=vss}
