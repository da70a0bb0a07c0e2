Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification
and the plan, and a second time later by reading. Each row is a failing case that was shown,
the fix that went into the plan or the design, and the run that covers it. Figures are from
the schematic.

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
     - ramp_inl prints release_mv at every corner. The model's case with a 1.1 mV start
       offset comes with the model.
     - release_mv is 0.16, 0.20 and 0.15 mV at tt, ss_cold and ff_hot, below 0.6 LSB at every corner.
   * - R2
     - high
     - At vin = 0.100 V the comparator is high through reset, and count - latency wrapped
       to 1022, so every input below the release level read full scale.
     - The synchroniser is held clear during reset, detection is armed at the latency, and
       the code is max(count - latency, 0).
     - The conversion bench converts 0.100 V at every corner, held by our own row
       code_0100. The logic bench's cases come with the logic bench.
     - Code 0 with done at tt, ss_cold and ff_hot.
   * - R3
     - medium
     - At ss_cold the ramp takes 21.1 us from 0.1 to 0.175 V, so a 22 us window left one
       or two clocks, and a 1 % slope shortfall lost the 0.175 V code.
     - Each conversion ends on its own done edge within 26 us of its release. A missing
       done fails the run, and the code is never read without it.
     - The conversion bench prints ramp_time_0175_us and timeout_margin_us at every corner.
     - The 0.175 V conversion takes 19.5, 21.4 and 17.6 us at tt, ss_cold and ff_hot, leaving at least 4.6 us.
   * - R4
     - medium
     - The delay sqrt(2 C1 dV1 / (gm1 S)) held the 3 LSB line only for a small first-stage
       load, and the power table counted bias_gen at 200 nA where its three branches carry
       300 nA.
     - The offset table keeps 1.4 LSB unspent and bias_gen is carried at 0.36 uW. Our
       comparator's first stage follows the ramp almost statically, so its delay is the
       first stage's lag plus the systematic offset, not the integrator time.
     - The comparator_delay bench at every corner, held by our own rows at 300 ns.
     - Delay 55 to 73 ns over the corners, first-stage node about 7 fF, analog power 2.14 uW at tt.
   * - R5
     - low
     - A trip after count 1022 or 1023 was synchronised after the window closed, so code
       1022 never occurred.
     - The count runs until count - latency reaches 1023, then the code saturates at 1023.
     - The logic bench's cases and the model's DNL, which come with them.
     - Not run yet. Listed in signoff/pending.
   * - R6
     - unproven
     - Whether a dozen whole-circuit transients fit CI's 30 minutes was not shown.
     - The ss_cold conversion deck was the first whole-circuit run, and it was timed.
     - The conversion bench at ss_cold, four conversions in one transient.
     - 4 min 35 s of CPU on one thread at ss_cold (about 6 min at tt), so the whole-circuit benches fit CI.
   * - S1
     - high
     - No assembled core is drawn, so the two rows held on the extracted core could pass
       on schematics or separate blocks, and a layout that swaps vg and vb2 between the
       blocks would go unseen.
     - One drawn core cell that places and wires the four blocks, signed off as kind
       analog, with rout and ramp_inl on its extracted netlist.
     - Not built yet. Listed in signoff/pending as layout_core, and as
       extracted_core_rows for the two rows judged on the schematic meanwhile. On the
       schematic, rout and mirror already run the core's own ramp_current_source. A
       scratch copy with vg and vb2 swapped in adc_core gave 61 kOhm in a rout run at tt
       (`signoff sim`, schematic).
     - Open.
