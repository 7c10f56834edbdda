# Saicap

Saicap is a fully integrated 2:1 switched-capacitor step-down converter for SKY130. It runs from a 1.62 to 1.98 V rail (VIN) and regulates VOUT to 0.75 V or 0.60 V, selected by the static RANGE pin, for loads from 20 uA to 2 mA over -20 to 85 C. Ten 2:1 cells share 200 pF of MIM flying capacitance and switch on ten interleaved phases of a current-starved ring VCO. Regulation is hybrid. In steady state a StrongARM comparator on the 10 MHz bench clock pumps the VCO control voltage up or down once a cycle. Two continuous-time window comparators watch VOUT against Vtop and Vbot (target plus and minus 35 mV). An overshoot halts every switch and the ring at once, and switching restarts when a third comparator sees VOUT back at the target. An undershoot forces the full-scale VCO current. The search descends in sub-steps of 1.127, each code first at a high VCTRL preset and then at mid-range, one sub-step a halt, and the VCO sees the next sub-step from the moment the halt sets. After a restart the charge pump moves the frequency at least 3.3% a cycle until the StrongARM's decision first reverses, and 0.3% a cycle after it. A railed fine loop carries the code one step toward the rail.

The reference manual is `doc/datasheet.md`.

```
   VREF   RANGE                                                      VIN
     |      |                                                         |
  +--v------v--+ Vtop  +-----------+ OVER                    +--------v--------+
  |   ladder   |------>| window    |------+                  |    sc_array     |
  | res_high_po|       +-----------+      |                  |  10 x sc_cell   |
  |  and range | Vmid  +-----------+ MID  |   +----------+   |  20 pF each     |---+--> VOUT
  |    mux     |---+-->| window    |------+-->|saicap_   |   +--------^--------+   |
  |            |   |   +-----------+      |   |ctrl      |            | P0..P9     |
  |            | Vbot  +-----------+ UNDER|   |sky130_hd |   +--------+--------+  === output_cap
  |            |------>| window    |------+   |cells     |-->| vco, 5-stage    |   |   2 nF MOS
  +------------+   |   +-----------+          |          |   | ring, 5-bit DAC |  GND
                   |   +-----------+ decision |          |   +--------^--------+
                   +-->| strongarm |--------->|          |            | VCTRL
          VOUT ------->| on CLK    |          +----------+   +--------+--------+
                       +-----------+    CODE, HALT, BOOST,   | charge_pump     |
                                        pump and presets --->| rail detectors  |
                                                             +-----------------+
```

## Results

Converter figures come from the whole converter at transistor level, with the drawn window comparator, StrongARM and ladder simulated from their extraction, in `signoff run signoff/saicap.toml` inside `.ci/run` on a clean clone (verdict SIGNOFF FAIL, only because the faulted model bench of the VCO DAC slip ran out of time, which is now listed). Block figures come from `signoff run signoff/blocks.toml` on the schematics (SIGNOFF OPEN) and from the drawn blocks' own configurations (SIGNOFF PASS each), in the same run. A row not met is listed, with its reason, in `signoff/pending`, which CI prints.

