# Design notes

These notes keep what each block's first cut taught, with every failure, its cause and its fix. Figures come from the runs that each section names. Outside the integrator layout section, every figure is from the schematic with the estimated wire loads that the drawn core has since replaced, and none of those runs was repeated without them.

## Whole circuit

The whole circuit is spice/flomant.spice with the controller cosimulated in ngspice. The readings below come from a copy of the conv_1p5 deck at tt that also wrote its waveforms (the run of `make sim`, with the same deck and options). It converts Cs (the CAL conversion) from a 3.1 us START, then the 1.5 pF sensor from a START at 180 us (200 us in the committed deck).

| Event | CAL conversion | Sensor conversion |
|---|---|---|
| power-down released (WAKE) | 5.0 us | 181.0 us |
| auto-zero opens, early P2 of the last RESET clock | 9.54 us | 185.54 us |
| first SAMPLE clock | 10 us | 186 us |
| first CONVERT clock | 14 us (n = 2) | 194 us (n = 3) |
| DONE | 178 us, m = 164 | 442 us, m = 248 |
| integrator output range | 0.41 to 1.07 V | 0.48 to 1.14 V |
| VCM over the conversion | 0.625 to 0.685 V | 0.505 to 0.570 V |

At each clock edge P2 falls 24 ns after CLK and P1 rises 18.5 ns later, and the strobe rises 53 ns after P2. In SAMPLE the strobed output climbs 72 to 75 mV a clock for the sensor, of which 7 mV is VCM following the charge that the precharges push into it. The comparator output goes high after the eighth sample, the controller moves to CONVERT, and the first CONVERT clock returns the unused precharge (the output falls 12 mV and VCM 6.5 mV). The output then falls 2.4 mV a clock, and VCM 0.22 mV a clock, until the comparator drops at clock 441 with the output at 507.7 mV against 509.9 to 512.4 mV at the auto-zero snapshot. VCM ends within 1.05 mV of its snapshot value (vcm_return_mv).

In this run VCM idled at 1.73 V, because the hold switch leaked towards the divider tap, which sat at VDD in IDLE, and the three WAKE clocks brought it only to 0.626 V before the CAL conversion. VCM now rests at 0 V in IDLE and reaches its held level in WAKE from there (see the bias section), so every conversion starts from the same VCM (vcm_wake_cal_v and vcm_wake_v in the conversion benches).

The table and the two paragraphs above describe the first whole circuit, before the t-n dummy, the new Ct/Ca, the 0 V idle level and the drawn core.

With the drawn core but before the sense-plate dummies, the CI rehearsal of commit 228f2e4 (`bash .ci/run` in a clean clone) gave these words. The README gives the present ones.

| Bench and corner | CAL word (ideal 160) | Sensor word | Ideal | Clocks | Calibrated error |
|---|---|---|---|---|---|
| conv_1p5, tt | n = 2, m = 161 | n = 3, m = 237 | 240 | 248 | 1.86% |
| conv_1p5, ss_cold | n = 2, m = 162 | n = 3, m = 206 | 207.3 | 217 | 1.85% |
| conv_1p5, ff_hot | n = 2, m = 160 | n = 2, m = 137 | 140.1 | 144 | 2.22% |
| conv_0p3, tt | n = 2, m = 161 | n = 5, m = 184 | 192 | 219 | 4.76% |
| conv_6p0, tt | n = 2, m = 161 | n = 1, m = 237 | 240 | 242 | 1.86% |
| conv_8p0, tt | | n = 0, m = 157 | 160 | 161 | |
| cal_short, tt | n = 2, m = 161 | | | | |

In the CI rehearsal of commit 228f2e4 every sensor word read 1 to 3 counts low and the 0.3 pF word 8 counts low (4.76%), while the calibration word read 0 to 2 counts high. The cause was the charge that each SAMPLE clock left on the sense plate, which the fix below removed. With it, `signoff sim signoff/flomant.toml conv_0p3 --corner tt` read the 0.3 pF sensor as 192 against 192 and Cs as 162 against 160 (1.24%), and conv_1p5 at tt read 239 against 240 and Cs 162 (1.65%). Those two runs had the first sizes of the fix (a 0.65 um dummy on cxb-vcm and a 2 um dummy on csb-s) and a 20 ns step limit. In the CI rehearsal of commit 725a2b3, with the final sizes, the Cs trim plate and Ct/Ca = 1.011, the calibrated error is 0.52% at 0.3 pF, 0.42, 0.76 and 0.88% at 1.5 pF and 1.25% at 6 pF, and the calibration word reads 159 to 161. Cs now reads high and the sensor reads right. The drawn core adds 19.6 fF of wiring across Cs (1.0% of it, see the layout section), which a standard of 40 units does not count, and that alone moves the calibration word about 1.6 counts up. Cs is now 39 units and a 3.75 um trim plate (30.4 fF), so with its extracted wiring (19.5 fF) it is 40 units again.

### Drive plates

Each drive plate (CXA, and csa for Cs) moves between VR and VSS through two gates of spice/swdrv.spice, which take the late P1 and P2, so the sense plate's switches on the early phases have opened before the drive plate moves. The plate goes to VR in the P2 of the last RESET clock and of every SAMPLE clock, and to VSS in each P1 in between, which is the transfer. The controller keeps the precharge enable high through the first CONVERT clock. The plate holds VR through that clock's P1 and returns to VSS as its P2 starts, so the unused last precharge is returned while s sits on VCM and C4 refreshes, with the whole phase to settle, as a precharge has.

The enables change at the rising clock edge, about 24 ns before the previous P2 ends. Each precharge enable therefore passes a latch that sets only in P1 and clears as soon as the enable falls, so a plate never reaches VR in the tail of the P2 before its own clock. A copy of conv that follows it from the first CONVERT P1 selects the CONVERT phases, so the tail of the last SAMPLE P2 still precharges.

### Failures and fixes

- The first whole-circuit run read Cs 3.75% low (m = 154) and the sensor right (m = 239), so the calibrated error was 3.46%. C3 sampled the output against VCM in every P1, so VCM rose by C3·dVout/CVCM (2.2 mV for Cs) during the transfer. The sense plate and its 10 pF shunt carried that step onto C2, which read the sensor about 4% high and Cs 0.7% high. Two fixes failed. With C3 sampled against its own held copy of VCM, charged only in WAKE, the P2 output sat 68 mV above the P1 output, CM pumped that difference onto C2 every clock and cancelled the CONVERT removal, so no conversion ended. With C3 across the summing node and the output in P1, C3 carried the OTA's P2 input error onto C2 every clock, and the 8 pF word fell to 147. C3 now samples against v3, a 20 pF copy of VCM that rejoins VCM in every P2, so VCM no longer moves in P1.
- At ss_cold and ff_hot the sensor conversion of conv_1p5 never started. The bench's second START pulse fell exactly at a rising clock edge, 1 us after the edge where the controller returned to IDLE, so the controller saw it at tt only. START now rises 0.1 us after a clock edge and stays high for 1 us, as the first pulse does, and the sensor conversion starts at 200 us (185 us until the mismatch run below showed a longer calibration word).
- The auto-zero latch was set half a clock early. az_last rises at the clock edge that ends the previous P2, a few ns before p2e falls, so az_last AND p2e pulsed and set the latch at the start of the last RESET clock. The comparator then stored the output before the integrator reset was released, and the CAL word read 4 counts high. The set input is now also gated by the inverted clock.
- The C1 pair's right plates were switched between VCM and the summing node every CONVERT clock. In a scratch integrator step deck outside the repository (a block-level transient driven by ideal phase sources) the CONVERT step was 2.40 mV against 2.26 mV, and halving those four switches took 0.12 mV off the error. The plates now stay on the summing node through CONVERT, since the summing node itself sits on VCM in P2. With this and the auto-zero fault both present the 8 pF word read 155; with both fixed it reads 163.
- The 0.3 pF calibrated error rose from 0.92% to 4.76% between the first whole circuit and the drawn core. benches/sample_charge.sp measures the charge that a SAMPLE clock leaves on C2 beside the transfer, with the sensor's drive plate parked at VSS so that only the sense plate, its 10 pF shunt and their switches act. At tt it was -3.27 fC a clock, -3.6% of a 0.3 pF sensor's Cx·Vr, which reads the word 7 counts low over 32 transfers. Scratch copies of that deck with one switch changed at a time split it up. cxb-s forms its channel from s when it closes, so its whole channel charge (about 5.5 fC at 4 um) comes from C2. cxb-vcm leaves about a third of its channel on the sense plate when it opens (the plate stood 175 uV below VCM, -1.8 fC). The summing node ends P1 51 to 80 uV above VCM, and the shunt turns the difference between that level and the plate's release level into charge on C2. The first whole circuit read 0.3 pF within 0.92% with the same sense-plate switches, so a part that changed since had been offsetting them. The t-n dummy, which moves the summing node's P1 level, is the likely one, but the old level was not measured. The fix: cxb-s and csb-s have dummies on s, cxb-vcm is halved to 2 um with a dummy on the plate, and the dummy's width sets the plate's release level to the summing node's P1 level. Measured with the deck's variants at tt (qsample_fc):

| cxb-s, dummy on s | cxb-vcm, dummy on the plate | Charge a SAMPLE clock |
|---|---|---|
| 4 um, none | 4 um, none | -3.27 fC |
| 4 um, none | 4 um, 2 um | -6.03 fC |
| 4 um, 2 um | 4 um, 2 um | -3.25 fC |
| 2 um, 1 um | 2 um, 1 um | -1.52 fC |
| 4 um, 4 um | 4 um, 1.3 um | +0.49 fC |
| 4 um, 4 um | 2 um, none | +1.26 fC |
| 4 um, 4 um | 2 um, 0.65 um | +0.33 fC |
| 2 um, 2 um | 2 um, 0.65 um | +0.36 fC |
| 4 um, 4 um | 2 um, 0.9 um | +0.01 fC |
| 4 um, 4 um | 2 um, 1.0 um | -0.04 fC |

With 0.9 um, on the core of that time, `signoff sim signoff/flomant.toml sample_charge --corner tt,ss_cold,ff_hot` gives +0.01, +0.23 and +0.10 fC (0.01, 0.26 and 0.12% of the 0.3 pF Cx·Vr). The architecture's error budget gives the per-clock charge 0.2% at 0.25 pF (0.15 fC), which ss_cold exceeds by 0.08 fC. Cs's plate with a full 2 um dummy on csb-s returned +1.2 fC a clock too much (0.20% of Cs·Vr); 1.2 um gives +0.16 fC and 1.5 um +0.56 fC at tt, so it is 1.2 um. Both figures are project rows at every corner (sample_charge_sensor and sample_charge_standard, within 0.5%).

