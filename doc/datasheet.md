# Flomant capacitance-to-digital converter

Flomant converts the capacitance of a skin-contact or respiration electrode of 0.25 to 8 pF into a floating-point word, a 3-bit exponent n and an 8-bit mantissa m, with Cx = m·ΔC/2^n and ΔC = 50 fF. After calibration against its on-chip 2 pF standard Cs, the reading is within 2.5% of the true capacitance. The IP wakes from power-down in under 5 us, converts and returns to power-down by itself. It is built on SKY130 and works from 1.62 to 1.98 V and 0 to 70 C, with a 1 MHz clock.

The converter is an autoranging dual-slope switched-capacitor interface. During SAMPLE the integrator adds Cx·Vr to C2 (6.4 pF) once a clock, and at each power of two 2^n the comparator checks whether the output has risen by Var. During CONVERT the capacitor pair C1 and C1+ΔC removes ΔC·Vr a clock until the output is back at its reset level, and m counts those clocks. C2 and Vr cancel, so the word depends only on Cx/ΔC.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | controller reset, active low |
| START | in | starts a conversion from IDLE, sampled at a rising CLK edge |
| CAL | in | converts Cs instead of the sensor; sampled at the rising CLK edge after the one that takes START, where BUSY rises |
| CXA | analog | sensor drive plate |
| CXB | analog | sensor sense plate |
| VR, VAR | analog | 0.3 V references |
| EXP[2:0] | out | exponent n |
| MANT[7:0] | out | mantissa m |
| DONE | out | one-clock pulse when the word is valid |
| BUSY | out | high from START to the return to IDLE |
| OVF | out | input above the range |
| UNF | out | input below the range |

Connect the electrode between CXA and CXB. The sense plate CXB may carry up to 10 pF of shunt capacitance to ground, which is the case that every figure below was simulated with. VR and VAR are expected to come from a 0.3 V reference with up to 1 kohm of source resistance and 10 pF of decoupling at the pin.

## Converting

Hold RST_N low for at least one clock after power-up. The controller then sits in IDLE with the analog blocks powered down, the sensor plates parked at VSS and its own clock gated.

To convert, raise START for one clock, and keep CAL low until BUSY is high. The controller leaves IDLE at the next rising edge and runs these states:

| State | Clocks | What happens |
|---|---|---|
| WAKE | 3 | bias, OTA and comparator settle, and VCM is charged |
| RESET | 2 | the integrator is reset and the comparator auto-zeroed |
| SAMPLE | 2^n | one sensor transfer a clock, until the output passes Var at a power of two |
| CONVERT | m | one removal of ΔC·Vr a clock, until the output is back at its reset level |
| DONE | 1 | the word is registered, DONE pulses, and the controller returns to IDLE |

A conversion takes 2 + 2^n + m + 1 clocks from the first RESET clock, and three more for WAKE. Read EXP, MANT, OVF and UNF when DONE is high or at any time afterwards; they hold until the next conversion ends. A START during a conversion is ignored.

The reading in units of ΔC is D = m/2^n. Over 0.25 to 8 pF the exponent runs from 5 down to 0 and m lies between 128 and 255. These special words carry no reading:

| Flags | Word | Meaning |
|---|---|---|
| OVF | n = 0, m = 255 | the input is above about 12.8 pF, or CONVERT reached 511 clocks (for example with a shorted electrode) |
| UNF | n = 7 | no trip within 128 transfers, so the input is below about 0.05 pF |

## Calibrating

The on-chip standard Cs is converted like a sensor when CAL is high at the rising CLK edge at which BUSY rises, one clock after START. Hold CAL high until BUSY is high. Cs is 2 pF, and its exact value is measured at factory test. The sensor's capacitance is then

    Cx = (Dx / Ds) · Cs

