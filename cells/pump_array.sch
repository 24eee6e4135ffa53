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
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=dnw}
T {CHAIN A} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m1a[9:0] L=0.5 W=740 nf=148 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=na[9:1],vin}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=na[9:1],vin}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=vout,na[9:1]}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=wa[9:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=m3a[9:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=na[9:1],na[2]}
C {devices/lab_pin.sym} 20 120 2 0 {name=l6 lab=wa[9:0]}
C {devices/lab_pin.sym} 20 180 2 0 {name=l7 lab=vout,na[9:1]}
C {devices/lab_pin.sym} 20 150 2 0 {name=l8 lab=wa[9:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=m4a[9:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 150 0 0 {name=l9 lab=vout,na[9:1]}
C {devices/lab_pin.sym} 220 120 2 0 {name=l10 lab=wa[9:0]}
C {devices/lab_pin.sym} 220 180 2 0 {name=l11 lab=na[9:1],vin}
C {devices/lab_pin.sym} 220 150 2 0 {name=l12 lab=wa[9:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 0 0 0 {name=ca[9:1] model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 350 -30 2 0 {name=l13 lab=na[9:1]}
C {devices/lab_pin.sym} 350 30 2 0 {name=l14 lab=phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 0 0 0 {name=ca2[9:1] model=cap_mim_m3_2 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 2 0 {name=l37 lab=phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1}
C {devices/lab_pin.sym} 500 30 2 0 {name=l38 lab=na[9:1]}
T {diodes: W=740u in 5 um fingers from the sizing flow, 
L=0.5u for the most current per um at ss, 0 C} -20 50 0 0 0.2 0.2 {}
T {well switches, minimum size since each carries 
only its well's charge: m3 ties the well to the cathode 
while the anode leads, m4 to the anode while the cathode leads; 
m3a[0] and m3b[0] take na[2] and nb[2], since vin stands 
under an lvt threshold above na[1] at ss, 0 C} -20 210 0 0 0.2 0.2 {}
T {N = 9 stages, 6 units of 30 x 30 um a capacitor, each a MIM2 
on a MIM1 with the stage node as the shared middle plate 
(21.6 pF in each chain, 43.2 pF a stage) from the sizing flow} 400 -100 0 0 0.2 0.2 {}
T {every diode and its switches in a p-well of their own (wa, wb) 
inside one deep n-well (dnw) held at vout through R1; the well junctions 
are not devices here, the extracted array carries them as capacitance} 400 120 0 0 0.2 0.2 {}
T {CHAIN B} -20 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=m1b[9:0] L=0.5 W=740 nf=148 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=nb[9:1],vin}
C {devices/lab_pin.sym} 20 370 2 0 {name=l16 lab=nb[9:1],vin}
C {devices/lab_pin.sym} 20 430 2 0 {name=l17 lab=vout,nb[9:1]}
C {devices/lab_pin.sym} 20 400 2 0 {name=l18 lab=wb[9:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=m3b[9:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 550 0 0 {name=l19 lab=nb[9:1],nb[2]}
C {devices/lab_pin.sym} 20 520 2 0 {name=l20 lab=wb[9:0]}
C {devices/lab_pin.sym} 20 580 2 0 {name=l21 lab=vout,nb[9:1]}
C {devices/lab_pin.sym} 20 550 2 0 {name=l22 lab=wb[9:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 550 0 0 {name=m4b[9:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 550 0 0 {name=l23 lab=vout,nb[9:1]}
C {devices/lab_pin.sym} 220 520 2 0 {name=l24 lab=wb[9:0]}
C {devices/lab_pin.sym} 220 580 2 0 {name=l25 lab=nb[9:1],vin}
C {devices/lab_pin.sym} 220 550 2 0 {name=l26 lab=wb[9:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 400 0 0 {name=cb[9:1] model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 350 370 2 0 {name=l27 lab=nb[9:1]}
C {devices/lab_pin.sym} 350 430 2 0 {name=l28 lab=phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 500 400 0 0 {name=cb2[9:1] model=cap_mim_m3_2 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 2 0 {name=l39 lab=phi2,phi1,phi2,phi1,phi2,phi1,phi2,phi1,phi2}
C {devices/lab_pin.sym} 500 430 2 0 {name=l40 lab=nb[9:1]}
T {DECOUPLING} -20 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M1 L=20 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l29 lab=vin}
C {devices/lab_pin.sym} 20 870 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 20 930 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 900 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=M2 L=20 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 220 870 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 220 930 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 900 2 0 {name=l36 lab=vss}
T {vin decoupling beside the capacitors, never under a bottom plate; 
16000 um2 of gate, L=20u for low leakage per um2} 250 880 0 0 0.2 0.2 {}
T {WELL TIE} -20 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=R1 L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 2 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 0 1130 2 0 {name=l42 lab=dnw}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l43 lab=vss}
T {about 51 kohm (L = 45u at the 0.35u width): with the well node's 
20 pF (M3 and the deep n-well's junction to the substrate) the well 
follows vout within about 1 us, long against the 30 ns dead-time dip 
and short against start-up} 40 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=M3 L=20 W=100 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l44 lab=dnw}
C {devices/lab_pin.sym} 420 1070 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 420 1130 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 1100 2 0 {name=l47 lab=vss}
T {well decoupling, 5 fingers of 20 x 20 um, 15 pF at 1.25 V: takes 
the p-wells' charge at each dead time, so that little of it reaches 
vout; drawn beside the vin decoupling in the same strip} 450 1080 0 0 0.2 0.2 {}
