Sialia-Ramp design notes
========================

Ramp source and its bias
------------------------

MA and M1 are 1.5/10 PMOS devices, each drawn as two 0.75/10 units in one row with M1's
units in the middle and a dummy at each end. The long gate gives 15 um2 a device for
matching and a Vdsat near 0.15 V. The cascodes M2r and M2 are 2/2, in weak inversion at
100 nA, each in its own n-well with the body tied to the source. vg is tied to iref, the
drain of M2r, which makes the reference side a low-voltage cascode mirror.

bias_gen copies the reference into an NMOS diode, and an equal NMOS pulls 100 nA through a
0.6/20 PMOS diode (two 0.6/10 devices in series, since the kit's models stop at 10 um). Its
gate is vb2. The diode is far weaker than M2, so its Vsg exceeds M2's by about the Vsd that
M1 needs, and as a PMOS of the same kind at the same current it follows M2's threshold and
mobility. The rout_formula bench prints the saturation margins with the ramp at 0.55 V. On
the schematic M1 keeps 105 to 131 mV above its Vdsat and M2 183 to 351 mV above its own, from
ss_cold to ff_hot (`signoff sim` of rout_formula at each corner).

The ramp capacitor is 20 cap_cmim units of 29.16 um, 25.60 pF at tt by the kit's model, in 4
columns and 5 rows. The plan's 16 units of 32.6 um do not fit the kit's generator, which
stops at 30 um a side. The reset switch MS is 1/0.13, sized for the reset step.

Output resistance
-----------------

Three benches look at the ramp node, all from 0.1 to 0.55 V in 10 mV steps with an .ac
point at 1 Hz, and all with gmin at 1e-18 S.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it places
     - What it shows
   * - rout
     - ramp_core (its extraction in both configurations), with vstart driven by the ramp's
       own DC and AC
     - the source's Rout as 1/Re(Y), the locked row
   * - node_rout
     - ramp_core with vstart held at 0.1 V through the start level's 1 kOhm
     - the whole node with the open switch, and the switch's leakage
   * - rout_formula
     - mirror_array, ramp_source and bias_gen as schematics
     - the operating-point formula against .ac of the same transistors

Driving vstart like the ramp guards the open switch, so it carries neither DC nor AC
current and rout sees the source alone. At ff_hot the switch matters. Near 0.1 V its channel
sits at almost no drain-source voltage and conducts about 490 pS, so node_rout falls to
about 2 GOhm there while the source gives about 100 GOhm, and its leakage reaches about
34 pA. That leakage bows the ramp by only about 0.04 LSB, which ramp_inl (switch included)
already holds, and a longer switch would cost several LSB of charge injection (review case
R12), so the switch stays short and node_rout carries a stretch row only.

rout_formula computes Rout = ro1 + ro2 + gm2 ro1 ro2 from the operating points of M1 (both
units) and M2, then adds one conductance that the channel terms lack: M2's gate tunnelling
from the ramp to vb2. vb2 is a low-impedance node, so this path is not multiplied by the
cascode's gain, and the model keeps it out of gds. The bench takes its slope from M2's
gate-drain current at a second operating point 1 mV higher. At ff_hot it is 6.7 pS at
0.1 V, which brings the formula from 311 GOhm down to the 101 GOhm that .ac gives. M2's
drain junction (3.2 pS) sits between the ramp and M2's own source, in parallel with its
channel, and changes nothing. The device probes exist only on the schematic, so this bench
never runs on the extraction.

Ramp INL
--------

INL is measured in codes against the end-point line. The ramp_inl bench writes the ramp,
the start level and the reset gate, and meas/ramp_inl.tcl finds the release (the last
falling edge of the reset gate through half its high level), then the times t(0.1 V) and
t(0.5 V) at which the ramp first crosses the window's ends. For each sample (t, v) in the
window, the end-point line reaches v at t_line(v), and the INL is (t_line(v) - t) divided by
the 100 ns clock. One code is one clock, so the INL needs no voltage LSB, and the printed
lsb_mv is the mean slope times the clock. inl_lsb is the largest magnitude and inl_peak_lsb
its sign. The ramp starts from 0.09 V in this bench, so the release transient lies outside
the window.

The same script fits a least-squares line to the ramp over the window, weighting by time
rather than by sample so that the simulator's steps don't bias it. release_mv is that line
at the release instant less the start level. The reset edge's coupling settles over a few
hundred ns after release, and the line carries it while the ramp's own value at the instant
of release doesn't, so the model starts from the level that the ramp really keeps. The
line's slope gives the model its capacitance.

Comparator
----------

The comparator is a PMOS pair in weak inversion on a tail of 12 units of the vbp_comp diode
(1.49 uA at tt), an NMOS mirror load, an NMOS second stage on a 3-unit PMOS load, and an
inverter with its threshold near 0.4 V. It has no trim and no auto-zero, so its offset is
the converter's untrimmed offset, and it is sized for matching.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - M1, M2
     - 16/2, four fingers, 32 um2 each
     - matching, with the gate charge that the ramp sees kept within ramp_inl
   * - M3, M4
     - four 5/2.5 devices in series each, separate instances
     - 50 um2 of matching at a W/L of 0.5, so the mirror's Vgs leaves the pair saturated
       down to 0.1 V at ss_cold
   * - M5
     - 0.7/2.5
     - the mirror's channel length, so that it sinks the load current at the first
       stage's balance over the corners
   * - M6
     - 3 units of the bias diode
     - second-stage load
   * - M7, M8
     - 0.15/2 and 0.5/0.13
     - inverter threshold near M5's drain at the trip
   * - CB
     - 1.2 pF cap_cmim from vbp_comp to vdda
     - holds the bias against the second stage's kick, which made the comparator oscillate
       with its inputs 0.2 mV apart

The plan's long loads in strong inversion (about 8 um2 at a quarter of the pair's gm) need a
Vgs of 0.41 to 0.45 V at 0.6 uA, which pushed the pair out of saturation at the bottom of the
input range. The loads are therefore in moderate inversion and buy their matching with area
instead. The series stacks keep M5's channel length equal to the mirror's at a small gate
area. C1, the first stage's output node, is about 15.6 fF (M5's gate 9.7 fF, junctions
4.6 fF, wire 1 fF) and the mirror pole sits at 7.8 MHz, from the operating point and an .ac
run at tt. On a 3.9 mV/us ramp the first stage still follows the input, with a gain near 28
above its 0.38 MHz pole, so the delay is the first stage's lag plus the systematic offset
rather than the integrator time of the plan's budget.

