v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=M1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -30 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} -20 30 0 0 {name=l4 lab=in}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l6 lab=vin}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l7 lab=vin}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -200 100 0 0 {name=p4 lab=vss}
T {short channel would leak} 40 -40 0 0 0.2 0.2 {}