- CM's switch and the quieter OTA moved the P1 summing-node level, and on the redrawn core the 0.9 um dummy left -0.47%, -0.06% and -0.47% of the 0.3 pF Cx·Vr a SAMPLE clock at tt, ss_cold and ff_hot, close to the -0.5% row. In clock_charge at tt the dummy moves the SAMPLE clock's charge by -1.3 fC for each um (+0.08, -0.18 and -0.46 fC at 0.7, 0.9 and 1.1 um on the schematic). A 0.77 um dummy gives -0.37%, +0.06% and -0.23% (`signoff sim signoff/flomant.toml model --corner tt,ss_cold,ff_hot` in a scratch clone).
- sample_charge and core_charge carried typed copies of the sensor and Cs switches, so their per-clock charge rows never saw the design's own switches, and a 9 um dummy on cxb-vcm moved the 1.5 pF word from 240 to 233 while those rows stayed met. The switches are now one subcircuit of the top level, plate_switches in spice/flomant.spice, which the top level, both charge decks and the power-down bench's block copy instantiate. With it, sample_charge at tt reads +0.046 fC as before, and the planted fault tests/faults/sense_dummy_width.patch reads -11.2 fC (-12.4% of a 0.3 pF sensor's Cx·Vr) and fails sample_charge_sensor (`signoff sim benches/crossings.toml sample_charge --corner tt` on commit 583acdf, with and without the patch).
- An 8 pF electrode read 2.50% low after calibration at tt and 2.57% low at ff_hot (n = 0, m = 156 and 182, CAL n = 2, m = 160 at both; `signoff sim signoff/flomant.toml conv_8p0 --corner tt,ff_hot` on commit 43dd3d0, with the sensor deck lengthened to 215 us for ff_hot, whose word ends later). VCM came back 5.8 and 6.4 mV off its snapshot. Two edges moved VCM once a conversion by a charge that scales with Cx, which at n = 0 falls on a single transfer, while Cs at n = 2 spreads its own over four. pre_s rose at the edge that starts the last RESET clock while the previous P2 still held the sense plate on VCM, so the drive plate went part way to VR in that P2's last 24 ns and charged VCM and v3, and v3 was then cut off above VCM before the snapshot. The unused last precharge was returned at the edge that starts CONVERT, because cxa-vss closed with the enable and not with a phase, and C4 stored the amplifier's input while VCM was still falling. Before commit 43dd3d0 the conversion benches drove the enables straight from the cosimulation's bridges, and with that drive the 8 pF word read 157 at tt (CI rehearsal of 1e7823c), 1.9% low against the CAL word of 160, and no bench converted Cs beside 8 pF. Commit 43dd3d0 drove each enable through a kit buf_1 and the clock through a clkbuf_4, which showed the fault. Three attempts in scratch clones of commit 0a2f80f (conv_8p0 at tt, m = 157 and vcm_return_mv 3.11 mV as built) returned the plate in the first CONVERT P2 from the controller (m = 159, 3.12 mV), from the drivers alone (159, 3.13 mV), and from the controller with a latch on the precharge enable (159, 0.16 mV). The last is built (Drive plates above). With the kit cells, runs of conv_8p0 and conv_1p5 by `signoff sim` on the circuit of commit 99988e8 then read the 8 pF error as 1.25%, 0.97% and 0.97% at tt, ss_cold and ff_hot (m = 158, 136 and 185 against CAL words of 160, 159 and 160), and vcm_return_mv as 2.7, 0.3 and 3.3 mV at 8 pF and 2.7 mV at 1.5 pF at tt, so what is left of it no longer grows with the sensor. CI now takes the enables from the bridges again (CI time, The 8 pF rows on a slower machine), and in its rehearsal of commit 2eb8682 the 8 pF error is 0.62%, 0.97% and 0.80% at tt, ss_cold and ff_hot.
- With the drive-plate latches the conversion decks' operating point at tt no longer converged within ngspice's default 100 iterations, and the dynamic gmin stepping that followed failed before true gmin stepping found it. Every latch has one state at the operating point, so the limit was the cause. The decks now allow 500 iterations, with which the operating point converges at the first attempt.

## Integrator and OTA

The integrator core (spice/integrator.spice) is the two-stage Miller OTA (spice/ota.spice), the capacitor array (spice/caparray.spice) and transmission-gate switches. The OTA's non-inverting input sits on VCM. C4 (2 pF) stays in series between the summing node s and the OTA input, and it stores the OTA's input error in every P2. C3 (1 pF) samples the output in P1 against v3, a 20 pF copy of VCM that rejoins VCM in every P2, and closes the P2 loop. CM (200 fF) joins the output to s through its own switch from the end of P2 to just before the end of P1, so it adds to C2 as integration capacitance (6.6 pF in all) and holds the loop closed in the gap before P1 (see Offset charge through CM below).

| Device | Type | W/L (um) | Current |
|---|---|---|---|
| bias diode | pfet_01v8 | 4/1 | 10 uA |
| tail | pfet_01v8 | 12/1 | 30 uA |
| input pair | pfet_01v8_lvt | 48/1.4 | 15 uA each |
| mirror load | nfet_01v8 | 16/2 | 15 uA each |
| second-stage driver | nfet_01v8 | 24/0.8 | about 48 uA |
| second-stage source | pfet_01v8 | 24/1 | about 48 uA |
| Cc | cap_mim_m3_1 | 27.24/27.24 | 1.5 pF |
| Rz | res_high_po_0p69 | l = 7 | about 3.3 kohm |

A capacitor unit is one cap_mim_m3_1 of 4.85 x 4.85 um (50.0 fF at tt). C2, C1, C1+dC and Cs are one instance per unit. C3, C4 and CM are single instances. The top plate faces the sensitive node, and each group carries a 15% bottom-plate estimate on its other plate.

The loop margins below come from the ota_loop bench of the CI rehearsal of commit d625ffe, on the extracted core with CM's switch and the quieter OTA, at cx = 0.25 pF and 8 pF. The bench feeds the OTA's bias input from a 10 uA sink, so the corner shift of the real bias is not included.

| Configuration | tt | ss_cold | ff_hot |
|---|---|---|---|
| RESET, margin and unity-gain frequency | 82.0 deg, 16.8 MHz | 87.9 deg, 16.4 MHz | 75.6 deg, 16.7 MHz |
| SAMPLE, 0.25 pF | 76.0 deg, 6.1 MHz | 76.9 deg, 6.2 MHz | 75.1 deg, 5.7 MHz |
| SAMPLE, 8 pF | 80.8 deg, 4.3 MHz | 81.7 deg, 4.5 MHz | 80.2 deg, 4.0 MHz |
| CONVERT | 77.6 deg, 13.4 MHz | 81.6 deg, 12.9 MHz | 73.0 deg, 13.5 MHz |
| hold (P2), CM's switch open | 89.1 deg, 5.8 MHz | 91.5 deg, 5.5 MHz | 86.6 deg, 5.9 MHz |
| OTA gain at 0.5 V and 1.2 V output | 75.3 and 76.4 dB | 75.1 and 74.8 dB | 75.1 and 76.5 dB |

### Failures and fixes

- The first OTA (20 uA tail, 16/0.5 pair, 2 pF Cc) reached only 8.4 MHz and 58 to 63 dB, because the pair sat in moderate inversion. The tail is now 30 uA with a 24/0.7 pair and 1.5 pF, and the driver is 24/0.8 instead of 12/0.5, which gives 15 MHz and 67 to 70 dB.
- With a 2/2 um mirror load the first-stage output sat tens of mV away from the mirror diode, and the OTA had 8.4 mV of systematic offset. The output then moved by that offset after C3 closed the loop in P2, and was still settling 50 ns into P2. The mirror now has the driver's current density, which leaves 0.55 mV. A 15/2 mirror did the same but cost about 3 degrees at ff_hot, so it is 8/1.
- Under mismatch the old OTA's offset had a sigma of 3.55 mV (40 DC mismatch samples of a scratch deck at tt), and its flicker noise set most of the model's noise. The input pair (now 48/1.4) and the mirror (now 16/2) have four times their gate area at the same W/L, which gives 1.75 mV and half the input noise density at 1 and 10 kHz. The systematic offset rose from 0.55 to 0.72 mV, and the extracted core's worst margin fell from 77.9 to 73.0 degrees.
- The RESET margin at ff_hot was 62 degrees with a 1.9 kohm Rz. Rz is now 3.3 kohm, which gives 70.7 degrees.
- In a scratch integrator step deck outside the repository, driven by ideal phase sources, the s-q switch at wn = 4, wp = 8 left about -0.4 mV a clock on C2 from its own charge. It is wn = 2, wp = 4 now, which still settles an 8 pF sensor to 0.1% at ss_cold.
- With CM as one 50 fF unit the output drifted about three times more in P2. CM is 200 fF now.
- In the same deck, charge from the s-q switch and the sense-plate switches left about -0.14 mV a clock on C2 (0.06 count). It does not depend on the signal, so it is an offset of the sample phase that calibration against Cs removes only in part. It is about 1% of the 0.3 pF sample step.
- Every CONVERT clock removed 4.4% less than dC·Vr (step_pct 95.6 in core_charge at tt), which set the 3% high words. With the C1 pair held still, C2 gained 4.0% of dC·Vr a clock and VCM rose 10 uV a clock. Each switch was replaced in turn by an ideal switch in a scratch copy of that bench. The shares on C2 at tt were -8.3% (s-q), +7.9% (s-vcm), +3.9% (t-n), +0.8% (t-v3) and -0.2% (v3-vcm), so s-q and s-vcm nearly cancel and t-n sets the error (2.8% at ss_cold, 4.2% at ff_hot). The charge that t-n leaves on n shifts the P1 summing node (0.15 mV above VCM at tt), and every capacitor on s then carries that step from C2 into VCM each clock. t-n now has a dummy on n (nfet 0.42, lvt pfet 0.5) whose gates are the switch's enable and its local complement. A 0.5 um switch with that dummy gave -2.6%, because the smallest dummy takes more charge than a 0.5 um switch leaves on n. The switch width was then set in four recorded attempts, each with `signoff sim signoff/flomant.toml core_charge --corner tt,ss_cold,ff_hot` (qc2_pct at tt, ss_cold and ff_hot):

| t-n width | Core | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.84 um | schematic with the old wire loads (scratch copy) | -0.09% | +0.46% | -0.42% |
| 0.84 um | schematic without wire loads | -0.32% | +0.45% | -1.18% |
| 0.9 um | schematic without wire loads (`--schematic`) | +0.02% | +0.71% | -0.66% |
| 0.9 um | drawn and extracted | -2.15% | -1.14% | -3.78% |
| 1.2 um | drawn and extracted | -0.34% | +0.32% | -1.15% |
| 1.3 um | drawn and extracted | +0.42% | +0.82% | -0.34% |

The drawn core's wiring on n (27 fF) and s (47 fF) takes about 2% of dC·Vr more from C2 each clock than the schematic did, so the switch is 1.3 um wide, the width at which the extracted core holds the charge within 1% of dC·Vr at every corner. The per-clock charge into VCM is then +0.64, +1.07 and -0.49% of dC·Vr.
- The P2 output sits out_p2 - out_p1 above the P1 output (0.8 mV at tt), which contains the OTA offset, and CM carried CM times that difference between VCM and C2 every clock. Under mismatch this was the largest per-clock charge, so CM now has its own switch (next section).

### Offset charge through CM

C3 holds the output across the phases, and the P2 loop closes through C3 onto the OTA input, so the P2 output sits one OTA offset away from the P1 output. With CM tied from s to the output, CM's plate on s was charged from VCM in every P2 at the P2 output level, and the next P1 moved the difference, CM times the offset, onto C2. The same charge reached C2 in every SAMPLE and every CONVERT clock, so calibration removed only the CONVERT part. A SAMPLE clock's charge acts against Cx·Vr and weighs most at 0.25 pF.

A reading of the core over clocks 7 and 8 of benches/clock_charge.sp in CONVERT with the C1 pair held still, at tt under mismatch seed 4, shows it. These were copies of the deck writing their nodes, with the settings of its signoff run, outside the repository. On the circuit of commit 1191463 the output sat 11.50 mV below VCM at the end of P1 and 18.21 mV below it in P2, so the P2 output was 6.7 mV below the P1 output. C2 lost 0.98 fC a clock (-73.21 to -74.19 fC at mid-P2), and VCM fell 16 uV a clock. With CM's switch and the quieter OTA (schematic) the P2 output sits 1.85 mV above the P1 output, CM's plate m stays at 0.56 mV above VCM through P2, where it was left at the end of P1, and C2 gains 0.25 fC a clock, the switches' own charge in that seed.

CM's plate m now joins s through a minimum transmission gate (xsm) whose gate is p1a, a buffered copy of the non-overlap generator's P1 set gate. p1a rises after the late P2 has fallen and falls a few gate delays before the early P1 falls. Both edges of xsm then fall where s is on C2 (the end of P1) or floating after s-vcm has opened (the gap before P1), never while s sits on VCM. CM therefore returns in each P1 exactly the charge it held at the end of the previous one, and xsm's own channel charge leaves and returns through the same node, so xsm needs no dummy. In the gap after P1 the OTA runs open for about 10 ns with every capacitor on the output floating on its far side, so its excursion moves no charge, and the P2 loop settles before the strobe.

The first version opened xsm with the late P1, after s-q had opened. s then floated with CM on it for about 7 ns, and CM kept a share of the charge that the opening s-q and sense-plate switches put on s, which would otherwise have gone to VCM. The SAMPLE clock's charge rose to -2.3 fC at tt on the schematic. Opening xsm before s-q removed it.

The per-clock charge on C2 is measured by benches/clock_charge.sp: one core with its bias, phases, drivers and plate switches, three RESET clocks, then one measured clock of SAMPLE with the drive plate parked and one of CONVERT with the C1 pair held still. Its output is only good to reltol of its level, about 50 uV at reltol = 1e-4, which is 0.3 fC on C2 and scattered the clock-by-clock charge by that much, so the deck runs at reltol = 1e-5, where successive clocks agree within 0.01 fC. Under five fixed mismatch seeds at tt on the schematic (`signoff sim signoff/flomant.toml clock_charge --corner tt --schematic --samples 5`, with the deck's ports set back for the old core in a scratch clone of commit 1191463):

| Core | SAMPLE sigma | CONVERT sigma |
|---|---|---|
| CM tied to s (commit 1191463) | 0.70 fC | 0.72 fC |
| CM switch, old OTA | 0.21 fC | 0.05 fC |
| CM switch, quieter OTA | 0.28 fC | 0.05 fC |

The switch removes the offset's charge from CONVERT. SAMPLE keeps a random part of about 0.2 fC, because the sense plate and its 10 pF shunt sit on s in P1 and carry 11.5 pF times any error of the P1 summing-node level onto C2, where CONVERT's C1 pair carries only 1 pF times it. That level is VCM plus the change of C4's voltage between P2 and P1, which is set by the charge that t-n leaves on the OTA input island when it opens (-131 uV at tt on the schematic, -121 uV in seed 4). In seed 4 that level sits 9.5 uV closer to VCM than in the nominal circuit, which accounts for 0.11 fC of the seed's 0.16 fC difference in the SAMPLE clock's charge. A C4 of 4 pF, tried on the schematic to halve the sense plate's share of it, gave about -200 fC a clock under the same seeds. The section on the SAMPLE clock's random charge below splits the random part and gives the cause of that failure.

On the final circuit, with the redrawn core and the sense plate's 0.77 um dummy, 30 mismatch samples at each corner give (CI rehearsal of commit d625ffe, the same figures as `signoff sim signoff/flomant.toml clock_charge --corner tt,ss_cold,ff_hot` in a scratch clone before it):

| Corner | SAMPLE mean and sigma | SAMPLE, mean and three sigma (limit 2% of dC·Vr) | CONVERT mean and sigma | CONVERT, mean and three sigma |
|---|---|---|---|---|
| tt | -0.03 fC, 0.16 fC | -3.45 to +3.09% | 0.00 fC, 0.04 fC | -0.85 to +0.82% |
| ss_cold | +0.27 fC, 0.17 fC | -1.34 to +4.39% | +0.06 fC, 0.04 fC | -0.38 to +1.11% |
| ff_hot | -0.04 fC, 0.24 fC | -5.83 to +5.24% | -0.05 fC, 0.06 fC | -1.87 to +1.11% |

The CONVERT row holds at every corner and the SAMPLE row does not, so it is listed in signoff/pending.

### The SAMPLE clock's random charge

Copies of clock_charge's decks at ff_hot on the extracted core, for the nominal part and the first ten mismatch seeds, were run outside the repository with the summing node s, VCM, the sense plate, n, t and the output written (commit 2fa7f69, the decks of `signoff sim signoff/flomant.toml clock_charge --corner ff_hot --samples 10`, which read a SAMPLE sigma of 0.277 fC). In the measured SAMPLE clock, δ is s less VCM at the end of P1 and ε the sense plate less VCM just after cxb-vcm opens:

| Figure over the ten seeds | Mean | Sigma |
|---|---|---|
| charge of the SAMPLE clock on C2 | -0.09 fC | 0.277 fC |
| δ, the summing node's P1 level | 56 uV | 17.6 uV |
| ε, the plate's release level | 45 uV | 3.7 uV |
| n, change from P2 to P1 | -2 uV | under 1 uV |

A least-squares fit over the seeds gives the charge as 15.6 pF times δ less 2.3 pF times ε, with 0.067 fC of sigma left over, and the charge follows δ with a correlation of 0.98. The OTA holds n at the same level in both phases, so δ is the change of C4's voltage between P2 and P1, which the charge that t-n leaves on the OTA-input island sets (σ about 35 aC, C4 times δ's sigma). Every capacitor on s carries δ onto C2 in P1: C4, the sense plate with its 10 pF shunt (11.55 pF), the C1 pair, CM and the wiring, 15.6 pF in all. A CONVERT clock has only C4 and the C1 pair on s, which is why its sigma is a quarter of SAMPLE's. The SAMPLE charge of a part is then about the t-n island's random charge times (1 + 11.55 pF/C4) plus the 0.067 fC from the other switches.

Attempts on the nominal part and the same ten seeds at ff_hot, outside the repository:

| Change | Core | SAMPLE mean | SAMPLE sigma | CONVERT sigma |
|---|---|---|---|---|
| as built | extracted | -0.09 fC | 0.277 fC | 0.072 fC |
| C4 and C3 doubled, ideal capacitors beside the drawn ones | extracted | -0.44 fC | 0.180 fC | 0.066 fC |
| C4 and C3 tripled, the same way | extracted | -0.50 fC | 0.155 fC | 0.064 fC |
| as built | schematic | +0.88 fC | 0.374 fC | 0.064 fC |
| t-n an nfet alone, 1.3 um, with a 0.42 um nfet dummy | schematic | +0.69 fC | 0.266 fC | 0.064 fC |
| t-n an nfet alone, 0.84 um, with a 0.42 um nfet dummy | schematic | -1.98 fC | 0.271 fC | 0.064 fC |

C4 doubled without C3 gave -28 fC a clock on the nominal part and -136 fC on average over the seeds, as the 4 pF C4 on the schematic had. The written nodes show why: to hold n in P2 the output must move by C4/C3 times the distance of the P1 summing node from VCM, and from the power-up state the RESET clocks left s 188 mV below VCM, so the output sat at 19 mV in the P2 of each RESET clock, n stayed 91 mV above VCM and C4 never stored the offset. With C3 scaled alike the loop works.

No size of C4 meets the row on its own: as C4 grows, δ's share tends to the island's own random charge (about 0.035 fC), and with the 0.067 fC from the other switches the sigma stays above about 0.076 fC at ff_hot, three sigma 1.8% of dC·Vr before the mean. A larger C4 with C3 scaled, an nfet-only t-n and smaller random charge on the sense-plate switches together might meet it. None of these was built, since each redraws the core and moves the CONVERT and SAMPLE balances that core_charge, sample_charge and the plate dummy hold at every corner. A slower opening of t-n, during which the P2 loop still holds n through the switch, was expected to send more of its channel to t and C3, which rejoin v3 in P1. In the same copies of the extracted decks at ff_hot, with t-n's gate driven by a source of its own whose falling edge lasts 2, 40 or 80 ns and ends where p2e falls, the SAMPLE sigma was 0.264, 0.404 and 0.474 fC (means +0.94, +0.49 and -0.85 fC, CONVERT sigma 0.073, 0.059 and 0.065 fC), so a slower edge adds random charge instead, and that lever is closed.

### The charge benches' waveforms

Copies of the core_charge and sample_charge decks of commit 725a2b3 at tt (`signoff sim signoff/flomant.toml core_charge sample_charge --corner tt`, each with a `write` of its nodes added after `run`, outside the repository) were read over one clock, from mid-P2 of clock 17 (core_charge) and clock 13 (sample_charge).

- core_charge, C1 pair held still: when s-vcm opens the summing node steps 0.66 mV down, and when P1 starts it overshoots 0.67 mV up and settles within 50 ns to 65 uV above VCM. C2 loses 0.53 fC during P1 and gains 0.65 fC as s-q opens, when the summing node steps 0.54 mV down and returns to VCM within 50 ns of P2. The clock ends with +0.09 fC on C2. The output sits 9.3 mV below VCM in P2 and 0.26 mV lower in P1.
- core_charge, pair toggling: the output falls 2.240 mV a clock at mid-P2 (-38.63, -40.87, -43.11 and -45.35 mV against VCM over clocks 16 to 19), 98.5% of dC·Vr/(C2 + CM). Within a clock it falls in P1 and comes back 0.3 mV in P2.
- sample_charge, drive plate parked: the sense plate leaves VCM at +54 uV when cxb-vcm opens, follows the summing node in P1 (+63.7 against +63.4 uV at the end of P1), and is pulled 0.35 mV down when cxb-s opens, from where cxb-vcm brings it back within 50 ns of P2. C2 loses 0.50 fC during P1 and gains 0.65 fC as s-q opens. That clock ends at +0.15 fC; the bench's eight-clock average is +0.01 fC.
- sample_charge, 0.3 pF sensor transferring: C2 gains 86.1 fC a clock (276.4 to 965.5 fC over clocks 6 to 14) for a Cx·Vr of 90 fC, and VCM rises 1.44 mV a clock, the 90 fC that each precharge pushes into it over about 62 pF.

## Comparator

The comparator (spice/comparator.spice) is an auto-zeroed PMOS preamplifier with resistor loads and a gain near 30, a second resistor-loaded stage with a gain near 8, a StrongARM latch and an output register. The input side holds Ca (25 units of 22 fF and a 3 fF trim plate) from the integrator output and Ct (25 units) whose bottom plate moves from VAR to ground at the first SAMPLE clock, so Ct/Ca = 0.994 and the threshold sits 298 mV above the auto-zero level. A matched reference capacitor on the other input makes both NMOS auto-zero switches see the same load. The output register listens to the latch only while `settled`, a copy of the strobe delayed by three slow inverters, is high, which is about 4.6 ns into evaluation at tt.

Ct/Ca is set from the sample trip that the trip bench measures on the whole circuit: a 0.25 pF sensor adds about 5 counts a clock, and the trip is interpolated between strobes from the preamplifier's differential output. The trip must lie between 120 and 128 counts. Above 128 a sensor at the top of an exponent band converts at the next exponent and is normalised, and under 120 the 1.5 pF sensor (120 counts at n = 2 at tt) trips one exponent early.

| Ct/Ca | Core | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1.16 | schematic with wire loads | 142.9 | 141.9 | 145.0 |
| 1.0 | schematic with wire loads | 123.3 | | |
| 1.0 | drawn, t-n without dummy | 128.3 | | |
| 0.96 | drawn, t-n without dummy | 123.2 | | |
| 0.971 | drawn, t-n 0.9 um with dummy | 126.8 | 124.0 | 128.5 |
| 0.96 | drawn, t-n 1.3 um with dummy | 122.4 | 120.3 | 123.1 |
| 0.977 | drawn, t-n 1.3 um with dummy | 124.5 | 122.4 | 125.2 |
| 0.977 | drawn, sense-plate switches with dummies (CI rehearsal of bc30b0f) | 120.0 | 119.1 | 120.5 |
| 1.011 | drawn, sense-plate switches with dummies | 124.2 | 123.2 | 124.7 |
| 1.011 | drawn, CM's switch and the quieter OTA (CI rehearsal of d964c51) | 124.6 | 125.1 | 124.4 |
| 0.994 | drawn, CM's switch and the quieter OTA | 122.6 | 122.9 | 122.5 |

Each trip comes from `signoff sim signoff/flomant.toml trip --corner CORNER`, the last row from `signoff sim benches/crossings.toml trip comp_offset --corner tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc --samples 0` on commit d964c51 with the new comparator, which also gave 122.9, 124.4, 127.0 and 121.7 counts at the four crossings (see Crossings). The trip moves with the per-clock charge, because that charge is part of every SAMPLE step, so Ct/Ca was set again after each change to the t-n switch and after the sense plates' switch charge was cancelled.

| Figure at tt | Value | Run |
|---|---|---|
| auto-zero loop margin | 87.9 deg at 6.2 MHz, 27.6 dB loop gain | `preamp_loop --corner tt` |
| offset, no mismatch | -0.014 mV | `comp_offset --corner tt --samples 0` |
| threshold error against 0.9942 Var | +0.27 mV (Ct/Ca = 0.994; +0.17 mV against 1.0112 Var at Ct/Ca = 1.011) | same |
| drift of the held levels over 320 us | 0.011 mV | same |
| decision time, strobe to output | 7.2 ns (1.39 ns before the register waited for `settled`) | same |
| offset, 3 sigma of 30 mismatch samples | -1.23 mV (tt), -1.12 mV (ss_cold), -1.67 mV (ff_hot) | `comp_offset --corner CORNER` |

### Failures and fixes

- The first-stage pair was a regular pfet_01v8. Its source-gate voltage near 1.1 V at 5 uA, with the body at VDD, left the tail only 0.19 V at tt, so it would have left saturation at ss_cold. Both preamplifier pairs are now pfet_01v8_lvt, which moves the tails to 0.6 to 0.7 V.
- With the lvt pair at L = 0.5 um its output conductance was larger than the 360 kohm load, and the loop gain fell to 21 dB. The pair is now 30/1.5 um.
- The review of the first whole circuit saw cmp fall to 0 V for 3 to 11 ns at the strobe in about one CONVERT clock in fifteen. The register was a NOR latch that followed the latch outputs from the first moment of evaluation, when both outputs rise together, so it now listens only once `settled` has risen. The falls stayed (cmp_falls of 10 to 14 in conv_1p5 and conv_8p0 at tt). Two copies of the same scratch deck (a 1.5 pF sensor for 100 us on the drawn core, counting falls with the conversion benches' own code) separate the cause. With ngspice's default truncation tolerance the count is 0 in CONVERT, over 88,480 time points. With `set xtrtol=7`, which every bench uses to halve the run time, it is 2, over 45,546 points. In that waveform the register flips in one 2 ns time step near a clock edge while la, lb and settled all sit at 0 V and the latch is in reset, and q then rings about its new level from step to step. Nothing drives the register there, so the fall is a product of the coarse time step and not of the circuit. The count that the benches print was therefore listed in signoff/pending. Three more attempts, each a CAL conversion of the conv_1p5 deck at tt cut at 182 us and run outside the repository on the drawn core, counted the falls with the benches' own code: ngspice's Gear integration instead of the trapezoidal rule (a whole conv_1p5 deck, 14 and 10 falls, so the ringing of the trapezoidal rule is not the cause), 10 fF instead of 1 fF on each register node (16 falls against 21 in the unchanged deck), and a 5 ns step limit instead of 20 ns (1 fall, the trip, in a run 13% longer). The conversion benches now limit the step to 5 ns. In the CI rehearsal of commit bc30b0f conv_1p5 then counted 1 fall (the trip) at tt and ss_cold, but 4 at ff_hot, all in the CAL conversion. The same CAL conversion at ff_hot, cut at 182 us, gave 4 falls with the 5 ns limit and 2 with a 2 ns limit (a run 20% longer). Its waveform, written from that scratch deck, shows the fall in CONVERT at 153.57 us: the register goes from q = 1.98 V to 0.17 V in one 0.5 ns step at the start of a strobe, while la, lb and `settled` all sit within 3 mV of 0 V, and the latch then decides the other way and sets it back once `settled` rises. A static NOR latch cannot flip with idle inputs, so this is still a failure of the solver at the strobe edge, not of the register. The row stays in signoff/pending with its best figure (4 falls at ff_hot with the 5 ns limit) after these four recorded attempts (the delayed `settled`, Gear integration, 10 fF register nodes, the 5 and 2 ns limits). What is left to try is ngspice's default truncation tolerance for these benches alone, which doubles their run time and with it CI's. With the clock through a clkbuf_4, conv_1p5 then counted the trip alone in every conversion at the three corners (runs of commit 99988e8 with the enables through kit cells, and again in the CI rehearsal of 2eb8682 with the enables from the bridges, where the 8 pF conversion at ff_hot counted 2), so the row is met and off the pending list. The artefact has not gone: a scratch CAL conversion at tt with the enables from the bridges, whose netlist differed from the bench's only in the controller's hierarchy, counted 2 falls.
- The output register first used a NOR3 on the clearing side and a NOR2 on the setting side. The 10% load imbalance on the latch outputs gave -1.8 mV of input offset at tt with no mismatch. Both halves are NOR3 now (the spare input tied low), and the nominal offset is -0.01 mV.

## Bias, non-overlap generator and transmission gate

The bias is a beta multiplier at 1.25 uA a branch with eight and four output units (10 uA for the OTA, 5 uA for the comparator). Its start-up pullup, four hvt 0.42/6 devices in series, holds the injector on until the core sinks more than it sources, so no power-down edge is needed. VCM is a held node on a 40 pF MIM reservoir, charged from a 13 over 5 unit poly divider (0.278 VDD, about 7.6 kohm Thevenin) only while vcm_chg is high. In IDLE an hvt head switch at the top of the divider opens, and the foot and hold switches close, so the tap and VCM rest at 0 V. From RESET to DONE the foot is open and the head closed, so the tap sits at VDD and keeps the hold switch reverse-biased. The divider draws current in WAKE only. WAKE brings VCM within 30 mV of its held level from 0 V (vcm_settle_us of 2.04, 2.26 and 1.74 us at tt, ss_cold and ff_hot, `signoff sim signoff/flomant.toml wake --corner CORNER`).

The transmission gate pairs an nfet_01v8 (L 0.15 um) with a pfet_01v8_lvt (L 0.35 um, the lvt minimum). The default 1/2 gate peaks at 17.9 kohm at ss_cold and 0.8 V (switch_ron). A regular pfet_01v8 measured 115 to 130 kohm at that point. If a switch needs less resistance at 0.7 to 1.0 V, widen wp, since the nfet is nearly off there.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up, end of ramp to settled (us) | 1.42 | 3.96 | 0.14 |
| smallest non-overlap gap (ns), from the earlier nonoverlap_check runs | 14 | 21.8 | 11 |
| P2 to strobe (ns), same runs | 54 | 75 | 42 |

### Failures and fixes

- The first bias core ran at 2.5 uA a branch. With the 15 uA that the OTA and comparator pull, it came to about 40 uW at tt. The core now runs at 1.25 uA a branch, which gives 32.4 uW averaged at tt with the divider on for 3 of 250 clocks.
- The start-up pullup was first one pfet_01v8_hvt 0.42/20, then 0.42/8 and 0.42/7.9. At ss the model check aborts the operating point for all three (Pclm negative in the 4 to 8 um bin at W = 0.42), so the run fails at that corner only. The pullup is now four 0.42/6 devices in series, which source 0.18 to 0.6 uA over the corners.
- With 2.5 um dead-time inverters the first cut gave a 6.5 ns gap at tt, and the strobe came 41 ns after P2, which would have been under 40 ns at ff_hot. The dead-time inverters are now 4.1 um long, and the strobe resistor went from 132 to 189 um.
- The first startup bench measured settling against the run's own final values, so a bias that never started looked settled at once. It now compares the ramped copy against a reference copy in the same deck, with the real OTA and comparator as loads, and reports `started = 0` and `ready_us = 1000` when the levels are never reached. The planted fault tests/faults/startup_pullup_polarity.patch shows this (`ready_us = 1000` at tt).
- VCM idled at 1.73 V, because the hold switch leaked towards the tap, which sat at VDD in IDLE, and WAKE brought it only to 0.626 V. A tap that rests at VSS in IDLE defines the idle level at 0 V at no power. With the first 12 kohm divider WAKE could not charge about 80 pF (CVCM, the sense plate and v3) from 0 V within 30 mV in three clocks at ss_cold, so the divider unit was halved. At 0 V the 8 pF word read 165 against 160 instead of 163, because it no longer ran from the high VCM that hid part of the CONVERT deficit.
- The wake bench judged the bias and the preamplifier against their own levels 1.4 us after the first clock, and VCM only up to 50 ns after it, so its figure could not pass about 4.4 us and a bias ten times slower still passed. It now judges them against reference copies that are never powered down (a bias block with its divider, a copy of the drawn core as the OTA's load, and a comparator in auto-zero whose inputs follow the circuit's), up to the instant the auto-zero opens, and reports `wake_us = 1000` when a level is still outside its band there. The planted fault tests/faults/bias_gate_decoupling.patch, 20 pF on the bias core's gate net, leaves the OTA bias line 68, 194 and 14 mV off at that instant at tt, ss_cold and ff_hot and fails the row at each.
- Against the copy, the preamplifier's o1a is still 1.44 mV (tt) and 4.51 mV (ss_cold) off when the auto-zero opens, and would reach 1 mV only 4.8 and 5.9 us after the release. That error is common mode, which settles through the 440 kohm loads with 0.75 and 0.91 us, and which the auto-zero stores on both inputs alike. The differential output, which the auto-zero stores as the offset, is within 0.008 mV of the copy's. The bench therefore judges the preamplifier by its differential output, with a band of 0.1 mV, and prints o1a's error beside it. The old figures (4.37, 4.36 and 4.05 us) were set by the common-mode tail measured against its own level 1.4 us later. The new ones are 4.08, 4.20 and 3.00 us at tt, ss_cold and ff_hot (`signoff sim signoff/flomant.toml wake --corner CORNER` on commit abd9cb6). At tt and ss_cold they are set by the OTA bias line, which each phase edge of the core kicks by 1 to 3 mV for 5 to 35 ns.
- The leakage onto the held VCM, from an operating point with VCM forced, is 1.0 pA at ff_hot, an 8 uV droop on 40 pF over 320 us. That is 0.34% of a count, against the 0.05% that the plan aimed at. No 320 us hold transient has been run for it.

## Controller

The controller (rtl/flomant_ctrl.sv) runs IDLE, WAKE (3 clocks), RESET (2 clocks), SAMPLE, CONVERT and DONE. Every analog enable is a register loaded from the next state, so it changes with the state at the same clock edge. The precharge enables pre_s and pre_c stay high through the first CONVERT clock, in which the switch drivers return the drive plate (Drive plates, under Whole circuit). In IDLE the clock is gated by the kit's clock-gate cell (a latch model in simulation).

The controller's own bench (benches/logic_bench.py and logic_bench.sv, in Icarus) runs 73 cases: CAL and sensor conversions at every exponent, both sides of each exponent and normalisation boundary, OVF at n = 0, the 511 stop, UNF, a START during SAMPLE and CONVERT, and a reset in WAKE and in CONVERT. A charge model in the testbench stands in for the integrator and comparator, and the expected words come from flomant/model.py with ideal capacitors and gain. Every clock it checks each of the 18 enables against the state (R2), BUSY, DONE, the held word and the clock count. benches/logic_reset.sv starts every flop unknown and counts unknown outputs after reset.

The flow (flow/logic_flow.py, with flow/config.mk and the SDC) runs the stock OpenROAD flow on sky130hd and times the routed netlist with OpenSTA, one corner at a time, on sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_100C_1v95 with a 5% derate. These are the Liberty files nearest 1.62 and 1.98 V, and 100 C lies nearer 70 C than -40 C does to 0 C. The SDC gives cmp an input delay of 550 to 600 ns (strobe and latch in P2) and requires every output within 10 ns of the rising edge, the non-overlap gap before P1. `make ctrl` writes the routed controller as kit-cell transistors (flomant/cell_netlist.py, with the SPEF wire capacitance of each net to ground), and the pd bench simulates it in IDLE with the clock running.

### Failures and fixes

- With the flow's default buffering, every one of the 37 ports got a clkdlybuf4s15_1 and the clock tree was built from clkbuf_16. The controller then drew 1.19 uA in IDLE at ff_hot and the pd bench read 1.21 uA against its 1 uA. The flow now buffers only the inputs, with buf_1, and builds the tree from clkbuf_2, and the controller draws 263 nA (pd at ff_hot through `signoff sim`, with the deck and flow of commit f12d6a2). With the clock stopped it leaks 17 nA, so nearly all of it is the free-running clock path in front of the clock gate, which stays shut in IDLE.
- ngspice's Verilator shim tests each output bit with `1 << i` on an int. With one 33-bit output vector, bit 32 (pd) read as bit 0 and bit 31 (vcm_chg) took in every bit above it, so pd never rose and vcm_chg was high in IDLE. The wake bench found it, because its power-down edge never came. The outputs are now two ports of 18 and 15 bits, and the Makefile checks the port order that the shim reports.

## Behavioural model

flomant/model.py follows a conversion step by step in charge on C2: each SAMPLE transfer adds Cx·Vr less the gain residual and plus the sense plate's per-clock charge, the trip is rebuilt from the trip bench's transfers of 0.25 pF, each CONVERT clock removes dC·Vr less its residual and the per-clock charge on C2, and the comparator offset shifts the end level. The gain residual is (charge at the summing node)/(A·(C2 + CM)), with A interpolated between the OTA's gain at 0.5 and 1.2 V. Noise is kT/C of two samplings of Cx + 10 pF a transfer and of 2·C1 + dC a CONVERT clock, plus OTA noise. The OTA noise is an estimate from .noise of the P1 loop (benches/ota_noise.sp, on the OTA's schematic because the extracted core is flat), weighted for C4's storage, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model bench (benches/model.py) simulates at its corner core_caps (C2, dC, Cs, the C1 pair and the summing-node strays of the extracted core), core_charge, sample_charge, trip, comp_offset, ota_loop's gain figures, ota_noise, and clock_charge under ten fixed mismatch seeds, in which it turns the header's mismatch switch on and sets the seed. It then converts about 110 capacitances over 0.25 to 8 pF (64 log-spaced, and both sides of each exponent edge) for five parts: the nominal one and the four sign combinations of a per-clock charge and a dC at three sigma.

A part's per-clock charge is one normal draw that scales the sigma of clock_charge's SAMPLE and CONVERT figures over the ten seeds, both at once, and is added to every SAMPLE transfer and every CONVERT clock of the sensor's and of Cs's conversion. The ten seeds give a correlation of only about 0.3 between the two figures, so treating them as one draw is an assumption. dC's sigma comes from the kit's MIM coefficient (sw_mm_cmim in models_global.spice, over the square root of each unit's area after the corner's width bias) summed over the 21 units of C1 and C1+dC, 0.43% of dC, which gives 3.1 counts at m = 240 at three sigma, close to the 2.8 counts of thirty core_caps seeds (see Mismatch).

Noise is placed at three sigma. At each capacitance the sensor's and the CAL conversion's noise sums are set where they move the calibrated ratio by three sigma of its own noise, in both signs, and each of four seeded paths is a random walk conditioned on that sum, so the exponent decision and the clock count still vary with the path. The 16 random draws a point that this replaced gave about 1.8 sigma. Offline checks with inflated noise put the construction at the 99.73% quantile of 4,000 random draws at 0.26 to 0.4 pF and above it at 1.1 pF.

These figures are from the model bench of the CI rehearsal of commit 1e7823c, with Ct/Ca at 0.994 (the rehearsal of d625ffe, at 1.011, read 3.23% at 0.25 pF at ff_hot, 1.41% for the nominal part at tt and 287, 290 and 288 clocks):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst calibrated error, noise and both mismatch terms at three sigma (limit 2.5%) | 2.02% at 0.28 pF | 1.95% at 0.26 pF | 2.88% at 0.28 pF |
| the same, nominal part | 1.44% | 1.55% | 1.80% |
| worst calibrated error without noise or mismatch | 0.69% | 0.79% | 0.72% |
| longest conversion, every part (limit 320 clocks) | 283 | 285 | 284 |
| SAMPLE clock's charge, mean and sigma over ten seeds | -0.07 fC, 0.13 fC | +0.22 fC, 0.12 fC | -0.09 fC, 0.28 fC |
| CONVERT clock's charge, sigma over ten seeds | 0.03 fC | 0.03 fC | 0.07 fC |
| sigma of dC, kit MIM coefficient | 0.43% | 0.42% | 0.44% |
| noise at 0.25 pF, rms | 0.34% | 0.32% | 0.37% |
| sample kT/C alone at 0.25 pF, rms | 0.069% | 0.066% | 0.073% |
| OTA gain at 0.5 and 1.2 V | 75.3 and 76.4 dB | 75.1 and 74.8 dB | 75.1 and 76.5 dB |

At ff_hot the worst part (SAMPLE charge and dC at minus three sigma) misses the 2.5% row, so error_model is listed in signoff/pending. The SAMPLE clock's random charge is the term to reduce (see The SAMPLE clock's random charge).

