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
| ldo_array | spice/ldo_array.spice | 16 coarse and 15 fine switches, each coarse unit sixteen fingers of the fine unit, with ramped drivers for coarse moves |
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

The figures below come from `signoff run signoff/amaldo.toml --only spec` on commit b3c1447, 2026-12-23 (spec/table.md of that run). Every row runs at tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C) unless it says otherwise.

"Extracted" means that the bench runs ldo_core (the AP stage, the replica, both EAs and their compensation) as extracted from its layout with `signoff`'s parasitic extraction, and the other blocks (bias, comparator, array, cut-off) from their schematics. "Schematic" means that no drawn block is in the bench. The whole-circuit benches run the controller's RTL through d_cosim, except quiescent and power_down, which run its sky130_fd_sc_hd netlist on transistors. signoff's own status column says "on the schematic" for every row of this configuration.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Undershoot, 0 to 5 mA in 10 ns | at most 150 mV | 138.4 mV | ss_hot | met, extracted |
| Undershoot 2 us and 0.3 us after a release (project row) | at most 150 mV | 136.9 mV | ss_hot | met, extracted |
| Undershoot 2 us after EN rises (project row) | at most 150 mV | 137.9 mV | ss_hot | met, extracted |
| Undershoot 2 us after EN returns from 60 or 300 ns low (project row) | at most 150 mV | 134.6 mV | ss_hot | met, extracted |
| Ring after each load edge (project row) | at most 10 mVpp | 9.48 mVpp | ss_cold | met, extracted |
| Ring after the wake-up step (project row) | at most 10 mVpp | 5.88 mVpp | ss_cold | met, extracted |
| Settling from 1 us after each load edge (project row) | at most 25 mV | 23.2 mV | ff_hot | met, extracted |
| Ripple at 0 mA | at most 10 mVpp | 0.04 mVpp | ss_hot | met, extracted |
| Ripple at 5 mA | at most 10 mVpp | 9.54 mVpp | ff_hot | met, extracted |
| Ripple at 5 mA held 10 us, CLK and EN from inverters (project row) | at most 10 mVpp | 6.08 mVpp | ss_cold at 1.98 V only | met, extracted |
| Ripple while the load falls from 5 to 3.5 mA over 10 us (project row) | at most 10 mVpp | 7.49 mVpp | ss_cold at 1.98 V only | met, extracted |
| \|VOUT-VREF\| at 5 mA, whole circuit | at most 25 mV | 2.43 mV | ss_hot | met, extracted |
| \|VOUT-VREF\| from 1 to 5 mA, mean + 3 sigma, 20 samples | at most 25 mV | 25.9 mV | ss_cold | missed, extracted; in signoff/pending |
| \|VOUT-VREF\| 2 to 3 us after a 5 to 1 mA release, every one of 20 samples (project row) | at most 25 mV | 108.4 mV | ss_cold | missed, extracted; in signoff/pending |
| EN to 2% of final at 1 mA | at most 2 us | 1.27 us | ss_cold | met, extracted |
| Coarse step over the mean, 1.62 and 1.98 V | 0.5 to 1.5 | 0.997 to 1.003 | ff_hot | met, schematic |
| Quiescent current, clock running, tt | at most 120 uA | 111.9 uA | tt | met, extracted |
| Power-down current | at most 5 uA | 1.58 uA | ff_hot | met, extracted |
| AP loop phase margin, 0 and 5 mA | at least 45 deg | 63.7 deg | tt, 0 mA | met, extracted |
| FVF loop phase margin, 0 and 5 mA | at least 45 deg | 60.7 deg | ss_cold, 0 mA | met, extracted |
| AP and FVF margins, 20 mismatch samples at ss_cold and ff_hot (project rows) | at least 45 deg | 63.6 and 55.0 deg | ss_cold, 0 mA | met, extracted |
| AP and FVF margins with the droop boost held engaged (project row) | at least 45 deg | 27.1 deg | ff_hot, 5 mA | missed, extracted; in signoff/pending |
| Replica loop phase margin | at least 45 deg | 50.0 deg | ff_hot | met, extracted |
| Clamp current at rest, every one of 20 samples at tt and ff_hot (project row) | at most 5 uA | 1.43 uA | ff_hot | met, extracted |
| Analog supply current at rest, every one of 20 samples (project row) | at most 320 uA | 268.2 uA | ff_hot | met, extracted |
| Supply rejection at 1 MHz, 5 mA (stretch) | at most -14 dB | -5.4 dB | ss_hot | missed, extracted |
| Model against transistors, controller bench, controller flow | | | | not built yet |

