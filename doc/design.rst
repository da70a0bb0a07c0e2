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

At ss_cold ngspice reaches the ramp_inl deck's operating point on adc_core's extraction only
through its transient fallback, which signoff notes in its report, while gmin stepping
converges for the same deck at tt and ff_hot. The fallback ends on a converged DC point, and
the startup bench shows the reference loop with one state only. The point is also the right
one by its result: the fitted slope at ss_cold gives 28.28 pF at the source run's current,
1.1 times the nominal 25.6 pF plus 0.12 pF, where tt and ff_hot add 0.13 and 0.15 pF to their
own corner's capacitance. The startup bench gets the same note at ss_cold, where two of its
starts begin with the supply at 0.

Comparator
----------

The comparator is a PMOS pair in weak inversion on a tail of 11 units of the vbp_comp diode
(1.37 uA at tt), an NMOS mirror load with a bridge across it, an NMOS second stage on a
3-unit PMOS load, and an inverter with its threshold near 0.4 V. It has no trim and no
auto-zero, so its offset is the converter's untrimmed offset, and it is sized for matching.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - M1, M2
     - 32/1, eight fingers, 32 um2 each
     - matching, with a quarter of the channel charge that a 16/2 pair of the same area
       hands over to the ramp at the trip
   * - M3, M4
     - four 10/2.5 devices in series each, separate instances
     - 100 um2 of matching at a W/L of 1, whose Vgs leaves the short pair saturated at
       0.1 V at ff_hot
   * - MBa to MBd
     - four 0.15/10 in series, gates on vdda
     - the first stage's load, a triode path between x1 and o1
   * - M5
     - 3.96/7, two fingers
     - 0.57 of the mirror's W/L, so that it sinks M6's current where o1 meets x1 over the
       corners, and a gate that sets o1's band with the bridge
   * - M6
     - 3 units of the bias diode
     - second-stage load
   * - MT
     - 11 units of the bias diode
     - one unit fewer than before, so that the comparator draws less on average than the
       mirror-loaded one did
   * - M7, M8
     - 0.15/2 and 0.5/0.13
     - inverter threshold near M5's drain at the trip
   * - CB
     - 1.2 pF cap_cmim from vbp_comp to vdda
     - holds the bias against the second stage's kick, which made the comparator oscillate
       with its inputs 0.2 mV apart

The first stage used to work into its mirror alone, so its gain rested on the output
conductance of M2 and M4 at o1. At 0.1 V and ff_hot the pair sat 10 mV above saturation and
M2's gds was twelve times its value at 0.5 V, so the delay followed the input level. The
bridge now sets o1's conductance. It is 1.0 MOhm at tt, 0.97 MOhm at ff_hot and 1.34 MOhm at
ss_cold, against M2's gds of 25 to 250 nS over the input range at ff_hot, and the gain from
inn to o1 is 9.2, 7.6 and 12 at tt, ff_hot and ss_cold (noise bench). Where o1 meets x1 the
bridge carries no current, so its own value and mismatch add no offset. The gain is taken
after it, in M5 and M6. Well before the trip M1 carries the tail and M4 holds o1 down
against the bridge, so M5 is off and the second stage draws nothing. With the first stage's
lower gain M5 starts to conduct a few microseconds before the trip, and with the old 12 tail
units the comparator drew 1.514 uA averaged over the power bench's conversion against
1.496 uA before (a copy of the power deck with a 0 V source in the comparator's supply, on
the schematic). The tail therefore lost a unit, and the analog power over that conversion
fell from 2.43 to 2.30 uW (power).

