.subckt sc_cell VIN GND VOUT PH HALT

* flying capacitor
XC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF each at 2 fF/um2, 4.5 pF at the low cap corner
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cbottom bottom GND 0.4p  $ estimated wire load, bottom plate to substrate, 2% of the MIM

* switches
XS1 top gate_s1 VIN VIN sky130_fd_pr__pfet_01v8 w=55 l=0.15 ad=15.95 as=15.95 pd=110.58 ps=110.58  $ 75 ohm at slow
XS2 top gate_s2 VOUT GND sky130_fd_pr__nfet_01v8_lvt w=69 l=0.15 ad=20.01 as=20.01 pd=138.58 ps=138.58  $ 75 ohm at slow with the source at VOUT
XS3 bottom gate_s3 VOUT GND sky130_fd_pr__nfet_01v8_lvt w=69 l=0.15 ad=20.01 as=20.01 pd=138.58 ps=138.58  $ 75 ohm at slow with the source at VOUT
XS4 bottom gate_s4 GND GND sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 75 ohm at slow

* break before make
XMPph ph_n PH VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNph ph_n PH GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s1 is sensed at its predriver, one stage early, which the slow pull-up covers
XMPaopena aopen_1 gate_s3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.47 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long pmos stack sets the dead time
XMPaopenb aopen_2 s1_on aopen_1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.47 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPaopenc a_open HALT aopen_2 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ short, keeps the halt load small
XMNaopena a_open gate_s3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNaopenb a_open s1_on GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNaopenc a_open HALT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPbopena bopen_1 gate_s2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.43 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPbopenb bopen_2 gate_s4 bopen_1 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.43 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPbopenc b_open HALT bopen_2 VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNbopena b_open gate_s2 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNbopenb b_open gate_s4 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNbopenc b_open HALT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPenaa enable_a_n PH VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPenab enable_a_n b_open VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNenaa enable_a_n PH ena_1 GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNenab ena_1 b_open GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPenba enable_b_n ph_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPenbb enable_b_n a_open VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNenba enable_b_n ph_n enb_1 GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNenbb enb_1 a_open GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s1 driver
XMPs1a s1_on enable_a_n VIN VIN sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ weak, so s1 moves with s3
XMNs1a s1_on enable_a_n GND GND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPs1b gate_s1 s1_on VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNs1b gate_s1 s1_on GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* s3 driver
XMPs3a s3_1 enable_a_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNs3a s3_1 enable_a_n GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPs3b s3_2 s3_1 VIN VIN sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMNs3b s3_2 s3_1 GND GND sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPs3c gate_s3 s3_2 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNs3c gate_s3 s3_2 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* s2 and s4 drivers
XMPba b_on enable_b_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNba b_on enable_b_n GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPbb b_on_n b_on VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNbb b_on_n b_on GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPs2 gate_s2 b_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNs2 gate_s2 b_on_n GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPs4 gate_s4 b_on_n VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weak, so s4 moves with s2
XMNs4 gate_s4 b_on_n GND GND sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends
