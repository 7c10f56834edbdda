# Saicap datasheet

Saicap is a fully integrated 2:1 switched-capacitor step-down converter for SKY130. It takes a 1.62 to 1.98 V rail and delivers a regulated 0.75 V or 0.60 V, chosen by the static RANGE pin, to loads from 20 uA to 2 mA over -20 to 85 C. No external component is needed. The flying capacitance (200 pF of MIM) and the 2 nF output capacitance are on chip.

## Operation

Ten 2:1 cells of 20 pF each switch on ten interleaved phases of a five-stage current-starved ring VCO. A cell connects its capacitor between VIN and VOUT in one phase and between VOUT and ground in the other, so the array's open-circuit output is VIN/2 and its output resistance is R_FSL + 1/(4 C f) with C the total flying capacitance and f the VCO frequency. The load sets how far VOUT sits below VIN/2, and regulation sets f.

In steady state a StrongARM comparator, clocked by CLK at 10 MHz, compares VOUT with the target (Vmid) once a cycle and pumps the VCO's fine control voltage (VCTRL) up or down. Three instances of a continuous-time window comparator watch VOUT against Vtop (target + 35 mV), Vmid and Vbot (target - 35 mV). Above Vtop every switch opens and the ring stops at once (a halt), and switching restarts when VOUT falls back to Vmid. Below Vbot while switching, the VCO's DAC goes to full scale at once (a boost) and the code register takes code 31. In the 0.75 V range at tt and slow the boosted ring runs faster than the tap buffers follow, so the phases stop and VOUT falls instead of recovering, whether the fall below Vbot comes from start-up, a load step or a reset under load.

The VCO has 32 coarse codes spaced about 1.27 apart and a fine range of at least 1.47 at every code. Each halt steps the coarse search down by one sub-step: a code runs first at its high VCTRL preset (1.127 times mid-range in frequency) and then at mid-range, and the VCO sees the next sub-step from the moment the halt sets. After every restart, code change, carry and reset release the charge pump moves the frequency about 4% a clock cycle (acquisition) until the StrongARM's decision first reverses, and about 0.3% a cycle after it (tracking). A fine loop that reaches an end of its range carries the code one step toward that end and presets VCTRL to mid-range.

After a boost the overshoot comparator runs with a 30 uA tail for 16 running clock cycles. RST_N low opens every switch, loads START_CODE and presets VCTRL to mid-range. The converter runs from the release of RST_N.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V for the power stage, drivers, VCO, comparators and logic |
| GND | supply | ground and substrate |
| VOUT | output | regulated rail, 0.75 V or 0.60 V, 20 uA to 2 mA |
| VREF | input | 1.2 V reference, drives the ladder only |
| IBIAS | input | 2 uA bias current sunk by the IP |
| CLK | input | 10 MHz clock at VIN levels |
| RST_N | input | active-low reset at VIN levels, held low until VIN is valid |
| RANGE | input | static; 1 selects 0.75 V, 0 selects 0.60 V; change only under reset |
| START_CODE[4:0] | input | coarse code loaded in reset; 31 in use |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Load current | 0.02 | | 2 | mA |
| VREF | | 1.2 | | V |
| IBIAS | | 2 | | uA |
| CLK frequency | | 10 | | MHz |

## Blocks

| Block | File | Content |
|---|---|---|
| sc_cell, sc_array | `circuits/sc_cell.spice`, `circuits/sc_array.spice` | four switches, 24-MOSFET break-before-make driver with HALT, 20 pF cap_mim_m3_1; ten cells |
| vco | `circuits/vco.spice` | five starved stages, divider-chain DAC from the fine stage's reference, BOOST, RANGE, starved tap buffers with Schmitt triggers |
| window_comparator | `circuits/window_comparator.spice` | PMOS-input OTA with an output clamp near the inverter's trip, fast mode for OVER |
| strongarm | `circuits/strongarm.spice` | resistively loaded preamplifier, PMOS StrongARM, SR latch |
| charge_pump | `circuits/charge_pump.spice` | tracking and acquisition units, three presets on a replica of the VCO's fine device, rail detectors |
| ladder | `circuits/ladder.spice` | 240 res_high_po units from VREF, taps at 785, 750, 715, 635, 600 and 565 mV, mux on RANGE, decoupling |
| output_cap | `circuits/output_cap.spice` | 2 nF of nfet_01v8_lvt gate |
| bias | `circuits/bias.spice` | mirrors from IBIAS |
| controller | `rtl/saicap_ctrl.sv` | 78 sky130_fd_sc_hd cells, 1066 MOSFETs |

The window comparator, the StrongARM and the ladder are drawn (`layout/core.tcl`), and every converter bench simulates their extraction.

| Drawn block | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| window_comparator | 9012 um2 | 618 fF | clean | match |
| strongarm | 25818 um2 | 629 fF | clean | match |
| ladder | 24317 um2 | 946 fF | clean | match |

## Characteristics

The table gives each row of the specification with its limit and the figure of the named run. Converter rows come from the whole converter at transistor level with the drawn core extracted. A row without a figure at some corner is listed with its reason in `signoff/pending`.

Source "extracted" is the whole converter at transistor level with the drawn core extracted, "schematic" a block bench on its schematic, "model" the real-number model with parameters fitted at the corner, and "flow" the routed controller. Every figure is from the clean-clone `.ci/run` on commit 539678d, whose converter and model figures the run on 6ab0f07 repeated (`signoff run` of `signoff/saicap.toml`, `signoff/blocks.toml` and the drawn blocks' configurations), except the failed start-up at tt in the 0.75 V range, seen in a run of the start-up deck outside CI with the phases saved (`doc/design_notes.md`, 0.75 V start-up under boost).

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| function_typical, mean VOUT error at 1 mA, 0.75 V | within 10 mV | +1.30 mV | tt | extracted |
| function, as above | within 10 mV | +1.30 mV, +2.31 mV, -1.68 mV | tt, slow, fast | extracted |
| vout_2ma, 0.75 V range | within 10 mV | +1.09 mV, +1.94 mV, slow not finished | tt, fast, slow | extracted |
| vout_2ma, 0.60 V range | within 10 mV | +2.85 mV, +16.28 mV (missed), +2.38 mV | tt, slow, fast | extracted |
| ripple_2ma, 0.75 V range | at most 15 mV (8 mV stretch) | 7.79 mV, 10.25 mV, slow not finished | tt, fast, slow | extracted |
| efficiency_1ma, 0.75 V range | at least 55% (65% stretch) | 64.95%, 62.27%, 60.99% | tt, slow, fast | extracted |
| loop_stability, window margin at 2 mA | at least 10 mV | 30.33 mV, 28.53 mV, slow not finished | tt, fast, slow | extracted |
| loop_stability at 20 uA | at least 10 mV | not finished within 30 minutes | all | extracted |
| load_step | at most 65 mV | not finished within 15 minutes | all | extracted |
| startup, 0.60 V range | at most 2 us | 0.047 us, 0.073 us, 0.033 us | tt, slow, fast | extracted |
| startup, 0.75 V range | at most 2 us | fails at tt: VOUT never enters the window, because the phases stop under BOOST | tt | extracted |
| startup, 0.75 V range | at most 2 us | not finished within 15 minutes | slow, fast | extracted |
| startup_hold, distance from the target over 0.5 us after entry, 0.60 V range (project row) | at most 35 mV | 121.34 mV, 90.62 mV, 139.87 mV (missed) | tt, slow, fast | extracted |
| input_current_20ua | at most 80 uA | 56.07 uA | tt | model |
| threshold_top, mean and 3 sigma of 40 samples | within 10 mV | 6.16 mV | slow, -20 and 85 C | extracted |
| threshold_bottom, as above | within 10 mV | -6.22 mV | slow, -20 and 85 C | extracted |
| logic_bench | no failed case | 0 of 20 | none | model and RTL |
| flow_setup, flow_hold | at least 0 ns | 34.74 ns, 0.182 ns | slow and fast, 5% derate | flow |
| flow_route | no violation | 0 | none | flow |
| StrongARM offset, mean and 3 sigma of 40 samples | within 6 mV | -5.81 mV | slow | schematic |
| comparator delay, UNDER, OVER, MID from 35 mV at 1 mV/ns | 10, 12, 20 ns | 12.73, 15.72, 12.68 ns at worst (UNDER, and OVER at tt and slow, missed) | all | schematic |
| comparator fast mode at 5 mV/ns | 3 ns | 6.11 ns at worst (missed) | all | schematic |
| comparator trip shift, fast mode included | within 1 mV | 0.104 mV at worst | all | schematic |
| VCO settling, 0.75 V range: code step, wrong way, fine, boost | 3% in 30 ns, 1%, 30 ns, 6 ns | 2.06%, 0.37%, 29.5 ns, 1.04 ns at worst | all | schematic |
| VCO settling, 0.60 V range | as above | 16.4%, 0.40%, 62.5 ns, 3.10 ns at worst (code step and fine missed) | all | schematic |
| VCO code 31 at fine minimum, 0.75 V range | at least 70 MHz, at most 110 MHz | 71.4 MHz, 100.6 MHz | slow, fast | schematic |
| VCO code 0 at fine minimum, 0.75 V range | at most 73 kHz | 48.3 kHz at worst | all | schematic |
| model sweep, 40 loads a range, and searches below 2 mA | every load settles, margin at least 10 mV | all settle, 14.40 mV | tt | model |
| model_vco_overlap, least overlap of adjacent codes at the DAC's carries (project row) | at least 0 | 9.01% | tt | model |

At tt and 1 mA the run settles at +1.30 mV with 5.9 mV of ripple (below). The model's efficiency and ripple against load at tt follow.

![closed loop at tt, 1 mA](plots/closed_loop_tt.png)

![efficiency and ripple against load, model at tt](plots/efficiency_ripple.png)

The VCO's frequency at fine minimum against code, measured by the model bench's block runs at tt and drawn through the fitted step of each DAC bit. The shaded band is the range that the fine loop holds between the rail detectors, so adjacent codes must overlap in it.

![VCO curve at tt](plots/vco_curve.png)

Start-up in the 0.60 V range at 1 mA at the three corners, from the end of the supply ramp until 0.5 us after VOUT enters the window. VOUT overshoots the window after entry (row startup_hold, open).

![start-up, 0.60 V range](plots/startup_0v60.png)

The drawn core (window comparator, StrongARM, ladder), as written by `make layout`:

![window comparator](plots/layout_window_comparator.png)
![StrongARM](plots/layout_strongarm.png)
![ladder](plots/layout_ladder.png)

The plots are written by `doc/plots.py` (`make plots`) from the sign-off run's folders and the GDS.

## Controller

The controller is synthesised by `make ctrl` with Yosys onto sky130_fd_sc_hd, mapped to minimise MOSFETs, and written as a SPICE subcircuit of the kit's cells for the transistor runs. `make flow` takes the same netlist through the kit's stock OpenROAD flow with the slow and fast corners and a 5% derate. The routed netlist holds nine clock buffers, two buffers and one hold cell beyond the synthesised one, which the transistor runs do not contain.

## Known limitations

Every open figure, and every part not yet built, is listed in `signoff/pending`. The main ones are the comparator recovery delays (12 to 16 ns on the schematic against 10 and 12 ns, and about 2.7 times that on the drawn block), the overshoot after start-up, the start-up in the 0.75 V range that fails at tt because the phases stop under BOOST, the VCO's settling in the 0.60 V range, the converter runs that end at their time limits (slow corner, 20 uA, load step), and the failures at the crossed corners in `doc/design_notes.md`. The load-step waveforms are not plotted, because the step runs do not finish in CI. The start-up in the 0.75 V range is not plotted either, because VOUT never enters the window at tt and the deck writes its waveform only at the end of a run, which the bench's 15 minutes cut off.
