# amaldo

amaldo is a hybrid digital low-dropout regulator hard macro for SKY130. It supplies the baseband logic domain of a duty-cycled radio, which powers it down between packets. Regulation is analog-proportional, digital-integral (AP-DI): a flipped-voltage-follower (FVF) pass stage carries load steps within nanoseconds, and a clocked shift-register integrator adds or removes pfet_01v8 switch units until the FVF's pass device is back at the set current that a scaled replica defines. At light load the integrator rests at zero and the FVF carries the whole load, so no limit cycle arises.

## 1. Design

The signal path is shown below.

```
          VIN ──┬──────────────────┬──────────────────────────┐
                │                  │                          │
         ldo_array (16 coarse,     │ ldo_ap: MPA, gate X      │ ldo_replica: MPR = MPA/170
         15 fine pfet units)       │  M2 (common gate) ← VSET │  gate XR, output VR, load RR
                │                  │                          │
  VOUT ─────────┴──────────────────┴── VOUT ── 100 pF, load   │
                                                              │
  ldo_ea (main):    VREF, VOUT → EAO → follower → VSET
  ldo_ea (replica): VREF, VR → EAOR → follower → VSETR
  ldo_comparator:   preamp and StrongARM latch, X against XR on CLK rising → up
  ldo_cutoff:       MPA nearly off (X against XR) → cutoff
  amaldo_ctrl:      up, cutoff, EN, CLK → coarse[15:0], fine[14:0], slow, READY
  ldo_bias:         VREF (gate only), EN → nbias, pbias
```

The blocks are hand-written ngspice subcircuits in spice/, one a file. The controller is SystemVerilog in rtl/ and has two SPICE views built from that source: the RTL co-simulated in Icarus through d_cosim, for long transients, and the Yosys netlist on sky130_fd_sc_hd transistors, for the current rows.

| Block | File | Contents |
|---|---|---|
| ldo_ap | spice/ldo_ap.spice | pass device MPA (170 fingers), common-gate M2, Ib, level-shift follower, damping of X, droop boost, overshoot clamp with EA hold-off, light-load bleed, start hold |
| ldo_replica | spice/ldo_replica.spice | MPR, one of MPA's 170 fingers, with its own FVF and load RR |
| ldo_ea | spice/ldo_ea.spice | NMOS-input five-transistor OTA with a pfet_01v8_lvt mirror, used twice |
| ldo_comparator | spice/ldo_comparator.spice | PMOS-input preamp, StrongARM latch, SR latch |
| ldo_array | spice/ldo_array.spice | 16 coarse and 15 fine switches, with ramped drivers for coarse moves |
| ldo_cutoff | spice/ldo_cutoff.spice | flag for MPA below about 6% of its set current, which clears the code |
| ldo_bias | spice/ldo_bias.spice | reference current from VREF through a poly resistor, bias lines |
| ldo_core | spice/ldo_core.spice | ldo_ap, ldo_replica, both EAs and their compensation |
| amaldo | spice/amaldo.spice | top level: enable and READY drivers, VOUT pull-down |
| amaldo_ctrl | rtl/amaldo_ctrl.sv | coarse and fine integrator, EN synchroniser, start-up hold, clock gate, ramp blanking |

## 2. Pins

Every pin has a defined level in power-down.

| Pin | Direction | Function | Power-down |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V, also supplies the controller | |
| VSS | ground | | |
| VOUT | output | 1.4 V, 0 to 5 mA, on 100 pF of cap_mim_m3_1 | pulled to VSS |
| VREF | input | 1.4 V, gate load only | gate load only |
| CLK | input | 10 MHz | gated inside |
| EN | input | high enables, asynchronous; the load may rise only once the start-up time (2 us) has passed since EN rose, after a short low as well | low |
| READY | output | high once the integrator runs, about 1 us after EN rises; it does not say that VOUT is ready for a load | low |

## 3. Results