The OTA noise is about three times what the design review assumed. With the quieter OTA it puts 1.29 fC on C2 a transfer at 0.25 pF at tt (1.38 fC before), 0.34% rms over the conversion. Its input density at 1 and 10 kHz is half the old OTA's, but about 60% of the noise that C4's storage leaves over a clock lies between 1 and 10 MHz, where the pair's thermal noise sets it, so the noise on C2 fell by only 7 to 12% over the corners (scratch .noise runs of the P1 loop, outside the repository). Three sigma of all noise is about 1.0% at 0.25 pF against the 0.35% line of the error budget.

The model carries no unreturned VCM charge, because no block bench isolates it.

The model bench also prints the figures of the project rows sample_trip, core_charge_c2, sample_charge_sensor and sample_charge_standard from the same block simulations, so CI runs those decks once at each corner.

The planted fault for the model (tests/faults/sense_dummy_width.patch) widens the dummy of cxb-vcm to 9 um (0.9 um then, 0.77 um now). In a scratch copy at tt the transistor word fell to 233 while the model, whose per-clock charge comes from sample_charge's own copy of the switches, stayed at 240, so model_agreement read 7 counts. The trip rose to 146.1 counts and clocks_model to 328 as well.

## Integrator layout

The integrator core is drawn by layout/integrator.tcl, a Magic script that paints every device and wire explicitly and writes build/layout/integrator.gds (`make layout`). It is one flat cell of 575 by 114 um (65,516 um2). The switch row and its vdd and vss rails run along the bottom edge. Above them is a channel of thirteen met2 tracks, one for each inner net, and above the channel sits one row of blocks, from left to right: the ten v3 plates, C3, the OTA with its Miller capacitor, C4, CM, the C1 and C1+dC array, C2 and Cs. CM's switch (xsm) stands alone under CM's m pin, left of the switch row, with its own tap and n-well, so the row keeps the positions that mirror the two C1 groups. Switch pins rise to the channel on met3 and block pins drop to it on met4, so only a via stack joins a pin to its track. doc/integrator.png shows the floorplan (`make plot`).

