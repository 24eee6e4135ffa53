v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 40 0 0 {name=p5 lab=range}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=stop}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {bias unit, 2.5 nA} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 130 2 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 20 190 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 20 160 2 0 {name=l8 lab=vss}
T {bias unit} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 290 2 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 20 350 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 20 320 2 0 {name=l12 lab=vss}
T {bias unit} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 20 450 2 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 20 510 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 20 480 2 0 {name=l16 lab=vss}
T {bias unit} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 320 30 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 320 0 2 0 {name=l20 lab=vss}
T {tail unit, both ranges} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 130 2 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 320 190 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 160 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 320 160 2 0 {name=l24 lab=vss}
T {tail unit} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MT3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 290 2 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 320 350 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 280 320 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 320 320 2 0 {name=l28 lab=vss}
T {tail unit} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MT4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 450 2 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 320 510 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 320 480 2 0 {name=l32 lab=vss}
T {tail unit} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MT5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 610 2 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 320 670 2 0 {name=l34 lab=tail_sw}
C {devices/lab_pin.sym} 280 640 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 320 640 2 0 {name=l36 lab=vss}
T {tail unit, high range} 340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MT6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 770 2 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 320 830 2 0 {name=l38 lab=tail_sw}
C {devices/lab_pin.sym} 280 800 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 320 800 2 0 {name=l40 lab=vss}
T {tail unit} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MT7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 930 2 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 320 990 2 0 {name=l42 lab=tail_sw}
C {devices/lab_pin.sym} 280 960 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 320 960 2 0 {name=l44 lab=vss}
T {tail unit} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=MT8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1090 2 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 320 1150 2 0 {name=l46 lab=tail_sw}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 320 1120 2 0 {name=l48 lab=vss}
T {tail unit} 340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MT9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1250 2 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 320 1310 2 0 {name=l50 lab=tail_sw}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l51 lab=ibias}
C {devices/lab_pin.sym} 320 1280 2 0 {name=l52 lab=vss}
T {tail unit} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MT10 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1410 2 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 320 1470 2 0 {name=l54 lab=tail_sw}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l55 lab=ibias}
C {devices/lab_pin.sym} 320 1440 2 0 {name=l56 lab=vss}
T {tail unit} 340 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MT11 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1570 2 0 {name=l57 lab=tail}
C {devices/lab_pin.sym} 320 1630 2 0 {name=l58 lab=tail_sw}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l59 lab=ibias}
C {devices/lab_pin.sym} 320 1600 2 0 {name=l60 lab=vss}
T {tail unit} 340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=MT12 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1730 2 0 {name=l61 lab=tail}
C {devices/lab_pin.sym} 320 1790 2 0 {name=l62 lab=tail_sw}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l63 lab=ibias}
C {devices/lab_pin.sym} 320 1760 2 0 {name=l64 lab=vss}
T {tail unit} 340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MT13 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 1890 2 0 {name=l65 lab=tail}
C {devices/lab_pin.sym} 320 1950 2 0 {name=l66 lab=tail_sw}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l67 lab=ibias}
C {devices/lab_pin.sym} 320 1920 2 0 {name=l68 lab=vss}
T {tail unit} 340 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=MR1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 320 2050 2 0 {name=l69 lab=tail_sw}
C {devices/lab_pin.sym} 320 2110 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l71 lab=range}
C {devices/lab_pin.sym} 320 2080 2 0 {name=l72 lab=vss}
T {source switch, mV drop at 0.55 V gate} 340 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 620 30 2 0 {name=l74 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l75 lab=vout}
C {devices/lab_pin.sym} 620 0 2 0 {name=l76 lab=vss}
T {16 um2 for offset, VGS above load VSG} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 620 130 2 0 {name=l77 lab=mir}
C {devices/lab_pin.sym} 620 190 2 0 {name=l78 lab=tail}
C {devices/lab_pin.sym} 580 160 0 0 {name=l79 lab=vref}
C {devices/lab_pin.sym} 620 160 2 0 {name=l80 lab=vss}
T {matched to M1} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 0 0 {name=M3 L=7.5 W=2.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 450 2 0 {name=l81 lab=vout}
C {devices/lab_pin.sym} 620 510 2 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 580 480 0 0 {name=l83 lab=mir}
C {devices/lab_pin.sym} 620 480 2 0 {name=l84 lab=vout}
T {lvt, 21.8 um2 for offset, W in the 1 to 3 um bin} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 640 0 0 {name=M4 L=7.5 W=2.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 610 2 0 {name=l85 lab=vout}
C {devices/lab_pin.sym} 620 670 2 0 {name=l86 lab=mir}
C {devices/lab_pin.sym} 580 640 0 0 {name=l87 lab=mir}
C {devices/lab_pin.sym} 620 640 2 0 {name=l88 lab=vout}
T {mirror diode on vref side} 640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l89 lab=vout}
C {devices/lab_pin.sym} 920 30 2 0 {name=l90 lab=n1_p}
C {devices/lab_pin.sym} 880 0 0 0 {name=l91 lab=lv}
C {devices/lab_pin.sym} 920 0 2 0 {name=l92 lab=vout}
T {supply-valid gate} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 160 0 0 {name=MP6 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 130 2 0 {name=l93 lab=n1_p}
C {devices/lab_pin.sym} 920 190 2 0 {name=l94 lab=n1}
C {devices/lab_pin.sym} 880 160 0 0 {name=l95 lab=out}
C {devices/lab_pin.sym} 920 160 2 0 {name=l96 lab=vout}
T {L=1.5: trips at the mirror level at every corner} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 290 2 0 {name=l97 lab=n1}
C {devices/lab_pin.sym} 920 350 2 0 {name=l98 lab=starve}
C {devices/lab_pin.sym} 880 320 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 920 320 2 0 {name=l100 lab=vss}
T {starved pull-down} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 450 2 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 920 510 2 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 880 480 0 0 {name=l103 lab=lv}
C {devices/lab_pin.sym} 920 480 2 0 {name=l104 lab=vss}
T {supply-valid gate} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 610 2 0 {name=l105 lab=starve}
C {devices/lab_pin.sym} 920 670 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 880 640 0 0 {name=l107 lab=ibias}
C {devices/lab_pin.sym} 920 640 2 0 {name=l108 lab=vss}
T {starving unit, both ranges} 940 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MS2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 770 2 0 {name=l109 lab=starve}
C {devices/lab_pin.sym} 920 830 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l111 lab=ibias}
C {devices/lab_pin.sym} 920 800 2 0 {name=l112 lab=vss}
T {starving unit} 940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MS3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 930 2 0 {name=l113 lab=starve}
C {devices/lab_pin.sym} 920 990 2 0 {name=l114 lab=starve_sw}
C {devices/lab_pin.sym} 880 960 0 0 {name=l115 lab=ibias}
C {devices/lab_pin.sym} 920 960 2 0 {name=l116 lab=vss}
T {starving unit, high range} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MS4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 1090 2 0 {name=l117 lab=starve}
C {devices/lab_pin.sym} 920 1150 2 0 {name=l118 lab=starve_sw}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l119 lab=ibias}
C {devices/lab_pin.sym} 920 1120 2 0 {name=l120 lab=vss}
T {starving unit} 940 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 920 1250 2 0 {name=l121 lab=starve_sw}
C {devices/lab_pin.sym} 920 1310 2 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l123 lab=range}
C {devices/lab_pin.sym} 920 1280 2 0 {name=l124 lab=vss}
T {source switch} 940 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l125 lab=vout}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l126 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l127 lab=n1}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l128 lab=vout}
T {lvt pull-up, trip above mid-supply} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l129 lab=n2}
C {devices/lab_pin.sym} 1220 190 2 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l131 lab=n1}
C {devices/lab_pin.sym} 1220 160 2 0 {name=l132 lab=vss}
T {standard Vt, low leakage} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=MP8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1220 450 2 0 {name=l133 lab=vout}
C {devices/lab_pin.sym} 1220 510 2 0 {name=l134 lab=stop_p}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l135 lab=lv}
C {devices/lab_pin.sym} 1220 480 2 0 {name=l136 lab=vout}
T {supply-valid gate, L=2 for leakage} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=MP9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1220 610 2 0 {name=l137 lab=stop_p}
C {devices/lab_pin.sym} 1220 670 2 0 {name=l138 lab=stop}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l139 lab=n2}
C {devices/lab_pin.sym} 1220 640 2 0 {name=l140 lab=vout}
T {L=2: leakage at ff, 70 C} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MN8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l141 lab=stop}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l143 lab=n2}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l144 lab=vss}
T {drives 5 fF plus wire} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l145 lab=stop}
C {devices/lab_pin.sym} 1220 990 2 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l147 lab=lv}
C {devices/lab_pin.sym} 1220 960 2 0 {name=l148 lab=vss}
T {holds stop low at low vout} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MD1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l149 lab=vout}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l150 lab=valid}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l151 lab=vout}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l152 lab=vss}
T {level shift by one VGS} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MD2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l153 lab=valid}
C {devices/lab_pin.sym} 1520 190 2 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l155 lab=ibias}
C {devices/lab_pin.sym} 1520 160 2 0 {name=l156 lab=vss}
T {half unit sink} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MD3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 1520 290 2 0 {name=l157 lab=lv}
C {devices/lab_pin.sym} 1520 350 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l159 lab=valid}
C {devices/lab_pin.sym} 1520 320 2 0 {name=l160 lab=vss}
T {narrow and long: second VGS} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 480 0 0 {name=MD4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 1520 450 2 0 {name=l161 lab=vout}
C {devices/lab_pin.sym} 1520 510 2 0 {name=l162 lab=lv}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l163 lab=mir}
C {devices/lab_pin.sym} 1520 480 2 0 {name=l164 lab=vout}
T {L=20: pull-up of a few nA} 1540 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 1800 -30 2 0 {name=l165 lab=tail}
C {devices/lab_pin.sym} 1800 30 2 0 {name=l166 lab=vss}
T {wire-load estimate} 1820 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 160 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 1800 130 2 0 {name=l167 lab=mir}
C {devices/lab_pin.sym} 1800 190 2 0 {name=l168 lab=vss}
T {wire-load estimate} 1820 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 320 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 1800 290 2 0 {name=l169 lab=out}
C {devices/lab_pin.sym} 1800 350 2 0 {name=l170 lab=vss}
T {wire-load estimate} 1820 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 480 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 1800 450 2 0 {name=l171 lab=n1}
C {devices/lab_pin.sym} 1800 510 2 0 {name=l172 lab=vss}
T {wire-load estimate} 1820 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 640 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 1800 610 2 0 {name=l173 lab=n2}
C {devices/lab_pin.sym} 1800 670 2 0 {name=l174 lab=vss}
T {wire-load estimate} 1820 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 1800 770 2 0 {name=l175 lab=lv}
C {devices/lab_pin.sym} 1800 830 2 0 {name=l176 lab=vss}
T {wire-load estimate} 1820 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 960 0 0 {name=C7 m=1 value=2f}
C {devices/lab_pin.sym} 1800 930 2 0 {name=l177 lab=valid}
C {devices/lab_pin.sym} 1800 990 2 0 {name=l178 lab=vss}
T {wire-load estimate} 1820 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1120 0 0 {name=C8 m=1 value=2f}
C {devices/lab_pin.sym} 1800 1090 2 0 {name=l179 lab=starve}
C {devices/lab_pin.sym} 1800 1150 2 0 {name=l180 lab=vss}
T {wire-load estimate} 1820 1110 0 0 0.2 0.2 {}
