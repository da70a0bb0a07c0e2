Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification
and the plan, a second time later by reading, and the landed design once more with runs of
it (the S rows). The column-parallel mode changed the architecture, so its plan had a review
of its own (R17 to R21), and so did the rework of the comparator for the converter's own
linearity (R22 to R27). Each row is a failing case that was shown,
the fix that went into the plan or the design, and the run that covers it. Each result says
whether it comes from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R1
     - high
     - The 100 nA ramp current flows through the reset switch and the start level's 1 kOhm
       during reset, so the ramp is released at vstart + 100 nA x (Ron + 1 kOhm). With Ron
       up to 11 kOhm the step was 1.2 mV, 3.4 codes at ss_cold, and a model that starts at
       vstart missed the transistors by more than 2 LSB.
     - The switch is sized for the step (1/0.13, about 1.2 kOhm at ss_cold), and the model
       takes the release level as a parameter of its own.
     - ramp_inl prints release_mv at every corner, and the model bench takes it as the
       model's release level at each corner, from the same fit.
     - release_mv is 0.163, 0.199 and 0.152 mV at tt, ss_cold and ff_hot on adc_core's
       extraction, below 0.6 LSB at every corner. The model's codes agree with the
       transistors' within 1 LSB at every corner (CI's `signoff run`).
   * - R2
     - high
     - At vin = 0.100 V the comparator is high through reset, and count - latency wrapped
       to 1022, so every input below the release level read full scale.
     - The synchroniser is held clear during reset, detection is armed at the latency, and
       the code is max(count - latency, 0).
     - The conversion bench converts 0.100 V at every corner, held by our own row
       code_0100. logic_bench holds comp high through reset and release (code 0), raises
       it in each of the first three counting clocks (codes 0, 1 and 2), and converts
       0.100 V through the model. The planted fault trip_armed_late arms detection a clock
       late.
     - Code 0 with done at tt, ss_cold and ff_hot. logic_bench passes every check, and
       fails three of them under trip_armed_late (`make logic_bench`).
   * - R3
     - medium
     - At ss_cold the ramp takes 21.1 us from 0.1 to 0.175 V, so a 22 us window left one
       or two clocks, and a 1 % slope shortfall lost the 0.175 V code.
     - Each conversion ends on its own done edge within 26 us of its release, and the code
       is never read without it. A missing done fails the conversions_finished row (S2).
     - The conversion bench prints ramp_time_0175_us and timeout_margin_us at every corner.
     - The 0.175 V conversion takes 19.8, 21.7 and 17.8 us at tt, ss_cold and ff_hot, leaving at
       least 4.3 us (extracted adc_core).
   * - R4
     - medium
     - The delay sqrt(2 C1 dV1 / (gm1 S)) held the 3 LSB line only for a small first-stage
       load, and the power table counted bias_gen at 200 nA where its three branches carry
       300 nA.
     - The offset table keeps 1.4 LSB unspent and bias_gen is carried at 0.36 uW. Our
       comparator's first stage follows the ramp almost statically, so its delay is the
       first stage's lag plus the systematic offset, not the integrator time.
     - The comparator_delay bench at every corner, held by our own rows at 300 ns. The
       model bench takes td from the same deck, on the 3.9 mV/us ramp at 0.125 and
       0.175 V.
     - Delay 55 to 73 ns over the corners with the first comparator. After its resize for
       offset (R7, R13) the delay is 169 to 277 ns on the drawn comparator.
   * - R5
     - low
     - A trip after count 1022 or 1023 was synchronised after the window closed, so code
       1022 never occurred.
     - The count runs until count - latency reaches 1023, then the code saturates at 1023.
     - logic_bench raises comp after counts 1021, 1022, 1023 and 1024 and never, and
       expects 1021, 1022, 1023, 1023 and 1023. `make linearity` sweeps every code of
       the model.
     - logic_bench passes every check (`make logic_bench`). The model has every code from
       2 to 1023 at every corner (`make linearity`), and code 1 is missing for the reason
       given in the datasheet.
   * - R6
     - unproven
     - Whether a dozen whole-circuit transients fit CI's 30 minutes was not shown.
     - The ss_cold conversion deck was the first whole-circuit run, and it was timed.
     - The conversion bench at ss_cold, four conversions in one transient.
     - 4 min 35 s of CPU on one thread at ss_cold (about 6 min at tt), so the whole-circuit
       benches fit CI. With the drawn core and its configuration, a clean-clone .ci/run took
       7 min 6 s of wall time on 8 cores (24 min of CPU). With the model bench, the
       logic, the flow and their faults, which rerun the model bench at every corner, it
       took 20 min 6 s. With the drawn comparator and adc_core it took 25 min 26 s once and
       38 min 3 s in a later run, as two faults reran whole-circuit transients at
       three corners one after another. With those faults aimed at short runs it took
       14 min 14 s, with the column-parallel mode 37 min 32 s (R20), and with the
       converter's transfer and noise benches 40 min 17 s (R25).
   * - S1
     - high
     - No assembled core is drawn, so the two rows held on the extracted core could pass
       on schematics or separate blocks, and a layout that swaps vg and vb2 between the
       blocks would go unseen.
     - One drawn core cell that places and wires the four blocks, signed off as kind
       analog, with rout and ramp_inl on its extracted netlist.
     - signoff/ramp_core.toml (DRC, LVS and extraction of ramp_core and its leaves, rout on
       the extraction), and the models configuration, whose benches place the extraction.
     - DRC clean and LVS matched for ramp_core and its four leaves. rout on the extraction
       is 86.0, 52.5 and 103.0 GOhm at tt, ss_cold and ff_hot (`signoff run` of
       signoff/ramp_core.toml).
   * - R7
     - high
     - The comparator's 0.5/1 NMOS loads gave an offset spread of -14.5 to +7.5 mV over
       30 samples at tt (sigma 5.06 mV), all of it mismatch.
     - The pair is 16/2 (32 um2 each) and each load is four 5/2.5 devices in series
       (50 um2), every matched device its own instance. The tail went from 10 to 12 units.
     - comparator_offset, 30 seeded samples at tt, our own row at 3.125 mV (8 LSB) at
       3 sigma.
     - -2.54 to +2.19 mV at 3 sigma, sigma 0.79 mV (the comparator's extraction, its bias
       leaves as schematics).
   * - R8
     - medium
     - The open 1/0.13 switch conducts about 490 pS near 0.1 V at ff_hot, so a plain .ac
       at the ramp of the drawn core would judge the source's row on the switch.
     - The switch stays short. rout drives vstart with the ramp's own DC and AC, and
       node_rout prints the whole node and the switch's leakage beside it.
     - rout on the extraction in both configurations. node_rout at every corner, with a
       stretch row at 15 GOhm.
     - node_rout 70.2, 52.5 and 2.0 GOhm and leakage 0.56, 0.003 and 33.9 pA at tt,
       ss_cold and ff_hot (extraction). The stretch row is missed at ff_hot, as expected.
   * - R9
     - medium
     - The formula gave 156 GOhm at ff_hot where .ac gave 101 GOhm, up to 208 % apart.
     - The missing conductance is M2's gate tunnelling from the ramp to vb2, which the
       cascode does not multiply. rout_formula adds its slope, taken from M2's gate-drain
       current at a second point 1 mV up.
     - rout_formula at every corner, our own row at 10 %.
     - Largest gap 0.14, 0.06 and 0.33 % at tt, ss_cold and ff_hot (schematic).
   * - R10
     - medium
     - The leaf schematics had no wires, no pin directions and no symbols, and carried
       ideal 1 fF wire loads, which LVS refuses.
     - Wires drawn, pins given directions, a symbol for each leaf. The drawn leaves lost
       their wire loads, the comparator too once it was drawn.
     - `make netlists`, and LVS of every drawn cell.
     - LVS matched, 7 of 7 cells (`signoff run` of signoff/adc_core.toml).
   * - R11
     - medium
     - The crossings of the ranges had never been run by the project.
     - `make crossings` runs each block's shortest bench and one conversion at ss_cold
       with bcs passives, ff_hot with wcs passives, ff_hot at 1.08 V and ss_cold at 1.32 V.
     - `make crossings`, outside CI.
     - See the crossings table in the design notes.
   * - R12
     - high
     - A switch lengthened to stop its leakage would inject about 80 fC, 4 LSB at tt.
     - The switch stays 1/0.13. Its leakage is shown by node_rout and its effect held by
       ramp_inl, switch included.
     - node_rout and ramp_inl at every corner.
     - ramp_inl 0.155, 0.133 and 0.206 LSB at tt, ss_cold and ff_hot (adc_core's extraction).
   * - R13
     - high
     - Loads of 16 um2 would put about 14 fF on the first stage's output and 320 fF on the
       mirror node, and the delay would pass 300 ns.
     - C1 and the mirror pole were worked out first (15.6 fF and 7.8 MHz at tt). The loads
       run in moderate inversion, the second stage shares their channel length, and the
       tail rose to 12 units.
     - comparator_delay at every corner, comparator_offset at tt.
     - Delay 223, 270 and 169 ns at 0.125 V and 234, 277 and 190 ns at 0.175 V at tt,
       ss_cold and ff_hot (adc_core's extraction).
   * - R14
     - medium
     - Each fF from rst_ramp's edge into vg, d_ref, d_ramp or ramp moves about 0.12 LSB onto
       the ramp, spread over 600 ns after release.
     - rst_ramp enters from the switch's outer side between two vssa shields. The coupling
       is read from the extraction.
     - rst_coupling in signoff/ramp_core.toml, our own row at 0.5 fF. The model's release
       level is the fitted line at release, which carries what settles after it.
     - 0.038 fF in all, every bit of it to ramp (`signoff run` of signoff/ramp_core.toml).
   * - R15
     - high
     - No deck placed the drawn cell, so the extraction would never have been simulated.
     - ramp_core has its own file and its layout key in the models configuration, and the
       benches that judge the core place it. mirror and rout_formula place the leaves.
     - The run netlists of rout, node_rout, ramp_inl, comparator_delay, conversion and
       power, and of the drawn comparator and adc_core once they were drawn.
     - Their netlists hold "ramp_core, extracted by Magic", and those that place adc_core
       or the comparator "adc_core, extracted by Magic" or "comparator, extracted by Magic"
       (the conversion, model and transfer runs at tt).
   * - R16
     - medium
     - An offset read from a trip on a ramp counts slope times delay as offset.
     - The offset is the static trip point of a .dc sweep, for each seeded sample.
     - comparator_offset at tt.
     - As R7.
   * - S2
     - high
     - The planted fault comparator_buffer_inverting stalls the first conversion past its
       slot. The conversion and model benches stopped with an error and no figure, which
       signoff does not count as a catch, so the fault stood in signoff/pending and the
       models configuration ended SIGNOFF OPEN.
     - The conversion deck finds each slot's release and done from the edges, prints
       conversions_finished, and reads -1 for the code of a slot without its done. The
       fault is aimed at code_0125, which is judged at tt alone, so it costs one
       conversion run.
     - conversions_finished at every corner, our own row at 4.
     - 4 at every corner. With the fault, code_0125 reads -1 and conversions_finished 0
       at tt (`signoff run` of signoff/sialia_ramp.toml).
   * - S3
     - medium
     - ramp_inl holds the comparator's input at 0.55 V, outside the range. A run of the
       landed design at ss_cold showed the ramp falling 0.43 LSB behind its line by the
       crossing of 0.45 V and the delay growing from 246 to 270 ns between 0.125 and
       0.45 V, so the converter's INL was shown by no figure.
     - The transfer bench converts 0.1 to 0.5 V at each corner on transistors, takes the
       trip after release in clocks as an analog code, and gives its INL and the input at
       which the code saturates.
     - transfer at every corner in CI, our own rows converter_inl and
       comparator_delay_max (R22).
     - 0.43, 0.35 and 0.67 LSB at tt, ss_cold and ff_hot before the comparator's rework,
       and 0.193, 0.170 and 0.225 LSB after it (adc_core's extraction).
   * - S4
     - medium
     - The pair's hand-over charge was an estimate of about 0.4 LSB in the offset table.
     - The handover bench runs adc_core's ramp with the comparator tripping at 0.175 V and
       with it never tripping, and prints the shift between them.
     - handover at every corner, our own row handover_shift at 0.5 LSB.
     - 0.442, 0.418 and 0.453 LSB at tt, ss_cold and ff_hot before the comparator's rework,
       and 0.331, 0.301 and 0.366 LSB after it (adc_core's extraction).
   * - S5
     - medium
     - vg, bias_gen, vb2 and M2r's drain close a loop, yet the plan said that no start-up
       applied.
     - The startup bench raises vdda from 0 with the 100 nA sink present, and starts the
       loop free and with vg held at either rail.
     - startup at every corner, our own rows startup_settling at 10 us and
       startup_operating_point at 0.1 %.
     - Settling in 5.63, 6.19 and 5.07 us at tt, ss_cold and ff_hot, and the three starts
       within 3e-5 % of each other in current (ramp_core's and the comparator's extractions).
   * - S6
     - medium
     - With 10 pF on iref, the first code 10 us after power-up was 165 at tt, against 184
       to 200.
     - The datasheet says iref takes no capacitor.
     - Scratch converter run, adc_core extracted.
     - 1 pF reads settled at every corner.
   * - R17
     - high
     - The buffer was to hold a DC loop gain of 80 dB over 0.1 to 0.55 V. With the bus at
       0.1 V the NMOS output device has 0.1 V of Vds, and the loop gain there is 50 to
       75 dB however it is sized, while the follower's error is only about 0.06 LSB.
     - The row holds the closed-loop transfer within 40 uV of its end-point line at every
       corner, and the loop gain is printed. The pair keeps at least 0.15 V of Vsd at
       0.1 V input at ff_hot.
     - buffer_loop at every corner, our own rows buffer_transfer at 40 uV and
       buffer_phase_margin at 60 deg.
     - Within 4.9, 2.2 and 37.6 uV of its line at tt, ss_cold and ff_hot, with phase margins
       of 67.6, 73.1 and 61.7 deg and a loop gain of 49 to 77 dB over the range (the
       buffer's schematic, ramp_core and the comparators extracted, CI's `signoff run`).
   * - R18
     - medium
     - The buffer's lag adds to the comparator's delay, so the mode's systematic offset at
       tt would be about +3.2 LSB and its untrimmed offset about -4.1 to +10.3 LSB at
       3 sigma.
     - ramp_ctrl takes a fixed DELAY_COUNTS beside the synchroniser latency, 3 in the mode
       and 0 in the single converter.
     - cp_spread's codes at tt, our own row cp_code_error at 8 LSB, and the mode's offset
       in the datasheet (Column-parallel mode).
     - Codes of 65, 130, 194, 258, 323, 387 and 451 for 0.125 to 0.275 V at tt, within 3 LSB
       of ideal (as R17). The buffer's lag came out at 2.4 to 2.5 clocks and its offset
       above its own row, so the mode's untrimmed offset is about -7 to +9 LSB at 3 sigma at
       tt, and buffer_offset stands in signoff/pending.
   * - R19
     - medium
     - The step rows of the eight-column conversion included the 0.100 V column, which reads
       0 because the comparator is high at release, so the first step carried the whole
       systematic delay and largest minus smallest was at least 3 LSB.
     - The six steps from 0.125 to 0.275 V carry the step rows, and 0.100 V has a row of its
       own.
     - cp_spread at every corner, our own rows cp_step_min, cp_step_spread and
       cp_code_0100.
     - 0.100 V reads 0 at every corner, and the six steps are 64 to 65, 70 to 71 and 57 to
       58 LSB at tt, ss_cold and ff_hot, at most 1 LSB apart (as R17).
   * - R20
     - medium
     - Eight comparators cost about four times the CPU of one in a whole-circuit transient,
       so one deck with two conversions would take 15 to 20 minutes a corner.
     - Two decks, spread inputs and equal inputs, each ending on its done. One ss_cold deck
       was timed first and set the minutes of all, and faults aim at short benches.
     - The ss_cold cp_spread deck, and CI's wall time.
     - The ss_cold cp_spread deck took 16.6 min of one thread, cp_ramp 11.4 min at ss_cold
       and cp_equal 9.1 min at tt, and the minutes in signoff/sialia_ramp.toml are about
       twice those. A clean clone's .ci/run took 37 min 32 s of wall time on 8 cores, over
       the 30 minutes aimed at, with 28.8 min in the spec check and 8.0 min in the seven
       faults.
   * - R21
     - low
     - A buffer biased from vbp_comp would pass each comparator's kick through its tail to
       the bus, about 0.5 LSB for some 160 ns, and a column whose input lies just above the
       bus would read one code low.
     - The buffer takes a bias of its own, a PMOS copy of the reference from vg into its own
       diode and capacitor. The crosstalk figure is the largest difference of the bus at any
       time between a tripping run and a quiet one.
     - cp_ramp at every corner, our own row cp_crosstalk at 0.25 LSB.
     - The bus differs by at most 0.183, 0.148 and 0.202 LSB at tt, ss_cold and ff_hot, and
       its INL with seven comparators tripping is 0.296, 0.238 and 0.365 LSB (as R17).
   * - R22
     - high
     - The first stage's gain rested on the pair's gds, which falls twelve times from 0.1 to
       0.5 V at ff_hot, so the delay followed the input level and made 0.32 LSB of the
       converter's 0.67 LSB there. Raising the pair's margin alone could not fix it, and at
       ss_cold the margin was not there to take.
     - A bridge of four 0.15/10 NMOS in triode joins the mirror's two nodes and sets o1's
       conductance (1.0 MOhm at tt), and the gain is taken after it in M5. The pair is
       32/1 and the mirror 10/10, so the pair keeps 20 mV above its Vdsat at 0.1 V at
       ff_hot and the tail 101 mV at 0.5 V at ss_cold.
     - transfer at every corner, our own rows converter_inl at 0.5 LSB (goal 0.25 LSB) and
       comparator_delay_max at 300 ns, with the delay's spread and the crossing and delay
       parts printed. The fault bridge_gates_on_vssa.
     - INL 0.193, 0.170 and 0.225 LSB at tt, ss_cold and ff_hot, delay parts 0.009, 0.014
       and 0.034 LSB, largest delay 225, 203 and 259 ns, spread 23, 29 and 25 ns against
       the 10 ns goal (adc_core's extraction).
   * - R23
     - high
     - A model delay that is a straight line in vin adds nothing to the model's INL, since
       the end-point line removes it.
     - The model gains a delay table over the input and a crossing lag, from block runs,
       with a row that holds its INL within 0.1 LSB of the transistors'. It comes with the
       mode's model.
     - Not built yet. `make transfer` prints the model's codes beside the transistors'.
     - The model keeps one td a corner and no hand-over.
   * - R24
     - medium
     - A shorter pair of the same area loses Vsg and would sit in triode at 0.1 V at
       ff_hot, and the pair's tunnelling was thought to leave about 0.12 LSB of the bow.
     - The tunnelling part was measured apart first, with the gate current of every PMOS
       switched off in a second pair of handover runs. The pair went to 32/1 only with
       the bridge and a mirror of W/L 1 under it.
     - handover at every corner, with tunnelling_lsb printed beside handover_shift.
     - Tunnelling part below 0.01 LSB at every corner. The 0.7 nA out of vin at the
       crossing is the pair's displacement current, and its gate leakage is about 1 pA.
       The crossing part of the INL fell from 0.30 to 0.35 LSB to 0.17 to 0.19 LSB.
   * - R25
     - not shown
     - The transfer deck was estimated at 20 to 50 minutes a corner.
     - None needed.
     - CI's wall time.
     - The deck runs in about 40 s of CPU a corner, and a clean clone's .ci/run took
       40 min 17 s of wall time with it.
   * - R26
     - medium
     - A gain stage that runs all the time would add about 0.45 uW a column and fail the
       mode's 2.5 uW a column.
     - The second stage keeps its one-sided copy, which stays off until the trip, and the
       bridge draws no supply current. The offset row and the mode's power were checked
       with the chosen topology before it was drawn.
     - comparator_offset at tt, power at tt, cp_spread's power per column at tt.
     - Offset within -1.80 to +1.20 mV at 3 sigma (comparator extracted). With 12 tail
       units the comparator drew 18 nA more than before over the power bench's conversion,
       so the tail went to 11 units. Power 2.30 uW against 2.43 uW, and 2.17 uW a column
       in the mode against 2.30 uW.
   * - R27
     - high
     - The converter had no noise figure, and a reworked comparator with a wider first
       stage could raise it unseen.
     - A noise bench adds the ramp's current noise integrated on the capacitor, the
       comparator's noise at o1 referred to its input, and kT/C, each from 1 Hz to
       100 MHz, and a row holds the full-scale sum. The bridge and M5 are sized so that
       the comparator's part stays under 100 uV.
     - noise at every corner, our own row converter_noise at 0.5 LSB rms.
     - 0.471, 0.431 and 0.486 LSB rms at full scale at tt, ss_cold and ff_hot, 0.319, 0.297
       and 0.345 LSB at mid-scale (adc_core's extraction). A first cut of the rework read
       0.506 and 0.528 LSB at tt and ff_hot.