Every MOSFET is drawn finger by finger, and LVS merges the fingers back to the schematic's total width, so the schematic keeps one device for each.

| Device | Schematic W/L (um) | Drawn |
|---|---|---|
| input pair, each side | 48/1.4 | 8 fingers of 6 um |
| second-stage driver and source | 24/0.8, 24/1 | 8 fingers of 3 um |
| tail | 12/1 | 4 fingers of 3 um |
| mirror, each side | 16/2 | 4 fingers of 4 um |
| bias diode | 4/1 | 2 fingers of 2 um |
| switches, their dummies, inverters, power-down devices | as drawn | 1 finger |

C1 (10 units) and C1+dC (11 units) fill a 7 by 3 block in a pattern that is symmetric about its centre unit, so the two groups share a centroid, and no two units of a group touch on a side. A ring of 24 dummy units surrounds the block, with each dummy's plates shorted to each other and to vss. A C1 unit reaches down into the gap below its row with a met3 tab to the l1 line (met2) and a top contact to the r1 line (met4). A C1+dC unit is the same turned by 180 degrees and reaches the l2 and r2 lines above its row, so both groups have the same wiring per unit. The groups' switches sit at mirrored ends of the switch row under the array, and their tracks are ordered l1, r1, vr, r2, l2, so each group's plates see the same neighbours.