| Row | Limit | Figure | Conditions | Status |
|---|---|---|---|---|
| function_typical | within 10 mV | +1.30 mV | tt, 1 mA, 0.75 V | met |
| function | within 10 mV | +1.30 mV at tt, +2.31 mV at slow, -1.68 mV at fast | 1 mA, 0.75 V | met |
| efficiency_1ma | at least 55% | 64.95% at tt, 62.27% at slow, 60.99% at fast | 1 mA, 0.75 V | met |
| efficiency_1ma_stretch | at least 65% | 64.95% at tt, 62.27% at slow, 60.99% at fast | 1 mA, 0.75 V | stretch, missed |
| vout_2ma | within 10 mV | +1.09 mV at tt, +1.94 mV at fast (0.75 V); +2.85 mV at tt, +16.28 mV at slow, +2.38 mV at fast (0.60 V) | 2 mA | open: slow misses in the 0.60 V range and ends at the bench's 30 minutes in the 0.75 V range |
| ripple_2ma | at most 15 mV | 7.79 mV at tt, 10.25 mV at fast | 2 mA, 0.75 V | open: slow ends at 30 minutes |
| ripple_2ma_stretch | at most 8 mV | 7.79 mV at tt, 10.25 mV at fast | 2 mA, 0.75 V | stretch, missed at fast |
| loop_stability | at least 10 mV | 30.33 mV at tt, 28.53 mV at fast (2 mA) | 0.75 V | open: slow 2 mA and every 20 uA point end at 30 minutes |
| load_step | at most 65 mV | no figure in CI; 112.48 mV at fast, 0.75 V and 161.26 mV at fast, 0.60 V (second clock phase) outside CI | step bench | open: every corner ends at the bench's 15 minutes |
| model_agreement | within 10 mV | no figure | step bench | open: the transistor step does not finish |
| startup | at most 2 us | 0.047 us at tt, 0.073 us at slow, 0.033 us at fast (0.60 V) | start-up deck | open: the 0.75 V range fails at tt, where the phases stop under BOOST |
| startup_hold (project row) | within 35 mV for 0.5 us after entry | 121.34 mV at tt, 90.62 mV at slow, 139.87 mV at fast (0.60 V) | start-up deck | open: VOUT overshoots the window |
| input_current_20ua | at most 80 uA | 56.07 uA | model, tt, 20 uA, 0.75 V | met |
| threshold_top | within 10 mV, mean and 3 sigma of 40 samples | 6.16 mV | slow, 85 C, 0.60 V | met |
| threshold_bottom | within 10 mV, mean and 3 sigma of 40 samples | -6.22 mV | slow, 85 C, 0.60 V | met |
| logic_bench | no failed case | 0 of 20 | Icarus, RTL and model | met |
| logic_reset | 0 unknown outputs | 0 | Icarus, RTL | met |
| flow_setup, flow_hold | at least 0 ns | 34.74 ns, 0.182 ns | routed controller, slow and fast, 5% derate | met |
| flow_route | no violation | 0 | routed controller | met |
| model sweep, search and pulse (project rows) | every load settles, margin at least 10 mV, pulse within 65 mV | 0 and 0 unsettled of 40, 14.40 mV, 50.00 mV | model, tt, both ranges | met at tt; slow and fast outside CI |
| model_vco_overlap (project row) | adjacent codes overlap between the rail detectors' levels | 9.01% at the tightest carry | model bench's VCO runs, tt | met at tt; 1.30% at slow and 7.01% at fast outside CI |

The block configurations hold the budgets that the converter rows rest on.

| Block row | Limit | Figure | Status |
|---|---|---|---|
| ladder taps | within 0.5 mV | -0.08 to -0.02 mV over the corners and ranges; -0.12 mV extracted | met |
| StrongARM offset | within 6 mV, mean and 3 sigma of 40 samples at slow | -5.81 mV on the schematic, -4.92 mV extracted | met |
| comparator delays | UNDER 10 ns, OVER 12 ns, MID 20 ns at 1 mV/ns | 11.61 to 12.73, 11.76 to 15.72, 11.57 to 12.68 ns on the schematic; 32 to 38 ns extracted at slow (outside CI) | UNDER, and OVER at tt and slow, missed |
| comparator fast mode | 3 ns at 5 mV/ns | 4.29 to 6.11 ns | missed |
| comparator edge, crossings, current | 1 ns, one crossing, 25 uA for three | 0.13 ns at most, one crossing, 22.76 uA | met |
| comparator trip shift | within 1 mV | within 0.104 mV, fast mode included; one comparator extracted 0.38 mV at slow | met |
| charge pump | 3.3% a pulse in acquisition, 0.2 to 0.4% in tracking, presets within 1% | 3.80 to 4.15%, 0.28 to 0.31%, met | met |
| VCO settling | 3% in 30 ns, 1% wrong way, 30 ns fine, 6 ns boost | every row met in the 0.75 V range; in the 0.60 V range wrong way 0.40% and boost 3.10 ns at worst, code steps 13.0 to 16.4% and fine 52.5 to 62.5 ns | code steps and fine settling missed in the 0.60 V range |
| VCO ends at fine minimum | code 31 at least 70 MHz at slow and at most 110 MHz at fast, code 0 at most 73 kHz | 71.4 MHz, 100.6 MHz, 48.3 kHz at worst | met |
| controller presets on the kit cells | preset_mid at most 0.1 V while stepping to a high preset | 0.95 mV at worst | met |
| drawn blocks | zero DRC errors, LVS match | window comparator 9012 um2, StrongARM 25818 um2, ladder 24317 um2 | met |
| planted faults | caught | ladder tap in the schematic, ladder tap in the layout, code counter that wraps; the VCO DAC slip is caught by model_vco_overlap outside CI (-17.51%) but its faulted model bench ends at 15 minutes in CI | open: the DAC slip in CI |

The figures above come from the clean-clone `.ci/run` on commit 539678d, and the last one, on commit 6ab0f07 (documents only since), read the same. That run, with `../shared` beside the clone and HOME empty, exited 0 with saicap SIGNOFF OPEN after 1 hour 25 minutes 7 seconds on 8 cores and 341 CPU minutes, over the budget of 200 CPU minutes, although 13 of its converter runs end at their time limits. Its slow 1 mA, 0.75 V closed_loop point finished about 2 minutes inside its 30-minute limit, and in the run on 90df193 it did not, so saicap ended SIGNOFF FAIL there (`signoff/pending`, ci_cpu_budget). On a 2-core machine CI would not finish within its 120 minutes. The cost of each bench is recorded in `doc/design_notes.md`.

## Running it

On a machine with the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout, tclsh and the `signoff` command:

```
make typical     # the whole converter at tt, 1 mA, 0.75 V
make layout      # the drawn core, into build/layout
make flow        # the controller through the stock OpenROAD flow
bash .ci/run     # packages, build, measurement tests, sign-off of every configuration, open items
make plots       # datasheet plots from the last sign-off run (needs matplotlib)
```

`make test` alone runs the measurement tests and the controller's sequence bench on its RTL and its synthesised cells, and its last line reads `N passed, N failed`. `make recorded` runs the long cases outside CI (the load step at its second clock phase, a 100 ns load pulse and start-up into 20 uA).

The project needs the `signoff` command, which runs every bench at every corner and holds each figure to the specification's limits. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V for the power stage, drivers, VCO, comparators and logic |
| GND | supply | ground and substrate |
| VOUT | output | regulated rail, 0.75 V or 0.60 V, 20 uA to 2 mA |
| VREF | input | 1.2 V reference, drives the ladder only |
| IBIAS | input | 2 uA bias current sunk by the IP, sourced by the bench from VIN |
| CLK | input | 10 MHz clock at VIN levels |
| RST_N | input | active-low reset at VIN levels; the converter runs from its release |
| RANGE | input | static; 1 selects 0.75 V, 0 selects 0.60 V; change only under reset |
| START_CODE[4:0] | input | static coarse code loaded in reset |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level `saicap.spice` |
| rtl/ | the controller in SystemVerilog |
| tcl/ | controller synthesis and netlisting, the command benches, the flow script, the waveform measurements |
| layout/ | the Magic script that draws the core from the kit's device generators |
| model/ | the real-number model, one SystemVerilog module a block, around the controller's RTL |
| flow/ | the controller's configuration and constraints for the kit's stock OpenROAD flow |
| benches/ | ngspice decks of the blocks and the deck benches of the sign-off |
| signoff/ | the sign-off configurations of the converter (`saicap.toml`), of its block budgets (`blocks.toml`) and of each drawn block, the locked limits and corners, and the open items |
| tests/ | tests of the measurement code and their inputs, the controller's sequence, reset and logic benches, and the planted faults |
| doc/ | datasheet and its plots (`doc/plots.py`), design review and design notes |

The controller is synthesised by `make ctrl` with Yosys onto sky130_fd_sc_hd. `tcl/ctrl_spice.tcl` writes it as a SPICE subcircuit of the kit's cells (`build/ctrl/saicap_ctrl.spice`, generated and not committed), which the transistor runs simulate.
