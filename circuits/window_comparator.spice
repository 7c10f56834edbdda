.subckt window_comparator VIN GND IB INP INN FAST OUT

* bias from the 0.5 uA sink
XPB IB IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFI FASTB FAST GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP FASTB FAST VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tail, 5 uA and 30 uA with fast
* the tail switch sits on the source side, so no drain node charged to VIN is dumped onto TAIL
* as FAST rises, which would trip OVER on entry
XPT TAIL IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10
XSTF TAILF FASTB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTF TAIL IB TAILF VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50

* input pair, well on the common source
* 60 um2 a side holds the pair to about 2 mV sigma, and lvt leaves tail headroom at 785 mV from 1.62 V
* four fingers a side at W/L 3.75 keep gm up at 2.5 uA, and their shared drains keep OA light
XM1A DA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM1B DA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM1C DA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM1D DA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM2A OA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM2B OA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM2C OA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7
XM2D OA INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.09 as=1.63 pd=7.8 ps=11.7

* mirror, five unit fingers a side
XNA1 DA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 DA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 DA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 DA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA5 DA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 OA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 OA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 OA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 OA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 OA DA GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverter replica
* XNR is a copy of XN3 with its gate on DA, and XPM hands its current to the inverter pull-up and
* the clamp reference, so the inverter trips where the mirror balances in both modes and the
* reference follows the starved fast tail
XNR PM DA GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPM PM PM VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp reference, the replica current under a level shift
XPR CG PM VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS CG CG CX GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ one draw is enough, it only places the clamp
XNX CX CX GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp on OA and its twin on DA
* one level-shift unit each, so at the trip both carry 1/16 of the replica current and the
* twin's share, mirrored out of OA, cancels the clamp's
* both draw from TAIL rather than VIN, so the idle clamp current comes out of the tail budget
XNC TAIL CG OA GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND TAIL CG DA GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first inverter
XPS O2 PM VIN VIN sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 10% over XPM for XN3's higher drain voltage at the trip
XN3 O2 OA GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* a pmos input turns on after a short fall of O2 from the rail, far sooner than a logic threshold
XP5 O3 O2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 O3 CX GND GND sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
XN6 O4 O3 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6 O4 O3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7 O5 O4 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 O5 O4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN8 O6 O5 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8 O6 O5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 OUT O6 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 OUT O6 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
