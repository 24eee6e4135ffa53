v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=nw}
T {STAGE 1} -40 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 530 2 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 500 2 0 {name=l3 lab=nw}
C {devices/lab_pin.sym} -20 500 0 0 {name=l4 lab=in}
T {one finger, weak at ss: delays the plate's fall} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 500 0 0 {name=M2 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 470 2 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 280 530 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 500 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 500 0 0 {name=l8 lab=in}
T {input 5.5 um on the NOR} 220 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 500 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 470 2 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 520 530 2 0 {name=l10 lab=vss}
T {wire-load estimate} 480 550 0 0 0.15 0.15 {}
T {STAGE 2} -40 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=M3 L=0.5 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 890 2 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 20 950 2 0 {name=l12 lab=n2}
C {devices/lab_pin.sym} 20 920 2 0 {name=l13 lab=nw}
C {devices/lab_pin.sym} -20 920 0 0 {name=l14 lab=n1}
T {6 um fingers, taper 8} -40 970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 920 0 0 {name=M4 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 890 2 0 {name=l15 lab=n2}
C {devices/lab_pin.sym} 280 950 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 280 920 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 240 920 0 0 {name=l18 lab=n1}
T {weak: delays the plate's fall} 220 970 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 920 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 890 2 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 520 950 2 0 {name=l20 lab=vss}
T {wire-load estimate} 480 970 0 0 0.15 0.15 {}
T {STAGE 3} -40 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1340 0 0 {name=M5 L=0.5 W=240 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 2 0 {name=l21 lab=vin}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l22 lab=n3}
C {devices/lab_pin.sym} 20 1340 2 0 {name=l23 lab=nw}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l24 lab=n2}
T {6 um fingers, taper 7.5} -40 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1340 0 0 {name=M6 L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1310 2 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 280 1370 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 280 1340 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l28 lab=n2}
T {taper 7.5} 220 1390 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 1340 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1310 2 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 520 1370 2 0 {name=l30 lab=vss}
T {wire-load estimate} 480 1390 0 0 0.15 0.15 {}
T {STAGE 4} -40 1640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=M7 L=0.5 W=960 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 2 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l32 lab=out}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l33 lab=nw}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l34 lab=n3}
T {6 um fingers: 97 % at tt, 90 % at ss} -40 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1760 0 0 {name=M8 L=0.5 W=960 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 2 0 {name=l35 lab=vin}
C {devices/lab_pin.sym} 280 1790 2 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 280 1760 2 0 {name=l37 lab=nw}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l38 lab=n3}
T {second half: no bin above 1000 um} 220 1810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=M9 L=0.35 W=600 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 2 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 540 1790 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 540 1760 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l42 lab=n3}
T {holds the plate while the other phase transfers} 480 1810 0 0 0.15 0.15 {}