The comparator_offset bench finds the static trip point of inp against inn at 0.3 V by a
.dc sweep in 10 uV steps, for each of 30 seeded mismatch samples at tt, with comp loaded by
the kit buffer that it drives. The delay stays with comparator_delay.

The pair's gate charge is not free on a 25.6 pF ramp at this size. While the ramp passes
the input, the tail current hands over from M1 to M2 and M1's channel charge comes off the
ramp, which makes every code trip late by about the same amount, estimated at about 0.4 LSB
and not measured on its own. ramp_inl holds the comparator's input at 0.55 V, so the start of
that hand-over falls at the top of its window, and its figure includes it. A 64 um2 pair
raised ramp_inl to 0.59 LSB at ff_hot, which is why the pair is 32 um2.

Layout
------

The ramp core is drawn as one cell, ramp_core, by layout/ramp_core.tcl, which places the four
leaves that their own Magic scripts draw with the kit's device generators and wires them.
`make layout` writes build/gds/ramp_core.gds. The capacitor array takes the right of the
cell. The cascodes sit under the mirror against the array's lower left corner, where the
reset switch is, so the ramp wire from M2's drain to the switch is about 6 um of Metal2 and
Metal3. bias_gen sits above the mirror, and the iref trunk runs up the left edge.

.. image:: ramp_core_layout.png
   :width: 350

.. list-table::
   :header-rows: 1

   * - Block
     - Matching and placement
   * - mirror_array
     - dummy, MA, M1, M1, MA, dummy in one row and one n-well, every unit one generated cell
       in one orientation, and drain stubs of equal length on both sides
   * - ramp_source
     - M2r and M2 side by side in one orientation, each in its own n-well tied to its
       source, 1.85 um below the mirror's well
   * - bias_gen
     - the long diode MB1 and MB2 beside the replica MC, gates vertical as in M2, NMOS
       within 2.5 um of their substrate taps
   * - ramp_cap
     - 20 units in 4 columns and 5 rows, top plates on ramp through TopMetal1, bottom
       plates on vssa, the switch at the array's lower left corner

