.subckt sc_cell VIN GND VOUT PH HALT

* flying capacitor
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4  $ four 5 pF plates, m scales the capacitance and mult only the mismatch
Cbottom bottom GND 0.4p  $ estimated wire load, bottom plate to substrate, 2% of the MIM

* switches
XS1 top gate_s1 VIN VIN sky130_fd_pr__pfet_01v8 w=55 l=0.15 ad=15.95 as=15.95 pd=110.58 ps=110.58  $ 75 ohm at slow
XS2 top gate_s2 VOUT GND sky130_fd_pr__nfet_01v8_lvt w=69 l=0.15 ad=20.01 as=20.01 pd=138.58 ps=138.58  $ 75 ohm at slow with the source at VOUT
XS3 bottom gate_s3 VOUT GND sky130_fd_pr__nfet_01v8_lvt w=69 l=0.15 ad=20.01 as=20.01 pd=138.58 ps=138.58  $ 75 ohm at slow with the source at VOUT
XS4 bottom gate_s4 GND GND sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 75 ohm at slow

* phase gated by halt
XMPga phase_1 HALT VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPgb b_phase PH phase_1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNga b_phase PH GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNgb b_phase HALT GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* a side, once s2 is open
XMPaa a_1 HALT VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPab a_2 b_phase a_1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPac a_on gate_s2 a_2 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNaa a_on HALT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNab a_on b_phase GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNac a_on gate_s2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b side, once s1 is open
XMPba b_on_n b_phase VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPbb b_on_n gate_s1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds b off until s1 is nearly open
XMNba b_1 b_phase GND GND sky130_fd_pr__nfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long stack sets the dead time
XMNbb b_on_n gate_s1 b_1 GND sky130_fd_pr__nfet_01v8 w=1 l=1.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* s3, then s1
XMPan a_on_n a_on VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNan a_on_n a_on GND GND sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ long, sets the dead time
XMPs3 gate_s3 a_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNs3 gate_s3 a_on_n GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPs1 gate_s1 gate_s3 VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNs1 gate_s1 gate_s3 GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ strong, so s1 closes right behind s3

* s2 and s4
XMPs2 gate_s2 b_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNs2 gate_s2 b_on_n GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPs4 gate_s4 b_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNs4 gate_s4 b_on_n GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ opens s4 ahead of s2, the only one sensed
.ends
