v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=k}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=dnw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=740 nf=148 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=k}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=well}
T {W=740u from the sizing flow, 
5 um fingers, L=0.5u: 
most current per um at ss, 0 C} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 250 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 20 220 2 0 {name=l10 lab=well}
C {devices/lab_pin.sym} 20 280 2 0 {name=l11 lab=k}
C {devices/lab_pin.sym} 20 250 2 0 {name=l12 lab=well}
T {well to k while a leads} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 250 0 0 {name=l13 lab=k}
C {devices/lab_pin.sym} 220 220 2 0 {name=l14 lab=well}
C {devices/lab_pin.sym} 220 280 2 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 220 250 2 0 {name=l16 lab=well}
T {well to a while k leads; 
minimum size, since each carries 
only the well's charge} 180 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=C1 m=1 value=0.31p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l17 lab=well}
C {devices/lab_pin.sym} 400 30 2 0 {name=l18 lab=dnw}
T {p-well to deep n-well junction of the drawn 
p-well (858 um2, 153 um), kit value at 0.6 V reverse. 
Linear estimate: the kit's pw2dn diode 
fails in transients. The array draws 
its own copies of these devices.} 430 -20 0 0 0.2 0.2 {}
