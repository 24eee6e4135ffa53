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
T {NOR PAIR} -40 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M3 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l10 lab=pa1}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l12 lab=clkb}
T {series pair, strong bin} -40 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1000 0 0 {name=M4 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 970 2 0 {name=l13 lab=pa1}
C {devices/lab_pin.sym} 280 1030 2 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 280 1000 2 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l16 lab=d2}
T {L=0.5u: PMOS leakage} 220 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1000 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 970 2 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 540 1030 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 540 1000 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l20 lab=clkb}
T {W=1 L=0.35: logic, NMOS leakage negligible} 480 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1000 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 970 2 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 800 1030 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 800 1000 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l24 lab=d2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1000 0 0 {name=M7 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 2 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} 1060 1030 2 0 {name=l26 lab=pa2}
C {devices/lab_pin.sym} 1060 1000 2 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l28 lab=clk}
T {series pair, strong bin} 1000 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=M8 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 2 0 {name=l29 lab=pa2}
C {devices/lab_pin.sym} 1320 1030 2 0 {name=l30 lab=a2}
C {devices/lab_pin.sym} 1320 1000 2 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l32 lab=d1}
T {L=0.5u: PMOS leakage} 1260 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l33 lab=a2}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l36 lab=clk}
T {W=1 L=0.35: logic, NMOS leakage negligible} -40 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1200 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 2 0 {name=l37 lab=a2}
C {devices/lab_pin.sym} 280 1230 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 280 1200 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l40 lab=d1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 1250 0 0 0.15 0.15 {}
T {DELAY 1} -40 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=M11 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 2 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 20 1730 2 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 20 1700 2 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l44 lab=a1}
T {L=0.5u: PMOS leakage} -40 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1700 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1670 2 0 {name=l45 lab=y1}
C {devices/lab_pin.sym} 280 1730 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 1700 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l48 lab=a1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1700 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 2 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 540 1730 2 0 {name=l50 lab=x1}
C {devices/lab_pin.sym} 540 1700 2 0 {name=l51 lab=vin}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l52 lab=y1}
T {L=1u: its leakage fights the sink} 480 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1700 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 2 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 800 1730 2 0 {name=l54 lab=w1}
C {devices/lab_pin.sym} 800 1700 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l56 lab=y1}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1700 0 0 {name=M15 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1670 2 0 {name=l57 lab=w1}
C {devices/lab_pin.sym} 1060 1730 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1060 1700 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l60 lab=vbn}
T {L=2u: starving from vbn} 1000 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1700 0 0 {name=M16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 2 0 {name=l61 lab=w1}
C {devices/lab_pin.sym} 1320 1730 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1320 1700 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l64 lab=vbn}
T {repeated unit} 1260 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=M17 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 2 0 {name=l65 lab=w1}
C {devices/lab_pin.sym} 20 1930 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 1900 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l68 lab=vbn}
T {repeated unit} -40 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1900 0 0 {name=M18 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1870 2 0 {name=l69 lab=w1}
C {devices/lab_pin.sym} 280 1930 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 1900 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l72 lab=vbn}
T {repeated unit} 220 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1900 0 0 {name=M19 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1870 2 0 {name=l73 lab=w1}
C {devices/lab_pin.sym} 540 1930 2 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 540 1900 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l76 lab=vbn}
T {repeated unit} 480 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1900 0 0 {name=M20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1870 2 0 {name=l77 lab=w1}
C {devices/lab_pin.sym} 800 1930 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 800 1900 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l80 lab=vbn}
T {repeated unit} 740 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1900 0 0 {name=M21 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1870 2 0 {name=l81 lab=w1}
C {devices/lab_pin.sym} 1060 1930 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1060 1900 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l84 lab=vbn}
T {repeated unit} 1000 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1900 0 0 {name=M22 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1870 2 0 {name=l85 lab=w1}
C {devices/lab_pin.sym} 1320 1930 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1320 1900 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l88 lab=vbn}
T {repeated unit} 1260 1950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 2 0 {name=l89 lab=x1}
C {devices/lab_pin.sym} 0 2130 2 0 {name=l90 lab=vss}
T {sets the dead time} -40 2150 0 0 0.15 0.15 {}
C {devices/capa.sym} 260 2100 0 0 {name=C3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 2070 2 0 {name=l91 lab=x1}
C {devices/lab_pin.sym} 260 2130 2 0 {name=l92 lab=vss}
T {wire-load estimate} 220 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2100 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 2 0 {name=l93 lab=vin}
C {devices/lab_pin.sym} 540 2130 2 0 {name=l94 lab=z1}
C {devices/lab_pin.sym} 540 2100 2 0 {name=l95 lab=vin}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l96 lab=x1}
T {weak pull-up: trip set by the NMOS} 480 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2100 0 0 {name=M24 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 2 0 {name=l97 lab=z1}
C {devices/lab_pin.sym} 800 2130 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 800 2100 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l100 lab=x1}
T {trips near its threshold at every corner} 740 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2100 0 0 {name=M25 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 2 0 {name=l101 lab=vin}
C {devices/lab_pin.sym} 1060 2130 2 0 {name=l102 lab=d1}
C {devices/lab_pin.sym} 1060 2100 2 0 {name=l103 lab=vin}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l104 lab=z1}
T {L=0.5u: PMOS leakage} 1000 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2100 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 2 0 {name=l105 lab=d1}
C {devices/lab_pin.sym} 1320 2130 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1320 2100 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l108 lab=z1}
T {W=2 L=0.35: logic, NMOS leakage negligible} 1260 2150 0 0 0.15 0.15 {}
T {DELAY 2} -40 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=M27 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l109 lab=vin}
C {devices/lab_pin.sym} 20 2830 2 0 {name=l110 lab=y2}
C {devices/lab_pin.sym} 20 2800 2 0 {name=l111 lab=vin}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l112 lab=a2}
T {L=0.5u: PMOS leakage} -40 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2800 0 0 {name=M28 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2770 2 0 {name=l113 lab=y2}
C {devices/lab_pin.sym} 280 2830 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 280 2800 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 240 2800 0 0 {name=l116 lab=a2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2800 0 0 {name=M29 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2770 2 0 {name=l117 lab=vin}
C {devices/lab_pin.sym} 540 2830 2 0 {name=l118 lab=x2}
C {devices/lab_pin.sym} 540 2800 2 0 {name=l119 lab=vin}
C {devices/lab_pin.sym} 500 2800 0 0 {name=l120 lab=y2}
T {L=1u: its leakage fights the sink} 480 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2800 0 0 {name=M30 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2770 2 0 {name=l121 lab=x2}
C {devices/lab_pin.sym} 800 2830 2 0 {name=l122 lab=w2}
C {devices/lab_pin.sym} 800 2800 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 760 2800 0 0 {name=l124 lab=y2}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2800 0 0 {name=M31 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2770 2 0 {name=l125 lab=w2}
C {devices/lab_pin.sym} 1060 2830 2 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1060 2800 2 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l128 lab=vbn}
T {L=2u: starving from vbn} 1000 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2800 0 0 {name=M32 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2770 2 0 {name=l129 lab=w2}
C {devices/lab_pin.sym} 1320 2830 2 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1320 2800 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1280 2800 0 0 {name=l132 lab=vbn}
T {repeated unit} 1260 2850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=M33 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 2 0 {name=l133 lab=w2}
C {devices/lab_pin.sym} 20 3030 2 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 20 3000 2 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l136 lab=vbn}
T {repeated unit} -40 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3000 0 0 {name=M34 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2970 2 0 {name=l137 lab=w2}
C {devices/lab_pin.sym} 280 3030 2 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 280 3000 2 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 240 3000 0 0 {name=l140 lab=vbn}
T {repeated unit} 220 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3000 0 0 {name=M35 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 2 0 {name=l141 lab=w2}
C {devices/lab_pin.sym} 540 3030 2 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 540 3000 2 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l144 lab=vbn}
T {repeated unit} 480 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3000 0 0 {name=M36 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 2 0 {name=l145 lab=w2}
C {devices/lab_pin.sym} 800 3030 2 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 800 3000 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 760 3000 0 0 {name=l148 lab=vbn}
T {repeated unit} 740 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3000 0 0 {name=M37 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2970 2 0 {name=l149 lab=w2}
C {devices/lab_pin.sym} 1060 3030 2 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1060 3000 2 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l152 lab=vbn}
T {repeated unit} 1000 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3000 0 0 {name=M38 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2970 2 0 {name=l153 lab=w2}
C {devices/lab_pin.sym} 1320 3030 2 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1320 3000 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1280 3000 0 0 {name=l156 lab=vbn}
T {repeated unit} 1260 3050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3170 2 0 {name=l157 lab=x2}
C {devices/lab_pin.sym} 0 3230 2 0 {name=l158 lab=vss}
T {sets the dead time} -40 3250 0 0 0.15 0.15 {}
C {devices/capa.sym} 260 3200 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 3170 2 0 {name=l159 lab=x2}
C {devices/lab_pin.sym} 260 3230 2 0 {name=l160 lab=vss}
T {wire-load estimate} 220 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3200 0 0 {name=M39 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3170 2 0 {name=l161 lab=vin}
C {devices/lab_pin.sym} 540 3230 2 0 {name=l162 lab=z2}
C {devices/lab_pin.sym} 540 3200 2 0 {name=l163 lab=vin}
C {devices/lab_pin.sym} 500 3200 0 0 {name=l164 lab=x2}
T {weak pull-up: trip set by the NMOS} 480 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3200 0 0 {name=M40 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 3170 2 0 {name=l165 lab=z2}
C {devices/lab_pin.sym} 800 3230 2 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 800 3200 2 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 760 3200 0 0 {name=l168 lab=x2}
T {trips near its threshold at every corner} 740 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3200 0 0 {name=M41 L=0.5 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3170 2 0 {name=l169 lab=vin}
C {devices/lab_pin.sym} 1060 3230 2 0 {name=l170 lab=d2}
C {devices/lab_pin.sym} 1060 3200 2 0 {name=l171 lab=vin}
C {devices/lab_pin.sym} 1020 3200 0 0 {name=l172 lab=z2}
T {L=0.5u: PMOS leakage} 1000 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3200 0 0 {name=M42 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3170 2 0 {name=l173 lab=d2}
C {devices/lab_pin.sym} 1320 3230 2 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1320 3200 2 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1280 3200 0 0 {name=l176 lab=z2}
T {W=2 L=0.35: logic, NMOS leakage negligible} 1260 3250 0 0 0.15 0.15 {}
