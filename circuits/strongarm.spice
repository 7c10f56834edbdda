.subckt strongarm VIN GND INP INN CLK Q QB

* preamplifier bias
XBS1 PBIAS VIN BN1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS2 BN1 VIN BN2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBS3 BN2 VIN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBD PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier
XPT PTAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAINP AN INP PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAINN AP INN PTAIL PTAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRAN AN GND GND sky130_fd_pr__res_xhigh_po w=0.69 l=250
XRAP AP GND GND sky130_fd_pr__res_xhigh_po w=0.69 l=250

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

* tail and latch input pair
XTAIL TAIL TAILG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINP DP AP TAIL VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN DN AN TAIL VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
