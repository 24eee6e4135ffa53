v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=range}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=nw}
T {LEAKAGE SENSE} -40 320 0 0 0.4 0.4 {}
T {In low range the well goes to vout only where the sensor outleaks the sink (ff, 70 C). At ss, 0 C the body bias would cost 14 times the pull-up current and break the dead-time rows.} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 530 2 0 {name=l2 lab=hot}
C {devices/lab_pin.sym} 20 500 2 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} -20 500 0 0 {name=l4 lab=vin}
T {the drivers' 6 um finger, so it leaks as they do} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 470 2 0 {name=l5 lab=hot}
C {devices/lab_pin.sym} 280 530 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 500 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 500 0 0 {name=l8 lab=vbn}
T {1.1 to 1.8 nA: hot above about 0.2 nA/um} 220 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 500 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 470 2 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 540 530 2 0 {name=l10 lab=cool}
C {devices/lab_pin.sym} 540 500 2 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 500 500 0 0 {name=l12 lab=hot}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 500 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 470 2 0 {name=l13 lab=cool}
C {devices/lab_pin.sym} 800 530 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 800 500 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 760 500 0 0 {name=l16 lab=hot}
T {LOW RANGE AND HOT} -40 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 890 2 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 20 950 2 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 20 920 2 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} -20 920 0 0 {name=l20 lab=range}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 920 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 890 2 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 280 950 2 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 280 920 2 0 {name=l23 lab=vin}
C {devices/lab_pin.sym} 240 920 0 0 {name=l24 lab=cool}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 920 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 890 2 0 {name=l25 lab=bias}
C {devices/lab_pin.sym} 540 950 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 540 920 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 920 0 0 {name=l28 lab=range}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 920 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 890 2 0 {name=l29 lab=bias}
C {devices/lab_pin.sym} 800 950 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 800 920 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 760 920 0 0 {name=l32 lab=cool}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 920 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 890 2 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 1060 950 2 0 {name=l34 lab=biasb}
C {devices/lab_pin.sym} 1060 920 2 0 {name=l35 lab=vin}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l36 lab=bias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 920 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 890 2 0 {name=l37 lab=biasb}
C {devices/lab_pin.sym} 1320 950 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1320 920 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l40 lab=bias}
T {LEVEL SHIFT TO VOUT} -40 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1340 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 2 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 20 1340 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l44 lab=bias}
T {3x the pull-up at ss, 0 C} -40 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1340 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1310 2 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 280 1370 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 1340 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l48 lab=biasb}
C {sky130_fd_pr/pfet_01v8.sym} 520 1340 0 0 {name=M13 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 2 0 {name=l49 lab=vout}
C {devices/lab_pin.sym} 540 1370 2 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 540 1340 2 0 {name=l51 lab=vout}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l52 lab=y}
T {standard Vt, long: weak, low leakage} 480 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1340 0 0 {name=M14 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1310 2 0 {name=l53 lab=vout}
C {devices/lab_pin.sym} 800 1370 2 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 800 1340 2 0 {name=l55 lab=vout}
C {devices/lab_pin.sym} 760 1340 0 0 {name=l56 lab=x}
T {WELL SWITCHES} -40 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 2 0 {name=l57 lab=vout}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l58 lab=nw}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l59 lab=vout}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l60 lab=x}
T {standard Vt: off in high range with 0.7 V across} -40 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1760 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 2 0 {name=l61 lab=vin}
C {devices/lab_pin.sym} 280 1790 2 0 {name=l62 lab=nw}
C {devices/lab_pin.sym} 280 1760 2 0 {name=l63 lab=nw}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l64 lab=y}
T {keeper while vout is low: 2.7 nA from vout when off, ff, 70 C} 220 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=M17 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 2 0 {name=l65 lab=nw}
C {devices/lab_pin.sym} 540 1790 2 0 {name=l66 lab=vin}
C {devices/lab_pin.sym} 540 1760 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l68 lab=x}
T {stiff tie: holds the plate and gate kicks to 25 mV} 480 1810 0 0 0.15 0.15 {}
