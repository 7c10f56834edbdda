# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix. Figures name the run that made them.

## Controller over its cell budget

The first controller mapped to 92 sky130_fd_sc_hd cells against a budget of 60. The coarse code was loaded from START_CODE through a clock-domain multiplexer, a separate boost flag chose code 31 in front of the DAC, and two adders made CODE - 1 and CODE + 1. The code register now takes code 31 from BOOST and START_CODE from RST_N through its own asynchronous set and reset, and a single toggle network steps the code up or down by one with saturation. The DAC reads the toggled value, so a pending step shows at once. This brought the count to 65 cells (`make ctrl`, `build/ctrl/stat.txt`), still 5 over the budget. The overrun is listed in `signoff/pending`.

## Operating point lost the initial conditions

A whole-converter run started with VOUT at -0.59 V although the bench set it to 0.75 V. The charge pump outputs RAIL_HI and RAIL_LO were still unconnected, the operating point was singular, and ngspice fell back to a transient operating point, which ignores `.ic`. The charge pump now drives both outputs, and `tcl/converter.tcl` fails a run whose log reports a singular matrix or an error.

## Measure lines with a window

`.meas` prints `name = value from= ... to= ...`, which the first parser of `tcl/converter.tcl` did not read, so a block run seemed to print nothing. The parser now takes the number that follows the name and ignores the rest of the line.

## S1 too narrow at the slow corner

The first 29 um PMOS for S1 measured 143 ohm at the slow corner. S1 is 55 um, for about 75 ohm (`benches/sc_rout.sp`).

## Output capacitor wired backwards