Every port is labelled on metal in the top cell, and the substrate taps are on vssa.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdda
     - Metal1
     - riser between bias_gen and the array
   * - vssa
     - Metal1
     - rail along the bottom edge
   * - iref
     - Metal3
     - bottom of the trunk at the left edge
   * - ramp
     - Metal3
     - between M2's drain and the switch
   * - vstart
     - Metal2
     - bottom edge, outside the switch
   * - rst_ramp
     - Metal2
     - bottom edge, between two vssa shields
   * - vbp_comp
     - Metal4
     - above bias_gen's right edge

rst_ramp enters from the switch's outer side between two vssa shields, because each fF
from its edge into vg, d_ref, d_ramp or ramp moves about 0.12 LSB onto the ramp. The
rst_coupling bench of the core's configuration reads that coupling from the extraction
with meas/rst_coupling.tcl.

signoff judges the core twice. signoff/ramp_core.toml is of kind analog and lists the core
and its four leaves with their layouts, so each gets DRC, LVS and extraction, and it holds
the locked output resistance row on the core's extraction. In signoff/sialia_ramp.toml
ramp_core has its layout key, so every bench that places it (rout, node_rout, ramp_inl,
comparator_delay, conversion and power) simulates the extraction. The planted fault
cascode_well_on_vdda joins M2's n-well to the mirror's, which LVS must refuse.

The kit's deck checks LU.b by whole shapes, so meas/layout_rules.py measures LU.b point by
point (every part of N+ outside a well within 20 um of a contacted substrate tie) and the
wide-metal spacing (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to 5
wider than 0.39 um, over runs above 1 um, 0.6 um where width and run pass 10 um, and 5 um
on TopMetal2 wider than 5 um over 50 um). `make test` runs it on the core's GDS, and
tests/layout_rules.test runs it on small cases that tests/cases/layout_rule_cases.py
writes, one passing and one failing for each rule.

Crossings of the ranges
-----------------------

The three corners pair slow devices with cold, low supply and large passives, and fast
devices with hot, high supply and small passives. `make crossings` runs each block's
shortest bench and one conversion at the other pairings that the ranges allow, from
benches/crossings.toml, with no mismatch. The table below is from one such run (about 25
minutes on 8 cores), with the ramp core extracted and the comparator as a schematic. Every
block kept working at each crossing, and every row held at every corner where it applies.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, bcs
     - ff_hot, wcs
     - ff_hot, 1.08 V
     - ss_cold, 1.32 V
   * - rout, lowest (GOhm)
     - 52.5
     - 103.0
     - 52.2
     - 108.7
   * - node_rout, lowest (GOhm)
     - 52.5
     - 2.0
     - 2.0
     - 108.7
   * - switch leakage, largest (pA)
     - 0.003
     - 33.9
     - 33.9
     - 0.003
   * - ramp INL (LSB)
     - 0.131
     - 0.218
     - 0.203
     - 0.137
   * - release level (mV)
     - 0.20
     - 0.16
     - 0.18
     - 0.15
   * - mirror error without mismatch (%)
     - 0.05
     - 0.08
     - 0.04
     - 0.08
   * - comparator offset without mismatch (mV)
     - +0.13
     - -0.09
     - -0.07
     - +0.12
   * - comparator delay at 0.125 / 0.175 V (ns)
     - 232 / 239
     - 150 / 174
     - 161 / 180
     - 229 / 235
   * - codes for 0.100, 0.125, 0.150, 0.175 V
     - 0, 59, 118, 175
     - 0, 71, 142, 213
     - 0, 59, 117, 175
     - 0, 72, 143, 214
   * - code steps, smaller and difference (LSB)
     - 57 and 2
     - 71 and 0
     - 58 and 0
     - 71 and 0
   * - timeout margin (us)
     - 8.2
     - 4.4
     - 8.2
     - 4.3