where Dx and Ds are the readings m/2^n of the sensor and of Cs. Errors that scale every reading alike (the value of ΔC, the per-clock charge of the convert switches) cancel in the ratio. Convert Cs at least once after each power-up and whenever the supply or temperature has moved. The calibration word is near n = 2 and m = 160. In a CAL conversion the electrode stays parked at VSS, so a shorted electrode does not disturb the calibration.

flomant/calibrate.py holds the arithmetic as a Python reference, with OVF and UNF words refused:

    from flomant.calibrate import Word, capacitance
    cx = capacitance(Word(3, 239), Word(2, 160), 2.0e-12)   # 1.494 pF

## Performance

Each figure names its source. Transistor figures simulate the whole circuit in ngspice with the drawn integrator core extracted (capacitance only), every other analog block as a schematic with estimated wire loads, and the controller cosimulated. Model figures come from flomant/model.py, whose parameters are simulated by the same run at the same corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| calibrated error | 0.25 to 8 pF, worst, noise at 3 sigma, per-clock charge and ΔC at ±3 sigma | 2.56% | 2.20% | 2.67% | 2.5% | model |
| calibrated error | 1.5 pF | 0.42% | 0.00% | 0.98% | 2.5% | extracted |
| calibrated error | 0.3 pF | 0.52% | | | 2.5% | extracted |
| calibrated error | 6 pF | 0.83% | | | 2.5% | extracted |
| calibrated error | 8 pF | 0.62% | 0.97% | 0.80% | 2.5% | extracted |
| code error, uncalibrated | 1.5 pF | 1 | 1.3 | 3.1 counts | 4 counts | extracted |
| code error, uncalibrated | 8 pF | 1 counts | | | 4 counts | extracted |
| model mantissa against transistors | 1.5 pF | 1 | 1 | 1 count | 2 counts | model and extracted |
| model mantissa against transistors | 8 pF | 0 | 2 | 1 counts | 2 counts | model and extracted |
| conversion time | 1.5 pF, first RESET clock to DONE | 250 | 217 | 144 clocks | 270 clocks | extracted |
| conversion time | 0.25 to 8 pF, longest, every part | 284 | 286 | 288 clocks | 320 clocks | model |
| wake-up | power-down release to the first valid conversion clock | 4.08 us | 4.20 us | 3.00 us | 5 us | extracted |
| start-up | after a 10 us supply ramp | 1.42 us | 3.91 us | 0 us | 5 us | extracted |
| active power | analog blocks, 1.5 pF conversion | 200.6 uW | | | 400 uW | extracted |
| power-down current | clock running, controller as transistors | | | 0.34 uA | 1 uA | extracted |
| OTA loop phase margin | worst configuration, 0.25 and 8 pF | 76.0 deg | 76.9 deg | 73.0 deg | 55 deg | extracted |
| preamplifier loop phase margin | auto-zero | 87.8 deg | 70.7 deg | 89.9 deg | 55 deg | schematic |
| comparator offset | mean and 3 sigma of 30 mismatch samples | -0.92 to 1.16 mV | -0.90 to 0.94 mV | -1.12 to 1.64 mV | 2 mV | schematic |
| calibration word | 100 ohm across the electrode | 1 count | | | 4 counts | extracted, outside CI |
| controller | self-checking bench, 73 cases | 0 failures | | | 0 | RTL |
| controller | outputs unknown after reset | 0 | | | 0 | RTL |
| controller | route violations, slack at the slow and fast Liberty corners with a 5% derate | 0, 0.98 ns, 0.32 ns | | | 0, 0 ns, 0 ns | routed |

Extracted means that the integrator core is the drawn layout, extracted with capacitance only, and that the rest of the circuit is as above. The figures come from the CI rehearsal of commit 2eb8682, `bash .ci/run` in a clean clone, with the benches that its time-outs stopped run again by `signoff sim` in the same clone, and the comparator's figures from the CI rehearsal of commit 1e7823c, since which it has not changed. The calibration word with a shorted electrode comes from the stopped CI rehearsal of commit 10bb3a4, and the 8 pF rows at ss_cold and ff_hot and the shorted-electrode row run outside CI (README, Results). The model's error row misses its limit at tt and ff_hot and is listed as unmet.

