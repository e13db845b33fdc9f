# Flomant

Flomant is a capacitance-to-digital converter IP on SKY130 for a wearable health patch. It reads a skin-contact or respiration electrode of 0.25 to 8 pF as a floating-point word, a 3-bit exponent n and an 8-bit mantissa m, so that Cx = m·ΔC/2^n with ΔC = 50 fF. Calibration against an on-chip 2 pF standard Cs takes the reading to within 2.5%, as Cx = (Dx/Ds)·Cs with D = m/2^n. The converter wakes from power-down in 5 us, converts and sleeps again, on 1.62 to 1.98 V and 0 to 70 C.

The technique is the autoranging dual-slope switched-capacitor interface. In SAMPLE the integrator adds Cx·Vr to C2 (6.4 pF) every clock until the output has risen by Var at a power of two, 2^n. In CONVERT the pair C1 and C1+ΔC removes ΔC·Vr a clock until the output is back at its reset level, and m counts those clocks. Vr = Var = 0.3 V, and the reset level is VCM, a held node near 0.5 V on a 40 pF reservoir.

## Block diagram

```
                 VR                      VAR
                  |                       |
   CXA o--[sensor switches]--+      +-----+------------------+
                             |      |     Ct                 |
   CXB o--[sensor switches]--+--s--[C2, C3, C4, CM]--OTA--OUT--Ca--[preamp]--[StrongARM]--+
                             |      |     integrator core         comparator              |
        [Cs switches]--Cs----+      +--[C1 | C1+dC]                                       |
                                                                                          v
   CLK o--[non-overlap]--P1, P2, strobe     [bias + held VCM, CVCM]                      CMP
                 |                                                                        |
             [switch drivers] <------ enables ------ [controller, SystemVerilog] <--------+
                                                      |        |
                                    START, CAL, RST_N o        o EXP[2:0], MANT[7:0], DONE, BUSY, OVF, UNF
```

| Block | File | Content |
|---|---|---|
| OTA | spice/ota.spice | PMOS-input two-stage Miller OTA, 75 dB |
| comparator | spice/comparator.spice | auto-zeroed preamplifier, second stage, StrongARM latch, output register, Ca and Ct |
| bias | spice/bias.spice | beta multiplier with start-up and power-down, VCM divider, hold switch and CVCM |
| switch | spice/tgate.spice | transmission gate with its local inverter |
| switch with a dummy | spice/tgate_dummy.spice | transmission gate with a dummy on one side, for the t-n and sense-plate switches |
| non-overlap | spice/nonoverlap.spice | P1, P2, their early copies, an advanced P1 for CM's switch and the comparator strobe |
| switch drivers | spice/swdrv.spice | gates that combine phases and enables, auto-zero latch |
| capacitors | spice/caparray.spice | cap_mim_m3_1 units of 50 fF: C2, C1, C1+ΔC, Cs, C3, C4, CM |
| integrator | spice/integrator.spice | the core: OTA, its switches, the capacitor array, and CM's switch, which keeps the OTA offset off C2 |
| integrator layout | layout/integrator.tcl | the drawn core, a Magic script |
| top | spice/flomant.spice | all analog blocks, and plate_switches, the sensor and Cs switches that the charge benches use too |
| controller | rtl/flomant_ctrl.sv | IDLE, WAKE, RESET, SAMPLE, CONVERT, DONE, normalisation, OVF and UNF |

The controller runs inside ngspice through d_cosim with Verilator (rtl/flomant_cosim.sv, benches/controller.inc). It is checked in Icarus by its own bench and reset test, routed by the stock OpenROAD flow on sky130hd (flow/), and simulated as kit-cell transistors in the power-down bench. The calibration arithmetic is Python product code in flomant/calibrate.py, and flomant/model.py is the behavioural model of a conversion. The user guide with the main curves is the datasheet in doc/.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz |
| RST_N | in | controller reset |
| START | in | starts a conversion from IDLE |
| CAL | in | converts Cs instead of the sensor |
| CXA, CXB | analog | sensor drive plate and sense plate |
| VR, VAR | analog | 0.3 V references |
| EXP[2:0], MANT[7:0] | out | result |
| DONE, BUSY, OVF, UNF | out | status |

## Results

The whole-circuit figures below simulate the drawn and extracted integrator core (capacitance only) with every other block as a schematic with estimated wire loads, and the model and controller rows come from their own benches. Each comes from a rehearsal of CI on commit ce59292, `bash .ci/run` in a clean clone with an empty HOME, whose `signoff run signoff/flomant.toml` ended SIGNOFF OPEN, with only the rows of signoff/pending failing, and whose runs of signoff/electrode.toml (the shorted-electrode rows) and signoff/integrator.toml each ended SIGNOFF PASS. The same runs drew the datasheet's plots. Against the rehearsal of commit 85af1e0 the 0.3 pF word moved from 191 to 192, because the split bench's sensor conversion is now a first conversion after power-up, the wake figures fell because the bench now judges against reference copies, and the charge rows moved by up to 0.04 fC with the charge decks' device bypass (Design notes, Split benches and the charge decks). Against the rehearsal of commit 75edc4f the sample trip at ff_hot moved from 124.6 to 125.0 counts and the charge rows by up to 0.04%, with KLU in their decks, and the model's longest conversion at ff_hot from 282 to 283 clocks (Design notes, Shared runs, simulation slots and KLU). Rows marked unmet are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| calibrated error, 1.5 pF | at most 2.5% | 0.42% | 0.76% | 0.88% | conv_1p5 | met |
| calibrated error, 0.3 pF | at most 2.5% | 0.00% | | | conv_0p3 | met |
| calibrated error, 6 pF | at most 2.5% | 1.25% | | | conv_6p0 | met |
| code error, 8 pF | at most 4 counts | 3 | | | conv_8p0 | met |
| code error, 1.5 pF | at most 4 counts | 1 | 0.3 | 2.1 | conv_1p5 | met |
| clocks, 1.5 pF | at most 270 | 250 | 218 | 145 | conv_1p5 | met |
| active power | at most 400 uW | 200.5 uW | | | conv_1p5 | met |
| wake-up | at most 5 us | 4.08 us | 4.20 us | 3.00 us | wake | met |
| wake-up, stretch | at most 2 us | 4.08 us | 4.20 us | 3.00 us | wake | unmet (stretch) |
| start-up on a 10 us ramp | at most 5 us | 1.42 us | 3.90 us | 0 us | startup | met |
| power-down current, routed controller as transistors | at most 1 uA | | | 0.29 uA | pd | met |
| OTA loop margin, 0.25 and 8 pF, extracted | at least 55 deg | 78.7 deg | 79.6 deg | 77.9 deg | ota_loop | met |
| preamplifier loop margin | at least 55 deg | 87.8 deg | 70.8 deg | 89.9 deg | preamp_loop | met |
| comparator offset, mean and 3 sigma of 30 samples | within 2 mV | -0.92 to 1.16 mV | -0.90 to 0.94 mV | -1.12 to 1.64 mV | comp_offset | met |
| calibration word with the sensor shorted | at most 4 counts | 0 | | | cal_short (electrode) | met |
| sensor word with the sensor shorted | OVF | OVF | | | sensor_short (electrode) | met |
| sample trip (project row) | 120 to 128 counts | 124.2 | 123.2 | 125.0 | model (trip deck) | met |
| per-clock charge on C2 (project row) | within 1% of dC·Vr | +0.32% | +0.76% | -0.40% | model (core_charge deck) | met |
| charge of a SAMPLE clock, sensor (project row) | within 0.5% of Cx·Vr at 0.3 pF | +0.06% | +0.25% | +0.11% | model (sample_charge deck) | met |
| charge of a SAMPLE clock, Cs (project row) | within 0.5% of Cs·Vr | +0.02% | +0.04% | 0.00% | model (sample_charge deck) | met |
| comparator falls in a CONVERT (project row) | at most 1 | 1 | 2 | 2 | conv_1p5 | unmet |
| gate peak on-resistance (project row) | at most 67 kohm | 5.5 kohm | 17.9 kohm | 3.4 kohm | switch_ron | met |
| smallest phase gap (project row) | at least 10 ns | 14.1 ns | 21.8 ns | 11.0 ns | nonoverlap_check | met |
| P2 to strobe (project row) | at least 30 ns | 54.2 ns | 75.1 ns | 42.4 ns | nonoverlap_check | met |

The model and controller rows of the same rehearsal:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| worst calibrated error over 0.25 to 8 pF, model with noise | at most 2.5% | 1.20% | 1.41% | 1.24% | model | met |
| the same, stretch | at most 1.5% | 1.20% | 1.41% | 1.24% | model | met (stretch) |
| model mantissa against the transistors at 1.5 pF | at most 2 counts | 0 | 1 | 1 | conv_1p5 | met |
| longest conversion over the range, model | at most 320 clocks | 283 | 283 | 283 | model | met |
| controller bench failures, 73 cases | 0 | 0 | | | logic_bench | met |
| controller outputs unknown after reset | 0 | 0 | | | logic_reset | met |
| route violations | 0 | 0 | | | logic_flow | met |
| worst slack, slow Liberty with a 5% derate | at least 0 ns | 1.05 ns | | | logic_flow | met |
| worst slack, fast Liberty with a 5% derate | at least 0 ns | 0.34 ns | | | logic_flow | met |

The 1.5 pF conversion at tt gives n = 3 and m = 239 against the ideal 240, and the calibration conversion n = 2 and m = 160 against 160. At ff_hot the 1.5 pF sensor trips at n = 2 (m = 138) and converts in 145 clocks. The 0.3 pF sensor reads 192 against 192. The comparator-falls count comes from the output register flipping in one solver step at a strobe edge with its inputs idle (Design notes, Comparator), and its row records the attempts that did not remove it. The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Integrator layout

![Integrator core](doc/integrator.png)

The core is one flat cell of 575 by 114 um. From the left, the row of blocks holds the v3 plates, C3, the OTA with its Miller capacitor, C4, CM, C1 and C1+ΔC in common centroid within a ring of dummies, C2 and Cs. The switches stand in a row along the bottom edge under the C1 pair, and the wiring channel runs between them and the blocks. These figures are from `signoff run signoff/integrator.toml` (SIGNOFF PASS).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA loop margin, extracted, cx = 0.25 pF (limit 55 deg) | 78.7 deg | 79.6 deg | 77.8 deg |
| OTA loop margin, extracted, cx = 8 pF | 82.9 deg | 83.8 deg | 78.6 deg |
| area | 65,516 um2 | | |
| extracted wiring capacitance | 775 fF | | |

## Using it

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD with Yosys and OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow by default), Magic, Netgen, KLayout, Python 3 with pytest and matplotlib, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

To convert a 1.5 pF sensor at the typical corner and print n, m, the clocks and the calibrated Cx:

    make sim

To run what CI runs (the controller's builds, the pytest tests and the three `signoff run` configurations):

    make check

To run each block's shortest bench at the crossings of the supply, temperature and R and C ranges, or the 1.5 pF conversion under five mismatch seeds, both outside CI:

    make crossings
    make mismatch

To draw the integrator core (build/layout/integrator.gds) and plot it into doc/integrator.png:

    make layout
    make plot

To route the controller and write it as transistors for the power-down bench (build/ctrl/), and to draw the datasheet's plots into doc/ from the run folders that `make check` leaves:

    make ctrl
    make plots

`make check` draws the core and starts two configurations at once: signoff/electrode.toml, the shorted-electrode case of the design review, whose sensor conversion runs 520 clocks to its OVF stop, and signoff/integrator.toml, which checks the core with KLayout's and Magic's DRC, matches it to the schematic with Netgen, extracts its capacitance, and simulates the OTA loop bench on the extracted core at tt, ss_cold and ff_hot. Beside them it routes the controller, runs the pytest tests and then signoff/flomant.toml. The conversion benches conv_1p5, conv_0p3 and conv_6p0 run their CAL and sensor conversions as two ngspice processes at once. A deck that two benches share is simulated once a run (benches/simulation.py keeps finished runs by their deck's content in build/runs): the three benches at tt share one CAL conversion, and conv_1p5 takes the model bench's block runs for its model agreement row. The command benches' simulations take one slot a core, two of which the shorted-electrode configuration holds while it runs (benches/simulation.py).

CI is .ci/run, which installs its packages, calls `make check`, and prints its wall time and the CPU time of every process that make check ran. The rehearsal of commit ce59292 on 8 cores took 2,103 s (35 minutes) after the installs and 12,717 s (3.5 hours) of CPU, within the project's budget for CI of 40 minutes and 5 CPU-hours and within CI's limit of 120 minutes, but over the 30 minutes that CI aims at. In it signoff/flomant.toml took 1,639 s for its benches and 372 s for its four planted faults, and signoff/electrode.toml, whose 520-clock shorted conversion runs beside them, 1,413 s. The rehearsal of commit 75edc4f, before the shared runs and slots, took 4,619 s and 30,272 s of CPU. The design notes record both under CI time and Shared runs, simulation slots and KLU.

The design notes (in doc/) keep each block's design, its failures and their fixes, and a reading of the conversion waveforms, and the design review keeps the review of the plan.