Magic adds met4-over-met3 capacitance (84 aF/um2) wherever met4 covers a MIM plate, as if the plate were not there, and the first draft with met4 over every plate extracted 2,355 fF of wiring, 375 fF of it across C2 and 112 fF across Cs. The top plates now come out on small contacts at their edges. A unit array chains its units through the plates themselves and short met4 bridges, and the pair's units each have one contact in the gap by the row. The extracted wiring is now 839 fF (`signoff run signoff/integrator.toml`, with CM's switch and the quieter OTA), and each array carries about the same share per unit.

| Parasitic | Extracted | Against its capacitor |
|---|---|---|
| q to fb | 67.5 fF | 1.1% of C2 |
| csb to csa | 19.5 fF | 1.0% of Cs, given back by a 3.75 um trim plate |
| r1 to l1, r2 to l2 | 7.0 fF, 7.2 fF | 1.4%, 1.3% |
| r2 to l2 and r1 to l2, less r1 to l1 and r2 to l1 | 0.4 fF | 0.9% of dC |
| s, all | 47.8 fF | |
| n, all | 32.3 fF | |
| m, all | 4.7 fF | |

The extracted core keeps the OTA loop margin at 73.0 to 81.6 degrees over the three corners and both sensor values (`signoff run signoff/integrator.toml`), against 77.9 to 83.8 degrees with the old OTA.

### Changing a switch

Every transmission gate is one line of the `switches` table in layout/integrator.tcl, with the instance name, the nets on its two channel terminals, its gate net and the widths of its nfet and pfet, in the order in which the switches stand in the row. A terminal on vss goes straight down to the rail, and any other net rises to its channel track, so a new net needs a track in `tracks`. Switches that share a gate net are joined below the row and labelled once. The row cell holds wn and wp from 0.42 um up to 2 um and 4 um, and the script stops with an error outside that range. A switch with a dummy on its b side is also listed in the `dummies` table with the dummy's nfet and pfet widths, as the t-n switch is (1.3/1 um, dummy 0.42 and 0.5 um on n). The `tgate_dummy` procedure draws such a switch through `tgate` with the inverter moved 0.6 um to the right, so the cell keeps its 4.6 um pitch, and places the dummy nfet and pfet 0.27 um beside the channel devices, each with both columns strapped to b by a 0.3 um met1 bar. The dummy nfet takes enb from the inverter output in met1, and the dummy pfet takes en from the inverter gate in poly. Rebuild with `make layout` and check with `signoff run signoff/integrator.toml --only drc,lvs,pex`. A switch added to the row moves every switch to its right by 4.6 um, which the drops of the blocks above follow through `slot`.

### Failures and fixes

- Magic's wide-metal rule (met4.5a) flagged a met4 spine that crossed the gaps between the 4.85 um row strips of C2. The strips and the spine are gone, and the rows now meet on a 1.5 um spine that no wide metal touches.
- Cutting the C2 sheet away under the bridges broke capm.11 (1.34 um from a MIM to unrelated met3), because the cut edges count as unrelated met3. The sheet stays whole, and the bridges cost about 0.2 fF a unit.
- `save build/layout/integrator` renamed the cell to its path, and the GDS held a cell of that name. The script now changes into build/layout before it saves.
- Two met3 risers of the same net 0.2 um apart were flagged for spacing, since Magic's rules do not look at nets. Both now use one riser.
- CM's switch, first added to the switch row beside t-n, moved every switch to its right by 4.6 um, and the l2 drop took a 1.15 um step on met4 to clear the last switch's s riser. That step added 0.67 fF from l2 to r2 and 0.24 fF from l2 to s, so dC grew by 0.9 fF (50.41 to 51.29 fF at tt in core_caps) and the 1.5 pF word fell from 239 to 235, a code error of 5 counts against 4. The switch now stands alone under CM, and CM moved 4.5 um left, away from the r1 line, which brought fb to r1 back from 0.28 to 0.04 fF.
- The OTA loop bench found no ota or tgate subcircuit once the integrator was the configuration's only cell, because signoff supplies only listed cells. The bench now includes spice/ota.spice and spice/tgate.spice itself, and signoff drops those copies where the cells are listed.

## Tool behaviour

- In a .control block, a `>` inside `let` is taken as an output redirect and writes a file. Use `gt` and `lt`. `{vdd}` is not expanded inside .control, so benches read the supply from a node.
- `signoff sim` appends only the cells that a deck instantiates by their top name. The loop-gain bench of the preamplifier rebuilds it from its inner subcircuits, so it includes spice/comparator.spice itself.
- A bench element can reach a node inside an instance by its hierarchical name (`rdcn xdut.n fb 1e9`), which is how the OTA loop bench gives n and q their DC paths.
- In a .control loop, `{$c}` expands in vector names but not inside `$&name` in an echo string. Copy the value into a plain vector first.
- A bench with a `samples` row runs every sample in parallel on every core. Use `--samples 0` for a nominal run.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, with `make crossings` (`signoff sim benches/crossings.toml ... --samples 0`, on the drawn core, t-n at 1.3 um and Ct/Ca = 0.977). The corners are ss at 0 C and 1.98 V with high R and C (ss_cold_hv), ff at 70 C and 1.62 V with low R and C (ff_hot_lv), ss at 0 C and 1.62 V with low R and C (ss_cold_lowrc), and ff at 70 C and 1.98 V with high R and C (ff_hot_highrc).

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|
| per-clock charge on C2 (core_charge, limit 1%) | +0.10% | **+1.60%** | +0.84% | +0.09% |
| per-clock charge into VCM (core_charge) | +0.25% | +1.80% | +1.15% | +0.04% |
| sample trip (trip, 120 to 128 counts) | 124.5 | 123.4 | 124.2 | 123.1 |
| wake-up (wake, limit 5 us) | 4.37 us | 4.07 us | 4.37 us | 4.05 us |
| VCM within 30 mV (wake) | 2.31 us | 1.71 us | 1.64 us | 2.42 us |
| start-up on a 10 us ramp (startup, limit 5 us) | 1.90 us | 0.50 us | 2.21 us | 0.70 us |
| power-down current (pd, limit 1 uA) | 0.008 uA | 0.011 uA | 0.006 uA | 0.027 uA |
| OTA loop margin, worst of 0.25 and 8 pF (ota_loop) | 78.4 to 82.9 deg over the four | | | |
| preamplifier loop margin (preamp_loop) | 87.4 deg | 88.0 deg | 84.2 deg | 89.1 deg |
| gate peak on-resistance (switch_ron, limit 67 kohm) | 5.5 kohm | 5.7 kohm | 17.9 kohm | 3.4 kohm |
| smallest phase gap (nonoverlap_check, limit 10 ns) | 12.4 ns | 16.7 ns | 21.8 ns | 11.0 ns |
| P2 to strobe (nonoverlap_check, limit 30 ns) | 64.4 ns | 44.8 ns | 47.0 ns | 70.1 ns |
| comparator offset, no mismatch (comp_offset) | -0.014 mV | -0.014 mV | -0.014 mV | -0.014 mV |

Every block works at every crossing. The per-clock charge on C2 misses its 1% at ff, 70 C and 1.62 V (+1.60%). Each switch's share was not measured at that crossing, so the cause is not isolated, and the case is listed in signoff/pending. The conversion benches were not run at the crossings.

After the sense plates' switches got their dummies, Cs its trim plate and Ct/Ca became 1.011, the benches that those changes touch were run again at the four crossings (`signoff sim benches/crossings.toml sample_charge trip core_charge --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc --samples 0`, commit 0e3e0d4):

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|
| charge of a SAMPLE clock, sensor (sample_charge, limit 0.5%) | +0.07% | +0.45% | +0.18% | +0.20% |
| charge of a SAMPLE clock, Cs (sample_charge, limit 0.5%) | +0.02% | +0.05% | +0.04% | +0.01% |
| sample trip (trip, 120 to 128 counts) | 123.6 | 124.3 | 125.5 | 122.4 |
| per-clock charge on C2 (core_charge, limit 1%) | +0.23% | **+1.67%** | +0.88% | +0.22% |
| per-clock charge into VCM (core_charge) | +0.42% | +1.91% | +1.22% | +0.20% |

The per-clock charge on C2 still misses its 1% at ff, 70 C and 1.62 V and stays listed; the others hold. Its split at that crossing (`signoff sim benches/crossings.toml core_charge --corner ff_hot_lv --samples 0`, commit dd320dc) is -1.10% during P1, +2.85% as s-q opens and -0.11% in P2, +1.67% in all. Against tt, where P1 takes about 3.5% and s-q's opening returns about 4.3%, the P1 loss shrinks more than the return at the low supply, so the balance that the t-n dummy sets at the three corners moves up by a percent there.

Three changes to the t-n switch were then tried on commit 0a2f80f in a scratch clone outside the repository, each drawn and clean in DRC and LVS (`signoff run signoff/integrator.toml --only drc,lvs,pex`), and run with core_charge at ff_hot_lv and at the three main corners (`signoff sim benches/crossings.toml core_charge --corner ff_hot_lv --samples 0` and `signoff sim signoff/flomant.toml core_charge --corner CORNER`). None of them was kept.