The accuracy row misses through one of its 20 samples, which starts in a relaxation cycle of the AP stage at 1 mA; the other 19 are within 3.5 mV. The release row, not in the run named above, shows the same cycle after a 5 to 1 mA release in three of 20 samples, the worst at 108.4 mV (`signoff sim signoff/amaldo.toml release --corner ss_cold --samples 20` on commit cf10713, 2026-12-23, whose circuit is that of 07b6728). Both rows stand in signoff/pending with five recorded attempts (doc/notes/ap-light-load-limit-cycle.md). The quiescent row is judged at tt. The same bench gives 270.6 uA at ff_hot, 102.2 uA at ss_cold and 98.4 uA at ss_hot (`signoff sim signoff/amaldo.toml quiescent --corner ff_hot,ss_cold,ss_hot` on commit b3c1447); the datasheet must state the ff_hot figure.

The project's rows on the blocks' budgets, judged in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| EA DC gain | at least 40 dB | 42.2 dB | ss_hot | met, schematic |
| EA output above its tail node | at least 100 mV | 498 mV | ff_hot | met, schematic |
| Comparator decision for 1 mV | at most 20 ns | 5.63 ns | ss_cold | met, schematic |
| Comparator kickback on X | at most 1 mV | 0.38 mV | ss_hot | met, schematic |
| Comparator offset, sigma of 20 samples | at most 5 mV | 3.07 mV | tt | met, schematic |
| Bias lines settled after enable | at most 300 ns | 201 ns | ss_hot | met, schematic |
| Cut-off threshold over the set current, every one of 20 samples | 0.03 to 0.12 | 0.043 to 0.089 | tt | met, schematic |
| Coarse step up settled before the decision | at most 240 ns | 221 ns | ss_hot, 1.98 V | met, schematic |
| Every step of the whole code over the mean, carries included, 1.62 and 1.98 V | 0.5 to 1.5 | 0.996 to 1.003 | ff_hot, 1.62 V | met, schematic |
| Supply current 2 to 3 us after EN falls | at most 5 uA | 0.66 uA | ff_hot | met, extracted |
| Peak supply current after EN returns from a short low | at most 5 mA | 1.43 mA | ff_hot | met, extracted |
| Peak supply current on the first wake-up | at most 5 mA | 3.67 mA | ss_cold | met, extracted |

`make crossings` runs each block's shortest bench, and the dither bench at the crossings at 1.98 V, at seven crossed corners outside CI; doc/crossings.rst holds its table of 2026-12-23 on commit b3c1447, misses included: the load step at ff, 85 C, 1.62 V (173 mV of undershoot after a release), coarse_on_part at ss, 85 C, 1.98 V and the boost margin. They stand in signoff/pending (doc/notes/crossings-misses.md). The area of the drawn core is 37,478 um^2 (signoff/core.toml). doc/design_review.rst lists each fault found in review with its fix and covering run.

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

`.ci/run` ends with its wall time and its CPU time in all. Both vary with the machine: the same run of 2026-12-21 took 982 s of CPU time on one machine and 3,509 s on another. On commit da77211 (2026-12-23), from a fresh clone with nothing else running, it took 2,547 s of wall time and 18,463 s of CPU time on 8 cores, ended SIGNOFF OPEN for amaldo (only pending rows failed) and SIGNOFF PASS for core, and gave the same figures as section 3. With eight runs at once each run is slower: load_step at tt took 296 s there against 177 s with three at once.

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