The tables below are those of the CI run of 2026-12-21, made on the schematic before the repairs of the first circuit's review and before the core was drawn, and they are out of date. Since then ldo_core is drawn and every row runs with it extracted; the figures of each repair are in its note in doc/notes/, with the run that made them, and the current figures are in build/signoff/amaldo/spec/table.md of a CI run. The first of these figures came from `signoff run signoff/amaldo.toml` as `.ci/run` makes it, on 2026-12-21 (build/signoff/amaldo/spec/table.md of that run). Every figure is simulated on the schematic: no block is drawn yet, so nothing is extracted. The whole-circuit benches run the controller's RTL through d_cosim, except quiescent and power_down, which run its sky130_fd_sc_hd netlist on transistors. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Undershoot, 0 to 5 mA in 10 ns | at most 150 mV | 121.2 mV | ss_hot | met, schematic |
| Undershoot 2 us and 0.3 us after a release (project row) | at most 150 mV | 118.7 mV | ss_hot | met, schematic |
| Ripple at 0 mA | at most 10 mVpp | 0.34 mVpp | ss_hot | met, schematic |
| Ripple at 5 mA | at most 10 mVpp | 5.82 mVpp | ff_hot | met, schematic |
| \|VOUT-VREF\| at 5 mA, whole circuit | at most 25 mV | 3.11 mV | ss_hot | met, schematic |
| \|VOUT-VREF\| from 1 to 5 mA, mean + 3 sigma, 20 samples | at most 25 mV | 5.19 mV | ss_cold | met, schematic |
| EN to 2% of final at 1 mA | at most 2 us | 1.02 us | ss_hot | met, schematic |
| Coarse step over the mean, 1.62 and 1.98 V | 0.5 to 1.5 | 0.997 to 1.003 | ff_hot | met, schematic |
| Quiescent current, clock running | at most 120 uA | 87.6 uA | tt | met, schematic |
| Power-down current | at most 5 uA | 1.22 uA | ff_hot | met, schematic |
| AP loop phase margin, 0 and 5 mA | at least 45 deg | 71.6 deg | ff_hot, 0 mA | met, schematic |
| FVF loop phase margin, 0 and 5 mA | at least 45 deg | 49.5 deg | ss_cold, 0 mA | met, schematic |
| Replica loop phase margin | at least 45 deg | 55.0 deg | ff_hot | met, schematic |
| Supply rejection at 1 MHz, 5 mA (stretch) | at most -14 dB | -10.1 dB | ss_hot | missed, schematic |
| Model against transistors, controller bench, controller flow | | | | not built yet |

The load step also prints the datasheet's figures. At 5 mA the array carries 67 to 73% of the load and MPA sits within 2% of the set current that the replica defines (1.34 to 1.69 mA over the corners). A 5 to 0 mA release overshoots by 190 to 235 mV. Only at ss_cold does VOUT return within 10 mV of its no-load level before the next step, 2 us later (1.96 us). At the other corners the code's last coarse steps down, about 1.7 us after the release, still disturb VOUT at that time (by 20 to 45 mV at ff_hot).

The project adds rows of its own on the blocks' budgets, judged in the same run and listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| EA DC gain | at least 40 dB | 42.2 dB | ss_hot | met, schematic |
| EA output above its tail node | at least 100 mV | 498 mV | ff_hot | met, schematic |
| Comparator decision for 1 mV | at most 20 ns | 5.74 ns | ss_cold | met, schematic |
| Comparator kickback on X | at most 1 mV | 0.32 mV | ss_hot | met, schematic |
| Comparator offset, sigma of 20 samples | at most 5 mV | 3.83 mV | tt | met, schematic |
| Bias lines settled after enable | at most 300 ns | 201 ns | ss_hot | met, schematic |

## 4. Building and sign-off

The tools are those of the machine image: ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Two commands make up the whole set-up:

    make sim      # builds the controller views and runs the load step at the typical corner
    make check    # builds everything, runs the unit tests and `signoff run` on each configuration in signoff/

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending, which `.ci/run` prints at its end with its total CPU time.

Other targets, outside CI:

| Target | Does |
|---|---|
| `make layout` | draws the core with layout/ldo_core.tcl into build/layout/ldo_core.gds |
| `make png` | refreshes doc/ldo_core.png from that GDS |
| `make blocks` | runs the AP stage's block benches ap and ap_release at every corner |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes doc/crossings.rst |

`.ci/run` ends with its wall time and its CPU time in all. Both vary with the machine: the same run of 2026-12-21 took 982 s of CPU time on one machine and 3,509 s on another.

## 5. Files

| Folder | Contents |
|---|---|
| spice/ | analog blocks and the top level |
| rtl/ | controller and its co-simulation wrapper |
| flow/ | synthesis script and the generator of the controller's SPICE views |
| tb/ | testbenches, the bench load and the figure code |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| layout/ | Magic script of the core and the generator of its picture |
| doc/ | design review, crossings table, design notes, picture of the core's layout |
| tests/ | unit tests of the figure code and the controller, planted faults, test cases |