| t-n switch | ff_hot_lv | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1.3/1 um, dummy 0.42/0.5 um (as built) | +1.67% | +0.52% | +0.83% | -0.16% |
| dummy nfet 0.5 um | +0.44% | -0.76% | -0.18% | **-1.87%** |
| switch nfet 1.2 um | +0.89% | -0.18% | +0.33% | **-1.08%** |
| switch nfet 1.21 um | **+1.02%** | -0.16% | +0.36% | -0.95% |

Each change moves ff_hot 1.2 to 1.4 times as far as ff_hot_lv, and the two corners lie 1.8% apart as built, so no size of this switch or its dummy holds both within 1%. The best figure at ff_hot_lv with the three main corners held is +1.02%. Read from the bench's node voltages, about 1.1% of the gap between the two fast corners comes through CM, which carries the output's step between the phases (0.95 mV at ff_hot_lv against 0.12 mV at ff_hot) from C2 into VCM each clock. That step probably holds the OTA's offset at the low supply, which no bench has measured. The s-q switch cannot be widened past 2 um without redrawing the switch row, and a dummy on either side of it moves charge between the phases or adds it in the wrong direction.

The power-down bench with the routed controller as transistors was run at the four crossings (`signoff sim benches/crossings.toml pd --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc --samples 0`, commit f12d6a2): 0.199, 0.187, 0.154 and 0.290 uA (limit 1 uA), of which the controller draws 191, 177, 148 and 263 nA. The comparator's new Ct and reference capacitor were crossed with `signoff sim benches/crossings.toml comp_offset preamp_loop --corner ss_cold_hv,ff_hot_lv,ss_cold_lowrc,ff_hot_highrc --samples 0` (commit e023905): offset without mismatch -0.014 mV at all four, threshold error against 1.0112 Var +0.17, -0.33, +0.17 and +0.17 mV, preamplifier loop margin 87.4, 88.1, 84.2 and 89.1 deg. The Cs trim plate was not crossed, since no conversion bench runs at the crossings.

On the circuit with CM's switch, the quieter OTA and the redrawn core, every block's bench was run again at the four crossings (`make crossings`, commit fae2e54, which adds clock_charge to its benches):

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|
| per-clock charge on C2 (core_charge, limit 1%) | -0.45% | +0.10% | +0.14% | -0.64% |
| per-clock charge into VCM (core_charge) | -0.13% | +0.19% | +0.57% | -0.64% |
| charge of a SAMPLE clock, sensor (sample_charge, limit 0.5%) | -0.12% | -0.10% | +0.08% | -0.13% |
| charge of a SAMPLE clock, Cs (sample_charge, limit 0.5%) | +0.00% | +0.00% | +0.03% | -0.02% |
| SAMPLE clock's charge, no mismatch (clock_charge, of dC·Vr) | -0.42% | +1.87% | +1.97% | -0.73% |
| CONVERT clock's charge, no mismatch (clock_charge, of dC·Vr) | -0.18% | +0.21% | +0.47% | -0.44% |
| sample trip (trip, 120 to 128 counts) | 125.0 | 126.3 | **128.9** | 123.9 |
| wake-up (wake, limit 5 us) | 4.11 us | 4.05 us | 4.10 us | 3.00 us |
| start-up on a 10 us ramp (startup, limit 5 us) | 1.94 us | 0.54 us | 2.22 us | 0.76 us |
| power-down current (pd, limit 1 uA) | 0.231 uA | 0.208 uA | 0.181 uA | 0.325 uA |
| OTA loop margin, worst of 0.25 and 8 pF (ota_loop, limit 55 deg) | 77.0 deg | 72.9 deg | 73.0 deg | 76.8 deg |
| preamplifier loop margin (preamp_loop) | 87.4 deg | 88.1 deg | 84.2 deg | 89.1 deg |
| gate peak on-resistance (switch_ron, limit 67 kohm) | 5.5 kohm | 5.7 kohm | 17.9 kohm | 3.4 kohm |
| smallest phase gap (nonoverlap_check, limit 10 ns) | 12.5 ns | 16.7 ns | 21.8 ns | 11.0 ns |
| CM switch margin (nonoverlap_check, limit 2 ns) | 6.3 ns | 8.7 ns | 10.9 ns | 5.5 ns |
| comparator offset, no mismatch (comp_offset) | -0.014 mV | -0.014 mV | -0.014 mV | -0.014 mV |

CM's switch took the per-clock charge at ff, 70 C and 1.62 V from +1.67% to +0.10%, as the split above predicted, so that crossing now holds. The sample trip moved up by 1.4 to 3.4 counts at the crossings, and at ss, 0 C and 1.62 V with low R and C it read 128.9 counts, over the row's 128, with 124.4 to 125.1 at the three corners (CI rehearsal of d964c51). Ct/Ca is now 0.994 (Comparator): Ct lost its 6 fF trim plate and Ca gained a 3 fF one, which puts the trip at 122.9, 124.4, 127.0 and 121.7 counts at the four crossings and 122.5 to 122.9 at the three corners, and the threshold error at +0.27 mV (the run named under Comparator). The SAMPLE clock's charge without mismatch reaches +1.97% of dC·Vr at that crossing, so with its random part it would miss its row there as it does at ff_hot.

## Mismatch

`make mismatch` runs the 1.5 pF conversion under five fixed mismatch seeds at tt and the 0.3 pF one under the same seeds at tt and ss_cold, outside CI. On the circuit of commit d625ffe, with CM's switch, the quieter OTA and the redrawn core, it was run in a scratch clone of commit 2fa7f69. The machine restarted before it ended and its run folders were lost, so the figures below were read from its run logs before the restart, and its two unfinished runs, the 1.5 pF conversion of seed 4 and the 0.3 pF one of seed 5 at tt, were run again afterwards with benches/conv.py on signoff's header and netlist for those samples, outside signoff. The clock counts of the 0.3 pF runs at tt are given as m + 2^n + 3, which every clock count printed by these runs follows; the runs of seeds 1 to 4 printed theirs, but they were not read before the restart.

| 1.5 pF at tt | Calibration word | Sensor word | Clocks | Code error | Calibrated error |
|---|---|---|---|---|---|
| no mismatch (CI rehearsal of d625ffe) | 160 | 239 | 250 | 1.0 counts | 0.42% |
| seed 1 | 161 | 240 | 251 | 0.18 counts | 0.55% |
| seed 2 | 160 | 238 | 249 | 1.96 counts | 0.82% |
| seed 3 | 160 | 239 | 250 | 0.80 counts | 0.33% |
| seed 4 | 160 | 239 | 250 | 0.96 counts | 0.40% |
| seed 5 | 161 | 240 | 251 | 0.36 counts | 0.77% |

| 0.3 pF | Calibration word | Sensor word | Clocks | Calibrated error |
|---|---|---|---|---|
| tt, no mismatch (CI rehearsal of d625ffe) | 160 | 191 | 226 | 0.52% |
| tt, seed 1 | 161 | 192 | 227 | 0.55% |
| tt, seed 2 | 160 | 191 | 226 | 0.50% |
| tt, seed 3 | 160 | 192 | 227 | 0.08% |
| tt, seed 4 | 160 | 192 | 227 | 0.02% |
| tt, seed 5 | 161 | 192 | 227 | 0.77% |
| ss_cold, no mismatch (the same run) | 159 | 165 | 200 | 0.12% |
| ss_cold, seeds 1 to 5 | 159 to 161 | 165 to 167 | 200 to 202 | 0.12, 0.14, 0.42, 0.12 and 0.05% |

