sc_cell dead time and halt response
.include ../circuits/sc_cell.spice

.param period=100n
.param edge=200p  $ 150p stopped the slow run on a pulse breakpoint (timestep too small)

vin vin 0 {vdd}
vload load 0 0.75
rload load vout 2
xcell vin 0 vout ph halt sc_cell

* phase and halt drivers
vph ph_drive 0 pulse(0 {vdd} 20n {edge} {edge} {period/2-edge} {period})
rph ph_drive ph 200
vhalt halt_drive 0 pwl(0 0 300n 0 {300n+edge} {vdd} 440n {vdd} {440n+edge} 0 450n 0 {450n+edge} {vdd} 500n {vdd} {500n+edge} 0)
rhalt halt_drive halt 200

.save v(vin) v(halt) v(xcell.gate_s1) v(xcell.gate_s2) v(xcell.gate_s3) v(xcell.gate_s4)
.tran 20p 530n

.control
run
let supply = v(vin)[0]
let low = 0.3
let high = supply - low
let mid = supply / 2

* phase rising at 220 ns
meas tran rise_s2_off when v(xcell.gate_s2)=$&low fall=1 td=219n
meas tran rise_s4_off when v(xcell.gate_s4)=$&low fall=1 td=219n
meas tran rise_s1_on when v(xcell.gate_s1)=$&high fall=1 td=219n
meas tran rise_s3_on when v(xcell.gate_s3)=$&low rise=1 td=219n

* phase falling at 270 ns
meas tran fall_s1_off when v(xcell.gate_s1)=$&high rise=1 td=269n
meas tran fall_s3_off when v(xcell.gate_s3)=$&low fall=1 td=269n
meas tran fall_s2_on when v(xcell.gate_s2)=$&low rise=1 td=269n
meas tran fall_s4_on when v(xcell.gate_s4)=$&low rise=1 td=269n

* halt while s2 and s4 conduct, then while s1 and s3 conduct
meas tran halt_b when v(halt)=$&mid rise=1 td=299n
meas tran halt_b_s2 when v(xcell.gate_s2)=$&low fall=1 td=299n
meas tran halt_b_s4 when v(xcell.gate_s4)=$&low fall=1 td=299n
meas tran halt_a when v(halt)=$&mid rise=1 td=449n
meas tran halt_a_s1 when v(xcell.gate_s1)=$&high rise=1 td=449n
meas tran halt_a_s3 when v(xcell.gate_s3)=$&low fall=1 td=449n

* gates under halt while the phase toggles
meas tran held_s1 min v(xcell.gate_s1) from=305n to=440n
meas tran held_s2 max v(xcell.gate_s2) from=305n to=440n
meas tran held_s3 max v(xcell.gate_s3) from=305n to=440n
meas tran held_s4 max v(xcell.gate_s4) from=305n to=440n

let rise_first_on = rise_s1_on
if rise_s3_on < rise_first_on
  let rise_first_on = rise_s3_on
end
let rise_last_on = rise_s1_on
if rise_s3_on > rise_last_on
  let rise_last_on = rise_s3_on
end
let rise_first_off = rise_s2_off
if rise_s4_off < rise_first_off
  let rise_first_off = rise_s4_off
end
let rise_last_off = rise_s2_off
if rise_s4_off > rise_last_off
  let rise_last_off = rise_s4_off
end
let fall_first_on = fall_s2_on
if fall_s4_on < fall_first_on
  let fall_first_on = fall_s4_on
end
let fall_last_on = fall_s2_on
if fall_s4_on > fall_last_on
  let fall_last_on = fall_s4_on
end
let fall_first_off = fall_s1_off
if fall_s3_off < fall_first_off
  let fall_first_off = fall_s3_off
end
let fall_last_off = fall_s1_off
if fall_s3_off > fall_last_off
  let fall_last_off = fall_s3_off
end

let dead_min_ns = 1e9 * (rise_first_on - rise_last_off)
let fall_dead_min = 1e9 * (fall_first_on - fall_last_off)
if fall_dead_min < dead_min_ns
  let dead_min_ns = fall_dead_min
end
let dead_max_ns = 1e9 * (rise_last_on - rise_first_off)
let fall_dead_max = 1e9 * (fall_last_on - fall_first_off)
if fall_dead_max > dead_max_ns
  let dead_max_ns = fall_dead_max
end

let halt_open_ns = halt_b_s2
if halt_b_s4 > halt_open_ns
  let halt_open_ns = halt_b_s4
end
let halt_open_ns = 1e9 * (halt_open_ns - halt_b)
let halt_a_open = halt_a_s1
if halt_a_s3 > halt_a_open
  let halt_a_open = halt_a_s3
end
let halt_a_open = 1e9 * (halt_a_open - halt_a)
if halt_a_open > halt_open_ns
  let halt_open_ns = halt_a_open
end

let halt_margin_v = held_s1 - high
if low - held_s2 < halt_margin_v
  let halt_margin_v = low - held_s2
end
if low - held_s3 < halt_margin_v
  let halt_margin_v = low - held_s3
end
if low - held_s4 < halt_margin_v
  let halt_margin_v = low - held_s4
end

echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "halt_open_ns = $&halt_open_ns"
echo "halt_margin_v = $&halt_margin_v"
.endc
.end
