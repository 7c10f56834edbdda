Saicap charge pump with the vco fine stage as its load

.include ../circuits/bias.spice
.include ../circuits/charge_pump.spice

vdd vin 0 {vdd}
vpump vin vinp 0
ibias vin ibias 2u
xbias vin 0 ibias ib0 ib1 ib2 ib3 ib4 bias

* vco fine stage, r = i(root)/i(base) with root near its diode voltage
XREF ib0 ib0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREFP nref ib0 vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
vroot root 0 {vdd-0.95}
vmbase root based 0
XBASE based nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XFINE root vctrl fs 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLIM fs nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* controller outputs, one burst a source
* min from the top, mid from the bottom: 5 tracking pulses up, 5 down, one acquisition
* pulse up and down, a 5 us hold, then the same at high and at min, 60 acquisition
* pulses up, mid from the top and 70 down
vpn1 pn1 0 pulse(0 {vdd} 300n 150p 150p 150n 1u 1)
vpn2 pnd pn1 pulse(0 {vdd} 8.9u 150p 150p 150n 1u 1)
vpm1 pm1 0 pulse(0 {vdd} 600n 150p 150p 150n 1u 1)
vpm2 pmd pm1 pulse(0 {vdd} 16.6u 150p 150p 150n 1u 1)
vph phd 0 pulse(0 {vdd} 7.3u 150p 150p 150n 1u 1)
vg1 g1 0 pulse(0 {vdd} 1.81u 150p 150p 280n 1u 1)
vg2 g2 g1 pulse(0 {vdd} 8.51u 150p 150p 280n 1u 1)
vg3 gd g2 pulse(0 {vdd} 10.11u 150p 150p 20u 40u 1)
vu1 u1 0 pulse(0 {vdd} 850n 150p 150p 49.7n 100n 5)
vu2 u2 u1 pulse(0 {vdd} 1.85u 150p 150p 49.7n 100n 1)
vu3 u3 u2 pulse(0 {vdd} 7.55u 150p 150p 49.7n 100n 5)
vu4 u4 u3 pulse(0 {vdd} 8.55u 150p 150p 49.7n 100n 1)
vu5 u5 u4 pulse(0 {vdd} 9.15u 150p 150p 49.7n 100n 5)
vu6 u6 u5 pulse(0 {vdd} 10.15u 150p 150p 49.7n 100n 1)
vu7 ud u6 pulse(0 {vdd} 10.45u 150p 150p 49.7n 100n 60)
vd1 d1 0 pulse(0 {vdd} 1.35u 150p 150p 49.7n 100n 5)
vd2 d2 d1 pulse(0 {vdd} 1.95u 150p 150p 49.7n 100n 1)
vd3 d3 d2 pulse(0 {vdd} 8.05u 150p 150p 49.7n 100n 5)
vd4 d4 d3 pulse(0 {vdd} 8.65u 150p 150p 49.7n 100n 1)
vd5 d5 d4 pulse(0 {vdd} 9.65u 150p 150p 49.7n 100n 5)
vd6 d6 d5 pulse(0 {vdd} 10.25u 150p 150p 49.7n 100n 1)
vd7 dd d6 pulse(0 {vdd} 16.85u 150p 150p 49.7n 100n 70)
rpm pmd pmid 300
rph phd phigh 300
rpn pnd pmin 300
rg gd gear 300
ru ud up 300
rd dd dn 300

xcp vinp 0 ib1 up dn gear phigh pmid pmin vctrl railhi raillo charge_pump
crh railhi 0 5f
crl raillo 0 5f

* The default gmin of 1e-12 S on each junction at vctrl leaks picoamperes, far more than the
* devices do at 85 C, and would swamp the hold figure.
.option gmin=1e-15
.option method=gear
.ic v(vctrl)={vdd}

.control
set num_threads=1
save vin vctrl railhi raillo vroot#branch vmbase#branch vpump#branch
tran 1n 24u
let r = -i(vroot)/i(vmbase)
let vth = v(vin)[0]/2

* presets, settled within 1% of the value at the end of each
meas tran r_min_top find r at=445n
meas tran r_mid_end find r at=745n
meas tran r_high_end find r at=7.445u
meas tran r_min find r at=9.045u
meas tran r_mid_top_end find r at=16.745u
meas tran t_min_top when r=1.02 fall=1 from=300n
let err = abs(r/r_mid_end - 1)
meas tran t_mid when err=0.01 cross=last from=600n to=750n
let err = abs(r/r_high_end - 1)
meas tran t_high when err=0.01 cross=last from=7.3u to=7.45u
meas tran t_min when r=1.02 fall=1 from=8.9u
let err = abs(r/r_mid_top_end - 1)
meas tran t_mid_top when err=0.01 cross=last from=16.6u to=16.75u
let min_top_settle_ns = 1e9*(t_min_top - 300.075n)
let mid_settle_ns = 1e9*(t_mid - 600.075n)
let high_settle_ns = 1e9*(t_high - 7.300075u)
let min_settle_ns = 1e9*(t_min - 8.900075u)
let mid_top_settle_ns = 1e9*(t_mid_top - 16.600075u)

