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

The whole-circuit figures below simulate the drawn and extracted integrator core (capacitance only) with every other block as a schematic with estimated wire loads, and the model and controller rows come from their own benches. Each comes from a rehearsal of CI on commit 1e7823c, `bash .ci/run` in a clean clone with an empty HOME, whose `signoff run signoff/flomant.toml` ended SIGNOFF OPEN, with only the rows of signoff/pending failing, and whose runs of signoff/electrode.toml (the shorted-electrode rows) and signoff/integrator.toml each ended SIGNOFF PASS. The same runs drew the datasheet's plots. Against the rehearsal of commit d625ffe, the comparator's Ct/Ca of 0.994 (1.011 before) lowered the sample trip by about 2 counts, which moved the model's worst error at ff_hot from 3.23% to 2.88% and its longest conversions down by 3 to 5 clocks, the shorter clock_charge deck moved the CONVERT clock's charge under mismatch by up to 0.04% of dC·Vr, and the comparator fell 3 times at ff_hot against 4; the other figures of these tables are unchanged at the precision shown. Against the rehearsal of commit ce59292, CM's switch, the quieter OTA, the redrawn core and the sense plate's 0.77 um dummy moved the per-clock charge rows by up to 0.4% and VCM's return at 1.5 to 8 pF by 2 to 3 mV (Design notes, Offset charge through CM). The model's error rows are now the worst over parts with the per-clock charge and dC at plus and minus three sigma, with noise at three sigma, where they were the worst of 16 noise draws (Design notes, Behavioural model). Rows marked unmet are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| calibrated error, 1.5 pF | at most 2.5% | 0.42% | 0.00% | 0.79% | conv_1p5 | met |
| calibrated error, 0.3 pF | at most 2.5% | 0.52% | | | conv_0p3 | met |
| calibrated error, 6 pF | at most 2.5% | 1.25% | | | conv_6p0 | met |
| code error, 8 pF | at most 4 counts | 3 | | | conv_8p0 | met |
| code error, 1.5 pF | at most 4 counts | 1 | 1.3 | 1.1 | conv_1p5 | met |
| clocks, 1.5 pF | at most 270 | 250 | 217 | 146 | conv_1p5 | met |
| active power | at most 400 uW | 200.5 uW | | | conv_1p5 | met |
| wake-up | at most 5 us | 4.08 us | 4.20 us | 3.00 us | wake | met |
| wake-up, stretch | at most 2 us | 4.08 us | 4.20 us | 3.00 us | wake | unmet (stretch) |
| start-up on a 10 us ramp | at most 5 us | 1.42 us | 3.90 us | 0 us | startup | met |
| power-down current, routed controller as transistors | at most 1 uA | | | 0.32 uA | pd | met |
| OTA loop margin, 0.25 and 8 pF, extracted | at least 55 deg | 76.0 deg | 76.9 deg | 73.0 deg | ota_loop | met |
| preamplifier loop margin | at least 55 deg | 87.8 deg | 70.8 deg | 89.9 deg | preamp_loop | met |
| comparator offset, mean and 3 sigma of 30 samples | within 2 mV | -0.92 to 1.16 mV | -0.90 to 0.94 mV | -1.12 to 1.64 mV | comp_offset | met |
| calibration word with the sensor shorted | at most 4 counts | 1 | | | cal_short (electrode) | met |
| sensor word with the sensor shorted | OVF | OVF | | | sensor_short (electrode) | met |
| sample trip (project row) | 120 to 128 counts | 122.6 | 122.9 | 122.5 | model (trip deck) | met |
| per-clock charge on C2 (project row) | within 1% of dC·Vr | -0.20% | +0.11% | -0.79% | model (core_charge deck) | met |
| per-clock charge on C2 under mismatch, CONVERT, mean and 3 sigma of 30 samples (project row) | within 2% of dC·Vr | -0.85 to +0.82% | -0.38 to +1.11% | -1.90 to +1.14% | clock_charge | met |
| the same, SAMPLE (project row) | within 2% of dC·Vr | -3.45 to +3.09% | -1.34 to +4.39% | -5.83 to +5.24% | clock_charge | unmet |
| CM's switch edges against s-q and s-vcm (project row) | at least 2 ns | 7.2 ns | 10.9 ns | 5.5 ns | nonoverlap_check | met |
| charge of a SAMPLE clock, sensor (project row) | within 0.5% of Cx·Vr at 0.3 pF | -0.37% | +0.06% | -0.23% | model (sample_charge deck) | met |
| charge of a SAMPLE clock, Cs (project row) | within 0.5% of Cs·Vr | -0.01% | +0.01% | -0.02% | model (sample_charge deck) | met |
| comparator falls in a CONVERT (project row) | at most 1 | 1 | 1 | 3 | conv_1p5 | unmet |
| gate peak on-resistance (project row) | at most 67 kohm | 5.5 kohm | 17.9 kohm | 3.4 kohm | switch_ron | met |
| smallest phase gap (project row) | at least 10 ns | 14.1 ns | 21.8 ns | 11.0 ns | nonoverlap_check | met |
| P2 to strobe (project row) | at least 30 ns | 54.2 ns | 75.1 ns | 42.4 ns | nonoverlap_check | met |

