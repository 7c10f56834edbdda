.subckt sc_array VIN GND VOUT P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 HALT
Xcell0 VIN GND VOUT P0 HALT sc_cell
Xcell1 VIN GND VOUT P1 HALT sc_cell
Xcell2 VIN GND VOUT P2 HALT sc_cell
Xcell3 VIN GND VOUT P3 HALT sc_cell
Xcell4 VIN GND VOUT P4 HALT sc_cell
Xcell5 VIN GND VOUT P5 HALT sc_cell
Xcell6 VIN GND VOUT P6 HALT sc_cell
Xcell7 VIN GND VOUT P7 HALT sc_cell
Xcell8 VIN GND VOUT P8 HALT sc_cell
Xcell9 VIN GND VOUT P9 HALT sc_cell
.ends
