Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw
only the requirements and the plan. Each finding below was shown by a worked
case, and the plan was changed before design started. No limit was eased.
The last column names the bench or test that covers the finding. A finding
whose run is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A VCM divider of 16 kohm Thevenin cannot absorb the Cx·Vr that each
       precharge pushes into it. VCM is still 4 mV high at the end of P2, so
       the 1.5 pF code is 24 counts low and the calibrated error is -8.5%.
     - serious
     - VCM is a held node on a 40 pF reservoir, charged in WAKE and cut off
       from the divider from RESET to DONE. Ct/Ca is set near 1 + C2/CVCM.
     - Every conversion bench prints ``vcm_return_mv``. The model takes
       the held node's effect on the trip from the ``trip`` bench, and
       carries no unreturned VCM charge (R15).
   * - R2
     - With the sensor on the summing node in every P1, each CONVERT clock
       adds 450 fC against 15 fC removed, and every conversion ends OVF. In
       RESET the 20 pF on the summing node needs 2.3 mS of output gm.
     - serious
     - The sense plate reaches the summing node only in SAMPLE P1, and the
       drive plate reaches VR only in SAMPLE P2 and the last RESET P2, and
       holds it through the first CONVERT P1 (R25).
     - ``conv_1p5`` prints its clock count. ``ota_loop`` prints the margin of
       every configuration. ``logic_bench`` checks every enable against
       the state in each clock of 73 cases.
   * - R3
     - About 40 minimum-length pfet_01v8 devices in the custom logic leak 0.8
       to 1.3 uA at ff, 70 C and 1.98 V, against the 1 uA row.
     - serious
     - Every custom-logic PMOS is pfet_01v8_hvt or at least 0.25 um long.
       lvt appears only in switch channels.
     - ``pd`` at ff_hot prints each block's current.
   * - R4
     - About 40 controller flip-flops clocked at 1 MHz draw about 1.1 uA at
       the fast corner, which d_cosim does not show. A bridge at a fixed
       1.8 V into a 1.98 V gate adds 0.32 uA of artefact.
     - serious
     - The controller clock is gated in IDLE by the kit's clock-gate cell,
       and the bridges swing to the corner's supply.
     - ``pd`` at ff_hot simulates the routed controller as kit-cell
       transistors (``make ctrl``) and prints its own current.
   * - R5
     - The noise budget missed the two samplings of the shunt in each
       transfer and the OTA noise, taking the worst case to 2.53%. Offset
       storage refreshed once per conversion freezes 2.6% of kT/C error at
       1 pF.
     - serious
     - C4 is refreshed every clock, the noise line is 0.35%, and the
       feedthrough allowance is halved to 0.75 fF.
     - The model's unit test (0.0735% rms at 0.25 pF and 70 C) and
       ``error_model`` at every corner. The .noise estimate of the OTA
       noise is about three times the review's figure (0.33% rms at
       0.25 pF), and ``error_model`` with noise stays within 1.5%.
   * - R6
     - Auto-zero opening at the same edge as Ct dropping restores 10% of
       the 0.3 V step within 100 ps, a 28 mV threshold shift.
     - serious
     - Auto-zero opens on the early copy of the last RESET P2, held open by
       a latch in the switch drivers. Ct moves only at the first SAMPLE clock.
     - ``comp_offset`` runs the real RESET, SAMPLE and CONVERT switching.
   * - R7
     - C3 and C4 remove the Vo/A error but not the per-step change over A,
       0.30% at 8 pF and 60 dB against a 0.2% line.
     - minor
     - OTA gain of at least 64 dB at both output extremes at every corner.
     - ``conv_8p0``, and the model's known-answer test at 8 pF and 60 dB.
       The ``model`` bench prints the residual at 8 pF with the simulated
       gain.
   * - R8
     - A transmission gate of nfet 1/0.15 and pfet_01v8 2/0.15 measures
       115 to 130 kohm at 0.8 to 0.9 V at ss, 0 C and 1.62 V.
     - minor
     - lvt PMOS where a terminal can exceed 0.55 V, output-side switches
       sized at the 0.8 V peak.
     - ``switch_ron`` sweeps 0 to 1.3 V. It has no row yet, so CI skips
       it; it was run with ``signoff sim`` at every corner.
   * - R9
     - An lvt PMOS in the auto-zero switch leaks 0.18 to 41 nA at ff and
       70 C, which ruins the stored level within a conversion.
     - minor
     - NMOS-only auto-zero switch.
     - ``comp_offset`` holds 320 us before its ramp, at every corner.
   * - R10
     - With the sense plate parked at VCM in CAL, a shorted electrode pulls
       VCM to 0.08 V, and Ds is wrong with no flag.
     - minor
     - Both sensor plates are parked at VSS in IDLE and CAL. The sense
       plate joins VCM only from WAKE of a sensor conversion.
     - ``cal_short`` and ``sensor_short`` with 100 ohm across the sensor,
       at tt: the calibration word against its ideal code, and the sensor
       word flagged OVF. Both are rows of benches/electrode.toml, which
       ``make short`` runs outside CI, since the shorted conversion alone
       takes longer than CI's other benches.
   * - R11
     - A start-up bench that applies START after the ramp only repeats the
       wake test, so a start-up circuit that fails on a slow ramp passes.
     - minor
     - Power-down is released throughout the 10 us ramp, with the OTA and
       comparator as loads.
     - ``startup`` at every corner.
   * - S1
     - A start-up circuit that is dead on the ramp leaves the bias flat at
       its leakage level. Measured against the run's own final values, it
       looks settled at once and ``startup`` passes.
     - serious
     - ``startup`` measures the ramped copy against a working copy in the
       same deck, both loaded by the real OTA and comparator, and reports
       ``ready_us = 1000`` when the bias, VCM and preamplifier levels are
       never reached.
     - ``startup`` at every corner, and the planted fault
       ``startup_pullup_polarity``, which turns the start-up pullup off.

