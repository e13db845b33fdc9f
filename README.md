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
| switch drivers | spice/swdrv.spice | gates that combine phases and enables, the drive plates' latches, auto-zero latch |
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

The whole-circuit figures below simulate the drawn and extracted integrator core (capacitance only) with every other block as a schematic with estimated wire loads, and the model and controller rows come from their own benches. They come from the CI rehearsal of commit 2eb8682, `bash .ci/run` in a clean clone with an empty HOME. On that machine its conversion benches but conv_6p0 were stopped by their 75-minute time-out, which counted the time they waited for simulation slots, and the rehearsal was stopped after 93 minutes, with the model unfinished. Those benches and the model were run again with `signoff sim` in the same clone, which took the rehearsal's finished runs and simulated the decks that had not ended, among them the 1.5 and 8 pF sensors at ff_hot and the 0.3 pF sensor. The blocks that have not changed since commit 1e7823c (the comparator, the non-overlap generator and the transmission gate) keep the figures of its CI rehearsal, marked (1e7823c). Rows marked outside CI run by `make top`, `make short` and `make mismatch`, and rows marked unmet are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| calibrated error, 1.5 pF | at most 2.5% | 0.42% | 0.00% | 0.98% | conv_1p5 | met |
| calibrated error, 0.3 pF | at most 2.5% | 0.52% | | | conv_0p3 | met |
| calibrated error, 6 pF | at most 2.5% | 0.83% | | | conv_6p0 | met |
| calibrated error, 8 pF (project row) | at most 2.5% | 0.62% | 0.97% | 0.80% | conv_8p0 | met, ss_cold and ff_hot outside CI |
| code error, 8 pF | at most 4 counts | 1 | | | conv_8p0 | met |
| code error, 1.5 pF | at most 4 counts | 1 | 1.3 | 3.1 | conv_1p5 | met |
| clocks, 1.5 pF | at most 270 | 250 | 217 | 144 | conv_1p5 | met |
| active power | at most 400 uW | 200.6 uW | | | conv_1p5 | met |
| wake-up | at most 5 us | 4.08 us | 4.20 us | 3.00 us | wake | met |
| wake-up, stretch | at most 2 us | 4.08 us | 4.20 us | 3.00 us | wake | unmet (stretch) |
| start-up on a 10 us ramp | at most 5 us | 1.42 us | 3.91 us | 0 us | startup | met |
| power-down current, routed controller as transistors | at most 1 uA | | | 0.34 uA | pd | met |
| OTA loop margin, 0.25 and 8 pF, extracted | at least 55 deg | 76.0 deg | 76.9 deg | 73.0 deg | ota_loop | met |
| preamplifier loop margin | at least 55 deg | 87.8 deg | 70.7 deg | 89.9 deg | preamp_loop | met |
| comparator offset, mean and 3 sigma of 30 samples | within 2 mV | -0.92 to 1.16 mV | -0.90 to 0.94 mV | -1.12 to 1.64 mV | comp_offset (1e7823c) | met |
| calibration word with the sensor shorted | at most 4 counts | 1 | | | cal_short, outside CI | met (10bb3a4) |
| sensor word with the sensor shorted | OVF | not ended in 100 minutes | | | sensor_short, outside CI | not shown on this circuit |
| sample trip (project row) | 120 to 128 counts | 122.8 | 123.0 | 124.6 | model (trip deck) | met |
| per-clock charge on C2 (project row) | within 1% of dC·Vr | -0.29% | +0.13% | -0.71% | model (core_charge deck) | met |
| per-clock charge on C2 under mismatch, SAMPLE and CONVERT, 30 samples | within 2% of dC·Vr | | | | clock_charge, outside CI | not run on this circuit |
| CM's switch edges against s-q and s-vcm (project row) | at least 2 ns | 7.2 ns | 10.9 ns | 5.5 ns | nonoverlap_check (1e7823c) | met |
| charge of a SAMPLE clock, sensor (project row) | within 0.5% of Cx·Vr at 0.3 pF | -0.29% | +0.05% | -0.23% | sample_charge | met |
| charge of a SAMPLE clock, Cs (project row) | within 0.5% of Cs·Vr | -0.01% | +0.02% | -0.02% | sample_charge | met |
| comparator falls in a CONVERT (project row) | at most 1 | 1 | 1 | 1 | conv_1p5 | met |
| gate peak on-resistance (project row) | at most 67 kohm | 5.5 kohm | 17.9 kohm | 3.4 kohm | switch_ron (1e7823c) | met |
| smallest phase gap (project row) | at least 10 ns | 14.1 ns | 21.8 ns | 11.0 ns | nonoverlap_check (1e7823c) | met |
| P2 to strobe (project row) | at least 30 ns | 54.2 ns | 75.1 ns | 42.4 ns | nonoverlap_check (1e7823c) | met |