The model and controller rows of the same rehearsal:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| worst calibrated error over 0.25 to 8 pF, model with noise at 3 sigma and mismatch at plus and minus 3 sigma | at most 2.5% | 2.02% | 1.95% | 2.88% | model | unmet |
| the same, stretch | at most 1.5% | 2.02% | 1.95% | 2.88% | model | unmet (stretch) |
| model mantissa against the transistors at 1.5 pF | at most 2 counts | 1 | 1 | 1 | conv_1p5 | met |
| longest conversion over the range, model, every part | at most 320 clocks | 283 | 285 | 284 | model | met |
| controller bench failures, 73 cases | 0 | 0 | | | logic_bench | met |
| controller outputs unknown after reset | 0 | 0 | | | logic_reset | met |
| route violations | 0 | 0 | | | logic_flow | met |
| worst slack, slow Liberty with a 5% derate | at least 0 ns | 1.05 ns | | | logic_flow | met |
| worst slack, fast Liberty with a 5% derate | at least 0 ns | 0.34 ns | | | logic_flow | met |

The 1.5 pF conversion at tt gives n = 3 and m = 239 against the ideal 240, and the calibration conversion n = 2 and m = 160 against 160. At ff_hot the 1.5 pF sensor trips at n = 2 (m = 139) and converts in 146 clocks. The 0.3 pF sensor reads 191 against 192. The comparator-falls count comes from the output register flipping in one solver step at a strobe edge with its inputs idle (Design notes, Comparator), and its row records the attempts that did not remove it. The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Integrator layout

![Integrator core](doc/integrator.png)

The core is one flat cell of 575 by 114 um. From the left, the row of blocks holds the v3 plates, C3, the OTA with its Miller capacitor, C4, CM, C1 and C1+ΔC in common centroid within a ring of dummies, C2 and Cs. The switches stand in a row along the bottom edge under the C1 pair, CM's switch stands alone under CM, and the wiring channel runs between them and the blocks. These figures are from `signoff run signoff/integrator.toml` (SIGNOFF PASS).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA loop margin, extracted, cx = 0.25 pF (limit 55 deg) | 76.0 deg | 76.9 deg | 73.0 deg |
| OTA loop margin, extracted, cx = 8 pF | 77.6 deg | 81.6 deg | 73.0 deg |
| area | 65,516 um2 | | |
| extracted wiring capacitance | 839 fF | | |

## Using it

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD with Yosys and OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow by default), Magic, Netgen, KLayout, Python 3 with pytest and matplotlib, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in signoff/pending.

To convert a 1.5 pF sensor at the typical corner and print n, m, the clocks and the calibrated Cx:

    make sim

To run what CI runs (the controller's builds, the pytest tests and the three `signoff run` configurations):

    make check

To run each block's shortest bench at the crossings of the supply, temperature and R and C ranges, or the 0.3 pF conversion (at tt and ss_cold) and the 1.5 pF one (at tt) under five mismatch seeds, both outside CI:

    make crossings
    make mismatch

To draw the integrator core (build/layout/integrator.gds) and plot it into doc/integrator.png:

    make layout
    make plot

To route the controller and write it as transistors for the power-down bench (build/ctrl/), and to draw the datasheet's plots into doc/ from the run folders that `make check` leaves:

    make ctrl
    make plots

`make check` draws the core and starts two configurations at once: signoff/electrode.toml, the shorted-electrode case of the design review, whose sensor conversion runs 520 clocks to its OVF stop, and signoff/integrator.toml, which checks the core with KLayout's and Magic's DRC, matches it to the schematic with Netgen, extracts its capacitance, and simulates the OTA loop bench on the extracted core at tt, ss_cold and ff_hot. Beside them it routes the controller, runs the pytest tests and then signoff/flomant.toml. The conversion benches conv_1p5, conv_0p3 and conv_6p0 run their CAL and sensor conversions as two ngspice processes at once. A deck that two benches share is simulated once a run (benches/simulation.py keeps finished runs by their deck's content in build/runs): the three benches at tt share one CAL conversion, and conv_1p5 takes the model bench's block runs for its model agreement row. The command benches' simulations take one slot a core, two of which the shorted-electrode configuration holds while it runs (benches/simulation.py).

CI is .ci/run, which installs its packages, calls `make check`, and prints its wall time and the CPU time of every process that make check ran. The rehearsal of commit 1e7823c on 8 cores took 2,620 s (44 minutes) after the installs and 19,216 s (5.3 hours) of CPU. That is within CI's limit of 120 minutes but over the project's budget of 40 minutes and 5 CPU-hours, and over the 30 minutes that CI aims at. In it signoff/flomant.toml took 2,149 s for its benches and 369 s for its four planted faults, and signoff/electrode.toml, whose 520-clock shorted conversion runs beside them, took 1,719 s. A rehearsal of commit 3deae2b, which changes only documents and pending reasons against 1e7823c, gave the same figures in 2,496 s with 18,323 s of CPU. The rehearsals of commits 90ea98a and d964c51 took 2,536 s and 2,501 s with 18,565 s and 19,035 s of CPU, and that of d625ffe 3,035 s and 18,056 s. The mismatch samples of comp_offset and clock_charge now take simulation slots and share ten seeds with the model bench, and the planted faults run their corners at once, which took 400 s off the faults; about 95% of the eight cores are busy through the benches, so the wall time follows the CPU time, and the same decks took 3 to 5% more or less CPU from one rehearsal to the next. The design notes record them under CI time.

The design notes (in doc/) keep each block's design, its failures and their fixes, and a reading of the conversion waveforms, and the design review keeps the review of the plan.