* steps, percent of r a pulse, and the r held after each preset
meas tran m0 find r at=840n
meas tran m1 find r at=1.34u
meas tran m2 find r at=1.84u
meas tran m3 find r at=1.94u
meas tran m4 find r at=2.04u
meas tran h0 find r at=7.54u
meas tran h1 find r at=8.04u
meas tran h2 find r at=8.54u
meas tran h3 find r at=8.64u
meas tran h4 find r at=8.74u
meas tran q0 find r at=9.14u
meas tran q1 find r at=9.64u
meas tran q2 find r at=10.14u
meas tran q3 find r at=10.24u
meas tran q4 find r at=10.34u
let r_mid = m0
let r_high = h0
let track_up_pct = 100*(exp(ln(m1/m0)/5) - 1)
let track_dn_pct = 100*(1 - exp(ln(m2/m1)/5))
let acq_up_pct = 100*(m3/m2 - 1)
let acq_dn_pct = 100*(1 - m4/m3)
let high_track_up_pct = 100*(exp(ln(h1/h0)/5) - 1)
let high_track_dn_pct = 100*(1 - exp(ln(h2/h1)/5))
let high_acq_up_pct = 100*(h3/h2 - 1)
let high_acq_dn_pct = 100*(1 - h4/h3)
let min_track_up_pct = 100*(exp(ln(q1/q0)/5) - 1)
let min_track_dn_pct = 100*(1 - exp(ln(q2/q1)/5))
let min_acq_up_pct = 100*(q3/q2 - 1)
let min_acq_dn_pct = 100*(1 - q4/q3)

* hold at mid-range, all inputs low
meas tran ra find r at=2.1u
meas tran rb find r at=7.1u
meas tran va find v(vctrl) at=2.1u
meas tran vb find v(vctrl) at=7.1u
let hold_droop_pct = 100*(rb/ra - 1)
let hold_droop_uv = 1e6*(vb - va)
meas tran ipump avg i(vpump) from=2.2u to=7.1u
let iq_ua = 1e6*ipump

* rail flags at the presets
meas tran hi_at_mid find v(railhi) at=840n
meas tran lo_at_mid find v(raillo) at=840n
meas tran hi_at_high find v(railhi) at=7.54u
meas tran lo_at_high find v(raillo) at=7.54u
meas tran lo_at_min find v(raillo) at=9.14u

* rails, r at each flag edge while pumping in acquisition gear
meas tran t_lo_off when v(raillo)=vth fall=1 from=10.4u
meas tran t_hi_on when v(railhi)=vth rise=1 from=10.4u
meas tran t_lo_on when v(raillo)=vth rise=1 from=16.8u
meas tran r_rail_lo_off find r at=t_lo_off
meas tran r_rail_hi find r at=t_hi_on
meas tran r_rail_lo find r at=t_lo_on
meas tran r_top find r at=16.59u
meas tran r_bottom find r at=23.95u
let v10 = 0.1*v(vin)[0]
let v90 = 0.9*v(vin)[0]
meas tran hi_rise trig v(railhi) val=v10 rise=1 from=10.4u targ v(railhi) val=v90 rise=1 from=10.4u
meas tran lo_rise trig v(raillo) val=v10 rise=1 from=16.8u targ v(raillo) val=v90 rise=1 from=16.8u
let rail_hi_rise_ns = 1e9*hi_rise
let rail_lo_rise_ns = 1e9*lo_rise

echo "r_mid = $&r_mid"
echo "r_high = $&r_high"
echo "r_min = $&r_min"
echo "mid_settle_ns = $&mid_settle_ns"
echo "mid_top_settle_ns = $&mid_top_settle_ns"
echo "high_settle_ns = $&high_settle_ns"
echo "min_settle_ns = $&min_settle_ns"
echo "min_top_settle_ns = $&min_top_settle_ns"
echo "track_up_pct = $&track_up_pct"
echo "track_dn_pct = $&track_dn_pct"
echo "acq_up_pct = $&acq_up_pct"
echo "acq_dn_pct = $&acq_dn_pct"
echo "high_track_up_pct = $&high_track_up_pct"
echo "high_track_dn_pct = $&high_track_dn_pct"
echo "high_acq_up_pct = $&high_acq_up_pct"
echo "high_acq_dn_pct = $&high_acq_dn_pct"
echo "min_track_up_pct = $&min_track_up_pct"
echo "min_track_dn_pct = $&min_track_dn_pct"
echo "min_acq_up_pct = $&min_acq_up_pct"
echo "min_acq_dn_pct = $&min_acq_dn_pct"
echo "r_rail_hi = $&r_rail_hi"
echo "r_rail_lo = $&r_rail_lo"
echo "r_rail_lo_off = $&r_rail_lo_off"
echo "r_top = $&r_top"
echo "r_bottom = $&r_bottom"
echo "rail_hi_rise_ns = $&rail_hi_rise_ns"
echo "rail_lo_rise_ns = $&rail_lo_rise_ns"
echo "rail_hi_at_mid_v = $&hi_at_mid"
echo "rail_lo_at_mid_v = $&lo_at_mid"
echo "rail_hi_at_high_v = $&hi_at_high"
echo "rail_lo_at_high_v = $&lo_at_high"
echo "rail_lo_at_min_v = $&lo_at_min"
echo "hold_droop_pct = $&hold_droop_pct"
echo "hold_droop_uv = $&hold_droop_uv"
echo "iq_ua = $&iq_ua"
.endc

.end
