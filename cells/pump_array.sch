v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=phi1}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=phi2}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vout}
T {CHAIN A} -20 -120 0 0 0.3 0.3 {}
C {pump_diode.sym} 0 0 0 0 {name=xa[9:0]}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=na[9:1],vin}
C {devices/lab_pin.sym} 40 0 2 0 {name=l2 lab=vout,na[9:1]}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l3 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=ca[9:1] model=cap_mim_m3_1 W=28.6 L=28.6 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 2 0 {name=l4 lab=na[9:1]}
C {devices/lab_pin.sym} 150 30 2 0 {name=l5 lab=phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1}
T {CHAIN B} -20 180 0 0 0.3 0.3 {}
C {pump_diode.sym} 0 300 0 0 {name=xb[9:0]}
C {devices/lab_pin.sym} -40 300 0 0 {name=l6 lab=nb[9:1],vin}
C {devices/lab_pin.sym} 40 300 2 0 {name=l7 lab=vout,nb[9:1]}
C {devices/lab_pin.sym} 0 260 0 0 {name=l8 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=cb[9:1] model=cap_mim_m3_1 W=28.6 L=28.6 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 2 0 {name=l9 lab=nb[9:1]}
C {devices/lab_pin.sym} 150 330 2 0 {name=l10 lab=phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2}
T {N = 9 stages, 19.6 pF a capacitor in each chain 
(39.3 pF a stage) from the sizing flow; 
12 units of 28.6 x 28.6 um} 200 -60 0 0 0.2 0.2 {}
T {PARASITICS AND DECOUPLING} -20 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 600 0 0 {name=C1 m=1 value=7.1p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 570 2 0 {name=l11 lab=phi1}
C {devices/lab_pin.sym} 0 630 2 0 {name=l12 lab=vss}
C {devices/capa.sym} 100 600 0 0 {name=C2 m=1 value=7.1p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 570 2 0 {name=l13 lab=phi2}
C {devices/lab_pin.sym} 100 630 2 0 {name=l14 lab=vss}
T {bottom plates of nine capacitors a phase, 
estimate 0.79 pF each (alpha_B = 0.04) 
to substrate and the decoupling below} 130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M1 L=20 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 20 770 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 830 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M2 L=20 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 220 770 2 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 220 830 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 220 800 2 0 {name=l22 lab=vss}
T {vin decoupling under the capacitors, 
16000 um2 of gate} 250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 800 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=40000 perim=800 spiceprefix=X}
C {devices/lab_pin.sym} 400 830 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 400 770 2 0 {name=l24 lab=vout}
T {deep n-well to substrate, 
whole array} 430 780 0 0 0.2 0.2 {}
