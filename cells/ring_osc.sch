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
T {BIAS MIRROR} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 0 30 2 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {keeps phase-generator kickback off the diode} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 280 30 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 0 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=vbn}
T {L=2u: unit mirror device} 220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 540 30 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 0 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vbn}
T {diode is two units} 480 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 800 30 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 800 0 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=vbn}
T {leg always on, low range} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vbs}
T {switched leg, 9 for 10:1} 1000 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=vbs}
T {switched leg, 9 for 10:1} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 20 230 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=vbs}
T {switched leg, 9 for 10:1} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 170 2 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 280 230 2 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 280 200 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l31 lab=vbs}
T {switched leg, 9 for 10:1} 220 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 170 2 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 540 230 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 200 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l35 lab=vbs}
T {switched leg, 9 for 10:1} 480 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=M9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 170 2 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 800 230 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 200 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l39 lab=vbs}
T {switched leg, 9 for 10:1} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=M10 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 2 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1060 200 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l43 lab=vbs}
T {switched leg, 9 for 10:1} 1000 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=M11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l47 lab=vbs}
T {switched leg, 9 for 10:1} 1260 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 20 430 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=vbs}
T {switched leg, 9 for 10:1} -40 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=M13 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 370 2 0 {name=l52 lab=vin}
C {devices/lab_pin.sym} 280 430 2 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 280 400 2 0 {name=l54 lab=vin}
C {devices/lab_pin.sym} 240 400 0 0 {name=l55 lab=vbp}
T {unit 4/2, 1u fingers} 220 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=M14 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 370 2 0 {name=l56 lab=vin}
C {devices/lab_pin.sym} 540 430 2 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 540 400 2 0 {name=l58 lab=vin}
C {devices/lab_pin.sym} 500 400 0 0 {name=l59 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=M15 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 370 2 0 {name=l60 lab=vin}
C {devices/lab_pin.sym} 800 430 2 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 800 400 2 0 {name=l62 lab=vin}
C {devices/lab_pin.sym} 760 400 0 0 {name=l63 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 400 0 0 {name=M16 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 2 0 {name=l64 lab=vin}
C {devices/lab_pin.sym} 1060 430 2 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1060 400 2 0 {name=l66 lab=vin}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l67 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=M17 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 2 0 {name=l68 lab=vin}
C {devices/lab_pin.sym} 1320 430 2 0 {name=l69 lab=vbr}
C {devices/lab_pin.sym} 1320 400 2 0 {name=l70 lab=vin}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l71 lab=vbp}
T {copy for the NMOS side} 1260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M18 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l72 lab=vin}
C {devices/lab_pin.sym} 20 630 2 0 {name=l73 lab=vbr}
C {devices/lab_pin.sym} 20 600 2 0 {name=l74 lab=vin}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 600 0 0 {name=M19 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 570 2 0 {name=l76 lab=vin}
C {devices/lab_pin.sym} 280 630 2 0 {name=l77 lab=vbr}
C {devices/lab_pin.sym} 280 600 2 0 {name=l78 lab=vin}
C {devices/lab_pin.sym} 240 600 0 0 {name=l79 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=M20 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 570 2 0 {name=l80 lab=vin}
C {devices/lab_pin.sym} 540 630 2 0 {name=l81 lab=vbr}
C {devices/lab_pin.sym} 540 600 2 0 {name=l82 lab=vin}
C {devices/lab_pin.sym} 500 600 0 0 {name=l83 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=M21 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 570 2 0 {name=l84 lab=vbr}
C {devices/lab_pin.sym} 800 630 2 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 800 600 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 760 600 0 0 {name=l87 lab=vbr}
T {one unit, stages take two} 740 650 0 0 0.15 0.15 {}
T {RANGE SWITCH} -40 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M22 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 2 0 {name=l88 lab=vin}
C {devices/lab_pin.sym} 20 930 2 0 {name=l89 lab=rangeb}
C {devices/lab_pin.sym} 20 900 2 0 {name=l90 lab=vin}
C {devices/lab_pin.sym} -20 900 0 0 {name=l91 lab=range}
T {L=1u switch} -40 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 900 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 870 2 0 {name=l92 lab=rangeb}
C {devices/lab_pin.sym} 280 930 2 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 280 900 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 240 900 0 0 {name=l95 lab=range}
T {L=1u switch} 220 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 900 0 0 {name=M24 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 870 2 0 {name=l96 lab=vbs}
C {devices/lab_pin.sym} 540 930 2 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 540 900 2 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 500 900 0 0 {name=l99 lab=range}
T {gate switched, carries no current} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 900 0 0 {name=M25 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 870 2 0 {name=l100 lab=vbn}
C {devices/lab_pin.sym} 800 930 2 0 {name=l101 lab=vbs}
C {devices/lab_pin.sym} 800 900 2 0 {name=l102 lab=vin}
C {devices/lab_pin.sym} 760 900 0 0 {name=l103 lab=rangeb}
T {passes vbn at ss} 740 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 900 0 0 {name=M26 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 2 0 {name=l104 lab=vbs}
C {devices/lab_pin.sym} 1060 930 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1060 900 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l107 lab=rangeb}
T {legs off in low range} 1000 950 0 0 0.15 0.15 {}
T {RING} 1760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M27 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l108 lab=vin}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l109 lab=n1}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l110 lab=vin}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l111 lab=vbp}
T {always-on pull-up I} 1760 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 0 0 0 {name=M28 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 2 0 {name=l112 lab=vin}
C {devices/lab_pin.sym} 2080 30 2 0 {name=l113 lab=n1}
C {devices/lab_pin.sym} 2080 0 2 0 {name=l114 lab=vin}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l115 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 0 0 0 {name=M29 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 2 0 {name=l116 lab=vin}
C {devices/lab_pin.sym} 2340 30 2 0 {name=l117 lab=n1}
C {devices/lab_pin.sym} 2340 0 2 0 {name=l118 lab=vin}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l119 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 0 0 0 {name=M30 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 2 0 {name=l120 lab=vin}
C {devices/lab_pin.sym} 2600 30 2 0 {name=l121 lab=n1}
C {devices/lab_pin.sym} 2600 0 2 0 {name=l122 lab=vin}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l123 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 0 0 0 {name=M31 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 -30 2 0 {name=l124 lab=n1}
C {devices/lab_pin.sym} 2860 30 2 0 {name=l125 lab=g1}
C {devices/lab_pin.sym} 2860 0 2 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l127 lab=n5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 0 0 0 {name=M32 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 2 0 {name=l128 lab=g1}
C {devices/lab_pin.sym} 3120 30 2 0 {name=l129 lab=b1}
C {devices/lab_pin.sym} 3120 0 2 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l131 lab=enable}
T {gating input} 3060 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M33 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 2 0 {name=l132 lab=b1}
C {devices/lab_pin.sym} 1820 230 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l135 lab=vbr}
T {L=2u: starving} 1760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 200 0 0 {name=M34 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 170 2 0 {name=l136 lab=b1}
C {devices/lab_pin.sym} 2080 230 2 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2080 200 2 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l139 lab=vbr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 200 0 0 {name=M35 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 170 2 0 {name=l140 lab=vin}
C {devices/lab_pin.sym} 2340 230 2 0 {name=l141 lab=n2}
C {devices/lab_pin.sym} 2340 200 2 0 {name=l142 lab=vin}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l143 lab=vbp}
T {always-on pull-up I} 2280 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 200 0 0 {name=M36 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 2 0 {name=l144 lab=vin}
C {devices/lab_pin.sym} 2600 230 2 0 {name=l145 lab=n2}
C {devices/lab_pin.sym} 2600 200 2 0 {name=l146 lab=vin}
C {devices/lab_pin.sym} 2560 200 0 0 {name=l147 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 200 0 0 {name=M37 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 170 2 0 {name=l148 lab=vin}
C {devices/lab_pin.sym} 2860 230 2 0 {name=l149 lab=n2}
C {devices/lab_pin.sym} 2860 200 2 0 {name=l150 lab=vin}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l151 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 200 0 0 {name=M38 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 2 0 {name=l152 lab=vin}
C {devices/lab_pin.sym} 3120 230 2 0 {name=l153 lab=n2}
C {devices/lab_pin.sym} 3120 200 2 0 {name=l154 lab=vin}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l155 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M39 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l156 lab=n2}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l157 lab=b2}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l159 lab=n1}
T {sinks 2I against I} 1760 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 400 0 0 {name=M40 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 370 2 0 {name=l160 lab=b2}
C {devices/lab_pin.sym} 2080 430 2 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2080 400 2 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l163 lab=vbr}
T {L=2u: starving} 2020 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 400 0 0 {name=M41 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 370 2 0 {name=l164 lab=b2}
C {devices/lab_pin.sym} 2340 430 2 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2340 400 2 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2300 400 0 0 {name=l167 lab=vbr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 400 0 0 {name=M42 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 2 0 {name=l168 lab=vin}
C {devices/lab_pin.sym} 2600 430 2 0 {name=l169 lab=n3}
C {devices/lab_pin.sym} 2600 400 2 0 {name=l170 lab=vin}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l171 lab=vbp}
T {always-on pull-up I} 2540 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 400 0 0 {name=M43 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 370 2 0 {name=l172 lab=vin}
C {devices/lab_pin.sym} 2860 430 2 0 {name=l173 lab=n3}
C {devices/lab_pin.sym} 2860 400 2 0 {name=l174 lab=vin}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l175 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 400 0 0 {name=M44 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 2 0 {name=l176 lab=vin}
C {devices/lab_pin.sym} 3120 430 2 0 {name=l177 lab=n3}
C {devices/lab_pin.sym} 3120 400 2 0 {name=l178 lab=vin}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l179 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M45 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l180 lab=vin}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l181 lab=n3}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l182 lab=vin}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l183 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 600 0 0 {name=M46 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 570 2 0 {name=l184 lab=n3}
C {devices/lab_pin.sym} 2080 630 2 0 {name=l185 lab=b3}
C {devices/lab_pin.sym} 2080 600 2 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l187 lab=n2}
T {sinks 2I against I} 2020 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 600 0 0 {name=M47 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 570 2 0 {name=l188 lab=b3}
C {devices/lab_pin.sym} 2340 630 2 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2340 600 2 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2300 600 0 0 {name=l191 lab=vbr}
T {L=2u: starving} 2280 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 600 0 0 {name=M48 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 2 0 {name=l192 lab=b3}
C {devices/lab_pin.sym} 2600 630 2 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2600 600 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2560 600 0 0 {name=l195 lab=vbr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 600 0 0 {name=M49 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 570 2 0 {name=l196 lab=vin}
C {devices/lab_pin.sym} 2860 630 2 0 {name=l197 lab=n4}
C {devices/lab_pin.sym} 2860 600 2 0 {name=l198 lab=vin}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l199 lab=vbp}
T {always-on pull-up I} 2800 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 600 0 0 {name=M50 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 570 2 0 {name=l200 lab=vin}
C {devices/lab_pin.sym} 3120 630 2 0 {name=l201 lab=n4}
C {devices/lab_pin.sym} 3120 600 2 0 {name=l202 lab=vin}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l203 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=M51 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 2 0 {name=l204 lab=vin}
C {devices/lab_pin.sym} 1820 830 2 0 {name=l205 lab=n4}
C {devices/lab_pin.sym} 1820 800 2 0 {name=l206 lab=vin}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l207 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 800 0 0 {name=M52 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 770 2 0 {name=l208 lab=vin}
C {devices/lab_pin.sym} 2080 830 2 0 {name=l209 lab=n4}
C {devices/lab_pin.sym} 2080 800 2 0 {name=l210 lab=vin}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l211 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 800 0 0 {name=M53 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 770 2 0 {name=l212 lab=n4}
C {devices/lab_pin.sym} 2340 830 2 0 {name=l213 lab=b4}
C {devices/lab_pin.sym} 2340 800 2 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2300 800 0 0 {name=l215 lab=n3}
T {sinks 2I against I} 2280 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 800 0 0 {name=M54 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 770 2 0 {name=l216 lab=b4}
C {devices/lab_pin.sym} 2600 830 2 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2600 800 2 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l219 lab=vbr}
T {L=2u: starving} 2540 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 800 0 0 {name=M55 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 770 2 0 {name=l220 lab=b4}
C {devices/lab_pin.sym} 2860 830 2 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2860 800 2 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l223 lab=vbr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 800 0 0 {name=M56 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 770 2 0 {name=l224 lab=vin}
C {devices/lab_pin.sym} 3120 830 2 0 {name=l225 lab=n5}
C {devices/lab_pin.sym} 3120 800 2 0 {name=l226 lab=vin}
C {devices/lab_pin.sym} 3080 800 0 0 {name=l227 lab=vbp}
T {always-on pull-up I} 3060 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=M57 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 2 0 {name=l228 lab=vin}
C {devices/lab_pin.sym} 1820 1030 2 0 {name=l229 lab=n5}
C {devices/lab_pin.sym} 1820 1000 2 0 {name=l230 lab=vin}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l231 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1000 0 0 {name=M58 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 970 2 0 {name=l232 lab=vin}
C {devices/lab_pin.sym} 2080 1030 2 0 {name=l233 lab=n5}
C {devices/lab_pin.sym} 2080 1000 2 0 {name=l234 lab=vin}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l235 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 1000 0 0 {name=M59 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 970 2 0 {name=l236 lab=vin}
C {devices/lab_pin.sym} 2340 1030 2 0 {name=l237 lab=n5}
C {devices/lab_pin.sym} 2340 1000 2 0 {name=l238 lab=vin}
C {devices/lab_pin.sym} 2300 1000 0 0 {name=l239 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1000 0 0 {name=M60 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 970 2 0 {name=l240 lab=n5}
C {devices/lab_pin.sym} 2600 1030 2 0 {name=l241 lab=b5}
C {devices/lab_pin.sym} 2600 1000 2 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2560 1000 0 0 {name=l243 lab=n4}
T {sinks 2I against I} 2540 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 1000 0 0 {name=M61 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 970 2 0 {name=l244 lab=b5}
C {devices/lab_pin.sym} 2860 1030 2 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2860 1000 2 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l247 lab=vbr}
T {L=2u: starving} 2800 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1000 0 0 {name=M62 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 970 2 0 {name=l248 lab=b5}
C {devices/lab_pin.sym} 3120 1030 2 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 3120 1000 2 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3080 1000 0 0 {name=l251 lab=vbr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 2 0 {name=l252 lab=n1}
C {devices/lab_pin.sym} 1800 1230 2 0 {name=l253 lab=vss}
T {sets the stage delay} 1760 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 1200 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1170 2 0 {name=l254 lab=n2}
C {devices/lab_pin.sym} 2060 1230 2 0 {name=l255 lab=vss}
T {sets the stage delay} 2020 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1200 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 2 0 {name=l256 lab=n3}
C {devices/lab_pin.sym} 2320 1230 2 0 {name=l257 lab=vss}
T {sets the stage delay} 2280 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1200 0 0 {name=C4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1170 2 0 {name=l258 lab=n4}
C {devices/lab_pin.sym} 2580 1230 2 0 {name=l259 lab=vss}
T {sets the stage delay} 2540 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 1200 0 0 {name=C5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1170 2 0 {name=l260 lab=n5}
C {devices/lab_pin.sym} 2840 1230 2 0 {name=l261 lab=vss}
T {sets the stage delay} 2800 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 3100 1200 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 1170 2 0 {name=l262 lab=n1}
C {devices/lab_pin.sym} 3100 1230 2 0 {name=l263 lab=vss}
T {wire-load estimate} 3060 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1400 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1370 2 0 {name=l264 lab=n2}
C {devices/lab_pin.sym} 1800 1430 2 0 {name=l265 lab=vss}
T {wire-load estimate} 1760 1450 0 0 0.15 0.15 {}
C {devices/capa.sym} 2060 1400 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2060 1370 2 0 {name=l266 lab=n3}
C {devices/lab_pin.sym} 2060 1430 2 0 {name=l267 lab=vss}
T {wire-load estimate} 2020 1450 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 1400 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2320 1370 2 0 {name=l268 lab=n4}
C {devices/lab_pin.sym} 2320 1430 2 0 {name=l269 lab=vss}
T {wire-load estimate} 2280 1450 0 0 0.15 0.15 {}
C {devices/capa.sym} 2580 1400 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2580 1370 2 0 {name=l270 lab=n5}
C {devices/lab_pin.sym} 2580 1430 2 0 {name=l271 lab=vss}
T {wire-load estimate} 2540 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 1400 0 0 {name=M63 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 1370 2 0 {name=l272 lab=vin}
C {devices/lab_pin.sym} 2860 1430 2 0 {name=l273 lab=clk}
C {devices/lab_pin.sym} 2860 1400 2 0 {name=l274 lab=vin}
C {devices/lab_pin.sym} 2820 1400 0 0 {name=l275 lab=n5}
T {squaring inverter} 2800 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1400 0 0 {name=M64 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 1370 2 0 {name=l276 lab=clk}
C {devices/lab_pin.sym} 3120 1430 2 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 3120 1400 2 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 3080 1400 0 0 {name=l279 lab=n5}
T {STOP LATCH} 1760 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1400 0 0 {name=M65 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 2 0 {name=l280 lab=run}
C {devices/lab_pin.sym} 1820 1430 2 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 1820 1400 2 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l283 lab=stop}
T {only gate on stop} 1760 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1400 0 0 {name=M66 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 1370 2 0 {name=l284 lab=vin}
C {devices/lab_pin.sym} 2080 1430 2 0 {name=l285 lab=run}
C {devices/lab_pin.sym} 2080 1400 2 0 {name=l286 lab=vin}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l287 lab=vbp}
T {pull-up, one unit} 2020 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 1400 0 0 {name=M67 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 1370 2 0 {name=l288 lab=vin}
C {devices/lab_pin.sym} 2340 1430 2 0 {name=l289 lab=halt_req}
C {devices/lab_pin.sym} 2340 1400 2 0 {name=l290 lab=vin}
C {devices/lab_pin.sym} 2300 1400 0 0 {name=l291 lab=run}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1400 0 0 {name=M68 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 1370 2 0 {name=l292 lab=halt_req}
C {devices/lab_pin.sym} 2600 1430 2 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 2600 1400 2 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2560 1400 0 0 {name=l295 lab=run}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 1400 0 0 {name=M69 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 1370 2 0 {name=l296 lab=enable}
C {devices/lab_pin.sym} 2860 1430 2 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 2860 1400 2 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 2820 1400 0 0 {name=l299 lab=halt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1400 0 0 {name=M70 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 1370 2 0 {name=l300 lab=enable}
C {devices/lab_pin.sym} 3120 1430 2 0 {name=l301 lab=s1}
C {devices/lab_pin.sym} 3120 1400 2 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 3080 1400 0 0 {name=l303 lab=halt_req}
T {set while clk and n4 high} 3060 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=M71 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 2 0 {name=l304 lab=s1}
C {devices/lab_pin.sym} 1820 1630 2 0 {name=l305 lab=s2}
C {devices/lab_pin.sym} 1820 1600 2 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l307 lab=clk}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1600 0 0 {name=M72 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 1570 2 0 {name=l308 lab=s2}
C {devices/lab_pin.sym} 2080 1630 2 0 {name=l309 lab=vss}
C {devices/lab_pin.sym} 2080 1600 2 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2040 1600 0 0 {name=l311 lab=n4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 1600 0 0 {name=M73 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 1570 2 0 {name=l312 lab=vin}
C {devices/lab_pin.sym} 2340 1630 2 0 {name=l313 lab=s3}
C {devices/lab_pin.sym} 2340 1600 2 0 {name=l314 lab=vin}
C {devices/lab_pin.sym} 2300 1600 0 0 {name=l315 lab=halt}
T {L=0.5u: leakage} 2280 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1600 0 0 {name=M74 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 1570 2 0 {name=l316 lab=s3}
C {devices/lab_pin.sym} 2600 1630 2 0 {name=l317 lab=enable}
C {devices/lab_pin.sym} 2600 1600 2 0 {name=l318 lab=vin}
C {devices/lab_pin.sym} 2560 1600 0 0 {name=l319 lab=halt_req}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 1600 0 0 {name=M75 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2860 1570 2 0 {name=l320 lab=s3}
C {devices/lab_pin.sym} 2860 1630 2 0 {name=l321 lab=enable}
C {devices/lab_pin.sym} 2860 1600 2 0 {name=l322 lab=vin}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l323 lab=clk}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1600 0 0 {name=M76 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 1570 2 0 {name=l324 lab=s3}
C {devices/lab_pin.sym} 3120 1630 2 0 {name=l325 lab=enable}
C {devices/lab_pin.sym} 3120 1600 2 0 {name=l326 lab=vin}
C {devices/lab_pin.sym} 3080 1600 0 0 {name=l327 lab=n4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=M77 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 2 0 {name=l328 lab=halt}
C {devices/lab_pin.sym} 1820 1830 2 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1820 1800 2 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l331 lab=enable}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 1800 0 0 {name=M78 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 1770 2 0 {name=l332 lab=halt}
C {devices/lab_pin.sym} 2080 1830 2 0 {name=l333 lab=vss}
C {devices/lab_pin.sym} 2080 1800 2 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 2040 1800 0 0 {name=l335 lab=run}
T {release at any time} 2020 1850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 1800 0 0 {name=M79 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 1770 2 0 {name=l336 lab=vin}
C {devices/lab_pin.sym} 2340 1830 2 0 {name=l337 lab=s4}
C {devices/lab_pin.sym} 2340 1800 2 0 {name=l338 lab=vin}
C {devices/lab_pin.sym} 2300 1800 0 0 {name=l339 lab=run}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1800 0 0 {name=M80 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2600 1770 2 0 {name=l340 lab=s4}
C {devices/lab_pin.sym} 2600 1830 2 0 {name=l341 lab=halt}
C {devices/lab_pin.sym} 2600 1800 2 0 {name=l342 lab=vin}
C {devices/lab_pin.sym} 2560 1800 0 0 {name=l343 lab=enable}
C {devices/capa.sym} 2840 1800 0 0 {name=C11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2840 1770 2 0 {name=l344 lab=run}
C {devices/lab_pin.sym} 2840 1830 2 0 {name=l345 lab=vss}
T {wire-load estimate} 2800 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 3100 1800 0 0 {name=C12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3100 1770 2 0 {name=l346 lab=halt_req}
C {devices/lab_pin.sym} 3100 1830 2 0 {name=l347 lab=vss}
T {wire-load estimate} 3060 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 2000 0 0 {name=C13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1970 2 0 {name=l348 lab=enable}
C {devices/lab_pin.sym} 1800 2030 2 0 {name=l349 lab=vss}
T {wire-load estimate} 1760 2050 0 0 0.15 0.15 {}
C {devices/capa.sym} 2060 2000 0 0 {name=C14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2060 1970 2 0 {name=l350 lab=halt}
C {devices/lab_pin.sym} 2060 2030 2 0 {name=l351 lab=vss}
T {wire-load estimate} 2020 2050 0 0 0.15 0.15 {}
C {devices/capa.sym} 2320 2000 0 0 {name=C15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2320 1970 2 0 {name=l352 lab=clk}
C {devices/lab_pin.sym} 2320 2030 2 0 {name=l353 lab=vss}
T {wire-load estimate} 2280 2050 0 0 0.15 0.15 {}