Every seed holds: the calibrated error is at most 0.82% at 1.5 pF and 0.77% at 0.3 pF (limit 2.5%), the 1.5 pF conversion takes at most 251 clocks (limit 270), and the 1.5 pF code error is 2.9 counts at three sigma above the mean (limit 4 counts, 37 counts before CM's switch). The calibration word now moves by at most one count with the seed, where it moved from 146 to 169 before. In seed 4 at tt the comparator output fell 9 times in the CAL conversion and 12 times in the sensor one, against once without mismatch, with the words unchanged (comparator_falls, listed in signoff/pending). Five seeds do not sample the three-sigma parts that the model bench places at the range's ends, where error_model reads 3.23% at 0.25 pF and ff_hot.

Before CM's switch, on the final design of that time (`signoff sim benches/mismatch.toml conv_1p5 --corner tt --samples 5 -j 2`, with the files of commit bd44a59):

| Seed | Calibration word | Sensor word | Code error | Calibrated error |
|---|---|---|---|---|
| none | 160 | 239 | -1.0 counts | 0.42% |
| 1 | 146 | 217 | -22.8 counts | 0.84% |
| 2 | 164 | 244 | +4.0 counts | 0.80% |
| 3 | 159 | 238 | -1.8 counts | 0.13% |
| 4 | 151 | 224 | -16.0 counts | 1.09% |
| 5 | 169 | 252 | +11.6 counts | 0.74% |

Both words move together by up to 9% with the seed, so every CONVERT clock removes a different charge in each seed. Calibration removes it: the calibrated error is 1.78% at three sigma about the mean (limit 2.5%). The uncalibrated code error is 37 counts at three sigma against the 4 counts of the code rows, so those rows hold for the nominal circuit only, and the miss is listed in signoff/pending.

The cause was first taken to be dC, the difference between C1+dC (11 units) and C1 (10 units). Runs on commit 0a2f80f in a scratch clone outside the repository ruled that out. Thirty mismatch seeds of core_caps at tt (a scratch configuration with a 30-sample row on core_caps.dc_ff) put three sigma of dC at 1.17%, that is 2.8 counts at m = 240, close to the 3.1 counts that the kit's MIM coefficient (0.47%·um over the square root of the area, in models_global.spice) gives for 21 units. Six seeds of core_charge at tt put the CONVERT step at 99.8% of dC·Vr with a sigma of 4.8%, which is 35 counts at three sigma. In every seed the charge left on C2 each clock followed CM times the step of the output from P2 to P1 within 0.4% of dC·Vr (for example 10.07% against 9.85%), and that step carries the OTA's offset, whose sigma there is about 3.7 mV. The 200 fF of CM then moves the offset's charge between C2 and VCM every clock. Three array changes were drawn, clean in DRC and LVS, and measured with the same 30 seeds of core_caps, each of which only narrows dC's share:

| Array | Core area | Three sigma of dC | Counts at m = 240 |
|---|---|---|---|
| as built, C1 and C1+dC of 10 and 11 units | 65,516 um2 | 1.17% | 2.8 |
| C1 pair of four-times units, C2 of 512 units | 102,637 um2 | 0.62% | 1.5 |
| dC of two units (10 and 12), C2 of 256 units | 79,302 um2 | 0.58% | 1.4 |
| dC as one dedicated unit, trimmed to 4.75 um | 65,584 um2 | 0.27% | 0.65 |

None was kept, because the code error under mismatch is set by CM and the OTA's offset, which none of them touches. Reaching 4 counts needs that share about nine times smaller, from CM or from the offset that the output carries between the phases; no such change was tried. The same CM step sets most of the per-clock charge at ff, 70 C and 1.62 V (see Crossings).

The first mismatch run, on commit bc30b0f before the Cs trim plate and the new Ct/Ca, gave 1.37 to 1.74% over four seeds. With its seed 5 the calibration word read 171 and ended at 185 us, just as the bench's second START came, so no sensor conversion ran. The sensor conversion of the CAL-first benches now starts at 200 us, which leaves room for a calibration word of up to about 185.

## CI time

The CI rehearsal of commit d0fe63c took 137 minutes after the installs, over CI's 120-minute limit. Its benches took 81 minutes, because sensor_short (37 minutes) is the last long bench in row order and started 44 minutes in, and its three planted faults took 54, because signoff gives each fault a third of the workers and the model's fault then runs its 30-minute bench at tt and ss_cold together and at ff_hot after them.

A slice of conv_1p5 at tt (the first 30 us of the rehearsal's deck, outside the repository, with `rusage all`) spends 62 of its 85 s loading the matrix, that is evaluating about 250 transistors 89,496 times at 21,114 time points, of which 4,806 were rejected. The cost is in the device models, so three solver settings were tried on it and on whole decks, outside the repository:

| Setting | Run time | Effect on the figures | Kept |
|---|---|---|---|
| reltol 1e-3 instead of 1e-4 | 42 s on the slice, 651 s for all of conv_1p5 at tt | tt words 156 and 236 instead of 160 and 239; at ff_hot the CAL word read 41 and the sensor conversion ended after 5 clocks | no |
| KLU | 86 s on the slice; core_charge at tt no faster | qc2_pct 0.44 instead of 0.52% and qsample_fc 0.040 instead of 0.046 fC at tt | no |
| Gear integration | 151 s on the slice | not read | no |

Ending each conversion bench at the sensor's DONE with a `stop` saved less than the length suggests (conv_1p5 at ff_hot ended at 351 instead of 520 us and took 1663 s against the rehearsal's 1783 s), because the converter sleeps after DONE and its tail is cheap to simulate. Its words were unchanged. With a d_cosim device in the deck ngspice reports such a stop as "Too many iterations without convergence", so it was not kept. A stop a few clocks into CONVERT in the trip bench saved 13% (trip_counts 124.146 instead of 124.156 at tt) and was not kept either.

What CI now does instead:

- The shorted-electrode benches are a configuration of their own, signoff/electrode.toml, which `make check` runs on one core beside signoff/flomant.toml, together with signoff/integrator.toml. Both converter configurations include signoff/circuit.toml for their cells and simulator settings.
- The trip and per-clock charge rows read the model bench, which simulates the trip, core_charge and sample_charge decks at each corner for its parameters anyway. The standalone runs of those decks left CI. `make crossings` still runs them as benches of benches/crossings.toml.
- signoff/flomant.toml runs with nine workers, so each of its three faults gets three and the model's fault runs its three corners at once. Ten processes then share the eight cores while the benches run.

The CI rehearsal of commit 85af1e0 then took 89 minutes, 5,333 s after the installs. signoff/flomant.toml spent 3,157 s on its benches and 2,043 s on its faults, and ended SIGNOFF OPEN with only comparator_falls failing. signoff/electrode.toml took 4,024 s on its core and signoff/integrator.toml a minute, both SIGNOFF PASS. Every figure equals the rehearsal of d0fe63c. The time of the benches, summed over their runs from the times of their run folders, was:

| Bench | Runs | Time |
|---|---|---|
| model | 3 | 7,435 s |
| conv_1p5 | 3 | 7,431 s |
| comp_offset | 90 | 4,813 s |
| conv_0p3 and conv_6p0 | 2 | 5,383 s |
| pd | 1 | 1,099 s |
| conv_8p0 | 1 | 991 s |
| all others | | 413 s |

That is 7.7 hours on eight cores shared by ten processes. The specification's rows need every one of these benches at their corners. Reaching the 30 minutes that CI aims at would need them about three times faster, and the one setting found that gives that, reltol 1e-3, moves the words.

The CI rehearsal of commit 75edc4f, with the split benches below, took 4,619 s (77 minutes) after the installs and 30,272 s of CPU, the CPU time of every process that `make check` ran, which .ci/run now prints. signoff/flomant.toml ended SIGNOFF OPEN with only comparator_falls failing (1, 2 and 2 falls), its benches took 3,761 s and its four faults 688 s. signoff/electrode.toml took 3,890 s, and signoff/integrator.toml ended SIGNOFF PASS within minutes. The wall time is set by the 520-clock shorted conversion, which cannot be shortened without changing the controller's 511 stop. While the five conversion benches ran, up to 15 simulations shared the 8 cores, and each conversion needed about 1.7 times the CPU that it needs alone (the 1.5 pF CAL deck at tt 1,231 s against 717 s, its sensor deck 1,460 s against 1,022 s), so fewer workers may cost less CPU in all. That was not tried.

### Split benches and the charge decks

The conversion benches conv_1p5, conv_0p3 and conv_6p0 are now command benches (benches/conv.py) that run their CAL deck and their sensor deck as two ngspice processes at once, so a bench takes the wall time of its longer conversion. The sensor deck starts its conversion 5 us after reset, as conv_8p0 does, so both conversions of a bench are first conversions after power-up. conv_1p5 also runs the model's block simulations one after another beside the two conversions and prints the model's word for 1.5 pF and m_delta, so the one transistor conversion of 1.5 pF is the one that the model is compared with. The model bench lost its own conversion, and now starts its block decks at once (the noise deck after core_charge), so that it and its planted fault take the time of its longest deck. benches/simulation.py runs a deck through the header and netlist for both.

At tt the split conv_1p5 gives the words of the single deck (CAL n = 2, m = 160, sensor n = 3, m = 239, 250 clocks, 0.417%, cmp_falls 1), in 1,029 s of wall time against 1,941 s, with 717 s of CPU for the CAL deck and 1,022 s for the sensor deck (3.8 to 3.9 s a simulated microsecond), runs of `signoff sim signoff/flomant.toml conv_1p5 --corner tt` on commits fd3cd44 and 93cf05d. vcm_return_mv reads 1.28 mV against 0.67 mV. The 0.3 pF word moved from 191 to 192 (0.52% to 0.00%), because VCM's held level depends on the converter's history. At the operating point the floating integrator output sits at 1.72 V, and from there WAKE overshoots VCM to 0.64 V and holds it at 0.510 V. After a conversion and an IDLE the output idles at 0.14 V, and VCM is held at 0.495 V. The single deck's sensor conversion was a second conversion (VCM at the snapshot 0.4958 V at 0.3 pF), the split one is a first conversion (0.5116 V), like every CAL conversion. The test sensors sit exactly on a count edge (ideal 240, 192 and 160), and at 0.3 pF the 16 mV moves the word across it. In use every conversion follows an IDLE, so the split benches now show the less usual case. Both levels lie within the wake bench's 30 mV band.

Removing the 5 ns step limit from conv.inc's .tran kept the words and cmp_falls at tt, but cost 27% more CPU (CAL 901 s, sensor 1,310 s), because ngspice then caps the step at the 2 ns print step. The limit stays.

core_charge and sample_charge were taken to cost eight times a conversion for each simulated microsecond. They step exactly as a conversion does (about 3,000 iterations, 700 to 725 time points and 23% rejected points a microsecond), but hold more transistors: 962 and 1,095 against 441 in a conversion deck, because each core copy carries its own bias, non-overlap generator, drivers and extracted integrator. Their load time an iteration is 2.6 to 3.4 ms against 0.94 ms. Measured by hand at tt with `rusage all`, beside each other:

| Setting | core_charge | sample_charge | Effect on the figures | Kept |
|---|---|---|---|---|
| as committed before | 217.5 s (11.4 s/us) | 244.6 s (16.0 s/us) | | |
| `.option bypass=1` | 182.9 s | | qc2 -0.023, -0.008, -0.027 fC at tt, ss_cold, ff_hot | yes |
| bypass, trtol 20 until 5.3 us, then the default | | 193.6 s | qsample -0.0003, +0.019, -0.042 fC | yes |
| 20 ns step limit | 11% fewer iterations | | qc2 -0.047 fC, step +0.052 fC | no |
| trtol 20 throughout | 33% fewer iterations | | qc2 +0.114 fC, step -0.120 fC | no |
| bypass, trtol 20 and 20 ns | 5.4 s/us | | qc2 +0.16 fC | no |
| one driver a core, still pair held from the static enables | 730 transistors | | vcm_v +12 uV (0.068 fC) at ff_hot | no |
| sample_charge with bypass, trtol 20 and 20 ns | | 44% fewer iterations | qsample 0.51 fC | no |

The figures move at the 0.03 to 0.1 fC level whenever the step sequence changes (qc2 of single clocks scatters by about 0.026 fC in the unchanged deck), so the charge rows are close to their own numerical resolution. On a 30 us slice of conv_8p0 bypass cut the CPU by 24%, but the whole 8 pF conversion at tt then read 166 against 157 (code error 6 counts against 3), so the conversion decks keep full device evaluation.

The power-down bench now averages four idle clocks from 10 us (a 20 us run at ff_hot gave 2 us averages that agreed within 0.01% from 10 us on) and uses KLU for the controller's transistor matrix, whose factor and solve took 370 of the 809 s of analysis. idd_ua reads 0.2900 against 0.2900 uA in 334 s of wall time against 828 s (`signoff sim signoff/flomant.toml pd --corner ff_hot`, commit 583acdf and a scratch copy of it). comp_offset was tried with a 200 ns and a 1 us step limit in place of 50 ns. Its offset and hold figures were unchanged, but its time points come from the strobe edges and the CPU did not fall, so it is unchanged at about 40 s a sample. Bypass saved 19% there but moved hold_drift_mv from 0.0004 to -0.06 mV, so it was not used in the bench whose hold it measures.

### Shared runs, simulation slots and KLU

Three changes after the rehearsal of 75edc4f, which missed the project's budget for CI of 40 minutes and 5 CPU-hours:

- Each deck is simulated once in a sign-off run. benches/simulation.py keys a finished run by the content of its deck: the text, the netlist without its comment lines, the contents of the project files that the deck names (such as the cosimulated controller), the ngspice init lines and ngspice's version. A bench that needs a deck which another bench has run takes that run's log and outputs, and one that finds the deck running waits for it. A failed or stopped run is not kept, so the next bench simulates the deck itself. The runs are kept in build/runs, which a clean clone does not have. ngspice gives the same output for the same input, so a reused run is the run. conv_1p5 now takes the model's block runs from the model bench of its corner, which it before simulated again, and reads them after its two conversions.
- The CAL conversion is one deck, benches/conv_cal.sp, with the 1.5 pF electrode in every bench, so conv_1p5, conv_0p3 and conv_6p0 at tt share one CAL run. The sensor's plates are parked through CAL. In the rehearsal of 75edc4f, Cs read n = 2, m = 160 with 0.3, 1.5 and 6 pF attached, VCM's snapshot was 0.509511, 0.509516 and 0.509517 V, and the trip came at 14.0016 us in all three. The calibrations of 0.3 and 6 pF with their own electrode attached are therefore no longer simulated. cal_short still checks the one electrode that changes the calibration, a short.
- The command benches' ngspice runs share one slot a core (FLOMANT_SIM_SLOTS sets another count). A run takes a slot's lock and hands it to ngspice, so the slot frees when ngspice ends. `make check` puts the slots in one folder for every configuration and for the planted faults' copies, and holds two of them for the shorted-electrode configuration while it runs. signoff/flomant.toml runs with six workers, so deck benches fill the cores that the slots leave. Without the slots, the rehearsal of 75edc4f had up to 15 simulations on 8 cores. Sixteen copies of a 40 us slice of the CAL deck took 169 s of CPU each on average, against 135 s alone and 142 s for eight at once.

The CI rehearsal of commit 55330d3, with the first two changes and with six slots (the cores less two), took 2,617 s after the installs and 15,477 s of CPU. signoff/flomant.toml ended SIGNOFF OPEN with only comparator_falls failing, its benches took 2,022 s and its faults 457 s. signoff/electrode.toml took 1,767 s and ended SIGNOFF PASS, as did signoff/integrator.toml. Every deck ran once: the three benches at tt took the CAL run of conv_0p3, and the model's blocks ran once a corner, in the model bench or in conv_1p5, whichever came first. Three things still cost wall time:

- The model bench at tt took one of the six slots at the start, so the sensor decks of conv_1p5 and conv_6p0 at tt waited about 650 s for the CAL decks to end. Their benches then took 1,521 and 1,573 s.
- The controller's flow is listed last and ran alone for its last two minutes.
- The model's planted fault ran its three corners on six slots, although the shorted-electrode run had ended.

So the slots now have one folder in `make check`, which the faults' copies share, with one slot a core. The shorted-electrode run holds two of them while it runs, and the controller's benches come right after the model bench.

The first rehearsal of that change (commit f05e9a9) failed in its pytest step. `make check` exports the slot folder, and two tests of the deck runner took slots from it instead of from their own folder, so they looked for lock files in the wrong place. The tests now clear the variable (commit ce59292). CI was stopped there, and the rehearsal was run again.

The CI rehearsal of commit ce59292 took 2,103 s (35 minutes) after the installs and 12,717 s (3.5 hours) of CPU, within the project's budget for CI of 40 minutes and 5 CPU-hours but over the 30 minutes that CI aims at. signoff/flomant.toml ended SIGNOFF OPEN with only comparator_falls failing (1, 2 and 2 falls); its benches took 1,639 s and its four faults 372 s. signoff/electrode.toml took 1,413 s and signoff/integrator.toml under a minute, and both ended SIGNOFF PASS. The times of the files in the run folders show where the wall time of signoff/flomant.toml went, in seconds from its start (92 s after `make check` began):

| Part | From | To |
|---|---|---|
| conv_1p5 at the three corners, conv_0p3, conv_6p0 | 0 | 873 to 1,160 |
| model at tt, ss_cold and ff_hot, one after another in the sixth worker | 0 | 1,050 |
| conv_8p0, wake, startup, pd, ota_loop, preamp_loop | 895 | 1,365 |
| comp_offset, 90 samples | 1,051 | 1,572 |
| logic_bench, logic_reset, logic_flow, switch_ron, nonoverlap_check | 1,547 | 1,639 |
| the four planted faults | 1,639 | 2,011 |

signoff started the controller's benches only after it had started the last of comp_offset's samples, so its order of dispatch is not the order of the list in every case. What is left to reach 30 minutes lies in this tail: the 90 comparator-offset samples, the controller's flow and the planted faults, which all wait for the conversions.

KLU was tried again on whole decks at tt. Each deck was run by hand in a scratch copy of the rehearsal's run folder with `.options klu` added, mostly with three others beside it. The results below are what got kept:

| Deck | Default solver | KLU | Figures |
|---|---|---|---|
| CAL conversion of 1.5 pF | 849 s | 701 s | n = 2, m = 160 in both; VCM's snapshot 8 uV apart |
| sensor conversion of 1.5 pF | 1,526 s in CI, 1,022 s alone before | 915 s | n = 3, m = 239, 250 clocks, cmp_falls 1 in both; vcm_return_mv 1.33 against 1.28 |
| core_charge | 184 s | 120 s | qc2_pct 0.321 against 0.364% (0.006 fC), step_mv 2.2423 against 2.2409 |
| sample_charge | 181 s | 114 s | qsample_fc 0.0571 against 0.0456, qstandard_fc 0.1343 against 0.1290 |
| trip | 203 s | 150 s | trip_counts 124.153 against 124.156 |
| comp_offset, one sample | 51 s | 45 s | offset, threshold, decision and hold figures the same |

Every change is within the 0.05 fC by which a change of solver settings may move the charge decks' figures. The earlier trial in the table above saw no gain on a 30 us conversion slice, and that trial was not run again. The noise and AC decks keep the default solver, because KLU breaks .noise. The model bench at tt with these decks read error_pct 1.195%, as in the rehearsal of 75edc4f (`signoff sim signoff/flomant.toml conv_1p5 model conv_0p3 --corner tt -j 3`, working tree on 51f6226).

The trip deck at ff_hot reads 124.99 counts with KLU in the rehearsal of ce59292, against 124.6 in the rehearsal of 75edc4f. The same deck from that run folder, run again by hand with `.options klu` removed, reads 124.647 counts (95 s of CPU), so the solver alone moves it by 0.34 counts at ff_hot, against 0.003 counts at tt. Both lie within the row's 120 to 128 counts. In the same rehearsal the per-clock charge moved by 0.03 to 0.04% of ΔC·Vr at the three corners, the sensor's SAMPLE charge by up to 0.02% of Cx·Vr, and the model's longest conversion at ff_hot from 282 to 283 clocks; the other rows read as in the rehearsal of 75edc4f.

### Slot priority, clock_charge and the mismatch seeds

A rehearsal of commit 1191463, with the benches of ce59292, took 2,660 s after the installs and 15,454 s of CPU, against 2,103 s and 12,717 s for ce59292. Its decks took about a fifth more CPU each, so that day's machine was slower, and its conv_1p5 at tt waited 756 s for a simulation slot before its sensor deck started, which made that bench 1,743 s long. A run that waits for a slot now leaves a ticket with its priority in the slots' folder, and takes a free slot only while no live run of higher priority waits (benches/simulation.py). The conversions' decks have priority 2, the model's trip, core_charge and sample_charge decks 1, and every other run 0.

The rehearsal of commit d625ffe took 3,035 s and 18,056 s of CPU, with clock_charge's 90 samples and the model bench's ten mismatch seeds of clock_charge at each corner added. Read from the run folders' file times, in seconds from the start of signoff/flomant.toml:

| Part | From | To |
|---|---|---|
| the conversions, and the model at the three corners | 0 | 1,091 |
| conv_8p0, wake, startup, pd, ota_loop, preamp_loop | 922 | 1,369 |
| comp_offset, 90 samples | 1,107 | 1,567 |
| the controller's benches and flow, switch_ron, nonoverlap_check | 1,541 | 1,640 |
| clock_charge, 90 samples of about 40 s of CPU | 1,551 | 2,194 |
| the four planted faults | 2,195 | 2,943 |

The conversions now end by 1,091 s. The model's planted fault runs the model bench one corner at a time, and each corner's ten mismatch seeds of clock_charge follow its three long decks, so the faults took 748 s against 372 s. CI is over its budget of 40 minutes and 5 CPU-hours, and the row stays in signoff/pending. The levers left are in this tail: clock_charge's samples and the model's seeds run the same deck, which signoff and the model bench simulate apart.

### The mismatch samples in slots, twelve workers and a shorter clock_charge

Changes after the rehearsal of d625ffe:

- comp_offset and clock_charge are command benches that run their deck through benches/deck.py, so each of their 180 samples takes a simulation slot, as the conversions' decks do. The deck runner's key of a run leaves out comment lines, as the netlist's digest already did, because signoff's header for a mismatch sample differs from the corner's only in its title line. clock_charge's samples 1 to 10 are then the model bench's ten mismatch seeds of the same deck, and whichever bench reaches a seed first simulates it and the other reads it: 30 runs fewer a CI.
- signoff/flomant.toml runs with twelve workers instead of six. Its planted faults share the workers, and with six the model's fault ran its three corners one after another.
- clock_charge ends after CONVERT's second clock (7.9 us instead of 8.9 us). In copies of its decks at ff_hot under ten seeds, CONVERT's second clock read within 0.005 fC of its third, while SAMPLE's second clock still differed from its third by up to 0.025 fC, so SAMPLE keeps its third clock. `signoff sim signoff/flomant.toml clock_charge --corner ff_hot --samples 4` then read the SAMPLE figures unchanged and the CONVERT figures within 0.004 fC of the longer deck.
- For one rehearsal the shorted-electrode run held one slot instead of two, so that the slot of its calibration deck, which ends after about 700 s, would not stand idle for the last 1,000 s of its 520-clock conversion.

| Rehearsal | Changes | Wall time after the installs | CPU time | flomant benches | flomant faults | electrode |
|---|---|---|---|---|---|---|
| d625ffe | before these | 3,035 s | 18,056 s | 2,195 s | 748 s | 1,326 s |
| 90ea98a | deck runner and twelve workers | 2,536 s | 18,565 s | 2,088 s | 348 s | 1,705 s |
| d964c51 | and the shorter clock_charge, one electrode slot | 2,501 s | 19,035 s | 2,018 s | 375 s | 1,854 s |
| 1e7823c | two electrode slots again, and the comparator's new Ct/Ca | 2,620 s | 19,216 s | 2,149 s | 369 s | 1,719 s |
| 3deae2b | documents only, the same figures | 2,496 s | 18,323 s | 2,022 s | 379 s | 1,630 s |

The model's fault now takes the time of one corner. The CPU time rose although fewer and shorter runs were made. Summed from the runner's logs and from the deck benches' run folders (their time on one core), most simulations took more CPU in the rehearsal of d964c51 than in that of 90ea98a (the model's trip decks 421 against 430 s are one exception): the five sensor conversions 3,770 against 3,556 s, conv_8p0 838 against 728 s, the power-down bench 437 against 378 s, the shorted-electrode calibration 889 against 700 s, while the 60 clock_charge samples that the model does not share fell only from 2,229 to 2,176 s and its 30 seeds from 1,014 to 890 s. With one electrode slot the calibration deck ran beside eight slots' runs and the deck benches that take no slot, and a run's CPU time grows when more runs than cores share the machine, so the electrode holds two slots again. In the rehearsal of 1e7823c, with two slots, its decks took 745 and 1,718 s again, but the slots' runs took more than in either earlier rehearsal (the five sensor conversions 3,778 s, clock_charge's 60 samples 2,293 s, comp_offset's 93 runs 2,605 s), so the same decks vary by 3 to 5% from one rehearsal to the next, about the margin by which CI misses its budget. The planted faults' runs took 2,388, 2,561 and 2,533 s of CPU.

