* Stage ladder preset. Instantiate with the array's stage nodes, for example
*   xpreset xpump.na[1] ... xpump.na[9] xpump.nb[1] ... xpump.nb[9] stage_preset vtop={vhold}
* Stage k starts on the low side of a linear ladder that ends at vtop, so the
* phases' frozen state (both plates led low) needs only tens of cycles to
* settle. The instance holds no device, only the initial conditions.
.subckt stage_preset a1 a2 a3 a4 a5 a6 a7 a8 a9 b1 b2 b3 b4 b5 b6 b7 b8 b9 vtop=1.2
.param nstage=9 swing={vdd/1.04}
.param drop={(vdd + nstage*swing - vtop)/(nstage + 1)}
.param step={swing - drop}
.ic v(a1)={vdd-drop+0*step} v(b1)={vdd-drop+0*step}
.ic v(a2)={vdd-drop+1*step} v(b2)={vdd-drop+1*step}
.ic v(a3)={vdd-drop+2*step} v(b3)={vdd-drop+2*step}
.ic v(a4)={vdd-drop+3*step} v(b4)={vdd-drop+3*step}
.ic v(a5)={vdd-drop+4*step} v(b5)={vdd-drop+4*step}
.ic v(a6)={vdd-drop+5*step} v(b6)={vdd-drop+5*step}
.ic v(a7)={vdd-drop+6*step} v(b7)={vdd-drop+6*step}
.ic v(a8)={vdd-drop+7*step} v(b8)={vdd-drop+7*step}
.ic v(a9)={vdd-drop+8*step} v(b9)={vdd-drop+8*step}
.ends