The noise in the model is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. With noise at three sigma on the nominal part the model's worst error is 1.49%, 1.53% and 1.81% at the three corners.

## Curves

The plots are drawn by `make plots` (flomant/plots.py) from the run folders of a whole `signoff run signoff/flomant.toml`. Those below come from the rehearsal of CI on commit 1e7823c, before the drive-plate latches, and are not drawn again yet.

![Calibrated error against Cx](calibrated_error.png)

Calibrated error against the sensor capacitance at the three corners. The lines are the model, the worst at each capacitance of the nominal part and the parts with the per-clock charge and dC at plus and minus three sigma, with noise placed at three sigma, and the points are the transistor conversions of the nominal circuit at 0.3, 1.5 and 6 pF.

![Integrator output through a 1.5 pF conversion](conversion.png)

The integrator output through the sensor conversion of the 1.5 pF bench at tt, a first conversion after power-up, which starts with the output at its operating-point level. In SAMPLE the output rises by about 75 mV a clock, and the comparator trips at the decision after the eighth transfer (n = 3). In CONVERT it falls about 2.3 mV a clock until it is back at its reset level.

![OTA loop gain](ota_loop_gain.png)

Loop gain and phase of the integrator on the extracted core in each switch configuration, at the corner and sensor with the smallest margin (ff_hot with 0.25 pF).

![Comparator offset](comparator_offset.png)

The comparator's offset after auto-zero over 30 mismatch samples at each corner, with the mean plus and minus three sigma and the 2 mV limit.

![Integrator core layout](integrator.png)

The drawn integrator core, 575 by 114 um.

## Limitations

- Under device mismatch each part's switches and OTA leave a charge of their own on C2 every clock. In CONVERT that charge is common to the sensor's and the standard's conversions, so calibration removes it, as it removes the mismatch of ΔC (0.43% sigma), which scales every reading alike. In SAMPLE the charge acts against Cx·Vr and stays in the calibrated reading in proportion to 1/Cx − 1/Cs. A SAMPLE clock's charge has a sigma of 0.17, 0.14 and 0.28 fC at tt, ss_cold and ff_hot over the model's ten mismatch seeds of clock_charge, which at three sigma is up to 0.8% of reading at 0.25 pF and nothing at 2 pF. With noise and both mismatch terms at three sigma the model's worst calibrated error is 2.56%, 2.20% and 2.67% at tt, ss_cold and ff_hot, and the part with the SAMPLE charge at minus three sigma misses the 2.5% row at 0.25 pF at tt and ff_hot. Whole conversions under five fixed mismatch seeds (make mismatch, on the circuit of the CI rehearsal of d625ffe) read 0.3 pF within 0.77% at tt and 0.42% at ss_cold and 1.5 pF within 0.82% at tt after calibration, with the calibration word within one count of its nominal value. Those seeds do not reach the three-sigma parts of the model.
- VCM comes back to within 2.7, 2.9 and 2.7 mV of its auto-zero snapshot at 1.5, 6 and 8 pF at tt and within 0.4 mV at ss_cold and ff_hot, against one count's 0.4 mV, which moves the end of CONVERT by up to a count or two at every sensor alike.
- The per-clock charge of the convert switches is within 1% of ΔC·Vr at the three corners and within 0.64% at the four crossings of supply, temperature and R and C (make crossings on commit fae2e54). The charge cancels in the calibrated reading.
- The comparator output can fall for a few nanoseconds at a strobe edge in simulation (up to 3 times in a conversion in the rehearsal of 1e7823c, 4 in earlier ones, 2 in the 8 pF conversion at ff_hot in that of 2eb8682), an artefact of the solver's time step with the register's inputs idle. The controller samples the output 0.4 us later.
- The figures come from the extracted integrator core with capacitance only. The other blocks are schematics with estimated wire loads.
