.subckt strongarm VIN GND INP INN CLK Q QB

* preamplifier bias
* a stack of long nfets on VIN sets the reference, so the block needs no bias port
XBS1 PBIAS VIN BS1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS2 BS1 VIN BS2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS3 BS2 VIN BS3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS4 BS3 VIN BS4 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS5 BS4 VIN BS5 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS6 BS5 VIN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBD PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier
* the pair is biased all the time, so its channel charge does not change at the clock edge and
* the 70 kohm vmid tap sees almost no kickback. The latch's own kick lands on AP and AN.
* The gain is 5 to 6, and the wells are tied to the tail for headroom at slow.
XPT PTAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* each side is two halves of 16 um, crossed in the layout for a common centroid
XAINP1 AN INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAINP2 AN INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAINN1 AP INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAINN2 AP INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRAN AN GND GND sky130_fd_pr__res_high_po w=0.35 l=923 $ about 860 kohm, res_high_po because res_xhigh_po loses its temperature coefficient in ngspice
XRAP AP GND GND sky130_fd_pr__res_high_po w=0.35 l=923

* clock phase
XCI1 CLKB CLK GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XCI2 CLKB CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* tail and latch input pair
* pfet_01v8 rather than lvt for its better matching, which the gates near 0.3 V at slow allow
XTAIL TAIL CLKB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINP DP AP TAIL VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN DN AN TAIL VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
XLPP OUTP OUTN DP VIN sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLPN OUTN OUTP DN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNP OUTP OUTN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN OUTN OUTP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground while clk is low
XRDP DP CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN DN CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XROP OUTP CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRON OUTN CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters, idle high
XIPN SETB OUTN GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIPP SETB OUTN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINN2 RSTB OUTP GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XINP2 RSTB OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand sr latch
XQP1 Q SETB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 Q QB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 Q SETB QX GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XQN2 QX QB GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XBP1 QB RSTB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 QB Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 QB RSTB BX GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XBN2 BX Q GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends
