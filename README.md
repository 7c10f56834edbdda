# Saicap

Saicap is a fully integrated 2:1 switched-capacitor step-down converter for SKY130. It runs from a 1.62 to 1.98 V rail (VIN) and regulates VOUT to 0.75 V or 0.60 V, selected by the static RANGE pin, for loads from 20 uA to 2 mA over -20 to 85 C. Ten 2:1 cells share 200 pF of MIM flying capacitance and switch on ten interleaved phases of a current-starved ring VCO. Regulation is hybrid. In steady state a StrongARM comparator on the 10 MHz bench clock pumps the VCO control voltage up or down once a cycle. Two continuous-time window comparators watch VOUT against Vtop and Vbot (target plus and minus 35 mV). An overshoot halts every switch and the ring at once, and switching restarts when a third comparator sees VOUT back at the target. An undershoot forces the full-scale VCO current. The search descends in sub-steps of 1.127, each code first at a high VCTRL preset and then at mid-range, one sub-step a halt, and the VCO sees the next sub-step from the moment the halt sets. After a restart the charge pump moves the frequency at least 3.3% a cycle until the StrongARM's decision first reverses, and 0.3% a cycle after it. A railed fine loop carries the code one step toward the rail.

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

Every figure comes from the schematic at transistor level, since no block is drawn yet. A row not met is listed, with its reason, in `signoff/pending`, which CI prints.

Figures come from `signoff run signoff/saicap.toml` as `.ci/run` calls it (verdict SIGNOFF OPEN), and from its per-run logs where a row was not judged as a whole.

| Row | Limit | Figure | Conditions | Status |
|---|---|---|---|---|
| function_typical | within 10 mV | +1.49 mV | tt, 1 mA, 0.75 V | met |
| function | within 10 mV | +1.49 mV at tt, +5.23 mV at fast | 1 mA, 0.75 V | open: slow not run (74 switching cycles, over the 60 a run may take) |
| efficiency_1ma | at least 55% | 68.4% at tt, 64.4% at fast | 1 mA, 0.75 V | open: slow not run |
| efficiency_1ma_stretch | at least 65% | 68.4% at tt, 64.4% at fast | 1 mA, 0.75 V | stretch, missed at fast |
| vout_2ma | within 10 mV | +3.41 mV at tt and +7.89 mV at slow (0.60 V), +37.7 mV at fast (0.60 V), +8.48 mV at tt (0.75 V) | 2 mA | missed at fast, 0.60 V; slow, 0.75 V not run |
| ripple_2ma | at most 15 mV | 130.0 mV at tt | 2 mA, 0.75 V | missed, the coarse search does not settle |
| loop_stability | at least 10 mV | -51.1 mV at tt, 2 mA | 0.75 V | missed; 20 uA not run (30 to 120 us of simulation) |
| load_step | at most 65 mV | no figure | step bench | open: no corner finishes within its 15 minutes |
| startup | at most 2 us | 0.05 us at tt, 0.10 us at slow, 0.04 us at fast (0.60 V) | start-up deck | open: the 0.75 V runs do not finish within their 15 minutes |
| threshold_top | within 10 mV, mean and 3 sigma of 40 samples | 5.44 mV | slow, 85 C, 0.60 V | met |
| threshold_bottom | within 10 mV, mean and 3 sigma of 40 samples | -7.59 mV | slow, 85 C, 0.75 V | met |
| logic_reset | 0 unknown outputs | 0 | Icarus, RTL | met |
| input_current_20ua, model_agreement, logic_bench, flow rows | | no figure | | open: the model, the logic bench and the flow are not built yet |

One closed_loop run at tt, 2 mA, 0.75 V took 24 minutes 51 seconds of CPU alone on the machine (`signoff sim signoff/saicap.toml closed_loop --corner tt --at iload=2e-3 --at target=0.75`), and 26 minutes inside the full run; the same run at 1 mA took 9 minutes. The whole `.ci/run` took 41 minutes 30 seconds on 8 cores and 176 CPU minutes, over the plan's 160 CPU minutes, although the longest runs are refused or end at their time limits. On a 2-core machine it would need about 90 minutes. Every open row is listed with its reason in `signoff/pending`.

## Running it

On a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys, tclsh and the `signoff` command:

```
make typical     # the whole converter at tt, 1 mA, 0.75 V
bash .ci/run     # packages, build, measurement tests, sign-off of every configuration, open items
```

`make test` alone runs the measurement tests, whose last line reads `N passed, N failed`.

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
| tcl/ | controller synthesis and netlisting, the command benches, the waveform measurements |
| benches/ | ngspice decks of the blocks and the deck benches of the sign-off |
| signoff/ | the sign-off configuration, the locked limits and corners, and the open items |
| tests/ | tests of the measurement code and their inputs |
| doc/ | design review and design notes |

The controller is synthesised by `make ctrl` with Yosys onto sky130_fd_sc_hd. `tcl/ctrl_spice.tcl` writes it as a SPICE subcircuit of the kit's cells (`build/ctrl/saicap_ctrl.spice`, generated and not committed), which the transistor runs simulate.