The model and controller rows:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| worst calibrated error over 0.25 to 8 pF, model with noise at 3 sigma and mismatch at plus and minus 3 sigma | at most 2.5% | 2.56% | 2.20% | 2.67% | model | unmet |
| the same, stretch | at most 1.5% | 2.56% | 2.20% | 2.67% | model | unmet (stretch) |
| model mantissa against the transistors at 1.5 pF | at most 2 counts | 1 | 1 | 1 | conv_1p5 | met |
| model mantissa against the transistors at 8 pF (project row) | at most 2 counts | 0 | 2 | 1 | conv_8p0 | met, ss_cold and ff_hot outside CI |
| longest conversion over the range, model, every part | at most 320 clocks | 284 | 286 | 288 | model | met |
| controller bench failures, 73 cases | 0 | 0 | | | logic_bench (99988e8) | met |
| controller outputs unknown after reset | 0 | 0 | | | logic_reset (99988e8) | met |
| route violations | 0 | 0 | | | logic_flow | met |
| worst slack, slow Liberty with a 5% derate | at least 0 ns | 0.98 ns | | | logic_flow | met |
| worst slack, fast Liberty with a 5% derate | at least 0 ns | 0.32 ns | | | logic_flow | met |

The 1.5 pF conversion at tt gives n = 3 and m = 239 against the ideal 240, and the calibration conversion n = 2 and m = 160 against 160. At ff_hot the 1.5 pF sensor trips at n = 2 (m = 137) and converts in 144 clocks. The 0.3 pF sensor reads 191 against 192, and the 8 pF sensor 159 against 160 at tt. A comparator fall beyond the trip, as in the 8 pF conversion at ff_hot (2 falls), comes from the output register flipping in one solver step at a strobe edge with its inputs idle (Design notes, Comparator). The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The controller's bench and reset test ran on its RTL of commit 99988e8, which is unchanged since, and the flow's figures come from the rehearsal's `make ctrl`.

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

To run each block's shortest bench at the crossings of the supply, temperature and R and C ranges, the mismatch runs (the 0.3 pF conversion at tt and ss_cold and the 1.5 pF one at tt under five seeds, and the per-clock charge under 30 seeds at every corner), the 8 pF conversion at ss_cold and ff_hot, or the shorted-electrode case of the design review, all outside CI:

    make crossings
    make mismatch
    make top
    make short

To draw the integrator core (build/layout/integrator.gds) and plot it into doc/integrator.png:

    make layout
    make plot

To route the controller and write it as transistors for the power-down bench (build/ctrl/), and to draw the datasheet's plots into doc/ from the run folders that `make check` leaves:

    make ctrl
    make plots

`make check` draws the core and starts signoff/integrator.toml, which checks the core with KLayout's and Magic's DRC, matches it to the schematic with Netgen, extracts its capacitance, and simulates the OTA loop bench on the extracted core at tt, ss_cold and ff_hot. Beside it, it routes the controller, runs the pytest tests and then signoff/flomant.toml. The conversion benches run their CAL and sensor conversions as two ngspice processes at once. A deck that two benches share is simulated once a run (benches/simulation.py keeps finished runs by their deck's content in build/runs): the benches of a corner share one CAL conversion, conv_1p5 takes the model bench's block runs for its model agreement row, and the model bench and the sample_charge bench share one SAMPLE charge run. The command benches' simulations take one slot a core (benches/simulation.py). The shorted-electrode case of the design review, the per-clock charge under 30 mismatch samples and the 8 pF conversion at ss_cold and ff_hot do not fit in CI's time on its machine and run by `make short`, `make mismatch` and `make top`.

CI is .ci/run, which installs its packages, calls `make check`, and prints its wall time and the CPU time of every process that make check ran. The machine that CI runs on now simulates the larger decks two to three times slower than the one of the earlier rehearsals (that of commit 1e7823c took 44 minutes there), and the CI of commit a508538, with the 8 pF conversions at every corner, did not finish within CI's 120 minutes. In the rehearsal of commit 2eb8682 each conversion deck took 40 to 60 minutes of CPU. The shorted-electrode benches, the per-clock charge under 30 mismatch samples and the 8 pF conversions at ss_cold and ff_hot therefore run outside CI, and from that rehearsal's CPU times what is left takes about 105 minutes on its eight cores. That estimate was not rehearsed as a whole. It is within CI's limit but far over the 30 minutes that CI aims at, and the design notes record the runs under CI time.

The design notes (in doc/) keep each block's design, its failures and their fixes, and a reading of the conversion waveforms, and the design review keeps the review of the plan.
