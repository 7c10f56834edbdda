.subckt strongarm VIN GND INP INN CLK Q QB

* clock phase
XCI1 CLKB CLK GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XCI2 CLKB CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* tail enable
* the tail switch turns off as soon as a side has decided, which keeps the pair out of
* strong inversion and cuts the charge kicked back onto the inputs about fivefold
XEP1 TAILG CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP2 TAILG SETB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEP3 TAILG RSTB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN1 TAILG CLK EX1 GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XEN2 EX1 SETB EX2 GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XEN3 EX2 RSTB GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* tail and input pair
* the lvt pair matches at about 16 mV um in this bias, well above the nominal 10.9, so each
* device needs 144 um2 for an offset sigma near 2 mV. pfet_01v8 does not decide at 0.75 V from 1.62 V.
XTAIL TAIL TAILG VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XINP DP INP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58
XINN DN INN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58

* regenerative pair
XLPP OUTP OUTN DP VIN sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLPN OUTN OUTP DN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNP OUTP OUTN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN OUTN OUTP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* losing side drained
* once a side has decided, the losing drain is pulled low, so the floating tail and both pair
* devices fall to cutoff. Otherwise the pair ends the evaluation fully inverted at zero drain
* current, and its channel charge is kicked onto the inputs.
XDRP DP OUTN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDRN DN OUTP GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset to ground while clk is low
XRDP DP CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN DN CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XROP OUTP CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRON OUTN CLKB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters, idle high
* the decided side sags with the drained tail, to about 1 V below VIN at the end of a fast-corner
* evaluation, so the pull-ups are hvt to keep them shut
XIPN SETB OUTN GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIPP SETB OUTN VIN VIN sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINN2 RSTB OUTP GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XINP2 RSTB OUTP VIN VIN sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
