v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=range}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=stop}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=clk}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vbn}
T {BIAS MIRROR} -40 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 0 530 2 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l3 lab=vss}
T {keeps phase-generator kickback off the diode} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 470 2 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 280 530 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 500 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 500 0 0 {name=l7 lab=vbn}
T {L=2u: unit mirror device} 220 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 470 2 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 540 530 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 500 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 500 0 0 {name=l11 lab=vbn}
T {diode is two units} 480 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 500 0 0 {name=M3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 470 2 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 800 530 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 800 500 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 500 0 0 {name=l15 lab=vbn}
T {leg always on, low range} 740 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 500 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 2 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 1060 530 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1060 500 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l19 lab=vbs}
T {switched leg, 11 of them} 1000 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 500 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 1320 530 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1320 500 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l23 lab=vbs}
T {repeated unit} 1260 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 20 730 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 700 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l27 lab=vbs}
T {repeated unit} -40 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 700 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 670 2 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 280 730 2 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 280 700 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 700 0 0 {name=l31 lab=vbs}
T {repeated unit} 220 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 700 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 670 2 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 540 730 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 700 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 500 700 0 0 {name=l35 lab=vbs}
T {repeated unit} 480 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 700 0 0 {name=M9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 670 2 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 800 730 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 700 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 700 0 0 {name=l39 lab=vbs}
T {repeated unit} 740 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 700 0 0 {name=M10 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 2 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 1060 730 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1060 700 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l43 lab=vbs}
T {repeated unit} 1000 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 700 0 0 {name=M11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 2 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1320 730 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 700 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l47 lab=vbs}
T {repeated unit} 1260 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 20 930 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 900 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=vbs}
T {repeated unit} -40 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 900 0 0 {name=M13 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 870 2 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 280 930 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 280 900 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 240 900 0 0 {name=l55 lab=vbs}
T {repeated unit} 220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 900 0 0 {name=M14 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 870 2 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 540 930 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 540 900 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l59 lab=vbs}
T {repeated unit} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=M15 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 870 2 0 {name=l60 lab=vin}
C {devices/lab_pin.sym} 800 930 2 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 800 900 2 0 {name=l62 lab=vin}
C {devices/lab_pin.sym} 760 900 0 0 {name=l63 lab=vbp}
T {unit 4/2, 1u fingers} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 900 0 0 {name=M16 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 2 0 {name=l64 lab=vin}
C {devices/lab_pin.sym} 1060 930 2 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1060 900 2 0 {name=l66 lab=vin}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l67 lab=vbp}
T {repeated unit} 1000 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 900 0 0 {name=M17 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 2 0 {name=l68 lab=vin}
C {devices/lab_pin.sym} 1320 930 2 0 {name=l69 lab=vbr}
C {devices/lab_pin.sym} 1320 900 2 0 {name=l70 lab=vin}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l71 lab=vbp}
T {copy for the NMOS side} 1260 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M18 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l72 lab=vin}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l73 lab=vbr}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l74 lab=vin}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l75 lab=vbp}
T {repeated unit} -40 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1100 0 0 {name=M19 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 2 0 {name=l76 lab=vbr}
C {devices/lab_pin.sym} 280 1130 2 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 280 1100 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l79 lab=vbr}
T {one unit, stages take two} 220 1150 0 0 0.15 0.15 {}
T {RANGE SWITCH} -40 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l80 lab=vin}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l81 lab=rangeb}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l82 lab=vin}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l83 lab=range}
T {L=1u switch} -40 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1600 0 0 {name=M21 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 2 0 {name=l84 lab=rangeb}
C {devices/lab_pin.sym} 280 1630 2 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 280 1600 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l87 lab=range}
T {L=1u switch} 220 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1600 0 0 {name=M22 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 2 0 {name=l88 lab=vbs}
C {devices/lab_pin.sym} 540 1630 2 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 540 1600 2 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l91 lab=range}
T {gate switched, carries no current} 480 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1600 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 800 1630 2 0 {name=l93 lab=vbs}
C {devices/lab_pin.sym} 800 1600 2 0 {name=l94 lab=vin}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l95 lab=rangeb}
T {passes vbn at ss} 740 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=M24 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 2 0 {name=l96 lab=vbs}
C {devices/lab_pin.sym} 1060 1630 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1060 1600 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l99 lab=rangeb}
T {legs off in low range} 1000 1650 0 0 0.15 0.15 {}
T {RING} -40 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M25 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 2 0 {name=l100 lab=vin}
C {devices/lab_pin.sym} 20 2130 2 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 20 2100 2 0 {name=l102 lab=vin}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l103 lab=vbp}
T {always-on pull-up I} -40 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2100 0 0 {name=M26 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2070 2 0 {name=l104 lab=vin}
C {devices/lab_pin.sym} 280 2130 2 0 {name=l105 lab=n1}
C {devices/lab_pin.sym} 280 2100 2 0 {name=l106 lab=vin}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l107 lab=vbp}
T {repeated unit} 220 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2100 0 0 {name=M27 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 2 0 {name=l108 lab=n1}
C {devices/lab_pin.sym} 540 2130 2 0 {name=l109 lab=g1}
C {devices/lab_pin.sym} 540 2100 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l111 lab=n5}
T {sinks 2I against I} 480 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2100 0 0 {name=M28 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 2 0 {name=l112 lab=g1}
C {devices/lab_pin.sym} 800 2130 2 0 {name=l113 lab=b1}
C {devices/lab_pin.sym} 800 2100 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l115 lab=enable}
T {gating input} 740 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2100 0 0 {name=M29 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 2 0 {name=l116 lab=b1}
C {devices/lab_pin.sym} 1060 2130 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1060 2100 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l119 lab=vbr}
T {L=2u: starving} 1000 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2100 0 0 {name=M30 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 2 0 {name=l120 lab=b1}
C {devices/lab_pin.sym} 1320 2130 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1320 2100 2 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l123 lab=vbr}
T {repeated unit} 1260 2150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=M31 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 2 0 {name=l124 lab=vin}
C {devices/lab_pin.sym} 20 2330 2 0 {name=l125 lab=n2}
C {devices/lab_pin.sym} 20 2300 2 0 {name=l126 lab=vin}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l127 lab=vbp}
T {always-on pull-up I} -40 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2300 0 0 {name=M32 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2270 2 0 {name=l128 lab=vin}
C {devices/lab_pin.sym} 280 2330 2 0 {name=l129 lab=n2}
C {devices/lab_pin.sym} 280 2300 2 0 {name=l130 lab=vin}
C {devices/lab_pin.sym} 240 2300 0 0 {name=l131 lab=vbp}
T {repeated unit} 220 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2300 0 0 {name=M33 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2270 2 0 {name=l132 lab=n2}
C {devices/lab_pin.sym} 540 2330 2 0 {name=l133 lab=b2}
C {devices/lab_pin.sym} 540 2300 2 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l135 lab=n1}
T {sinks 2I against I} 480 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2300 0 0 {name=M34 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2270 2 0 {name=l136 lab=b2}
C {devices/lab_pin.sym} 800 2330 2 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 800 2300 2 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 760 2300 0 0 {name=l139 lab=vbr}
T {L=2u: starving} 740 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2300 0 0 {name=M35 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2270 2 0 {name=l140 lab=b2}
C {devices/lab_pin.sym} 1060 2330 2 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1060 2300 2 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1020 2300 0 0 {name=l143 lab=vbr}
T {repeated unit} 1000 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2300 0 0 {name=M36 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2270 2 0 {name=l144 lab=vin}
C {devices/lab_pin.sym} 1320 2330 2 0 {name=l145 lab=n3}
C {devices/lab_pin.sym} 1320 2300 2 0 {name=l146 lab=vin}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l147 lab=vbp}
T {always-on pull-up I} 1260 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=M37 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 2 0 {name=l148 lab=vin}
C {devices/lab_pin.sym} 20 2530 2 0 {name=l149 lab=n3}
C {devices/lab_pin.sym} 20 2500 2 0 {name=l150 lab=vin}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l151 lab=vbp}
T {repeated unit} -40 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2500 0 0 {name=M38 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2470 2 0 {name=l152 lab=n3}
C {devices/lab_pin.sym} 280 2530 2 0 {name=l153 lab=b3}
C {devices/lab_pin.sym} 280 2500 2 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 240 2500 0 0 {name=l155 lab=n2}
T {sinks 2I against I} 220 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2500 0 0 {name=M39 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2470 2 0 {name=l156 lab=b3}
C {devices/lab_pin.sym} 540 2530 2 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 540 2500 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l159 lab=vbr}
T {L=2u: starving} 480 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2500 0 0 {name=M40 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2470 2 0 {name=l160 lab=b3}
C {devices/lab_pin.sym} 800 2530 2 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 800 2500 2 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l163 lab=vbr}
T {repeated unit} 740 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2500 0 0 {name=M41 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2470 2 0 {name=l164 lab=vin}
C {devices/lab_pin.sym} 1060 2530 2 0 {name=l165 lab=n4}
C {devices/lab_pin.sym} 1060 2500 2 0 {name=l166 lab=vin}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l167 lab=vbp}
T {always-on pull-up I} 1000 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2500 0 0 {name=M42 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2470 2 0 {name=l168 lab=vin}
C {devices/lab_pin.sym} 1320 2530 2 0 {name=l169 lab=n4}
C {devices/lab_pin.sym} 1320 2500 2 0 {name=l170 lab=vin}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l171 lab=vbp}
T {repeated unit} 1260 2550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=M43 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 2 0 {name=l172 lab=n4}
C {devices/lab_pin.sym} 20 2730 2 0 {name=l173 lab=b4}
C {devices/lab_pin.sym} 20 2700 2 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l175 lab=n3}
T {sinks 2I against I} -40 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2700 0 0 {name=M44 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2670 2 0 {name=l176 lab=b4}
C {devices/lab_pin.sym} 280 2730 2 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 280 2700 2 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 240 2700 0 0 {name=l179 lab=vbr}
T {L=2u: starving} 220 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2700 0 0 {name=M45 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 2670 2 0 {name=l180 lab=b4}
C {devices/lab_pin.sym} 540 2730 2 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 540 2700 2 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l183 lab=vbr}
T {repeated unit} 480 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2700 0 0 {name=M46 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 2670 2 0 {name=l184 lab=vin}
C {devices/lab_pin.sym} 800 2730 2 0 {name=l185 lab=n5}
C {devices/lab_pin.sym} 800 2700 2 0 {name=l186 lab=vin}
C {devices/lab_pin.sym} 760 2700 0 0 {name=l187 lab=vbp}
T {always-on pull-up I} 740 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2700 0 0 {name=M47 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 2670 2 0 {name=l188 lab=vin}
C {devices/lab_pin.sym} 1060 2730 2 0 {name=l189 lab=n5}
C {devices/lab_pin.sym} 1060 2700 2 0 {name=l190 lab=vin}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l191 lab=vbp}
T {repeated unit} 1000 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2700 0 0 {name=M48 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 2670 2 0 {name=l192 lab=n5}
C {devices/lab_pin.sym} 1320 2730 2 0 {name=l193 lab=b5}
C {devices/lab_pin.sym} 1320 2700 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l195 lab=n4}
T {sinks 2I against I} 1260 2750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2900 0 0 {name=M49 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 2 0 {name=l196 lab=b5}
C {devices/lab_pin.sym} 20 2930 2 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 20 2900 2 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l199 lab=vbr}
T {L=2u: starving} -40 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2900 0 0 {name=M50 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 2870 2 0 {name=l200 lab=b5}
C {devices/lab_pin.sym} 280 2930 2 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 280 2900 2 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 240 2900 0 0 {name=l203 lab=vbr}
T {repeated unit} 220 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2900 0 0 {name=C1 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 2 0 {name=l204 lab=n1}
C {devices/lab_pin.sym} 520 2930 2 0 {name=l205 lab=vss}
T {sets the stage delay} 480 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2900 0 0 {name=C2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2870 2 0 {name=l206 lab=n2}
C {devices/lab_pin.sym} 780 2930 2 0 {name=l207 lab=vss}
T {sets the stage delay} 740 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2900 0 0 {name=C3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2870 2 0 {name=l208 lab=n3}
C {devices/lab_pin.sym} 1040 2930 2 0 {name=l209 lab=vss}
T {sets the stage delay} 1000 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2900 0 0 {name=C4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2870 2 0 {name=l210 lab=n4}
C {devices/lab_pin.sym} 1300 2930 2 0 {name=l211 lab=vss}
T {sets the stage delay} 1260 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3100 0 0 {name=C5 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 2 0 {name=l212 lab=n5}
C {devices/lab_pin.sym} 0 3130 2 0 {name=l213 lab=vss}
T {sets the stage delay} -40 3150 0 0 0.15 0.15 {}
C {devices/capa.sym} 260 3100 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 3070 2 0 {name=l214 lab=n1}
C {devices/lab_pin.sym} 260 3130 2 0 {name=l215 lab=vss}
T {wire-load estimate} 220 3150 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 3100 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 3070 2 0 {name=l216 lab=n2}
C {devices/lab_pin.sym} 520 3130 2 0 {name=l217 lab=vss}
T {wire-load estimate} 480 3150 0 0 0.15 0.15 {}
C {devices/capa.sym} 780 3100 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 3070 2 0 {name=l218 lab=n3}
C {devices/lab_pin.sym} 780 3130 2 0 {name=l219 lab=vss}
T {wire-load estimate} 740 3150 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 3100 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 3070 2 0 {name=l220 lab=n4}
C {devices/lab_pin.sym} 1040 3130 2 0 {name=l221 lab=vss}
T {wire-load estimate} 1000 3150 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 3100 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 3070 2 0 {name=l222 lab=n5}
C {devices/lab_pin.sym} 1300 3130 2 0 {name=l223 lab=vss}
T {wire-load estimate} 1260 3150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=M51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 2 0 {name=l224 lab=vin}
C {devices/lab_pin.sym} 20 3330 2 0 {name=l225 lab=clk}
C {devices/lab_pin.sym} 20 3300 2 0 {name=l226 lab=vin}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l227 lab=n5}
T {squaring inverter} -40 3350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3300 0 0 {name=M52 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3270 2 0 {name=l228 lab=clk}
C {devices/lab_pin.sym} 280 3330 2 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 280 3300 2 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 240 3300 0 0 {name=l231 lab=n5}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 3350 0 0 0.15 0.15 {}
T {STOP LATCH} -40 3680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3800 0 0 {name=M53 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 2 0 {name=l232 lab=run}
C {devices/lab_pin.sym} 20 3830 2 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 20 3800 2 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l235 lab=stop}
T {only gate on stop} -40 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3800 0 0 {name=M54 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3770 2 0 {name=l236 lab=vin}
C {devices/lab_pin.sym} 280 3830 2 0 {name=l237 lab=run}
C {devices/lab_pin.sym} 280 3800 2 0 {name=l238 lab=vin}
C {devices/lab_pin.sym} 240 3800 0 0 {name=l239 lab=vbp}
T {pull-up, one unit} 220 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3800 0 0 {name=M55 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3770 2 0 {name=l240 lab=vin}
C {devices/lab_pin.sym} 540 3830 2 0 {name=l241 lab=halt_req}
C {devices/lab_pin.sym} 540 3800 2 0 {name=l242 lab=vin}
C {devices/lab_pin.sym} 500 3800 0 0 {name=l243 lab=run}
T {L=0.5u: PMOS leakage} 480 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3800 0 0 {name=M56 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 3770 2 0 {name=l244 lab=halt_req}
C {devices/lab_pin.sym} 800 3830 2 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 800 3800 2 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 760 3800 0 0 {name=l247 lab=run}
T {W=1 L=0.35: logic, NMOS leakage negligible} 740 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3800 0 0 {name=M57 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3770 2 0 {name=l248 lab=enable}
C {devices/lab_pin.sym} 1060 3830 2 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1060 3800 2 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 1020 3800 0 0 {name=l251 lab=halt}
T {W=1 L=0.35: logic, NMOS leakage negligible} 1000 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3800 0 0 {name=M58 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3770 2 0 {name=l252 lab=enable}
C {devices/lab_pin.sym} 1320 3830 2 0 {name=l253 lab=s1}
C {devices/lab_pin.sym} 1320 3800 2 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1280 3800 0 0 {name=l255 lab=halt_req}
T {set while clk and n4 high} 1260 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4000 0 0 {name=M59 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 2 0 {name=l256 lab=s1}
C {devices/lab_pin.sym} 20 4030 2 0 {name=l257 lab=s2}
C {devices/lab_pin.sym} 20 4000 2 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l259 lab=clk}
T {W=1 L=0.35: logic, NMOS leakage negligible} -40 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 4000 0 0 {name=M60 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 3970 2 0 {name=l260 lab=s2}
C {devices/lab_pin.sym} 280 4030 2 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 280 4000 2 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 240 4000 0 0 {name=l263 lab=n4}
T {W=1 L=0.35: logic, NMOS leakage negligible} 220 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 4000 0 0 {name=M61 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 2 0 {name=l264 lab=vin}
C {devices/lab_pin.sym} 540 4030 2 0 {name=l265 lab=s3}
C {devices/lab_pin.sym} 540 4000 2 0 {name=l266 lab=vin}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l267 lab=halt}
T {L=0.5u: leakage} 480 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 4000 0 0 {name=M62 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 3970 2 0 {name=l268 lab=s3}
C {devices/lab_pin.sym} 800 4030 2 0 {name=l269 lab=enable}
C {devices/lab_pin.sym} 800 4000 2 0 {name=l270 lab=vin}
C {devices/lab_pin.sym} 760 4000 0 0 {name=l271 lab=halt_req}
T {L=0.5u: PMOS leakage} 740 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4000 0 0 {name=M63 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 3970 2 0 {name=l272 lab=s3}
C {devices/lab_pin.sym} 1060 4030 2 0 {name=l273 lab=enable}
C {devices/lab_pin.sym} 1060 4000 2 0 {name=l274 lab=vin}
C {devices/lab_pin.sym} 1020 4000 0 0 {name=l275 lab=clk}
T {L=0.5u: PMOS leakage} 1000 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 4000 0 0 {name=M64 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3970 2 0 {name=l276 lab=s3}
C {devices/lab_pin.sym} 1320 4030 2 0 {name=l277 lab=enable}
C {devices/lab_pin.sym} 1320 4000 2 0 {name=l278 lab=vin}
C {devices/lab_pin.sym} 1280 4000 0 0 {name=l279 lab=n4}
T {L=0.5u: PMOS leakage} 1260 4050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=M65 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 2 0 {name=l280 lab=halt}
C {devices/lab_pin.sym} 20 4230 2 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 20 4200 2 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l283 lab=enable}
T {W=1 L=0.35: logic, NMOS leakage negligible} -40 4250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 4200 0 0 {name=M66 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 4170 2 0 {name=l284 lab=halt}
C {devices/lab_pin.sym} 280 4230 2 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 280 4200 2 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 240 4200 0 0 {name=l287 lab=run}
T {release at any time} 220 4250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 4200 0 0 {name=M67 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 4170 2 0 {name=l288 lab=vin}
C {devices/lab_pin.sym} 540 4230 2 0 {name=l289 lab=s4}
C {devices/lab_pin.sym} 540 4200 2 0 {name=l290 lab=vin}
C {devices/lab_pin.sym} 500 4200 0 0 {name=l291 lab=run}
T {L=0.5u: PMOS leakage} 480 4250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 4200 0 0 {name=M68 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 4170 2 0 {name=l292 lab=s4}
C {devices/lab_pin.sym} 800 4230 2 0 {name=l293 lab=halt}
C {devices/lab_pin.sym} 800 4200 2 0 {name=l294 lab=vin}
C {devices/lab_pin.sym} 760 4200 0 0 {name=l295 lab=enable}
T {L=0.5u: PMOS leakage} 740 4250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 4200 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 4170 2 0 {name=l296 lab=run}
C {devices/lab_pin.sym} 1040 4230 2 0 {name=l297 lab=vss}
T {wire-load estimate} 1000 4250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 4200 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 4170 2 0 {name=l298 lab=halt_req}
C {devices/lab_pin.sym} 1300 4230 2 0 {name=l299 lab=vss}
T {wire-load estimate} 1260 4250 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 4400 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4370 2 0 {name=l300 lab=enable}
C {devices/lab_pin.sym} 0 4430 2 0 {name=l301 lab=vss}
T {wire-load estimate} -40 4450 0 0 0.15 0.15 {}
C {devices/capa.sym} 260 4400 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 4370 2 0 {name=l302 lab=halt}
C {devices/lab_pin.sym} 260 4430 2 0 {name=l303 lab=vss}
T {wire-load estimate} 220 4450 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 4400 0 0 {name=C15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 4370 2 0 {name=l304 lab=clk}
C {devices/lab_pin.sym} 520 4430 2 0 {name=l305 lab=vss}
T {wire-load estimate} 480 4450 0 0 0.15 0.15 {}
