* A pump array of three stages in the form that the layout script writes
.subckt pump_array vin vss phi1 phi2 vout dnw
C0 na[1] na[2] 0.1166p
C1 na[1] phi1 0.99p
C2 phi1 vss 20f
C3 phi2 vss 10f
C4 na[2] wa[2] 41.0649f
X0 na[1] phi1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 na[1] phi1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 na[2] phi2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 phi2 na[2] sky130_fd_pr__cap_mim_m3_2 l=30 w=30
X4 na[3] phi1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 nb[1] phi2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 na[1] na[1]
+ na[2] wa[1] sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X7 na[2] phi1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
