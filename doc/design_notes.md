# Design notes

Each entry is a failure met while the converter was built, with its cause and the fix. Figures name the run that made them.

## Controller over its cell budget

The first controller mapped to 92 sky130_fd_sc_hd cells against the plan's 60. The coarse code was loaded from START_CODE through a clock-domain multiplexer, a separate boost flag chose code 31 in front of the DAC, and two adders made CODE - 1 and CODE + 1. The code register now takes code 31 from BOOST and START_CODE from RST_N through its own asynchronous set and reset, and a single toggle network steps the code up or down by one with saturation. The DAC reads the toggled value, so a pending step shows at once. This brought the count to 65 cells (`make ctrl`, `build/ctrl/stat.txt`), still 5 over the budget. The overrun is listed in `signoff/pending`.

## Operating point lost the initial conditions

A whole-converter run started with VOUT at -0.59 V although the bench set it to 0.75 V. The charge pump outputs RAIL_HI and RAIL_LO were still unconnected, the operating point was singular, and ngspice fell back to a transient operating point, which ignores `.ic`. The charge pump now drives both outputs, and `tcl/converter.tcl` fails a run whose log reports a singular matrix or an error.

## Measure lines with a window

`.meas` prints `name = value from= ... to= ...`, which the first parser of `tcl/converter.tcl` did not read, so a block run seemed to print nothing. The parser now takes the number that follows the name and ignores the rest of the line.

## S1 too narrow at the slow corner

The plan's 29 um PMOS for S1 measured 143 ohm at the slow corner. S1 is 55 um, for about 75 ohm (`benches/sc_rout.sp`).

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

In the first whole-converter runs (closed_loop at tt, 1 mA, 0.75 V) the VCO ran near 80 MHz at code 19, where its block bench (`tcl/start_point.tcl` block run) gave 8.5 MHz. The operating point under reset leaves every ring node near mid-rail, and the ring left that point with several edges circulating at once. A halt freezes such a pattern, so the mode survived every restart. The converter benches now set one ring node low in the initial conditions (`.ic v(xdut.xvco.r0)=0`), as the VCO's own benches do. The ring itself has no circuit that forces the fundamental mode, which a drawn design needs, and this is listed in `signoff/pending`.

## Reference source drop

With the reference fed through 1 kohm in the converter bench (closed_loop at tt, 1 mA), the ladder's 4.2 uA dropped 4.2 mV across it and Vmid sat 2.6 mV low. The plan's ladder draws about 1 uA, but settling within the start-up time forced a lower-resistance string (4.2 uA at tt). The bench now drives VREF through 10 ohm, which stands for a buffered reference.

## StrongARM kickback on Vmid

The StrongARM was first enlarged to a 144 um input pair to bring its offset sigma from 4.4 mV to 1.65 mV (`benches/strongarm.sp`, 20 samples at slow). In the whole converter at tt, 1 mA, each rising clock edge then kicked Vmid up by 13 mV for about 5 ns, exactly while the latch decided, so decisions were wrong by several millivolts. The ladder decoupling (2.4 pF) cannot grow much because the taps must settle within the start-up time. The input pair is now an always-biased preamplifier (pfet_01v8_lvt 16/5, gain 5 to 6) whose gate charge does not change at the clock edge, and the latch kicks the preamplifier outputs instead. On a 70 kohm, 2.4 pF source the decision error is -0.15 mV at tt and the kick 0.65 mV (`benches/strongarm.sp`, `err_mv` and `kick_mv`), with 1.60 mV offset sigma over 20 samples at slow.

## Preamplifier loads in res_xhigh_po

The first preamplifier used res_xhigh_po loads, which lose their temperature coefficient in ngspice and can give a false operating point. They are res_high_po of the same resistance (0.35 by 923 um, about 860 kohm), which a drawn version folds into a serpentine.

## Simulator tolerances and the fine loop

The mean output at tt, 1 mA moved by 5 mV between runs that differed only in `reltol` (3e-3 against 1e-3) with a 5 ns maximum step. A StrongARM decision on a few millivolts is not resolved at a relative tolerance of 3e-3 on a 0.75 V node. The converter benches keep ngspice's default tolerances and cap the step at 2 ns, which agreed within 0.5 mV with a 1 ns cap over the same 1.5 us (about 3 CPU minutes a simulated microsecond).

## Coarse search does not settle at 2 mA

At tt, 2 mA, 0.75 V the whole converter started 15% too strong, climbed to Vtop, and from there cycled through halts, a boost and the descent from code 31 without settling (`closed_loop` at tt, 2 mA in the sign-off run: ripple 130.0 mV, window margin -51.1 mV, mean error +8.48 mV). Three measured shortfalls add up. The window comparators take about 35 ns to respond, so every halt and boost comes late and each descent overshoots Vtop by up to 50 mV. The fine loop moves the frequency 0.3% a clock cycle and the VCO follows VCTRL only after about 1 us, so it cannot take up a 15% start error within the run. The fine loop therefore meets its window only where the start point is close, as at 1 mA. A standalone run of this point took 24 minutes 51 seconds of CPU for 3 us of simulation, against 9 minutes at 1 mA.

## Runs too long for one bench

The 20 uA points need five output time constants (75 us at tt, 120 us at fast). A whole-converter run costs about 3 CPU minutes a simulated microsecond even when the array is idle, because the clock keeps the 66 controller cells and the StrongARM switching. `tcl/closed_loop.tcl` therefore refuses any run longer than 20 us, and those points stay open. The cost of a fixed-load run also grows with the array's switching cycles, about half a CPU minute each at tt, so a run of more than 60 cycles is refused as well. This leaves out the slow corner at 1 mA (74 cycles at 24.7 MHz) and at 2 mA, 0.75 V (152 cycles). The start-up deck settles the 0.60 V range within 0.10 us of the ramp's end at every corner, but in the 0.75 V range code 31 switches the array at over 100 MHz and the run does not finish within the bench's 15 minutes.

## Controller missing from the deck benches

The first full sign-off run could not simulate the start-up deck, because a deck takes every cell from its schematic and the controller had only its generated netlist configured. The controller's entry in `signoff/saicap.toml` now names the generated file (`build/ctrl/saicap_ctrl.spice`, from `make ctrl`) as its schematic as well.
