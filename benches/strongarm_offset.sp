strongarm input offset by bisection
.include ../circuits/strongarm.spice
.param vcm=0.75
.param os=0

vdd vin 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 150p 150p 49.8n 100n)
rclk clks clk 200
cclk clk 0 2f

* inp as the vmid ladder tap with its decoupling, inn as vout
vinp inps 0 {vcm}
rinp inps inp 100
cvmid inp 0 2.4p
vinn inns 0 {vcm + os}
rinn inns inn 100

xdut vin 0 inp inn clk q qb strongarm
* estimated load of one standard-cell input each
cq q 0 5f
cqb qb 0 5f

.ic v(q)=0 v(qb)={vdd}
.option method=gear trtol=1 reltol=1e-4
.save v(q)
.csparam half={vdd/2}

* each trial takes the third decision from a fresh start; q is high while inn lies below inp plus the offset
.control
set num_threads=1
let threshold = half
let low = -12m
let high = 12m
let trial = 0
while trial < 12
  let middle = (low + high)/2
  alterparam os = $&middle
  reset
  tran 0.5n 260n
  meas tran decided find v(q) at=258n
  let verdict = decided
  if verdict > threshold
    let low = middle
  else
    let high = middle
  end
  destroy
  let trial = trial + 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