The first whole circuit was reviewed in the same way, from its netlists,
benches and waveform readings. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - conv_1p5 at tt read m = 248 against 240 and the CAL word 164 against
       160. Every word was 3 to 4% high, because a per-clock switch charge
       took about 4% of dC·Vr off every CONVERT step.
     - serious
     - Each switch's share was measured in ``core_charge``. The t-n switch
       was the main source: its charge on the OTA input moved the P1
       summing node, and the C1 pair and CM carried that step from C2 into
       VCM every clock. It now has a dummy on n driven by its own enable and
       local complement. s-q and s-VCM nearly cancel each other.
       The SAMPLE part, which calibration does not cancel, came from the
       sense plates' switches and the 10 pF shunt (-3.3 fC a transfer at
       tt, 4.76% at 0.3 pF). cxb-s and csb-s have dummies on s, and cxb-vcm
       is halved with a dummy on the plate that releases it at the summing
       node's P1 level.
     - ``core_charge`` prints the per-clock charge on C2 as a project row
       (``core_charge_c2``, within 1% of dC·Vr at every corner).
       ``sample_charge`` prints the charge of a SAMPLE clock for the sensor
       and for Cs (``sample_charge_sensor`` and ``sample_charge_standard``,
       within 0.5% at every corner). In CI both decks run inside the model
       bench, which prints these figures. ``function_corners``,
       ``function_typical`` and ``error_0p3pf``.
   * - R13
     - The sample trip sat near 144 counts, so at ff_hot the 1.5 pF sensor
       (140 counts at n = 2) converted at n = 3 and normalised in 298
       clocks.
     - serious
     - Ct/Ca is set from the measured trip: 25 units over 25 units and a
       3 fF trim plate put it at 122.5 to 122.9 counts at the three corners
       and 121.7 to 127.0 at the four crossings, on the drawn core with CM's
       switch and the quieter OTA.
     - ``trip`` prints the trip in counts as the project row
       ``sample_trip`` (120 to 128 at every corner), in CI from inside the
       model bench. ``clocks_1p5pf``.
   * - R14
     - VCM idled at 1.73 V, and the three WAKE clocks brought it only to
       0.626 V, so every conversion after an idle ran 126 mV high.
     - serious
     - In IDLE the divider's head switch opens and its foot and hold
       switches close, so the tap and VCM rest at 0 V. The divider unit was
       halved, which lets WAKE charge VCM within 30 mV of its held level at
       every corner.
     - ``wake`` starts from the idle level and counts VCM in ``wake_us``.
       The conversion benches print VCM at each WAKE.
   * - R15
     - vcm_return_mv was 3 to 4 mV at 6 and 8 pF against the 0.4 mV of one
       count's charge on CVCM.
     - minor
     - The t-n and sense-plate charges were per-clock pumps into VCM and
       are cancelled with R12. The share that grew with the sensor came
       from two drive-plate edges and is fixed with R25. A constant 0.3 to
       3.3 mV remains at 1.5 and 8 pF alike and is listed in
       ``signoff/pending``.
     - ``core_charge`` prints the per-clock charge into VCM. Every
       conversion bench prints ``vcm_return_mv``.
   * - R16
     - The comparator's mismatch samples ran at the typical corner only.
     - serious
     - The locked row names all three corners.
     - ``comparator_offset`` at every corner in CI.
   * - R17
     - ``switch_ron`` and ``nonoverlap_check`` had no row, so CI skipped
       them.
     - minor
     - Project rows: the gate's peak on-resistance, the smallest phase gap
       and the strobe delay.
     - ``switch_ron_peak``, ``nonoverlap_gap`` and ``strobe_delay`` at every
       corner.
   * - R18
     - The comparator output fell to 0 V for 3 to 11 ns at the strobe in
       about one CONVERT clock in fifteen, with the output far above the
       trip.
     - minor
     - The output register listens to the latch only once a delayed copy of
       the strobe has risen, about 4.6 ns into evaluation at tt. The falls
       that remained (2 to 89 a conversion) came from the benches' 20 ns
       step limit, in which the idle register flipped. With a 5 ns limit a
       CAL conversion at tt shows only the trip.
     - Every conversion bench prints ``cmp_falls``, a project row of at
       most one on ``conv_1p5``.

