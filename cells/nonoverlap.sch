v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=a1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=a2}
T {INPUT} -40 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 530 2 0 {name=l2 lab=clkb}
C {devices/lab_pin.sym} 20 500 2 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} -20 500 0 0 {name=l4 lab=clk}
T {3/0.5 in 1u fingers: strong bin at ss} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 470 2 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 280 530 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 500 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 500 0 0 {name=l8 lab=clk}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 550 0 0 0.15 0.15 {}
T {NOR PAIR} -40 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=M3 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 890 2 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 20 950 2 0 {name=l10 lab=pa1}
C {devices/lab_pin.sym} 20 920 2 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} -20 920 0 0 {name=l12 lab=clkb}
T {series pair, strong bin} -40 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 920 0 0 {name=M4 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 890 2 0 {name=l13 lab=pa1}
C {devices/lab_pin.sym} 280 950 2 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 280 920 2 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 240 920 0 0 {name=l16 lab=d2}
T {L=0.5u: PMOS leakage} 220 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 920 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 890 2 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 540 950 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 540 920 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 500 920 0 0 {name=l20 lab=clkb}
T {W=1 L=0.35: logic, NMOS leakage negligible} 480 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 920 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 890 2 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 800 950 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 800 920 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 760 920 0 0 {name=l24 lab=d2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 920 0 0 {name=M7 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 890 2 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} 1060 950 2 0 {name=l26 lab=pa2}
C {devices/lab_pin.sym} 1060 920 2 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l28 lab=clk}
T {series pair, strong bin} 1000 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 920 0 0 {name=M8 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 890 2 0 {name=l29 lab=pa2}
C {devices/lab_pin.sym} 1320 950 2 0 {name=l30 lab=a2}
C {devices/lab_pin.sym} 1320 920 2 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l32 lab=d1}
T {L=0.5u: PMOS leakage} 1260 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l33 lab=a2}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 1120 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l36 lab=clk}
T {W=1 L=0.35: logic, NMOS leakage negligible} -40 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1120 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1090 2 0 {name=l37 lab=a2}
C {devices/lab_pin.sym} 280 1150 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 280 1120 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l40 lab=d1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 1170 0 0 0.15 0.15 {}
T {DELAY 1} -40 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=M11 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l44 lab=a1}
T {L=0.5u: PMOS leakage} -40 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1540 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1510 2 0 {name=l45 lab=y1}
C {devices/lab_pin.sym} 280 1570 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 1540 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l48 lab=a1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1540 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1510 2 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 540 1570 2 0 {name=l50 lab=x1}
C {devices/lab_pin.sym} 540 1540 2 0 {name=l51 lab=vin}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l52 lab=y1}
T {L=1u: its leakage fights the sink} 480 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1540 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1510 2 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l54 lab=w1}
C {devices/lab_pin.sym} 800 1540 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l56 lab=y1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1540 0 0 {name=M15 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1510 2 0 {name=l57 lab=w1}
C {devices/lab_pin.sym} 1060 1570 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1060 1540 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l60 lab=vbn}
T {L=2u: starving from vbn, 6 units} 1000 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1540 0 0 {name=M16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1510 2 0 {name=l61 lab=w1}
C {devices/lab_pin.sym} 1320 1570 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1320 1540 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l64 lab=vbn}
T {repeated unit} 1260 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1740 0 0 {name=M17 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 2 0 {name=l65 lab=w1}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 1740 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l68 lab=vbn}
T {repeated unit} -40 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1740 0 0 {name=M18 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1710 2 0 {name=l69 lab=w1}
C {devices/lab_pin.sym} 280 1770 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 1740 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 240 1740 0 0 {name=l72 lab=vbn}
T {repeated unit} 220 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1740 0 0 {name=M19 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1710 2 0 {name=l73 lab=w1}
C {devices/lab_pin.sym} 540 1770 2 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 540 1740 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l76 lab=vbn}
T {repeated unit} 480 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1740 0 0 {name=M20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1710 2 0 {name=l77 lab=w1}
C {devices/lab_pin.sym} 800 1770 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 800 1740 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l80 lab=vbn}
T {repeated unit} 740 1790 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 1740 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1710 2 0 {name=l81 lab=x1}
C {devices/lab_pin.sym} 1040 1770 2 0 {name=l82 lab=vss}
T {wire-load estimate, no capacitor: gate loads set the delay} 1000 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1740 0 0 {name=M21 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1710 2 0 {name=l83 lab=vin}
C {devices/lab_pin.sym} 1320 1770 2 0 {name=l84 lab=z1}
C {devices/lab_pin.sym} 1320 1740 2 0 {name=l85 lab=vin}
C {devices/lab_pin.sym} 1280 1740 0 0 {name=l86 lab=x1}
T {1u fingers: trips earlier at ss} 1260 1790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1940 0 0 {name=M22 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 2 0 {name=l87 lab=z1}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 20 1940 2 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l90 lab=x1}
T {strong: the ramp runs down to its trip} -40 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1940 0 0 {name=M23 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1910 2 0 {name=l91 lab=vin}
C {devices/lab_pin.sym} 280 1970 2 0 {name=l92 lab=d1}
C {devices/lab_pin.sym} 280 1940 2 0 {name=l93 lab=vin}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l94 lab=z1}
T {L=0.5u: PMOS leakage} 220 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1940 0 0 {name=M24 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1910 2 0 {name=l95 lab=d1}
C {devices/lab_pin.sym} 540 1970 2 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 540 1940 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l98 lab=z1}
T {W=2 L=0.35: logic, NMOS leakage negligible} 480 1990 0 0 0.15 0.15 {}
T {DELAY 2} -40 2240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2360 0 0 {name=M25 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 2 0 {name=l99 lab=vin}
C {devices/lab_pin.sym} 20 2390 2 0 {name=l100 lab=y2}
C {devices/lab_pin.sym} 20 2360 2 0 {name=l101 lab=vin}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l102 lab=a2}
T {L=0.5u: PMOS leakage} -40 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2360 0 0 {name=M26 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2330 2 0 {name=l103 lab=y2}
C {devices/lab_pin.sym} 280 2390 2 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 280 2360 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l106 lab=a2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2360 0 0 {name=M27 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2330 2 0 {name=l107 lab=vin}
C {devices/lab_pin.sym} 540 2390 2 0 {name=l108 lab=x2}
C {devices/lab_pin.sym} 540 2360 2 0 {name=l109 lab=vin}
C {devices/lab_pin.sym} 500 2360 0 0 {name=l110 lab=y2}
T {L=1u: its leakage fights the sink} 480 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2360 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2330 2 0 {name=l111 lab=x2}
C {devices/lab_pin.sym} 800 2390 2 0 {name=l112 lab=w2}
C {devices/lab_pin.sym} 800 2360 2 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 760 2360 0 0 {name=l114 lab=y2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2360 0 0 {name=M29 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2330 2 0 {name=l115 lab=w2}
C {devices/lab_pin.sym} 1060 2390 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1060 2360 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1020 2360 0 0 {name=l118 lab=vbn}
T {L=2u: starving from vbn, 6 units} 1000 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2360 0 0 {name=M30 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2330 2 0 {name=l119 lab=w2}
C {devices/lab_pin.sym} 1320 2390 2 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1320 2360 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l122 lab=vbn}
T {repeated unit} 1260 2410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2560 0 0 {name=M31 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 2 0 {name=l123 lab=w2}
C {devices/lab_pin.sym} 20 2590 2 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 20 2560 2 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l126 lab=vbn}
T {repeated unit} -40 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2560 0 0 {name=M32 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2530 2 0 {name=l127 lab=w2}
C {devices/lab_pin.sym} 280 2590 2 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 280 2560 2 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 240 2560 0 0 {name=l130 lab=vbn}
T {repeated unit} 220 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2560 0 0 {name=M33 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2530 2 0 {name=l131 lab=w2}
C {devices/lab_pin.sym} 540 2590 2 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 540 2560 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 500 2560 0 0 {name=l134 lab=vbn}
T {repeated unit} 480 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2560 0 0 {name=M34 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2530 2 0 {name=l135 lab=w2}
C {devices/lab_pin.sym} 800 2590 2 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 800 2560 2 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 760 2560 0 0 {name=l138 lab=vbn}
T {repeated unit} 740 2610 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 2560 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 2530 2 0 {name=l139 lab=x2}
C {devices/lab_pin.sym} 1040 2590 2 0 {name=l140 lab=vss}
T {wire-load estimate, no capacitor: gate loads set the delay} 1000 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2560 0 0 {name=M35 L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2530 2 0 {name=l141 lab=vin}
C {devices/lab_pin.sym} 1320 2590 2 0 {name=l142 lab=z2}
C {devices/lab_pin.sym} 1320 2560 2 0 {name=l143 lab=vin}
C {devices/lab_pin.sym} 1280 2560 0 0 {name=l144 lab=x2}
T {1u fingers: trips earlier at ss} 1260 2610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2760 0 0 {name=M36 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l145 lab=z2}
C {devices/lab_pin.sym} 20 2790 2 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 20 2760 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l148 lab=x2}
T {strong: the ramp runs down to its trip} -40 2810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2760 0 0 {name=M37 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2730 2 0 {name=l149 lab=vin}
C {devices/lab_pin.sym} 280 2790 2 0 {name=l150 lab=d2}
C {devices/lab_pin.sym} 280 2760 2 0 {name=l151 lab=vin}
C {devices/lab_pin.sym} 240 2760 0 0 {name=l152 lab=z2}
T {L=0.5u: PMOS leakage} 220 2810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2760 0 0 {name=M38 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2730 2 0 {name=l153 lab=d2}
C {devices/lab_pin.sym} 540 2790 2 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 540 2760 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 500 2760 0 0 {name=l156 lab=z2}
T {W=2 L=0.35: logic, NMOS leakage negligible} 480 2810 0 0 0.15 0.15 {}