In the rehearsal of 90ea98a the runner's logs give, for the command benches of signoff/flomant.toml:

| Runs | Count | CPU time |
|---|---|---|
| sensor conversions | 5 | 3,556 s |
| CAL conversions | 3 | 1,806 s |
| comp_offset samples, and the model's nominal runs | 93 | 2,535 s |
| clock_charge samples 11 to 30 | 60 | 2,229 s |
| the model's clock_charge seeds, shared with samples 1 to 10 | 30 | 1,014 s |
| the model's trip, core_charge and sample_charge | 9 | 1,189 s |

and the deck benches' run folders conv_8p0 728 s, pd 378 s, the three wake runs 236 s, and the shorted-electrode calibration and conversion 700 and 1,704 s. Over the benches about 95% of the eight cores were busy, so the CPU time sets the wall time, and meeting the budget of 40 minutes and 5 CPU-hours needs less simulation or faster decks rather than better packing. The mismatch benches (comp_offset and clock_charge, 5,800 s) and the model's fault (2,400 s) are the largest shares after the conversions.

### The 8 pF rows on a slower machine

The CI of commit a508538, which added the CAL and 8 pF conversions at every corner and drove the enables and the clock through kit cells, did not finish within CI's 120 minutes. Its machine, the one of the runs below, simulates the larger decks two to three times slower than the machine of the rehearsals above. Scratch copies of that commit's decks at tt, run by hand outside the repository with up to five others beside them, took this CPU time:

| Deck | CPU time | Rehearsal of 90ea98a |
|---|---|---|
| comp_offset, one sample | 45 s | 27 s |
| clock_charge, one sample | 123 s | 37 s |
| clock_charge, one sample, with the switch drivers of commit 1138ad1 | 93 s | |
| sample_charge | 330 s | |
| core_charge | 405 s | |
| trip | 590 s | |
| CAL conversion to 185 us, enables through kit cells | 2,149 s | |
| the same, enables from the bridges | about 1,850 s | |

Eight copies of one clock_charge sample at once took 81 to 89 s each against 81 s for one. The drive-plate latches took the switch drivers from 116 to 174 transistors, which costs 13% in a conversion deck and 32% in clock_charge, which holds two sets of drivers. Three solver settings were tried on the same CAL conversion with the enables from the bridges, beside each other:

| Setting | CPU time | CAL word | cmp_falls | Kept |
|---|---|---|---|---|
| as committed, 5 ns step limit | about 1,850 s | 160 | 2 | |
| 10 ns step limit | 1,781 s | 160 | 2 | no |
| 20 ns step limit | 1,785 s | 160 | 14 | no |
| reltol 2e-4 | 1,384 s | 158 | 1 | no |

The step limit costs little, and a looser reltol moves the word. These changes followed:

- clock_charge settles its reset clocks at the header's reltol and trtol 20 and runs from 3.8 us, a clock before its first measure, at reltol 1e-5 and the default trtol. Sample 11 at tt took 81 s against 123 s, with qsample_fc 0.0585 against 0.0602 fC and qconvert_fc 0.0537 against 0.0528 fC. With reltol 1e-3 in the reset it took 54 s, but qsample_fc read 0.0421 fC, so that was not kept.
- The SAMPLE charge rows read a sample_charge bench, whose run the model bench shares, so the sense-plate fault simulates that deck alone at the three corners instead of every model deck and the thirty mismatch seeds.
- The conversion and trip decks take the enables from the controller's bridges again. The kit cells stay in controller_kit, which the wake bench uses, and the clock keeps its clkbuf_4.

A rehearsal of commit 10bb3a4, with only the first two changes and the shorted-electrode decks on the bridges, was stopped after 44 minutes, when its shorted-electrode CAL deck alone had taken 39. The rehearsal of commit 2eb8682, with the third change as well, ran with eight or nine simulations on the eight cores, and each conversion deck took 40 to 60 minutes of CPU (the CAL conversion at tt 48 minutes from start to end). The CAL deck now ends at 190 us instead of 210 us, since the CAL word is registered by 172 to 174 us at every corner. Its first conversions ended 53 minutes after CI began, with three conversion decks, the model at tt and ss_cold, the 90 comparator-offset samples and the faults still to run. It was stopped after 93 minutes, when its conversion benches but conv_6p0 had been stopped by their 75-minute time-out, which counts the time a bench waits for a slot, and the model had not finished. CI can therefore not carry every run that the rows ask for on this machine, so these run outside it:

- the shorted-electrode benches (benches/electrode.toml, `make short`). In a run beside the rehearsal of 2eb8682, the 520-clock shorted conversion had not ended after 100 minutes.
- clock_charge's 30-sample rows (benches/mismatch.toml, `make mismatch`). The model bench still simulates clock_charge's first ten seeds at each corner for its sigmas.
- the 8 pF rows at ss_cold and ff_hot (benches/top.toml, `make top`). error_8pf and model_agreement_8pf stay in CI at tt.

What is left in CI is nine conversion decks, the model at three corners with its thirty seeds, the 90 comparator-offset samples, the power-down, wake-up and block benches and the four faults, about 12.5 hours of CPU at that rehearsal's rate (the nine conversions 7.1 hours, the model 2.7, the offset samples 1.5), which takes about 94 minutes on the eight cores, and with the routing before the benches and the faults after them CI is estimated at about 105 minutes. It has not been rehearsed as a whole. The benches that take simulation slots now have 115 minutes.

## Not run yet

The crossings (make crossings) and the whole-circuit mismatch runs (make mismatch) have not been run on the switch drivers with the drive-plate latches, and no waveform of a conversion with the enables from the bridges has been read. The 520-clock shorted conversion has not run to its end on the circuit with the drive-plate latches, and clock_charge's 30-sample rows and the datasheet's plots have not been run or drawn again since the CI rehearsal of commit 1e7823c. No 320 us hold transient of the VCM node was run. Beyond the whole 1.5 pF conversion above, the OTA has no mismatch run of its own, so its random offset is not read out separately. Supply ramps other than 10 us were not run. The core is extracted with capacitance only.
