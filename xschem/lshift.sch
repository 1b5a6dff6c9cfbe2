v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Minput_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {input inverter, drives one pull-down} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Minput_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 120 2 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mbuffer_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 280 0 2 0 {name=l10 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=Mbuffer_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l13 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 280 120 2 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 320 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=Mdown_b L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} -20 400 2 0 {name=l18 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wide: overpowers the pull-up at DVDD 1.62 V} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=Mdown L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=shift}
C {lab_pin.sym} 280 400 2 0 {name=l22 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=Mup_b L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 250 2 0 {name=l26 sig_type=std_logic lab=shift}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {narrow: weak cross-coupled pull-up} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=Mup L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 280 250 2 0 {name=l30 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 320 280 0 0 {name=l31 sig_type=std_logic lab=shift}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 250 0 0 {name=Mout_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 250 2 0 {name=l34 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 720 280 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 250 0 0 {name=l36 sig_type=std_logic lab=avdd}
T {strong NMOS, low threshold: equal out and outb delays} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 370 0 0 {name=Mout_n L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 340 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 370 2 0 {name=l38 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 720 400 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 370 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 250 0 0 {name=Moutb_p L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 250 2 0 {name=l42 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1020 280 0 0 {name=l43 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1020 250 0 0 {name=l44 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 370 0 0 {name=Moutb_n L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 340 0 0 {name=l45 sig_type=std_logic lab=outb}
C {lab_pin.sym} 980 370 2 0 {name=l46 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1020 400 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 370 0 0 {name=l48 sig_type=std_logic lab=vss}