The first output_cap had gate and drain swapped (the kit's order is d g s b) and measured 52 pF. `benches/output_cap.sp` caught it. It now measures 2.07 nF at 0.60 V at the slow corner.

## Width-ratioed mirrors in the VCO DAC

Mirrors ratioed by width were off because the kit's models are binned by width, so devices of different widths take different model parameters. Every ratio in the DAC is now a count of identical unit devices. Long channels reduce the DIBL error of the nanoampere mirrors at low codes.

## VCO switches starved at the slow corner

NMOS switches with their source near 0.85 V barely turned on at 1.62 V and -20 C, which capped code 31 at 33 MHz and boost at 48 MHz. The last DAC stage switches on the PMOS source side, and boost enters through a transmission gate (`benches/vco_curve.sp`, `benches/vco_halt.sp`).

## Charge pump hold after a preset

The replica stack that sets the mid-range preset stayed tied to VCTRL and pulled it down by 0.2 V after the preset. Switches at both ends of the replica now free VCTRL between presets (`benches/charge_pump.sp`).

## Comparator trip shift with temperature

A plain inverter after the five-transistor OTA trips where the OTA output reaches the inverter threshold, not where the mirror balances. The first inverter's pull-up is a mirrored current source of one mirror finger's current, so the trip sits at the balance at every temperature (`benches/comparator.sp`, `trip_mv` 0.2 to 0.4 mV).

## Ring started in a harmonic mode

In the first whole-converter runs (closed_loop at tt, 1 mA, 0.75 V) the VCO ran near 80 MHz at code 19, where its block bench (`tcl/start_point.tcl` block run) gave 8.5 MHz. The operating point under reset leaves every ring node near mid-rail, and the ring left that point with several edges circulating at once. A halt freezes such a pattern, so the mode survived every restart. The converter benches then set one ring node low in the initial conditions (`.ic v(xdut.xvco.r0)=0`). The redesigned VCO holds the ring at 0 1 0 1 0 while HALT is high (a series switch and a force device on each stage), so exactly one edge is launched at every release, and no bench sets a ring node any more (`benches/vco_halt.sp`, `restart_period_ratio` 0.999 at tt, code 8).

## Reference source drop

With the reference fed through 1 kohm in the converter bench (closed_loop at tt, 1 mA), the ladder's 4.2 uA dropped 4.2 mV across it and Vmid sat 2.6 mV low. The ladder was sized for about 1 uA, but settling within the start-up time forced a lower-resistance string (4.2 uA at tt). The bench now drives VREF through 10 ohm, which stands for a buffered reference.

## StrongARM kickback on Vmid

The StrongARM was first enlarged to a 144 um input pair to bring its offset sigma from 4.4 mV to 1.65 mV (`benches/strongarm.sp`, 20 samples at slow). In the whole converter at tt, 1 mA, each rising clock edge then kicked Vmid up by 13 mV for about 5 ns, exactly while the latch decided, so decisions were wrong by several millivolts. The ladder decoupling (2.4 pF) cannot grow much because the taps must settle within the start-up time. The input pair is now an always-biased preamplifier (pfet_01v8_lvt 16/5, gain 5 to 6) whose gate charge does not change at the clock edge, and the latch kicks the preamplifier outputs instead. On a 70 kohm, 2.4 pF source the decision error is -0.15 mV at tt and the kick 0.65 mV (`benches/strongarm.sp`, `err_mv` and `kick_mv`), with 1.60 mV offset sigma over 20 samples at slow.

## Preamplifier loads in res_xhigh_po

The first preamplifier used res_xhigh_po loads, which lose their temperature coefficient in ngspice and can give a false operating point. They are res_high_po of the same resistance (0.35 by 923 um, about 860 kohm), which a drawn version folds into a serpentine.

## Simulator tolerances and the fine loop

The mean output at tt, 1 mA moved by 5 mV between runs that differed only in `reltol` (3e-3 against 1e-3) with a 5 ns maximum step. A StrongARM decision on a few millivolts is not resolved at a relative tolerance of 3e-3 on a 0.75 V node. The converter benches keep ngspice's default tolerances and cap the step at 2 ns, which agreed within 0.5 mV with a 1 ns cap over the same 1.5 us.

## Coarse search does not settle at 2 mA

At tt, 2 mA, 0.75 V the whole converter started 15% too strong, climbed to Vtop, and from there cycled through halts, a boost and the descent from code 31 without settling (`closed_loop` at tt, 2 mA in the sign-off run: ripple 130.0 mV, window margin -51.1 mV, mean error +8.48 mV). Three measured shortfalls add up. The window comparators take about 35 ns to respond, so every halt and boost comes late and each descent overshoots Vtop by up to 50 mV. The fine loop moves the frequency 0.3% a clock cycle and the VCO follows VCTRL only after about 1 us, so it cannot take up a 15% start error within the run. The fine loop therefore meets its window only where the start point is close, as at 1 mA. A standalone run of this point took 24 minutes 51 seconds of CPU for 3 us of simulation, against 9 minutes at 1 mA.

## Controller missing from the deck benches

The first full sign-off run could not simulate the start-up deck, because a deck takes every cell from its schematic and the controller had only its generated netlist configured. The controller's entry in `signoff/saicap.toml` now names the generated file (`build/ctrl/saicap_ctrl.spice`, from `make ctrl`) as its schematic as well.

## VCO DAC rebuilt as a divider chain

The first VCO attenuated its reference to a few nanoamperes and multiplied it back through six mirrors, so VCTRL and code steps took about 1 us to settle and code steps first went the wrong way. The new DAC starts from the fine stage's full-scale reference (ROOT), sets bit 0 and RANGE in the head, and divides in a chain with the smallest divisor first (10/6, 22/8, 29/4, 48/1), so no node carries less than three ring units of current. Five failures were met on the way.
- Extra diode units switched through series switches gave ratios near 1.1 in place of 45, because narrow PMOS switches barely conduct near 1 V. The extra units' gates are switched instead, with a pull-off device, so no DC current flows through a switch.
- Multi-bit code steps dipped the wrong way through charge sharing on floating drains. Gate switching and drain-side head switches brought the dip to 1 to 1.6%. Source-side head switches were slower (18% error at 30 ns) and were dropped.
- Units at l = 0.25 um ran BN at 1.46 times BP at code 0 and shrank the span to 900. Units at l = 0.5 um bring it to 1.1.
- The phase outputs double-edged at low codes, because the nanoampere tap node is kicked through the next stage's gate overlap. Each tap buffer is a starved inverter and a current-limited Schmitt trigger.
- Trapezoidal integration faked edges on long steps, so the VCO benches use `.options method=gear`.

At tt in the 0.75 V range (`benches/vco_curve.sp`, `benches/vco_settle.sp`) code 0 runs at 39.2 kHz and code 31 at 91.8 MHz at fine minimum, the code step lies between 1.217 and 1.346, the fine span is at least 1.68, a VCTRL step settles with a 24 ns time constant and BOOST reaches 90% of full scale in 1.1 ns. A code step at 19 and 20 is still 3.9% off after 30 ns with a 1.25% wrong-way dip, and in the 0.60 V range every settling figure is about four times slower, because the range divides the DAC's currents too. These are listed in `signoff/pending`.

## VCO range scaling moved to the last mirror

With RANGE dividing the DAC's head current, every node of the chain (NA, PB, NC, BP and BN) ran at a quarter of its current in the 0.60 V range, five poles of 6 to 10 ns each at tt, and BP and BN still moved 200 ns after a code step (benches/vco_settle.sp with the DAC nodes saved). Three more faults were found on the way.
- Bit 1's extra units had their gates parked at 0 V while off, so switching them in pulled NA from 0.655 to 0.62 V within 5 ns while bit 2 lagged, which was the wrong-way dip.
- Bit 2's gate switch was a PMOS passing PB, which sits near 0.6 V at slow, 1.62 V. It stayed off and left the extras' gate floating at 0.75 to 0.88 V, so at slow after a step down code 19 drew 2.3 times its current, 95% off.
- BOOST in the 0.60 V range reached 0.889 of full scale at fast, just short of 90%.

RANGE now switches only the last mirror into BP (6 units, and 18 more in the 0.75 V range) and the boost mirror (22 units, and 66 more), so the chain carries its full current in both ranges. BP and BN carry twice the ring current. The extra units of bits 1 to 3 keep their gates on the diode node and only their drains are switched. Bit 2's switch is a transmission gate, and bit 4's PMOS switches have NMOS partners for the same low-voltage reason, which is not yet checked below code 16 at slow. In the 0.75 V range every settling row is met at tt, slow and fast (code step up 1.25, 0.27 and 1.29%, down 0.50, 2.01 and 0.95%, no wrong-way dip, fine time constant 25.5, 30.0 and 22 ns, BOOST 0.79, 1.03 and 0.66 ns; `signoff sim` of vco_settle). In the 0.60 V range the wrong-way dip (at most 0.40%) and BOOST (at most 3.08 ns) are met at every corner. The code steps (13.2 to 16.5%) and the fine time constant (52.5 to 62.5 ns) are not, because the bench averages the ring bias over one cell interval, which is 58 ns at codes 19 and 20 in that range, so even an instant step reads about 10.4% up, 13.2% down and 40 ns. A scratch deck with a 3 ns window ending 30 ns after the step read 2.34, 1.89 and 2.78% up, 1.68, 0.55 and 0.91% down and 21, 26.5 and 16.5 ns at tt, slow and fast, with 1 to 2% of ripple from ring edges in such a short window, so the bench keeps its cell-interval window and those rows stay open. The cost is supply current: the VCO and its tap buffers draw 9.81 uA at code 8 at tt (8.3 uA before, against a budget of about 7 uA) and 7.12 uA in the 0.60 V range (3.95 uA before). `benches/vco_ends.sp` then read code 31 at fine minimum at 67.1 MHz at slow, below the 70 MHz that headroom at 2 mA needs, so the last mirror's range units went from 18 to 20 and the boost mirror's from 66 to 72. Code 31 at fine minimum is now 71.4 MHz at slow and 100.6 MHz at fast, and code 0 at fine minimum 48.3 and 30.2 kHz (rows vco_top_slow, vco_top_fast and vco_bottom of `signoff/blocks.toml`), and every settling row of the 0.75 V range is still met at the three corners. The full curve at tt in the 0.75 V range (`benches/vco_curve.sp`, 7 CPU minutes) gives 96.4 MHz at code 31 and 41.2 kHz at code 0 at fine minimum, code steps of 1.163 to 1.344, a fine span of at least 1.570, at least 20.7% overlap between codes, and 10.13 uA of VCO supply at code 8. With this VCO the closed_loop run at tt, 1 mA, 0.75 V gave +1.27 mV, 6.02 mV of ripple and 65.18% efficiency (`signoff sim`).

## VCO tap buffers at the low supply

The current-limited Schmitt stages of the tap buffers have fixed limiters (a PMOS with its gate at ground, l = 8 um, and an NMOS with its gate at VIN, l = 16 um). At ff, 1.62 V, 85 C they let W swing only 0 to 0.76 V above about 85 MHz, so P0 to P9 stop while the ring runs on, and `benches/vco_ends.sp` finds no P0 edge at code 31. A scratch deck at tt showed the phases swinging only 76% of the supply at code 31 and 29% with BOOST. An attempt gave each limiter w = 0.42, l = 0.5 um with m = 16 and a copy of the ring's current, taken through a PMOS diode from BN and an NMOS diode from that (four more devices). On the block benches (`signoff sim` of vco_settle, vco_ends and vco_halt) the phases then swung fully at code 31, with and without BOOST, in both ranges at tt, slow, fast, sf at 1.8 V and 27 C, and ff at 1.62 V and 85 C. Every settling row of the 0.75 V range stayed met, code 31 at fine minimum read 70.36 MHz at slow, and vco_halt at tt restarted with the phases in order. Gating the limiters straight from BP and BN instead loaded those nodes, so a code step up at slow settled to 4.27% in 30 ns with a 42 ns fine time constant, and a copy for the PMOS side alone left W at 0.47 V at ff, 1.62 V, 85 C.

In the converter the attempt failed. At tt, 1 mA, 0.75 V (`signoff sim` of closed_loop) VOUT held within 5 mV of the target for 1.8 us, then fell 53 mV in 0.2 us with no halt, as if the array had stopped switching, and UNDER boosted, which gave 58.2 mV of ripple and -18.4 mV of window margin. At fast, 1 mA the mean error was -10.49 mV, where the same run on the old VCO and the new comparator gave -1.68 mV. The block benches step the code and VCTRL but watch only the ring's bias, not the phases, so a tap bias that lags a step was never seen there. The old tap buffers were put back, and the failure at the crossing stays listed. A mend needs a bench that watches the phases through code and VCTRL steps.

## Window comparator recovery from overdrive

The OTA output is clamped about 140 mV below the inverter's trip on its idle side by one unit of a 16-to-1 level shift that sits on a replica of a mirror finger, so the clamp follows the trip over the corners. An identical device on the diode side returns the clamp's current at the trip through the mirror, which cancels the offset it would add. The inverter is followed by a PMOS-input stage and four minimum inverters for a sharp edge. Six failures were met.
- Hysteresis taken from OUT acted only once OUT was near VIN less a threshold, so edges stayed slow, and in fast mode OUT latched high.
- A cascode on the pair's drains put them near 1.15 V and pushed the pair into triode at the 565 mV common mode.
- A clamp on the first inverter's output with a PMOS diode reference reached 9 to 12 ns but tripped 2 to 6 mV early, because the clamp lowered the gain near balance.
- A clamp ratio of 1/8 shifted the trip by -1.4 and +1.2 mV at fast and slow. The ratio of 1/16 keeps it within 0.65 mV.
- A replica current of six times in fast mode starved the 30 uA tail at slow and the fast instance never tripped. The replica current now only doubles.
- The fast-mode switches on the drain side dumped charge onto the tail when FAST rose, and OVER tripped falsely with 35 mV on its idle side. The first circuit did the same at tt and fast. The switches are on the source side now.

`benches/comparator.sp` gives 15.3 to 19.1 ns from 35 mV of overdrive at 1 mV/ns over the three corners (35.2 ns before), 8.4 to 9.9 ns in fast mode at 5 mV/ns, edges of at most 0.13 ns with one crossing, trip shifts within 0.62 mV (1.09 mV in fast mode at fast, 0.60 V) and 7.3 uA a comparator. UNDER's 10 ns, OVER's 12 ns and fast mode's 3 ns are not met. The OTA output node (about 30 uS of pair transconductance into 35 fF) sets the delay, and every instance has the same 0.5 uA bias, within the 25 uA that all three may draw at light load. These are listed in `signoff/pending`. The threshold rows on the new comparator (40 samples at slow, both temperatures and ranges) gave 7.61 mV top and -6.70 mV bottom at worst.

The clamp reference and the inverter's pull-up were then taken from a replica of the inverter. XNR, a copy of the inverter's pull-down XN3 with its gate on DA, feeds a PMOS diode that supplies both the pull-up and the clamp reference, so the inverter trips where the mirror balances in both modes, and the reference follows the fast-mode tail, which delivers only 18 to 24 uA of its nominal 30 uA. XN3 is now l = 1 um, which halves its gate on OA, and the clamp and its twin draw from TAIL rather than VIN, so their idle current comes out of the tail's budget. OA carries about 20 fF on the schematic: 12 fF of pair drains, 4.7 fF of XN3's gate before the change, 4 fF of mirror drains and 1.5 to 4 fF of clamp source. The comparator bench (`signoff sim`, schematic, both levels) gives these worst figures.

| Figure | before | after |
|---|---|---|
| UNDER delay, tt / slow / fast | 16.51 / 16.82 / 15.37 ns | 12.59 / 12.73 / 11.84 ns |
| OVER delay | 16.73 / 19.12 / 15.60 ns | 12.75 / 15.72 / 11.95 ns |
| MID delay | 16.48 / 16.75 / 15.37 ns | 12.55 / 12.68 / 11.78 ns |
| fast mode | 8.86 / 9.88 / 9.39 ns | 4.52 / 6.11 / 4.42 ns |
| trip shift in fast mode | 0.695 / 1.017 / 1.093 mV | 0.075 / 0.068 / -0.093 mV |
| trip shift, slow mode | within 0.618 mV | within 0.105 mV |
| three comparators' current | 22.62 uA at worst | 22.76 uA at worst |

The fast-mode trip shift is now met at every corner, and OVER's 12 ns at fast. UNDER's 10 ns, OVER's 12 ns at tt and slow and fast mode's 3 ns are still missed. Twelve variants were tried on the way. A replica and pull-up copied from a mirror finger reached 5.7 to 7.8 ns in fast mode but drew 25.3 uA and shifted the fast trip by -1.59 mV. A short XN3 with a stronger pull-up was slower (16.9 to 18.4 ns), because the inverter's trip moved 23 to 56 mV above DA. A 6 uA tail reached 9.6 to 14.4 ns and 3.4 to 5.9 ns in fast mode, but drew 27.06 uA, and a 6.5 uA tail left only 0.14 uA of the 25 uA. A clamp reference 96 mV above DA reached 2.93 ns in fast mode but chattered on the slow ramp (93 to 121 crossings). The drawn block (`signoff run signoff/window_comparator.toml`) is DRC and LVS clean at 9011.9 um2 with its trip within 0.3845 mV, where it was 0.8986 mV. The same bench on the extracted netlist at slow (outside the sign-off) gives 32.4 to 37.8 ns for UNDER, OVER and MID and 13.1 to 15.4 ns in fast mode, about 2.7 times the schematic (38.9 to 44.4 and 19.7 to 23.0 ns before), because the drawn pair's drain areas are twice the schematic's and the wiring adds 12.4 fF on OA and 31.8 fF on DA. The converter runs use the extracted core, so their comparators are that slow. The threshold rows' mismatch was not rerun on the new comparator outside CI.

## Charge pump presets and gears

The pump has a tracking unit and 16 acquisition units, each switched at its source with complementary dummies, and presets VCTRL with an 82-unit diode replica of the VCO's fine device, fed by switched PMOS units. Eight failures were met.
- A replica gate tied to VCTRL bootstrapped VCTRL up by 0.5 V during a hold, through its floating source. The replica is diode-connected behind switches and idles near minimum on its own source.
- The preset sources kicked IB by 30 to 55 mV through their gate capacitance. Short PMOS units and dummy capacitors on IB cancel it.
- A copy of XLIM in the replica (328 units) kicked NREF by 10 mV at each preset and was dropped. The source counts (43 and 76 units) make up for it within 1% of the ratio at slow and fast.
- Source switching of 13 acquisition units kicked the bias by 65 mV, and steering into the replica left UP 16% weak. Source switching with complementary dummies is used.
- NMOS source switches starved at slow with the replica node at 0.79 V, so both presets gave the same ratio. PMOS switches take the inverted presets.
- A preset to minimum through the replica took about 70 ns. A wide short diode, switched at both ends, takes it there in 12 to 14 ns.
- Trapezoidal integration made the measured ratio ring, so the bench uses Gear integration, and a gmin of 1e-15 S, because the default would swamp the hold figure.
- Rail thresholds taken from the pump bias put RAIL_HI above the top of the range. Loads are counted in NREF units.

`benches/charge_pump.sp` gives ratios of 1.343, 1.510 and 1.002 at the three presets at tt (1.354, 1.523 and 1.002 at slow), 0.30% a pulse in tracking and 3.9 to 4.2% in acquisition at mid-range at every corner, RAIL_HI at a ratio of 1.70 and a droop of at most 0.021% over 5 us. After PRE_MIN, VCTRL rests 100 to 150 mV below the bottom of the fine range, so the first acquisition pulses after a boost do little.

## Controller grown past its cell budget

Counting halts in Gray code on the latched HALT (so two halts within one clock cycle both count), the two presets a code, the acquisition gear and OVER's 16 running cycles of fast mode took the first formulation of the new controller to 144 cells. The code and its preset flag kept as one up-down counter with a toggle network shared by the register and the DAC, the boost point kept as the code 31 high-preset state that descent never reaches, the fast-mode timer as a ripple counter and the gear as two flags (the decision has gone up, the decision has gone down) brought it to 110 cells and 1212 MOSFETs, against the budget of 80 cells. Alone at tt with the clock running, the 1430-MOSFET version took 77 s for 2 us against 33 s for the first controller.

Four more changes brought it to 77 cells and 1052 MOSFETs, and the mend of the halt count below to 79 cells and 1058 MOSFETs (`make ctrl`, `build/ctrl/stat.txt`, which now ends with the MOSFET count).
- One stepping flag replaces the two-flop record of halts seen, and the count of halts done advances as that flag falls, so it needs no enable multiplexer.
- The code register runs on a clock gated by its load (the kit's dlclkp), so the six load multiplexers are gone, and its flops are the kit's dfbbp, where set wins over reset, so one reset line serves every bit.
- The counter stages take the inverted output of the flop before them.
- Synthesis maps onto a copy of the Liberty in which each cell's area is its MOSFET count plus one, with the ABC script `&synch2; &dch; &nf -a`, so the mapping minimises transistors rather than silicon area.

The three kit cells are placed by name in small helper modules for synthesis, and the RTL view keeps their behaviour, so `tests/logic/sequence_tb.sv` checks both. Its 39 sequences pass on the RTL and on the synthesised cells (`make test`, 105 passed, 0 failed, in the clean-clone `.ci/run`). Alone at tt for 2 us with the clock running, the 77-cell version took 57.4 s against 65.9 s for the 110-cell one: the matrix load time a Newton iteration fell by 17%, and the run took 4% more iterations.

## Controller through the stock flow

`tcl/flow.tcl` takes the synthesised netlist (`build/ctrl/saicap_ctrl.v`, through `SYNTH_NETLIST_FILES`) through the kit's stock OpenROAD flow on sky130hd with `CORNERS = slow fast` (the ss -40 C 1.60 V and ff -40 C 1.95 V libraries), a 5% derate and a hold margin of 0.05 ns. On the 79-cell controller `make flow` gave a setup slack of 34.48 ns at slow, a hold slack of 0.166 ns at fast and no router, antenna or KLayout DRC violations, in 354 CPU seconds, and the clean-clone `.ci/run` gave the same figures. The DECISION input's minimum delay of 0.5 ns is taken from the StrongARM's fastest output after CLK (0.62 ns at ff, 1.98 V, -20 C). OVER, MID, UNDER and the rail flags are asynchronous to CLK and START_CODE is static, so they carry no hold check. On the 79-cell controller the routed netlist (`make flow`, `6_final.v`) holds nine clkbuf_8 in the clock trees, three buf_4 and one dlygate4sd3_1 hold cell beyond the synthesised netlist, and no cell was resized. The converter benches simulate `build/ctrl/saicap_ctrl.spice`, which lacks these thirteen cells. The registers clocked by OVER, the latched halt, the stepping flag, the ripple counter and the pump pulses are not timed by STA, and their timing rests on the sequence bench. On the 78-cell controller with the level-set halt latch, the clean-clone `.ci/run` gave a setup slack of 34.74 ns and a hold slack of 0.182 ns with no violation, and the routed netlist holds nine clkbuf_8, two buf_4 and one dlygate4sd3_1 beyond the synthesised one.

## Core drawn in Magic

`layout/core.tcl` draws the window comparator, the StrongARM and the ladder from the kit's device generators, places each device by hand-written coordinates and wires them with explicit paths (`make layout`, 5.4 CPU seconds). Each block passes the kit's KLayout deck and Magic's full rules with no error and matches its schematic in LVS (`signoff/BLOCK.toml`). Three failures were met.
- The kit's MOS generator with its own terminal metal gave first-metal spacing errors on short devices (w = 0.5, l = 2 um), so the script asks for no terminal metal and draws its own contacts and vias.
- After `drc style drc(full)`, Magic's `gds write` left out the res_high_po marker layer (86/20), so the resistors came back in LVS as res_generic_po. The script writes the GDS before it runs DRC.
- The first StrongARM layout interleaved its preamplifier loads and ran the paired nets on unequal tracks (AN and AP 28.0 and 29.8 fF, OUTN and OUTP 37.8 and 36.1 fF). Its offset over 40 samples at tt moved from a mean of -0.29 mV on the schematic to -2.58 mV extracted, and mean minus three sigma reached -7.70 mV against 6 mV. The block is now mirror-symmetric about its vertical axis, with nets that must cross swapping tracks at the axis, and every pair agrees within 0.21%. Extracted at slow over 40 samples the mean is -0.20 mV and the sigma 1.57 mV, so the row reads -4.92 mV. The load strings now sit one on each half, which gives up some protection against process gradients that the Monte Carlo does not model.

The extracted comparator shifts its trip by 0.43 and 0.45 mV at tt (0.08 and 0.10 mV on the schematic) and 0.90 mV at slow against 1 mV, from wiring capacitance on the slow inner nodes of its output stage. The extracted ladder taps are within 0.08 mV, and its taps settle in 2.14 us against 1.87 us on the schematic. The ladder's two estimated plate loads came out of its schematic, because the plates are drawn. The wire loads between blocks in `circuits/saicap.spice` stay, since the level above is not drawn.

## Real-number model and the logic bench

`model/` holds one SystemVerilog module a block around the controller's own RTL, and `tcl/model.tcl` fits its parameters from short block runs at the bench's corner before it runs the model in Icarus. At tt in the 0.75 V range the fit gave code 31 at 89.5 MHz at fine minimum and 1.2835 a code (within 6% at codes 0, 8, 16, 24 and 31), a high preset only 1.091 times mid-range in frequency against the plan's 1.127, and 0.21% and 2.9% of frequency a pump pulse in tracking and acquisition. The pump bench's 0.30% and 3.9 to 4.2% are ratios of current, and the VCO's frequency moves less than its current. The form R_FSL + 1/(4 C f) cannot match the array at both ends, so C is fitted at 2 MHz and R_FSL at 80 MHz (1.7 ohm). The steady block currents run without KLU, because KLU stalled at about 30 Newton iterations a time point on that deck. The bench took 147 CPU seconds at 1 mA and 255 s in the 0.60 V range (`signoff sim`, tt). The model gave 50.1 uA of input current at 20 uA and 0.75 V, and a settled point of code 21 at the high preset at 1 mA and code 23 at mid-range at 2 mA.

The model shows the loop's slow settling too. After the descent at 1 mA with the fitted values, the acquisition gear ends at an early reversal and VOUT sits up to 30 mV high for several microseconds, so the model bench calls a point settled only when two averages over four output time constants agree within 1 mV. At 20 uA in the 0.60 V range the fine loop sweeps its whole range with nine carries while settled, and VOUT moves by 13 mV.

`tests/logic/logic_tb.sv` runs the model with the plan's nominal values through every case of the logic row, each printed as ok or FAIL, and `tcl/logic.tcl` prints the count of failed cases. On the 77-cell controller four cases failed (descent at 1 and 2 mA in the 0.75 V range, both presets of a code, and halts counted once), because that version took a step only every second clock cycle. Halts 110 to 170 ns apart then ran the 2-bit Gray count four ahead of the steps done, the count wrapped, and the pending steps were lost. The 110-cell controller passed every case. The step flag now samples the halts still waiting at every clock edge, and the done count advances on the falling clock edge of each flagged cycle, so halts one cycle apart give one step a cycle. The 79-cell controller passes every case (0 failures in the clean-clone `.ci/run`), and the sequence case `halts_on_consecutive_cycles` now catches the fault on the cells as well. Two hazards were found in both versions. First, preset_mid pulses for zero time at the clock edge that steps to a high preset, which in the cells could be a runt into the pump. On the kit cells the stepping flag, clocked straight from CLK, falls before the high-preset state, clocked through the gate cell, rises, so there is no pulse. `benches/ctrl_presets.sp` (rows ctrl_preset_runt, ctrl_preset_high and ctrl_preset_mid of `signoff/blocks.toml`) steps the synthesised controller through both sub-steps of a code and reads preset_mid at 0.95 mV at tt and 0.71 mV at fast during the step to a high preset, against 0.1 V. It took 103 CPU seconds at fast. Second, OVER rising while MID was still high cleared the halt latch rather than setting it (mended below).

## Cell driver with fewer devices

Every device instance costs expansion and evaluation time in each converter run, and the ten cells held 440 MOSFETs and 40 MIM instances. The driver is now 24 MOSFETs a cell, where it was 40. A NOR of the phase and HALT gates the phase. The A side is a NOR of that gated phase, HALT and the S2 gate, followed by a predriver whose long NMOS sets the dead time, and S1 is driven from the S3 gate, so S1 closes right behind S3. The B side is a NAND of the gated phase and the S1 gate with a long NMOS stack, and drives S2 and S4 together. Each sensed signal is a switch gate itself. The four plates are one cap_mim_m3_1 instance with m = 4 and mult = 4, because the kit's mult enters only the mismatch term, and a current ramp gave 20.12 pF at tt, 17.84 pF at slow and 22.52 pF at fast, as the four instances did.

| Figure (`signoff sim` of benches/sc_cell_halt.sp and benches/sc_rout.sp at each corner) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| least dead time, ns (0.3 to 1) | 0.501 | 0.418 | 0.800 | 0.541 | 0.372 | 0.366 |
| largest dead time, ns | 0.524 | 0.611 | 0.832 | 0.890 | 0.392 | 0.502 |
| HALT to every switch open, ns (at most 1) | 0.354 | 0.436 | 0.488 | 0.579 | 0.284 | 0.366 |
| output resistance at 8 MHz, ohm | 156.07 | 155.89 | 175.89 | 175.68 | 139.45 | 139.45 |
| efficiency at 8 MHz, 1 mA, % | 72.70 | 72.90 | 70.09 | 70.32 | 72.57 | 73.14 |

The closed_loop run at tt, 1 mA, 0.75 V (`signoff sim`, with the 78-cell controller) took 415 s of transient against 465 s with the old driver, 14.0 against 14.9 ms a Newton iteration, and gave -5.93 mV, 8.76 mV of ripple and 65.18% efficiency against -5.66 mV, 8.86 mV and 64.94%. The array's switching current moved from 68.5 to 67.1 uA at tt, still over its 40 uA budget.

## Model's load sweep, search below 2 mA, load pulse and step phase

The model bench (`tcl/model.tcl`) now fits the VCO in both ranges, sweeps 40 geometric loads from 2 mA down to 20 uA in each range (each point from the one before, written to `sweep_0v75.csv` and `sweep_0v60.csv` with the window margin and the carries of each point), searches from START_CODE 31 at six loads from 2.00 down to 1.90 mA in the 0.60 V range (review finding 14), runs a 100 ns, 2 mA load pulse with 10 ns edges from the settled 20 uA point for 20 us (finding 27), and runs the 20 uA to 2 mA step at ten phases 0 to 90 ns after a rising CLK edge, each from its own reset. These runs were made with `signoff sim` of the model bench at each corner, on the VCO before its last full-scale trim.

| Figure | tt | slow | fast |
|---|---|---|---|
| loads that do not settle, 0.75 / 0.60 V | 0 / 0 | 0 / 0 | 0 / 1 |
| least window margin over the sweep, 0.75 / 0.60 V | 29.5 / 14.2 mV | 27.9 / 13.6 mV | 20.3 / 10.0 mV |
| sweep points with a carry in their last window, 0.75 / 0.60 V | 0 / 4 | 2 / 8 | 2 / 6 |
| searches below 2 mA at 0.60 V that do not settle, least margin | 0, 23.7 mV | 0, 14.2 mV | 0, 23.1 mV |
| 100 ns pulse excursion, 0.75 / 0.60 V | 48.1 / 45.9 mV | 45.9 / 48.6 mV | 56.2 / 50.6 mV |
| worst step phase and its excursion, 0.75 V | 70 ns, 47.5 mV | 50 ns, 46.7 mV | 90 ns, 55.6 mV |
| worst step phase and its excursion, 0.60 V | 60 ns, 49.3 mV | 20 ns, 48.8 mV | 60 ns, 51.3 mV |
| CPU time of the bench | 4 min 39 s | 7 min 53 s | 9 min 33 s |

The step's excursion moves by less than about 1 mV across the ten phases. At fast in the 0.60 V range the sweep did not settle at 984.8 uA within 3 ms: it stayed at code 22 with VOUT 22.4 mV low, 94 mV of ripple and VOUT 16.6 mV outside the window. In the 0.60 V range the fine loop hunts at light load at every corner. At tt, 20 uA, it sweeps its whole range and carries between codes 7 and 8 about every 17 us, with no halt or boost, so the pulse and the step from 20 uA in that range never meet the bench's settling test. Only the tt run is in CI (rows model_sweep_0v75, model_sweep_0v60, model_sweep_margin, model_search_0v60 and model_pulse of `signoff/saicap.toml`), because the sweep costs up to 10 CPU minutes a corner. The transistor step at fast took 35 minutes and so cannot take its phase from the model within CI either.

## DAC steps in the model and the overlap between codes

The model's VCO held one geometric step a code, fitted to codes 0, 8, 16, 24 and 31, so a DAC slip that moved only one bit was invisible to it, and no model row read the frequency plan. The DAC divides its full-scale reference stage by stage, so the model now gives each bit its own step: the frequency at a code is code 31's divided by the step of every bit that is off. In each range the five steps and code 31 are fitted by least squares to eleven codes at mid-range (0, 1, 2, 3, 4, 7, 8, 15, 16, 24 and 31), and both codes of each carry below code 16 (0 to 1, 1 to 2, 3 to 4, 7 to 8 and 15 to 16) are measured, because those steps turn over the most bits at once. Row model_vco_overlap of `signoff/saicap.toml` takes the least overlap over those carries in both ranges between the rail detectors' fine levels, where the fine loop holds a code without a carry. Two failures were met on the way.
- One set of steps for both ranges put code 31 of the 0.60 V range 7.66% above its measured frequency, because the range scales the last mirror and the ring's frequency does not follow its current exactly. The ranges are fitted apart.
- A fit without the carries read 1.92% of overlap from code 7 to 8, where the two codes measured directly give 9.07%, because the fit's residuals (up to 4.7%) add up at a carry. The same fit left the 0.60 V sweep unsettled at 212 uA, code 18. The row reads the measured carries, and the fit takes all eleven codes.

At tt (`signoff sim` of the model bench) the steps are 1.270, 1.631, 2.703, 7.612 and 54.45 in the 0.75 V range and 1.291, 1.651, 2.710, 7.411 and 54.86 in the 0.60 V range, within 4.7% of every measured code. The least overlap is 9.01% (0.75 V range, code 3 to 4, rails 1.4203 apart). The other rows of the bench moved little: 55.82 uA of input current at 20 uA, both sweeps settled at every load with at least 14.40 mV of margin, the 100 ns pulse 50.00 mV, and the step's worst phase 80 ns in both ranges (48.20 and 51.58 mV). The bench now takes 467 CPU seconds at tt, where it took 279, so its limit is 15 minutes. The same bench at slow and fast (outside CI, where the model rows are not judged) gave these figures.

| Figure (`signoff sim` of the model bench) | tt | slow | fast |
|---|---|---|---|
| least overlap at a carry | 9.01% (0.75 V, 3 to 4) | 1.30% (0.60 V, 7 to 8) | 7.01% (0.60 V, 3 to 4) |
| rails' ratio | 1.4203 | 1.3694 | 1.4637 |
| input current at 20 uA, 0.75 V | 55.82 uA | 54.90 uA | 64.14 uA |
| loads that do not settle, 0.75 / 0.60 V | 0 / 0 | 0 / 3 | 0 / 3 |
| least window margin, 0.75 / 0.60 V | 24.64 / 14.40 mV | 27.53 / 14.42 mV | 16.41 / 6.25 mV |
| 100 ns pulse, 0.75 / 0.60 V | 50.00 / 47.67 mV | 46.17 / 48.69 mV, 0.60 V unsettled | 55.35 / 48.58 mV, 0.60 V unsettled |
| worst step phase and excursion, 0.75 V | 80 ns, 48.20 mV | 20 ns, 46.37 mV | 50 ns, 57.17 mV |
| steps from 20 uA that do not settle, 0.60 V | 0 of 10 | 10 of 10 | 10 of 10 |
| CPU time | 467 s | 593 s | 883 s |

At slow the rails are only 1.369 apart, so the least overlap falls to 1.30% and the 0.60 V sweep leaves three loads from 104 to 168 uA unsettled while the fine loop hunts between codes 18 and 20 with VOUT within 6 mV of the target. At fast the 0.60 V sweep leaves 1403 uA at code 28 (5.9 mV from the target), 65.1 uA at code 25 and 57.9 uA at code 12 (33.7 mV) unsettled. These widen the light-load hunting listed under model_hunting_0v60 and review_14.

The planted fault `tests/faults/vco_dac_slip.patch` leaves out one of the four diode units of bit 3. The step from code 7 to 8 becomes 1.701 and the overlap -17.51%, and codes 15 and 16 swap order, so the row fails. The model's 0.75 V sweep then leaves 57.9 uA unsettled at code 19. model.iin_ua, which the plan names for this fault, moves only from 55.82 to 57.05 uA against its 80 uA limit, so the fault entry names the overlap row.

## Halt latch set by the level of OVER

The halt latch was a flop clocked by OVER with MID on its asynchronous clear, so while MID was high the clear held it and the edge of OVER did nothing. It is now the kit's dfbbp with OVER on its asynchronous set, which wins over the clear, and MID on the clear. It still loads the release on the rising edge of OVER, which changes nothing while the set holds. HALT is taken from the latch's inverted output, which saved an OR gate, and the controller is 78 cells and 1066 MOSFETs (`make ctrl`). The logic bench case `over_during_mid` (OVER raised while MID is held high) failed on the old latch and passes on the new one, and the sequence checks `halt_while_mid_high`, `halt_while_mid_high_presets_mid` and `halt_while_mid_high_steps_once` do the same on the RTL and on the synthesised cells (`make test`, 111 passed, 0 failed).

## StrongARM offset over 40 samples

With its preamplifier pair at 16/5 um, the StrongARM's offset on `benches/strongarm_offset.sp` at slow had a mean of 0.04 mV and a sigma of 1.99 mV over 40 samples, so mean plus three sigma was 6.01 mV against 6 mV. The pair is 32/5 um now, for a sigma of 1.77 mV and 5.36 mV at worst. Doubling the latch's input pair as well brought the sigma to 1.39 mV, but its kick on the preamplifier outputs made the 1 mV decisions of `benches/strongarm.sp` fail at fast, so it was not kept. With the larger pair the kick on a 70 kohm Vmid source is 0.69, 0.95 and 1.31 mV at slow, tt and fast, and a 1 mV decision takes at most 3.1 ns.

## Threshold ramps at a 100 ns step

The threshold deck ramps VOUT at 0.5 mV a microsecond, and a 20 ns maximum step cost 20 s a run. At slow, 85 C, 0.75 V a 100 ns step gave the same top error (0.200 mV) and a bottom error 0.02 mV away (-0.250 against -0.230 mV) in 6 s, so the deck uses 100 ns.

## Fixed-load start at the mid-range preset

Started at the mid-range preset of the nearest code (closed_loop at tt, 1 mA, 0.75 V), the converter sat 8 mV below the target for the whole run (-8.13 mV over the second microsecond), because the nearest sub-step can leave 12.7% of frequency to take up. The start step now finds VCTRL for the needed frequency between the presets (three VCTRL levels one preset spacing apart at that code) and fails if a rail detector is set there. From that start the same run gives -5.88 mV with 8.3 mV of ripple. Its VCTRL record shows why the error remains. VCTRL starts at 0.717 V but reads 0.683 V 0.1 us later, because the reset presets it toward mid-range (0.693 V) and reset release enters the acquisition gear. VOUT starts at the target, so the first decision can go either way, and one acquisition step down is followed at once by the first reversal. The tracking gear then climbs back at 0.3% a cycle for the rest of the run (0.705 V at 1.9 us). The model's settled point, once it exists, will start the runs closer, but the reset preset and the first acquisition step follow every start from reset.

## Acquisition gear misled by the bench's start

At fast, 1 mA, 0.75 V (closed_loop from the interpolated start, code 18 at 0.703 V) VOUT lay 17.8 mV below the target over the settled interval. In the first 100 ns VOUT rose 10.7 mV above the target while VCTRL fell from 0.703 to 0.637 V, more than one preset spacing, and then climbed back at the tracking rate for the rest of the run. The flying capacitors start from the operating point with every switch open, where their voltage is not the half supply they hold in a halt, so the first cycles push VOUT up. The acquisition gear, active from reset release, takes three 4% steps down on that transient before the first reversal, and the tracking gear needs about 40 cycles to take them back. Starting each flying capacitor at half the supply was run next, with the results under "Fixed-load start and the acquisition gear". The same start of the search for the needed VCTRL at one preset spacing either side of mid-range failed at three points (fast 1 mA, slow 2 mA at 0.75 V, tt 2 mA at 0.60 V), because VCTRL against frequency is not linear. The search now spans two preset spacings and checks the chosen VCTRL with one more run, which also reads the rail detectors.

## Simulation cost

The whole `.ci/run` on a clean clone took 1 hour 7 minutes 19 seconds on 8 cores and 292 CPU minutes (17340 s user, 174 s system), against a budget of 200 CPU minutes and 30 minutes a run. A step bench outside CI shared the machine for the first 40 minutes. Thirteen converter runs end at their time limits (the three 20 uA points and slow 2 mA at 0.75 V in closed_loop, the six step runs and the three start-ups in the 0.75 V range), so without the limits it would cost far more. The slow 1 mA point now finishes, in 1634 s of transient. A second clean-clone run on the final commit, with the machine to itself, gave the same figures in 1 hour 4 minutes 18 seconds and 294 CPU minutes (17448 s user, 165 s system). The run before took 1 hour 14 minutes 46 seconds and 306 CPU minutes with fourteen runs at their limits. In the second run the closed_loop transients took these wall times, with eight simulations sharing the 8 cores, and each run spent about 2 more minutes in its start step.

| Point | tt | slow | fast |
|---|---|---|---|
| 1 mA, 0.75 V | 444 s | 1579 s | 335 s |
| 2 mA, 0.75 V | 911 s | over 30 min | 577 s |
| 2 mA, 0.60 V | 413 s | 849 s | 305 s |
| 20 uA, 0.75 V | over 30 min | over 30 min | over 30 min |

The slow 1 mA point ends within about 2 minutes of its 30-minute limit. The six step runs and the three start-ups in the 0.75 V range end at their 15 minutes, and at tt the start-up is a failure (0.75 V start-up under boost). The table below gives the cost of each bench in the earlier run.

| Bench | Runs | Simulated | Wall time a run (8 cores shared) |
|---|---|---|---|
| closed_loop, 1 mA | 3 | 2 us | transient 491 s at fast, 687 s at tt, plus 2 to 4 minutes of VCO runs in the start step; slow: over 30 min |
| closed_loop, 2 mA | 6 | 2 us | transient 484 to 1420 s, plus 2 to 5 minutes of start step; slow, 0.75 V: over 30 min |
| closed_loop, 20 uA | 3 | five R_out C_out, 30 to 120 us | over 30 min at every corner |
| step | 6 | about 13 us | over 15 min at every corner |
| startup | 6 | until 0.5 us after entry | 0.60 V: under 4 min; 0.75 V: over 15 min at every corner |
| thresholds | 160 | slow ramps on the extracted core | about 15 s each |
| model, logic, flow | 3 | block runs and Icarus; the OpenROAD flow | about 2.5, 0.7 and 5 min |
| blocks.toml | 135 | block benches, 40 StrongARM samples, the ladder fault | about 5 min on 8 cores |
| drawn blocks | 3 | DRC, LVS, extraction, one row each, the layout fault | about 5 min on 8 cores |

The clean-clone run on commit 539678d, after the model's DAC steps, the comparator's inverter replica and the start-up deck's half microsecond after entry, took 1 hour 19 minutes 48 seconds and 303 CPU minutes (18023 s user, 168 s system). Its closed_loop transients took 442 s (tt), 1515 s (slow) and 335 s (fast) at 1 mA, 886 and 501 s at 2 mA in the 0.75 V range (tt, fast), and 451, 812 and 329 s at 2 mA in the 0.60 V range. The same thirteen runs ended at their limits, and the model bench under the planted DAC slip ended at its 15 minutes, so that fault's row gave no value and the run ended SIGNOFF FAIL. The faulted model hunts through the 0.60 V sweep, and every unsettled point runs its full 3 ms of model time in Icarus. Run alone with a 60-minute limit (`signoff sim` of the model bench with the patch, tt), the faulted bench took 27 minutes 48 seconds and 1664 CPU seconds, 1157 s of it in the 0.60 V sweep with seven loads unsettled, and gave -17.51% on the overlap row. The miss is listed in `signoff/pending` until the sweep stops an unsettled point by a count of carries rather than by its full time.

The clean-clone run on commit 90df193, whose change after 539678d touched only documents, took 1 hour 28 minutes 0 seconds and 320 CPU minutes (19019 s user, 193 s system) with the machine to itself. Every converter and model figure that it read is the same as in the run on 539678d, but the slow 1 mA, 0.75 V closed_loop point ended at its 30-minute limit. Its start step took about 2 minutes and chose code 25 at 0.713 V, so the transient, which took 1515 s in the run before, had about 28 minutes and did not finish. function and efficiency_1ma therefore had no value at slow, and saicap ended SIGNOFF FAIL. Whether this point finishes rests on the machine's speed, so it is carried under ci_cpu_budget in `signoff/pending` and not under the rows' own keys, which signoff fails whenever nothing fails under them, as in the run before. No fix has been made. The fix lies in the run's cost, through a start from the model's settled point (model_start) or fewer MOSFET instances.

The clean-clone run on commit 6ab0f07, also documents only since 539678d, ran with `../shared` beside the clone, so signoff compared the lock (LOCK PASS), and with HOME empty. It took 1 hour 25 minutes 7 seconds and 341 CPU minutes (20259 s user, 198 s system) with the machine to itself, read the same figures, and exited 0 with saicap SIGNOFF OPEN. The slow 1 mA point chose the same start, and its transient took 1582 s, about 2 minutes inside the limit.

With `.options klu` the first 0.3 us of closed_loop at tt, 1 mA took 78.6 s of analysis against 147.2 s with the default solver (554 and 576 accepted time points). Each run of the whole converter also spends about 2 minutes before its first time point, mostly in subcircuit and parameter expansion of the kit's device models, which every start-step run pays again. A transient costs 4.5 to 10 CPU minutes a simulated microsecond at 1 and 2 mA, two to three times the first circuit's figures, for three measured reasons: the controller grew from 726 to 1212 MOSFETs, the VCO needs about ten Newton iterations a time point on its own (Schmitt triggers and nanoampere nodes, `benches/vco_curve.sp`), and the gear and preset logic runs every cycle. 

## Where a converter run spends its time

The expansion before the first time point was measured with `rusage all` on the closed_loop deck at tt, 1 mA, cut to a 1 ns transient. Of 135 s elapsed, 124.6 s went to subcircuit and parameter expansion and 10 s to the analysis. Every MOSFET of the kit is a subcircuit that holds all of its binned models (about 5300 lines for nfet_01v8 in the kit's `models_fet.spice`), and the cost grew faster than the count. Flat decks of plain nfet_01v8 instances took 18.3 s for 500, 51.1 s for 1000 and 130.2 s for 2000. Alone, the controller's cells took 33.7 s, the array 9.4 s, the VCO 1.6 s and the ladder 0.2 s. Fewer MOSFET instances is therefore the lever for the expansion as well as for the analysis.

The VCO alone took about ten Newton iterations a time point (16783 for 1650 points at tt, code 18), and five with its Schmitt triggers replaced by plain inverters. In the whole converter the same change saved only 11% (195 s against 173 s for 0.3 us at tt, 1 mA, 6.4 iterations a point), so the Schmitt triggers stay, because they stop the double edges at low codes.

The start step took 4 to 6 minutes a run, of which each of three VCO runs took about 2 minutes. The reset presets VCTRL to mid-range within the 5 ns that the bench holds RST_N low (at fast, 0.703 V became 0.662 V within 10 ns), so a VCTRL interpolated between the presets was lost at once. The start step now runs the array from one cell on an ideal phase, whose mean current is a tenth of the array's with VOUT held (2 s against 30 s a run), and only the VCO run that picks the code whose mid-range preset lies nearest the need.

At 20 uA the array idles between cell edges, so a 10 ns maximum step was compared with 2 ns at tt, 0.75 V over five output time constants (75 us, `signoff sim` of closed_loop with `--at step=10n` and `--at step=2n`, both from code 5 at 0.661 V). The window margin was 22.55 mV against 23.56 mV, a difference of 1.01 mV, which is not less than the 1 mV that the 10 ns step needs, so every run keeps 2 ns. The ripple differed more (21.8 against 13.8 mV) and the mean error was -1.84 against -4.24 mV. The runs took 3963 and 4989 CPU seconds, with up to 15 simulations sharing 8 cores, so the 20 uA point cannot finish within the 30 minutes a run either way. Its input current was 50.2 uA, as the model gives.

## Fixed-load start and the acquisition gear

The mean error at 1 mA over the second microsecond depends on how the run starts, because the acquisition gear overshoots on the first disturbance and the tracking gear then takes 0.3% a cycle. The record of the acquisition at tt (closed_loop with the gear, pump and decision nodes saved) also shows that each acquisition pulse first kicks VCTRL about 10 mV the wrong way before the step, and that the step is about 17 mV of VCTRL. Four starts were run at tt and fast, 1 mA, 0.75 V. The last three rows ran on the drawn core and the 77-cell controller, which took a halt step only every second cycle (mended since), and no run below had a halt.

| Start | tt | fast |
|---|---|---|
| capacitors from the operating point, VCTRL between the presets (the previous sign-off run) | -6.21 mV | -17.8 mV |
| capacitors at half the supply, VCTRL between the presets | -6.13 mV | -14.49 mV |
| capacitors settled on their restart phases, VCTRL at mid-range | +14.59 mV | -23.6 mV |
| capacitors halfway between those two, VCTRL at mid-range | -8.21 mV | +17.69 mV |

With the capacitors settled on their restart phases no cell delivers charge until its next edge, so VOUT fell 18 mV in the first 40 ns at tt. The gear then stepped VCTRL up six times, from 0.693 to 0.797 V, before the first reversal at 0.65 us, and the tracking gear brought it only to 0.765 V by 2 us, with VOUT 14.6 mV high. The reset holds RST_N low for 5 ns and presets VCTRL toward mid-range, but at fast 0.703 V fell only to 0.662 V in that time, so the VCTRL between the presets still helps. The runs use half the supply and VCTRL between the presets. On the 110-cell controller with the schematic core the same start gave -6.21 and -14.36 mV, within 0.13 mV of the table. The clean-clone sign-off run, on the mended 79-cell controller, gave -6.16 and -14.31 mV. Fast at 1 mA still misses at -14.49 mV. These are the third and fourth attempts on that point, and the row stays in `signoff/pending` with that figure. A lasting fix is in the loop, not the bench: the gear's overshoot grows with the three cycles that VOUT takes to answer a step, and a middle gear after the first reversal, or a start from the model's settled point, would shorten the tracking that follows.

A fifth run at fast, 1 mA, 0.75 V, on the 78-cell controller with the gear, decision, pump and code nodes saved, gave -16.73 mV and shows the whole sequence. The start step chose code 18 at 0.693 V, 1.12 times the mid-range frequency of that code, which is almost the worst case of 1.127. The 5 ns reset preset VCTRL to 0.655 V. At reset release the ten flying capacitors, all at half the supply, delivered a 31 mA burst from VIN and lifted VOUT 18 mV within 3 ns. The first decision therefore went down, two acquisition pulses took VCTRL to 0.625 V, and the first reversal came as VOUT fell back through the target at 0.12 us. One acquisition pulse up brought VCTRL to 0.643 V, the tracking gear took over at 0.23 us with VCTRL 50 mV below its need, and it climbed about 1.2 mV a cycle, reaching 0.665 V at 2 us with VOUT 12 to 20 mV low throughout. A separate run of the ladder, the MID comparator and the StrongARM with VOUT ramped through the target (decision turning points 0.63 and 0.37 mV above the target at tt, 1.62 and 0.38 mV at fast) showed that the decision turns within 2 mV of the target, so the offset is the start, not the comparator. No start from reset avoids this, because the reset always presets mid-range and the release always enters the acquisition gear, so the row at fast waits for a loop that leaves the acquisition gear on a later reversal or has a middle gear. Both need flops beyond the 80-cell budget of the controller (78 cells are used). In the clean-clone `.ci/run` after the VCO's full-scale trim, the start step found code 20 at 0.682 V at tt, just below the mid-range preset of 0.693 V, and the function row read +1.27 mV at tt, +2.32 mV at slow and -1.69 mV at fast, all met. Each run still enters the acquisition gear from reset, so the figure at a corner rests on how far the needed frequency lies from the start code's mid-range preset (at most 12.7%), and a change to the VCO's curve can move it again.

## Carry at 2 mA, slow, 0.60 V range

In the clean-clone run on commit 539678d, with the comparator's inverter replica, vout_2ma at slow in the 0.60 V range read +16.28 mV, where the run before gave +1.75 mV. The saved waveforms show the cause. The start step chose code 28 at 0.748 V, just above the high preset of 0.744 V, and VOUT held within 5 mV of the target for 1.2 us while the tracking gear walked VCTRL up to 0.750 V. The rail detector then carried the code up, VOUT rose by 30 mV to just under Vtop with no halt, and the pump brought VCTRL down only from 1.5 us on, so the second microsecond averaged 16 mV high with 36.3 mV of ripple. The comparator is not in this path, because no halt or boost occurred. The run carried after VCTRL had moved only 2 mV above its start, so a small drift decides whether the run carries within 2 us. No fix has been made. A start from the point to which the model settles (model_start) or a start point kept further from the upper rail would remove the dependence on the bench's start, and the row stays in `signoff/pending` with this figure.

## Load step at fast through boost and halt cycles

The step bench at fast in the 0.75 V range was run outside CI with its time limit raised from 15 to 90 minutes in a copy of the configuration (`signoff sim` of step, 78-cell controller, 24-MOSFET cell driver, the VCO before its last full-scale trim). The transient took 2126 s and the whole bench 2185 CPU seconds, so it cannot finish within the 30 minutes a run either. The 2 mA step at 0.3 us took VOUT to -71 mV, the boost then overshot to +112.5 mV, and for the 2 us at 2 mA the converter cycled between boosts and halts with VOUT between -38 and +108 mV. Each restart at Vmid let VOUT fall at 1 mV/ns while MID and the ring restart took their time, so VOUT passed Vbot, UNDER boosted again and code 31 overshot again. When the load stepped back, VOUT sat 81 mV above the target and fell at the 20 uA rate of 9 mV a microsecond, so it reached Vmid only 8.7 us later. No restart came before the second step, and the bench stopped with that error after printing 112.48 mV. The causes are the comparator delays that are still open rows: OVER's fast mode takes 8.4 to 9.9 ns against 3 ns, and MID and UNDER 15 to 19 ns against 20 and 10 ns. The bench's fixed time for the second step also assumes halts of about 3.5 us after the step back, which a large overshoot breaks. The same bench at tt, started alongside and sharing the machine with a clean-clone `.ci/run` for its last 40 minutes, had not finished after its 90 minutes.

## Crossed corners

Each block bench of `signoff/blocks.toml` (without the 40-sample StrongARM row), with `benches/strongarm.sp`, `benches/sc_cell_halt.sp`, `benches/sc_rout.sp` and `benches/window_comparator.sp`, was run once outside CI on the schematics at eight crossings that the specification's ranges allow: ss at 1.62 V and 85 C, ff at 1.98 V and -20 C, ff at 1.62 V and 85 C, ss at 1.98 V and -20 C, ss with low resistors and high capacitors at 1.62 V and -20 C, ff with high resistors and low capacitors at 1.98 V and 85 C, and fs and sf at 1.8 V and 27 C. The runs took 96 CPU minutes with two simulations at a time. The locked corners are unchanged. The ladder taps, the comparator edges, crossings and supply current, the dead time and HALT to switches open, the pump's gears and its mid-range and minimum presets, and the trip of one comparator alone are met at every crossing. Five failures are new.
- At ff, 1.62 V, 85 C the VCO's phases stop above about 85 MHz (codes 29 to 31) while the ring runs on, because the limiters of the Schmitt stages (l = 8 and 16 um) let W swing only 0 to 0.76 V at the low supply. At 1.98 V the same stage swings 0.18 to 1.58 V. Code 0 at fine minimum is 26.6 kHz there and the fine span at least 1.64.
- At ss, 1.62 V, 85 C the StrongARM decided a 0.85 mV input wrongly. Its preamplifier outputs sit at 0.16 V with 0.19 uA a side in 860 kohm and carry the previous decision's kick into the next edge (AP - AN of -0.18 mV where about +3 mV was due).
- At sf, 1.8 V, 27 C a code step from 20 to 19 in the 0.75 V range drove the ring bias from 0.647 to 1.09 uA before it settled to 0.504 uA, 78% off after 30 ns. Bits 0 and 1 turn on NMOS switches while bit 2 turns off PMOS switches, and a race between them is the likely cause, not yet confirmed.
- The pump's high preset ratio spreads to 1.4879 and 1.5274 against 1.497 to 1.527.
- OVER in fast mode shifts its trip by 3.60 mV at fs in the 0.60 V range, where the tail at 1.15 V leaves the input pair about 0.22 V and the gain falls from about 54 to 13.

The open block rows get worse at some crossings: UNDER takes up to 19.1 ns and fast mode up to 10.8 ns, and in the 0.75 V range a code step up settles to 5.2% with 2.25% the wrong way. Every new failure is listed in `signoff/pending`.

After the VCO's range scaling moved to its last mirror, vco_settle in the 0.75 V range was run again at sf, 1.8 V, 27 C and at ff, 1.62 V, 85 C. A step from code 20 to 19 is now 0.43% off after 30 ns at sf, where it was 78%, and every settling row is met at both crossings. At ff, 1.62 V, 85 C `benches/vco_ends.sp` still finds no P0 edge at code 31 at fine minimum, because the Schmitt stages do not swing there.

## Start-up overshoot

The start-up deck stopped the transient when VOUT entered the window and then resumed it for another 0.5 us, but the entry stop was still armed, fired again at once, and ended every run at entry. The half microsecond after entry was therefore never simulated, and the 20 uA start-up runs recorded earlier saw only the entry itself. The deck now deletes the entry stop before it resumes. The run after entry shows a large overshoot: at tt, 1 mA, in the 0.60 V range (`signoff sim` of startup, 279 CPU seconds), VOUT enters the window 0.046 us after the ramp and rises on to 743.5 mV, 143.55 mV above the target, about 40 ns later. That run and the one with nodes saved used the comparator before its inverter replica; in the clean-clone run with the replica the overshoot after entry was 121.34 mV at tt, 90.62 mV at slow and 139.87 mV at fast. A run with the comparator, ladder and control nodes saved showed the cause. After RST_N rises, UNDER asserts BOOST and the array runs at full scale, so VOUT climbs at about 11 mV/ns from 0 V. The three comparators start with about 600 mV on their idle side, far beyond the 35 mV of the comparator bench, and UNDER and OVER (in its fast mode) fall and rise only about 25 ns after VOUT crosses their taps. The ladder taps also still sit about 35 mV above their levels (Vtop 0.671 V against 0.635 V at 1.05 us), the ladder settling that is listed in `signoff/pending`. The halt then comes at 742 mV, and VOUT falls back through the window at 1.35 us and rises above it again at 1.45 us. Row startup_hold of `signoff/saicap.toml` now holds the largest distance from the target over the 0.5 us after entry to the 35 mV of the window, and it is open. The mend needs comparators that recover from the full supply-to-target overdrive as fast as from 35 mV, and ladder taps that settle within the ramp.

The comparator with the inverter replica was run again at all eight crossings (`signoff sim` of the comparator bench, both levels, 8 runs). Every trip shift is within 0.27 mV, fast mode included (3.60 mV at fs before), every edge is under 0.13 ns with one crossing, and three comparators draw at most 22.76 uA. The delays stay open as at the locked corners, at worst 14.33 ns for UNDER at ss, 1.62 V, 85 C, and 15.72 ns for OVER and 6.11 ns in fast mode at ss with low resistors and high capacitors, 1.62 V, -20 C.

## 0.75 V start-up under boost

The start-up deck in the 0.75 V range (1 mA, START_CODE 31, drawn core extracted) ends at its 15 minutes at every corner in the sign-off, which was taken for the cost of simulating code 31. A run of the deck at tt with the phase and control nodes saved shows a failure instead. At the release of RST_N, VOUT holds only what the flying capacitors hand it, far below Vbot, so UNDER asserts BOOST. From then on P0 to P9 make no edge, VOUT decays through the load toward ground, and it never enters the window.

A scratch deck of the VCO alone, wired and biased as in `circuits/saicap.spice` and loaded by `sc_array`, shows the cause. In the 0.75 V range XBR, switched in by RANGE through XSBR, adds its 72 units to the boost current of XBS, so the boosted ring runs well above its code-31 frequency, beyond what the current-limited Schmitt stages of the tap buffers follow. P0 swings only a fraction of the supply at tt and hardly moves at slow. At fast the phases still follow. With XSBR's gate held low, so that XBS alone sets the boost, the phases swing fully at tt and slow. In the 0.60 V range the boosted phases follow at every corner. The scratch-deck reading of the phases at 29% of the supply under BOOST at tt (VCO tap buffers at the low supply) showed this fault. The VCO's boost row reads the ring's bias current, not its phases, so no block bench sees it.

The same boost follows any fall of VOUT below Vbot in that range, so a load step or a reset under load meets it too. Start-up into 20 uA in this range entered the window on the VCO before its range scaling moved to the last mirror, when the boost had no units switched by RANGE (recorded runs below), and that case has not been run to its end since. No fix has been made. A boost that the tap buffers follow, or tap buffers that follow the boosted ring, needs a bench that watches the phases under BOOST, and row startup stays in `signoff/pending`.

## Recorded runs outside CI

Start-up into 20 uA (the cases of `make startup-light`, run as `signoff sim` of startup at tt with `load=20e-6` and `hold=6e-6` on the drawn core, with the bench's time limit raised from 15 to 120 minutes in a copy of the configuration) was first recorded as staying within 34.4 and 34.96 mV of the target for 6 us after entry, but those runs had ended at entry (see start-up overshoot above), so the figures were only the entry points. With the mended deck the 0.60 V range entered the window 0.045 us after the ramp, rose to 750.1 mV (150.06 mV above the target) at 1.085 us, and at 20 uA fell back at about 11 mV/us, so VOUT was still 85 mV high 6 us after entry. That run took 520 CPU seconds. The 0.75 V range took 3764 CPU seconds to entry in the earlier run, and its rerun with the mended deck was stopped after 100 minutes, before the deck wrote its waveform, to free the machine for the sign-off run. The load step at its second clock phase (`make step-phase`, `signoff sim` of step at fast with `phase=0.5` and the limit raised to 120 minutes, on the comparator before its inverter replica) gave 161.26 mV in the 0.60 V range after 1299 CPU seconds and then stopped with only one restart after the step back before the second step, so the bench's fixed time for the second step failed there too. The same run in the 0.75 V range was stopped unfinished after 66 minutes. The load step at its second clock phase and the 100 ns load pulse at fast have not finished: the pulse run at fast in the 0.75 V range did not finish within the same raised limit of 120 minutes.