The finished design was reviewed again from its netlists, benches, design
notes, fault patches and a clean-clone rerun of its CI, and the plan's
differential mode was reviewed before any of it was built. Their findings
follow.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - C3 holds the P2 output one OTA offset above the P1 output, so CM
       (200 fF) moves CM·Vos between C2 and VCM every clock, SAMPLE
       included. Solving the calibration words of the mismatch run for that
       charge gives a sigma near 0.9 fC, which adds 2.5 to 3.1% to the
       calibrated error at 0.25 pF at three sigma and takes the 1.5 pF
       conversion past 270 clocks beyond about 1.3 sigma (hand arithmetic
       on recorded runs).
     - serious
     - CM joins s through its own switch (xsm), which opens before s-q
       and closes after s-vcm has opened, so CM returns every clock the
       charge it held in P1 and carries no offset onto C2. The OTA's input
       pair and mirror have four times their gate area, which halves the
       offset, and the model carries the per-clock charge under mismatch.
       The CONVERT clock's random charge fell from 0.72 to 0.04 fC sigma
       at tt. A SAMPLE clock keeps 0.16 to 0.24 fC sigma over the corners:
       t-n's random charge on the OTA-input island changes C4's voltage
       between the phases, and every capacitor on the summing node, the
       sense plate and its shunt most, carries that change onto C2. The
       SAMPLE row and the model's error at plus and minus three sigma at
       ff_hot are listed in ``signoff/pending`` with three recorded
       attempts.
     - ``clock_charge`` under 30 mismatch samples at every corner (rows
       ``clock_charge_sample`` and ``clock_charge_convert`` of ``make
       mismatch``, outside CI; the model bench runs ten of the seeds),
       ``nonoverlap_check`` for the switch's edges (``cm_switch_margin``),
       and the model at plus and minus three sigma. ``make mismatch`` on
       this circuit holds in every seed: at most 0.82% at 1.5 pF and 0.77%
       at 0.3 pF at tt and ss_cold, 251 clocks, and a 1.5 pF code error of
       2.9 counts at three sigma against 37 before.
   * - R20
     - ``wake`` judged the bias and preamplifier against their own levels
       1.4 us after the first clock, and VCM only 50 ns past it, so its
       figure was capped near 4.4 us and a bias ten times slower passed.
     - serious
     - ``wake`` judges the bias lines, the preamplifier's stored
       differential level and VCM against reference copies that are never
       powered down, up to the instant the auto-zero opens, and reports
       1000 us when a level is still outside its band there.
     - ``wake`` at every corner, and the planted fault
       ``bias_gate_decoupling``, 20 pF on the bias core's gate net, which
       fails ``wake`` at tt, ss_cold and ff_hot.
   * - R21
     - ``sample_charge`` and ``core_charge`` simulated a typed copy of the
       sensor and Cs switches, so the per-clock charge rows never saw the
       design's own, and the model's planted fault moved only a conversion
       word.
     - serious
     - The switches are one subcircuit of the top level,
       ``plate_switches``, which the top level, both charge benches and the
       power-down bench's block copy instantiate.
     - The planted fault ``sense_dummy_width`` fails
       ``sample_charge_sensor`` (-12.4% of Cx·Vr at tt against a limit of
       0.5%, scratch run of commit 583acdf), which reads the
       ``sample_charge`` bench whose run the model shares.
   * - R22
     - CI took 85 to 89 minutes of its 120, about 11 CPU-hours, and the
       plan's estimate of a two-conversion bench was three to five times
       low.
     - serious
     - Fixed within the project's budget for CI of 40 minutes and 5 CPU-hours
       in the rehearsal of commit ce59292, and over it again since.
       The conversion benches run their CAL and sensor decks as two
       processes at once, the model bench lost its own conversion and runs
       its block decks at once, conv_1p5 prints the model agreement, the
       charge decks bypass idle devices, the power-down bench averages four
       clocks, and the conversion, charge, trip, offset and power-down decks
       use KLU. Each deck is simulated once a run and the three benches at
       tt share one CAL conversion, and the command benches' simulations
       take one slot a core, two of which the shorted-electrode run holds.
       The CI rehearsal of commit ce59292 took 2,103 s and 12,717 s of CPU
       on 8 cores, against 4,619 s and 30,272 s for commit 75edc4f. The aim
       of 30 minutes is not reached: the comparator-offset samples, the
       controller's flow and the planted faults still wait for the
       conversions (design notes, Shared runs, simulation slots and KLU).
       The rehearsal of commit d625ffe, with the 90 samples of
       ``clock_charge`` and the model's mismatch seeds, took 3,035 s and
       18,056 s of CPU although the conversions now take the simulation
       slots first (design notes, Slot priority, clock_charge and the
       mismatch seeds). The mismatch samples then took simulation slots
       and shared ten seeds with the model, and the planted faults ran
       their corners at once: the rehearsal of commit 1e7823c took 2,620 s
       and 19,216 s of CPU, and those of 90ea98a and d964c51 2,536 and
       2,501 s with 18,565 and 19,035 s, still over the budget by about the
       3 to 5% by which the same decks vary between rehearsals (design
       notes, The mismatch samples in slots, twelve workers and a shorter
       clock_charge). On CI's later machine, two to three times slower, the
       CI of a508538 did not finish, and the shorted-electrode benches, the
       30-sample per-clock charge and the 8 pF conversions at ss_cold and
       ff_hot now run outside CI (design notes, The 8 pF rows on a slower
       machine). Listed in ``signoff/pending``.
     - The wall time and CPU time that ``.ci/run`` prints at its end.
   * - R23
     - The model carries no random part of ΔC and no OTA offset, although
       the specification's model carries ΔC mismatch and R19 shows the
       offset to be the largest mismatch term at the bottom of the range.
     - serious
     - The model draws a part's per-clock charge (one normal draw scaling
       the SAMPLE and CONVERT sigmas of ``clock_charge`` under ten seeds of
       its corner) and its dC (the kit's MIM coefficient on the drawn
       units), and sweeps the range at plus and minus three sigma of both.
     - ``model`` (``error_model``, ``clocks_model``) and the model tests of
       both terms' signs and sizes.
   * - R24
     - Minor points: the trip measured only in 0.25 pF steps; no junction
       areas on the routed controller's transistors; 1 fF estimated on the
       driver-to-core gate nets; ideal bias sinks in ``ota_loop``,
       ``comp_offset`` and ``preamp_loop``; 16 noise draws a point in the
       model, about 1.8 sigma; the az gate's hazard not run on the routed
       controller; the SDC comment on when the enables change; the off
       plate switches' leakage left out of the hold figure; a failed measure
       in ``conv.inc``'s falls loop keeping an old value; older tables in
       the design notes.
     - minor
     - Mended: the power-down bench's block copy of the plate switches is
       the design's own subcircuit; the routed controller's transistors
       carry estimated junction areas; the model's noise is a three-sigma
       figure; the falls loop starts each measure from a marker; the SDC
       comment places the enables' change in the last 24 ns of P2; the
       design notes' tables name their runs. The trip steps, the gate-net
       wire, the bias sinks, the az gate on the routed controller and the
       off switches' leakage are listed in ``signoff/pending``.
     - ``tests/test_cell_netlist.py``, ``model``, ``conv.inc``, and the
       pending rows for the rest.
   * - R25
     - An 8 pF electrode read 2.97% low after calibration at ff_hot:
       drive-plate edges under a P2 tail moved VCM once a conversion.
     - serious
     - Plate enables latched in P1, and the last precharge returned in
       the first CONVERT P2.
     - ``error_8pf`` and ``model_agreement_8pf``.
   * - D1
     - The reference capacitor matched Ca and Ct together, so a movement
       common to OUT and OUTN reached the preamplifier at equal size and
       opposite sign, and matched interference still moved a 0.25 pF word
       by 6 to 10%.
     - serious
     - The plan now takes OUTN through units equal to Ca. The mode is not
       built yet.
     - To come: a comparator common-mode bench, at least 40 dB at every
       corner, and the interference bench read at the threshold.
   * - D2
     - CXA falls by Vr in every SAMPLE P1 while CXBN is on the reference
       summing node, so coupling between them is subtracted from the word,
       0.4% a femtofarad at 0.25 pF.
     - serious
     - A budget line of 0.25 fF, the two nets kept apart and shielded, and
       an electrode limit in the datasheet. Not built yet.
     - To come: ``conv_diff`` at 0.25 pF with 1 fF from CXA to CXBN.
   * - D3
     - The reference core adds about 31 pF to VCM in WAKE, which leaves it
       32 mV off at ss_cold when the hold switch opens.
     - serious
     - A WAKE divider near 5 kohm. Not built yet.
     - To come: the DIFF wake run at every corner and at the crossings.
   * - D4
     - The plan's noise line was a third of the model's estimate, which is
       mostly OTA flicker noise: two cores give about 1.5% at three sigma
       at 0.25 pF.
     - serious
     - A budget from the model's estimate, and an OTA with about half the
       flicker noise. The quieter OTA is built: its input-referred density
       at 1 and 10 kHz is halved, but the noise that C4's storage leaves
       over a clock falls only 7 to 12% (1.40 to 1.29 fC a transfer at
       0.25 pF, tt), because most of it lies between 1 and 10 MHz. The
       differential mode is not built yet.
     - To come: ``ota_noise`` for the reference configuration, feeding the
       model's DIFF row.
   * - D5
     - The reference core and the mode's benches would take CI from 85 to
       89 minutes to 120 to 130.
     - serious
     - CI brought well under its limit first (R22), the reference core held
       still with DIFF low, and one interference run read for both modes.
       The mode is not built yet.
     - A timed CI rehearsal in a clean clone once the mode is built.
