v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 1500 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -30 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=MN1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=vin}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -20 30 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 20 30 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=vss}
T {W=2: one finger, input load on the NOR} 40 -120 0 0 0.2 0.2 {}
T {L=0.35: shortest lvt allowed} 40 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 170 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 160 140 0 0 {name=l8 lab=n1}
C {devices/lab_pin.sym} 160 200 0 0 {name=l9 lab=vss}
T {wire-load estimate} 180 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -30 0 0 {name=MP2 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 30 0 0 {name=MN2 L=0.35 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 -60 0 0 {name=l10 lab=vin}
C {devices/lab_pin.sym} 370 -30 2 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 330 -30 0 0 {name=l12 lab=n1}
C {devices/lab_pin.sym} 330 30 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 370 0 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 370 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 370 60 0 0 {name=l16 lab=vss}
T {6 um fingers, taper 7.5} 390 -120 0 0 0.2 0.2 {}
T {pull-down skewed weak to match rise and fall delay} 390 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 510 170 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 510 140 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 510 200 0 0 {name=l18 lab=vss}
T {wire-load estimate} 530 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -30 0 0 {name=MP3 L=0.5 W=120 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 30 0 0 {name=MN3 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l20 lab=vin}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 680 30 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l23 lab=n3}
C {devices/lab_pin.sym} 720 30 2 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 720 60 0 0 {name=l25 lab=vss}
T {6 um fingers, taper 6} 740 -120 0 0 0.2 0.2 {}
T {taper 6} 740 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 860 170 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 860 140 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 860 200 0 0 {name=l27 lab=vss}
T {wire-load estimate} 880 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -30 0 0 {name=MP4 L=0.5 W=804 nf=134 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 30 0 0 {name=MN4 L=0.35 W=400 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -60 0 0 {name=l28 lab=vin}
C {devices/lab_pin.sym} 1070 -30 2 0 {name=l29 lab=vin}
C {devices/lab_pin.sym} 1030 -30 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1030 30 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l32 lab=out}
C {devices/lab_pin.sym} 1070 30 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1070 60 0 0 {name=l34 lab=vss}
T {W=804: 97 % of ideal pump current at tt
6 um fingers: best ss drive per leakage} 1090 -120 0 0 0.2 0.2 {}
T {W=400: holds the plate while the other phase transfers} 1090 80 0 0 0.2 0.2 {}
