wells junction check: the kit well diode against its bottom and sidewall pair
* The bench writes area, perimeter and the diode cards ahead of this deck.
vkit kit 0 dc 0 ac 1
vpair pair 0 dc 0 ac 1
dkit kit 0 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perimeter}
dbottom pair 0 sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj=0
dside pair 0 wells_pw2dn_sidewall area={perimeter}

.control
foreach bias -1.3 -0.6 0 0.3 0.4 0.5 0.6 0.7
  alter vkit dc = $bias
  alter vpair dc = $bias
  ac lin 1 1meg 1meg
  let c_kit = -imag(i(vkit))/(2*pi*1e6)
  let c_pair = -imag(i(vpair))/(2*pi*1e6)
  echo "capacitance $bias $&c_kit $&c_pair"
  op
  let i_kit = -i(vkit)
  let i_pair = -i(vpair)
  echo "current $bias $&i_kit $&i_pair"
end
.endc
.end
