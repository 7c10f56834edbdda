.subckt bias VIN GND IBIAS IB0 IB1 IB2 IB3 IB4
* reference diode, 2 uA from the IBIAS pin, four unit fingers of 0.5 uA
XMD0 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 IBIAS IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 0.5 uA sinks, one unit each
XM0 IB0 IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 IB1 IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 IB2 IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 IB3 IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 IB4 IBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
