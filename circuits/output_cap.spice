.subckt output_cap VOUT GND
XC GND VOUT GND GND sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=7500  $ 0.3 mm2, l=4 keeps the channel rc near 0.25 ns
.ends