The shorter pair needs a lower mirror Vgs. With the mirror at a W/L of 1 the pair keeps 20,
60 and 84 mV above its Vdsat with both inputs at 0.1 V at ff_hot, tt and ss_cold, and the
tail keeps 101 mV with both at 0.5 V at ss_cold (operating points of the schematic
comparator at balance, on ramp_core's bias, a .op run outside CI). The pair's lower Vsg is
what gives the tail its margin, where the 16/2 pair left it 60 mV.

M5's W/L sets where o1 must sit for the second stage to trip. With a first stage of finite
gain, any mismatch of M5 to the mirror between corners shows as an input offset divided by
that gain, so M5 takes a long channel like the mirror's stack at about half its W/L. Its
width puts the offset near -0.1 mV at tt on the schematic, between -0.35 and +0.03 mV over
the corners, which keeps the delay at ff_hot, where the comparator is slowest, clear of
300 ns. The offset sigma at tt, from the kit's mismatch coefficients and the operating
points, is 0.55 mV from the pair, 0.30 mV from the mirror and 0.11 mV from M5 and M6
against the tail, referred through the first stage, 0.64 mV in all. The comparator_offset
bench finds the static trip point of inp against inn at 0.3 V by a .dc sweep in 10 uV
steps, for each of 30 seeded mismatch samples at tt, with comp loaded by the kit buffer that
it drives. On the extraction it gives a sigma of 0.50 mV (-1.80 to +1.20 mV at 3 sigma).
Thirty samples pin a sigma down only to about 13 %, and another seed gave 0.76 mV on the
same cell with M5 at 3.9 um.

M5's gate and the bridge set o1's pole, and the noise estimate integrates the first stage's
noise up to it (Noise estimate). A first cut with a bridge of four 0.15/8 and M5 at 3/5 was
faster by about 45 ns, but it put 110 uV of comparator noise into the estimate at tt and
pushed its sum past 0.5 LSB at tt and ff_hot (doc/failures.rst). The drawn bridge and M5
hold the comparator's part under 100 uV at every corner.

The pair's gate charge still costs the ramp something. While the ramp passes the input, the
tail current hands over from M1 to M2 and M1's channel charge comes off the ramp, which makes
every code trip late. ramp_inl holds the comparator's input at 0.55 V, so the start of that
hand-over falls at the top of its window, and its figure includes it. A 64 um2 pair raised
ramp_inl to 0.59 LSB at ff_hot, which is why the pair stays at 32 um2, and at 1 um the
channel charge is a quarter of what the 16/2 pair carried. With the 32/1 pair ramp_inl fell
from 0.155, 0.133 and 0.206 LSB to 0.075, 0.062 and 0.129 LSB at tt, ss_cold and ff_hot.

The handover bench measures that charge on its own. It runs adc_core's ramp twice, once with
the input at 0.175 V (code 192, where the offset budget is written) so that the comparator
trips, and once with the input at 0.55 V so that it never does, and prints how far the
tripping run's ramp has fallen behind the quiet one's 3 us after the trip, in LSB of that
corner's slope. A second pair of runs does the same with the gate current of every PMOS
switched off (SWIGATE of the kit's PSP models set to 0 with altermod, model by model,
since the kit gives each instance its own model copy), and the difference is the tunnelling
part. The pair's gate leakage is 0.4 to 1.3 pA at rest, and the 0.7 nA that flows out of
vin while the ramp passes it is the displacement current of the pair's gate capacitance,
not tunnelling. The tunnelling part is therefore small, below 0.01 LSB at every corner.

Converter transfer
------------------

ramp_inl holds the comparator's input at 0.55 V, outside the range, so it misses two things
that move the trip with the input level. The pair's hand-over charge comes off the ramp over
the stretch before each crossing, and the comparator's delay may change with the input's
level. The transfer bench shows the converter's own linearity with both in.
benches/transfer.sp converts 0.100, 0.105 and 0.125 V and 0.15 to 0.5 V in 50 mV steps on
adc_core's extraction, one transient for each input, and takes the comparator's trip after
the release in clocks as an analog code, before the logic rounds it. It splits each code
into the ramp's own crossing of the input and the comparator's delay after it, and reads
the current into adc_core's vin pin through a 0 V source. meas/transfer.tcl takes the INL of
every analog code above 0 and below 1023 against the line through the lowest and highest of
them, the same INL of the crossing codes alone and of the delays alone, the delay's largest
value and spread over those inputs, and vin's current before and through the trip. The
bench runs in CI at every corner with our own rows converter_inl (at most 0.5 LSB, with
0.25 LSB as the design goal) and comparator_delay_max (at most 300 ns). `make transfer`
reads the transfer runs of a signoff run's folder and prints the model's codes at the same
inputs beside the transistors', from the same folder's model parameters of each corner.

The tables come from CI's run. The lowest input in range is 0.105 V at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL
     - From the ramp's crossing
     - From the delay
     - Delay, 0.105 V to the top
     - Code saturates at
   * - tt
     - 0.193 LSB at 0.2 V
     - 0.186 LSB
     - 0.009 LSB
     - 202 to 225 ns
     - 0.497 V
   * - ss_cold
     - 0.170 LSB at 0.2 V
     - 0.170 LSB
     - 0.014 LSB
     - 173 to 203 ns
     - 0.461 V
   * - ff_hot
     - 0.225 LSB at 0.2 V
     - 0.191 LSB
     - 0.034 LSB
     - 234 to 259 ns
     - 0.540 V, extrapolated

Before the rework the same bench gave 0.43, 0.35 and 0.67 LSB at tt, ss_cold and ff_hot,
with crossing parts of 0.33, 0.30 and 0.35 LSB and delay parts of 0.10, 0.05 and 0.32 LSB,
and the delay reached 300.4 ns at 0.45 V at ss_cold. The bridge took the delay part down to
0.034 LSB or less. At ff_hot the delay used to grow by 48 ns from 0.105 to 0.2 V, and it now
grows by 9 ns there.

The crossing part is a start effect. The ramp reaches 0.105 V 11 to 14 clocks after the
release, before the pair's hand-over charge has built up on it, so that crossing comes early
against the later ones, and the bow peaks at 0.2 V. The 1 um pair carries a quarter of the
16/2 pair's channel charge, which took the crossing part from 0.30 to 0.35 LSB down to 0.17
to 0.19 LSB. What is left did not follow the channel length, and we take it for M1's
depletion and overlap charge, which scale with the gate area that the offset needs. Gate tunnelling adds less than 0.01 LSB (handover bench).

The delay still spreads by 23 to 29 ns over the range, against a design goal of 10 ns. The
tail's current falls as its Vsd shrinks with the input level, so the trip point drifts by
about 0.1 mV from 0.105 to 0.5 V (comparator alone on an ideal ramp, a scratch run on the
schematic). That drift is almost a straight line in the input, which the end-point line
removes, so it costs the INL less than 0.04 LSB. A longer tail would shrink it. In the same
scratch run a tail of stacked pairs of units cut the drift about three times, but M6 would
then have to be built the same way to keep its ratio to the tail over the corners, and the
tail's area would double. We left that for a later revision.

The model takes one td at each corner and no hand-over, so its codes miss both effects. A
delay table over the input and a crossing lag from block runs come with the mode's model.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
converter's noise is an estimate from .noise, over 1 Hz (a one-second record) to 100 MHz.
benches/noise.sp adds three parts in power.

.. list-table::
   :header-rows: 1

   * - Part
     - How
   * - ramp
     - the ramp source's output current noise with the ramp node held at the crossing's
       level, read through a CCVS on a 0 V source, integrated on the node's capacitance over
       the time T from the release to the crossing with the weight (sin(pi f T) / (pi f))^2
   * - comparator
     - the noise at o1 with the comparator held at its trip point by a loop that is open for
       .noise, integrated and divided by the DC gain from inp to o1
   * - kT/C
     - of the reset, from the node's capacitance at the corner's temperature

The capacitance comes from an .ac point at 1 kHz on the held node (the array at the corner
plus the core's junctions and wiring), the ramp current from the operating point, and T from
both. Mid-scale is the crossing of 0.3 V, and full scale the last crossing that a conversion
sees, of 0.5 V or of code 1023, whichever comes first. The comparator sits on its own copy of
the level, because held on the ramp node its huge gain turns the 9 aF from inp to out into a
negative capacitance in .ac. Our own row converter_noise holds the full-scale sum within 0.5
LSB rms at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp, mid / full
     - Comparator
     - kT/C
     - Sum, mid / full
   * - tt
     - 91.9 / 163.7 uV
     - 83.3 uV
     - 12.7 uV
     - 0.319 / 0.471 LSB
   * - ss_cold
     - 92.3 / 152.9 uV
     - 69.5 uV
     - 11.6 uV
     - 0.297 / 0.431 LSB
   * - ff_hot
     - 92.0 / 162.3 uV
     - 97.3 uV
     - 14.3 uV
     - 0.345 / 0.486 LSB

The ramp's part is almost all the mirror's flicker noise (4.1 pA/rtHz at 10 Hz against 0.25
pA/rtHz white at tt). The comparator's input noise is 53 to 66 nV/rtHz white with a 1/f corner
of 10 to 12 kHz. Before the rework its part was 62, 57 and 72 uV, since its o1 integrated over a
narrower band, and the sum was 0.45, 0.42 and 0.46 LSB. A larger mirror in ramp_core would
halve the ramp's part with four times its gate area, and that is the next lever.

Start-up of the reference side
------------------------------

vg, bias_gen, vb2 and M2r's drain close a loop, so the reference side could have a second
state that a power-up settles into. The startup bench places ramp_core's and the comparator's
extractions on a supply that rises from 0 to vdd between 1 and 6 us through 10 Ohm, with the
100 nA sink on iref and the ramp node held at 0.3 V. It starts the loop three times, once free
and twice with vg held, at the supply or at 0, by a 1/1 device until 10 us. Each start
settles when the ramp current stays within 0.1 % and vb2 within 1 mV of their final values,
counted from the supply's 90 % or from the holder's release.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, free start
     - Held at the supply
     - Held at 0
     - Overshoot, free start
     - Final current
     - Final vb2
   * - tt
     - 1.01 us
     - 5.63 us
     - 3.59 us
     - 4.8 %
     - 100.07 nA
     - 0.5858 V
   * - ss_cold
     - 1.03 us
     - 6.19 us
     - 3.63 us
     - 4.4 %
     - 100.05 nA
     - 0.4234 V
   * - ff_hot
     - 1.81 us
     - 5.07 us
     - 3.60 us
     - 5.0 %
     - 100.10 nA
     - 0.7607 V

The three starts end at the same operating point at every corner, within 3e-5 % in current
and 2 nV in vb2, so neither end of the loop holds it in a second state. The longest start at
every corner is the one from vg held at the supply, with the mirror off. Our own row
startup_settling holds the longest of the three starts at 10 us, the power-up time that the
datasheet gives, and startup_operating_point holds the three final currents within 0.1 % of
each other. The figures come from CI's `signoff run` of signoff/sialia_ramp.toml.

Layout
------

The ramp core is drawn as one cell, ramp_core, by layout/ramp_core.tcl, which places the
four leaves that their own Magic scripts draw with the kit's device generators and wires
them. `make layout` writes every drawn cell to build/gds, adc_core.gds at the top. The
capacitor array takes the right of the cell. The cascodes sit under the mirror against the
array's lower left corner, where the reset switch is, so the ramp wire from M2's drain to
the switch is about 6 um of Metal2 and Metal3. bias_gen sits above the mirror, and the iref
trunk runs up the left edge.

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

layout/comparator.tcl draws the comparator as a cell of 54.0 by 64.1 um (3,461 um2). The pair
sits over its mirror, the bridge and the second stage below the mirror, and the tail and the
bias capacitor CB on top.

.. list-table::
   :header-rows: 1

   * - Devices
     - Matching and placement
   * - M1, M2
     - eight two-finger cells in the order A B B A A B B A (A for M1, B for M2) between two
       dummy cells, in one orientation and one n-well on tail, tied at both ends and along a
       strip above the gates, so that no part of the pair lies more than 20 um from a tie.
       Each cell's middle strip is the drain that its fingers share, and drain and gate
       stubs of equal length cross both tracks, so only their vias differ
   * - M3a to M3d, M4a to M4d
     - one row under the pair in the same pattern between two dummies (dummy 3a 4a 4b 3b
       3c 4c 4d 3d dummy), neighbours in a stack bridged on Metal1, the rest on two Metal2
       tracks under the row, and a vssa rail with its own substrate tie under the tracks
   * - MBa to MBd
     - end to end, MBa to MBc in one row and MBd back under MBc, each source pad joined to
       the next drain pad on Metal1. x1 leaves MBa on Metal2 and o1 leaves MBd on the Metal3
       riser that also takes M5's gate
   * - M5 to M8
     - M5 under the bridge, M8 and M6 and M7 at the left, M6 and M7 in their own n-well
   * - MT
     - eleven units of the 1/2 bias diode in rows of four, four and three over their own
       vdda rails
   * - CB
     - one 28 um cap_cmim beside the tail, top plate on vbp_comp, bottom plate on vdda

Every NMOS lies within 20 um of a substrate tie, by meas/layout_rules.py on the comparator's
GDS. The schematic lost its wire-load capacitors once the comparator was drawn, since the
extraction now carries the wiring.

layout/adc_core.tcl places ramp_core at its own origin and the comparator, turned upside down,
in the empty corner above bias_gen, so adc_core keeps ramp_core's 33,201 um2. The ramp leaves
ramp_core's ramp wire on a Metal4 riser that climbs the clear column between the mirror and
the capacitor array, with a vssa shield on each side and nothing else in the column, and
turns on Metal3 into inp. o1, o2 and out lie at the far end of the comparator from it. In the
extraction the ramp couples 0.013 fF to o1, 0.014 fF to o2 and 0.009 fF to comp, and its
largest coupling, 4.4 fF to vin, lies inside the comparator between the pair's gates.
vbp_comp runs from ramp_core's Metal4 port to the comparator on Metal4 and Metal2, and
Metal1 straps join bias_gen's vdda rail to the comparator's.

.. list-table::
   :header-rows: 1

   * - adc_core port
     - Layer
     - Place
   * - vdda
     - Metal1
     - strap between bias_gen and the comparator
   * - vssa
     - Metal1
     - riser beside the iref trunk
   * - iref, vstart, rst_ramp
     - as in ramp_core
     - bottom edge
   * - vin
     - Metal3
     - top edge, straight up from inn
   * - comp
     - Metal3
     - left edge, the short way from out

comp leaves by the shortest way, because the output inverter's weak pull-up charges every
fF of its wire on the rising trip.

.. image:: adc_core_layout.png
   :width: 350

signoff judges the drawn cells in three configurations. signoff/ramp_core.toml is of kind
analog and lists the core and its four leaves with their layouts, so each gets DRC, LVS and
extraction, and it holds the locked output resistance row on the core's extraction.
signoff/adc_core.toml, of kind analog as well, lists all seven cells with their layouts and
holds the specification's ramp_inl row on adc_core's extraction at every corner. In
signoff/sialia_ramp.toml ramp_core, the comparator and adc_core have their layout keys, so
every bench that places them (rout, node_rout, ramp_inl, comparator_delay,
comparator_offset, handover, transfer, noise, startup, conversion, power and the model's
block runs)
simulates the extraction, and each run's netlist header says so. Only the kit's buffers at
the logic interface stay schematics. The planted fault cascode_well_on_vdda joins M2's n-well
to the mirror's, which LVS must refuse.

The kit's deck checks LU.b by whole shapes, so meas/layout_rules.py measures LU.b point by
point (every part of N+ outside a well within 20 um of a contacted substrate tie) and the
wide-metal spacing (0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to 5
wider than 0.39 um, over runs above 1 um, 0.6 um where width and run pass 10 um, and 5 um
on TopMetal2 wider than 5 um over 50 um). `make test` runs it on the GDS of ramp_core, the
comparator and adc_core, and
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

Column-parallel mode
--------------------

The column-parallel mode converts eight inputs on one ramp. ramp_core's ramp drives a
unity-gain buffer, ramp_buffer, whose output ramp_bus runs past eight comparators, one a
column, and ramp_ctrl_cp counts once for all of them (cells/adc_core_cp.spice for the
analog part, cells/sialia_ramp_cp.spice with the kit cells at the logic interface).

The buffer is there because the ramp node is an integrator with no restoring path. Every
comparator that trips takes its pair's hand-over charge off the node it watches, and that
charge stays. On the bare ramp, eight of today's comparators would leave it about 3 LSB
behind by the time seven had tripped, so the last column's code would depend on the other
seven inputs. Behind the buffer the ramp node sees one input pair that stays balanced, and
the comparators' charge comes from the buffer's output. In a copy of the cp_ramp deck at tt
that also saved the ramp node, the ramp with seven comparators tripping stayed within
0.001 LSB of the quiet run's ramp, while the bus moved by up to 0.18 LSB at the trips.

Ramp buffer
~~~~~~~~~~~

ramp_buffer is a two-stage Miller amplifier in unity gain. A PMOS pair (M1, M2) works into
an NMOS mirror, M5 is the NMOS common-source output stage on a PMOS load, and CC with RZ
compensates the loop. It has its own bias. MC, a PMOS of half MA's width on vg, copies the
reference into an NMOS diode, and an equal NMOS feeds the PMOS diode MPB, whose units make
the tail and M5's load. vbp_comp is not used, because every comparator that trips kicks it
through its second stage, and through the buffer's tail that kick would reach the bus.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - M1, M2
     - 24/3, four fingers, 72 um2 each, own n-well with the body on the common source
     - offset, and 0.155 V of Vsd at 0.1 V input at ff_hot, the pair's Vsg being 55 mV
       above the mirror's Vgs
   * - M3, M4
     - four 5/2.5 devices in series each, separate instances
     - the top device of the stack holds most of the drain voltage, so the first stage
       keeps a gain near 40 at ff_hot with o1 at only 0.15 V
   * - M5
     - 8.5/5
     - weak inversion, so it keeps a gain of about 8 at ff_hot with the bus at 0.1 V. Its
       width sets the systematic offset, -0.10 to -0.16 mV at 0.1 V over the corners, and
       a narrower one costs transfer error at ff_hot
   * - tail, M6
     - 6 and 14 units of MPB, about 0.37 and 0.87 uA at tt
     - the output stage carries most of the current, since it drives up to 0.7 pF
   * - CC, RZ
     - cap_cmim of about 1.1 pF, rppd of about 76 kOhm
     - phase margin with eight comparators on the bus; RZ near 1.5/gm5
   * - CB
     - 0.15 pF on the bias diode
     - a larger one slowed the bus's recovery after each reset

The bus load is not a plain capacitor. Comparators near their trip load it with 0.52 to
0.72 pF, more than the 0.2 to 0.5 pF that we had planned for, and a comparator whose input
lies below the bus gives it a negative conductance of about -1.5 uS near 4 MHz. A larger
RZ raised the loop gain through 0 dB a second time near 3.7 MHz, so buffer_loop takes the
phase margin at every crossing. buffer_loop breaks the loop at the buffer's inverting input
by injecting a voltage and a current there in two .ac runs, so the input pair's gate stays
on the bus, and combines them into the loop gain by the general feedback theorem.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transfer error
     - Loop gain at 0.1 / 0.3 / 0.55 V
     - Unity gain
     - Phase margin
     - Current
     - Settling after reset
   * - tt
     - 4.9 uV
     - 61.0 / 73.1 / 75.6 dB
     - 0.67 MHz
     - 67.6 deg
     - 1.38 uA
     - 2.53 us
   * - ss_cold
     - 2.2 uV
     - 65.0 / 74.1 / 76.6 dB
     - 0.66 MHz
     - 73.1 deg
     - 1.29 uA
     - 2.90 us
   * - ff_hot
     - 37.6 uV
     - 49.2 / 63.4 / 64.6 dB
     - 0.63 MHz
     - 61.7 deg
     - 1.46 uA
     - 2.69 us

These come from `signoff sim` of buffer_loop at each corner, with the buffer as its
schematic and ramp_core and the comparators as their extractions. The transfer error is the
largest distance of the bus from the line through its ends over 0.1 to 0.55 V, and at
ff_hot it comes from the bottom, where the loop gain is lowest because M4 has little Vds
there. The buffer's unity-gain frequency is below the 1 MHz that we aimed at, because the
larger CC that the bus load needs lowers it, so its tracking lag is about 235 to 250 ns,
2.4 to 2.5 clocks, and it changes little over the corners. ramp_ctrl_cp takes 3 clocks off
every code for it, so the mode's codes sit about one code below the single converter's (65
against 66 for 0.125 V at tt, in the cp_spread and conversion runs).

The buffer's systematic offset is set by M5. The second stage sinks M6's current with o1 a
little below the mirror's Vgs, so the bus sits 0.10 to 0.16 mV under the ramp at 0.1 V. The
ramp is released only 0.15 to 0.2 mV above vstart, and with M5 at 9.5 um the bus started
under 0.100 V at ss_cold and that column read 1 (failure notes).

The buffer's offset is its weak point. Over 30 seeded samples at tt its sigma is 0.67 mV
and its mean -0.21 mV, so it spans -2.22 to +1.81 mV at 3 sigma against our own row of
1.5 mV (`signoff sim` of buffer_offset at tt). From the offset's sensitivity to each
device's threshold, the mirror gives 0.64 mV of the sigma and the pair 0.37 mV. The mirror's gm is about 0.8 of the pair's, so a longer
stack gains almost nothing, and a mirror in stronger inversion would need about 150 mV more
Vgs, which the pair's Vsd at 0.1 V at ff_hot does not have. We tried two more designs. A
mirror degenerated by rppd resistors brought the sigma to 0.50 mV, but its pole fell near
the unity-gain frequency and the bus missed its settling at every corner. The same with the
mirror at its old area and a 24/6 pair brought the offset within 1.18 mV at 3 sigma, but
its transfer error at ff_hot was 72 uV, since M4 loses Vds to the resistor. The first
design stays, and the row stands in signoff/pending.

Untrimmed offset of the mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A column's offset is its comparator's plus the buffer's, which all eight columns share.
The random parts have sigmas of 0.79 mV (comparator_offset, on the comparator's extraction)
and 0.67 mV (buffer_offset, on the buffer's schematic) at tt, which add to 1.04 mV, or
2.7 LSB. The systematic part is what the 0.125 V column of cp_spread reads above ideal at
tt, +1 code. A column's untrimmed offset at tt therefore lies within about -7 and +9 LSB at
3 sigma, and the spread between the columns of one die comes from the comparators alone.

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
     - code_0125, which reads -1 and is judged at tt alone. The 0.100 V conversion runs to
       full scale past its slot, no slot ends on its own done, and conversions_finished
       reads 0 in the same run
   * - tail_single_unit
     - the comparator's tail MT left at one unit in place of 12, in the schematic (the
       multiplier that a placed device starts with) and in the layout script alike, so LVS
       still matches
     - comparator_delay_0125 on the extraction. The comparator no longer trips within the
       run, which the deck reads as the 4.4 us left after the crossing at tt. The model's
       td comes from the same deck
   * - bridge_gates_on_vssa
     - the gates of the comparator's bridge tied to vssa in place of vdda, in the schematic
       and in the layout script's gate line alike, so LVS still matches
     - comparator_delay_max on the transfer bench, whose delay reaches 607, 663 and 498 ns
       at tt, ss_cold and ff_hot with the bridge off
   * - nominal_capacitance
     - the model's time constant written with the nominal 25.6 pF in place of its
       CAPACITANCE parameter
     - the model's equation test (tests/adc_core_model.test), whose cases with the capacitor
       at 1.1 and 0.9 times nominal fail. model_agreement fails too at ss_cold and ff_hot,
       where the capacitor's corner moves the transistors' codes by about a tenth, but a
       fault reruns its row's corners one after another, and three model runs took 27
       minutes
   * - trip_armed_late
     - ramp_ctrl arms trip detection one clock late (count > 2 in place of count >= 2), so
       code 0 can't be stored
     - logic_bench, in its R2 cases
   * - buffer_compensation_missing
     - the ramp buffer's Miller capacitor CC left out of its schematic
     - buffer_phase_margin, whose margin falls to -73 degrees at tt with the loop's
       unity-gain frequency near 3 MHz
   * - column_stores_neighbour_trip
     - each column of the eight-column logic stores its code on the next column's
       synchronised trip
     - logic_bench_cp, whose columns then read their neighbours' codes. The single
       converter's logic_bench has one column and does not see it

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
on its own done edge within 26 us of its release. The deck looks for each slot's release in
the first 5 us of the slot and takes the first done edge after it, so one late done can't
move the later slots' codes onto the wrong inputs. The code is read 50 ns after done rises.

The deck prints conversions_finished, the number of slots whose done came in time, and our
own row holds it at 4 at every corner. A slot without its done reads -1 for its code, and a
step that needs such a code reads -1 (smaller step) or 1024 (difference), so the code and
step rows fail along with it. The model bench runs the same deck for its transistor codes,
and a -1 there fails model_agreement. The power bench has one conversion and prints no
figure at all when it has no done, which fails its row as well.

logic_bench runs ramp_ctrl around the real-number model with the typical corner's
parameters, and the bench itself drives comp where a case needs a trip in an exact clock.
logic_reset holds rst_n from time 0, with every input at a known level, and counts the
output bits that are unknown at each falling clock edge. Both drive ramp_ctrl only through
its ports, so the flow bench runs logic_bench again on the routed netlist.

ramp_ctrl takes two parameters for the column-parallel mode. COLUMNS gives it a comparator
input, a synchroniser, a stored flag and a code register for each column, and one counter
serves them all. Each column stores max(count - 2 - DELAY_COUNTS, 0) when its own
synchronised comparator rises, done rises once every column has stored or the count has
saturated, and a column that never tripped stores 1023. DELAY_COUNTS takes the ramp
buffer's lag off every code, as the latency of 2 takes the synchroniser's. The mode uses
COLUMNS = 8 and DELAY_COUNTS = 3 (ramp_ctrl_cp), and COLUMNS = 1 with DELAY_COUNTS = 0
keeps the single converter's ports and behaviour. logic_bench_cp runs the eight-column
logic around eight copies of the model on one set of parameters, and the bench drives the
comparators itself for a column high at release, columns tripping in different clocks, a
column that never trips, done waiting for the last column, back-to-back conversions and
rst_n in the middle of a conversion. logic_reset_cp is the reset test with eight columns.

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

The flow_cp bench runs the eight-column logic, ramp_ctrl_cp, through the same flow, with the
same constraints and its own configuration (flow/config_cp.mk), and runs logic_bench_cp on
its routed netlist with the slow corner's delays.

Real-number model
-----------------

model/adc_core_model.sv models the ramp core and the comparator with five parameters that
the model bench takes from block runs at each corner. The datasheet gives its equation, its
parameters at each corner, its agreement with the transistors and the full-code linearity
that `make linearity` sweeps from it. The model's equation test converts 0.125, 0.15 and
0.175 V through the model and ramp_ctrl with four parameter sets, the capacitor at 0.9, 1
and 1.1 times nominal among them, and holds each code within the clock below the count that
the ramp's equation gives.
