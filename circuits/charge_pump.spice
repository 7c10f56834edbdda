.subckt charge_pump VIN GND IB UP DN PRE_MID PRE_MIN VCTRL RAIL_HI RAIL_LO
.ends charge_pump