The codes follow the capacitor's corner (0.9 times nominal at bcs, 1.1 at wcs), which the
specification holds to ideal at tt only, so `signoff sim` reports code_0125 or code_0175 as
missed at these corners and exits non-zero, and the target's output says so. The step
difference reaches its 2 LSB limit at ss_cold with bcs passives. node_rout's stretch row is
missed at both hot crossings for the reason given under Output resistance.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - cascode_gate_on_vg
     - M2's gate drawn on iref (vg) in place of vb2 in the ramp_source schematic, which
       pushes M1 into triode
     - the mirror row, which places the leaves' schematics (the rout row runs on the
       extraction, which a schematic slip leaves as it is)
   * - cascode_well_on_vdda
     - M2's n-well joined to the mirror's in ramp_core's layout script, so M2's body sits at
       vdda
     - LVS of ramp_core
   * - comparator_buffer_inverting
     - comp reaches the logic through the kit's inv_1 in place of buf_1 in the top netlist,
       so the logic sees comp inverted
     - not counted. The 0.100 V conversion runs to full scale past its slot, so the
       conversion and model benches stop with an error and print no figure, which signoff
       does not take as a catch (listed in signoff/pending)
   * - tail_single_unit
     - the comparator's tail MT left at the multiplier of 1 that a placed device starts
       with, in place of 12
     - comparator_delay_0125, whose delay reaches 1.30 us at tt. The model's td comes from
       the same deck
   * - nominal_capacitance
     - the model's time constant written with the nominal 25.6 pF in place of its
       CAPACITANCE parameter
     - model_agreement at ss_cold and ff_hot, where the capacitor's corner moves the
       transistors' codes by about a tenth
   * - trip_armed_late
     - ramp_ctrl arms trip detection one clock late (count > 2 in place of count >= 2), so
       code 0 can't be stored
     - logic_bench, in its R2 cases

Conversion logic and co-simulation
----------------------------------

ramp_ctrl holds the ramp in reset for 32 clocks after start, releases it and counts every
clock. comp passes a two-flop synchroniser that is held clear while the ramp is in reset,
detection is armed once the count reaches the latency of 2, and the first synchronised high
stores max(count - 2, 0) and raises done. The count runs until count - 2 reaches 1023, and a
conversion with no trip stores 1023. In the whole-circuit benches ramp_ctrl runs in Icarus
through d_cosim. The kit's buffers sit between it and the core on vddd (sg13g2_buf_4 on the
clock, sg13g2_buf_1 on the switch gate and on comp).

Icarus can only start once in an ngspice process, so the conversion bench runs its four
conversions in one transient, one 30 us slot each. vin steps at the start of a slot while
the ramp is held in reset, start rises 0.45 us into the slot, and each conversion must end
on its own done edge within 26 us of its release. A conversion that misses its slot fails
the run, and the code is read 50 ns after done rises.

logic_bench runs ramp_ctrl around the real-number model with the typical corner's
parameters, and the bench itself drives comp where a case needs a trip in an exact clock.
logic_reset holds rst_n from time 0, with every input at a known level, and counts the
output bits that are unknown at each falling clock edge. Both drive ramp_ctrl only through
its ports, so the flow bench runs logic_bench again on the routed netlist.

Physical flow of ramp_ctrl
--------------------------

The flow bench runs the kit's stock OpenROAD-flow-scripts on ramp_ctrl with sg13g2_stdcell,
with flow/config.mk as its design configuration, and times the routed design at the slow
and fast Liberty with 5 % early and late derates (flow/ramp_ctrl.sdc). The clock is 100 ns,
and start and the outputs get a fifth of it, counted from the mean clock arrival at the
registers once the tree is built. comp and rst_n arrive at any time and enter their
synchronisers, so each keeps a 10 ns bound on its wire and has no hold check. After routing
the bench writes the slow corner's SDF, and logic_bench runs on the final netlist in Icarus
with those delays.

Real-number model
-----------------

model/adc_core_model.sv models the ramp core and the comparator with five parameters that
the model bench takes from block runs at each corner. The datasheet gives its equation, its
parameters at each corner, its agreement with the transistors and the full-code linearity
that `make linearity` sweeps from it.
