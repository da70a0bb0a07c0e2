Design failures
===============

Each entry is a failure we met while building the design, with its cause and the fix.

Netlists with missing devices
-----------------------------

The first xschem netlists held ``IS MISSING`` comments in place of every kit device. The
machine's default ``PDK`` variable names another kit, so xschem read the wrong rc file and
found no IHP symbols. The Makefile now fixes ``PDK`` to ihp-sg13g2 and fails on a netlist
that has a missing device or no subcircuit.

Ramp released above the INL window
----------------------------------

With the start level at 0.1 V the ramp is released about 0.2 mV above it, so it never
crosses 0.1 V after release and the INL measurement refused the waveform. The ramp_inl
bench now starts the ramp at 0.09 V, which also keeps the release transient out of the
0.1 to 0.5 V window.

Mirror error of -200 %
----------------------

The first mirror bench read the ramp current with the wrong sign. Current flows from the
ramp node into the forcing source, so ``i(vramp)`` is positive, and the bench now takes it
as it is.

Output resistance loop stopped
------------------------------

The rout bench named the .ac plot as ``ac1`` to free it, which only holds for the first
point. It now frees every plot but the constants after each point with ``destroy all``.

Comparator offset of +1.5 mV
----------------------------

The first comparator had a weak second stage, and with the NMOS load's output conductance
holding the first-stage gain near 20, the second stage's error reached the input as
+1.5 mV at tt and +2.2 mV at ss_cold. M5 is now a copy of the mirror diode M3 carrying half
the tail current, so it sinks exactly the load current at the first stage's balance point.

Comparator offset drifting over corners
---------------------------------------

A short M5 against the 1 um mirror moved the offset by about 1 mV over the corners,
because short and long NMOS thresholds move differently with process and temperature. M5
now has M3's width and nearly its length (1.1 um against 1 um).

Inverter threshold at half supply
---------------------------------

With the output inverter switching near vdd/2, M5's drain sat far from M3's at the trip and
drain-induced barrier lowering made the offset follow the supply. A weak PMOS (0.15/2) and a
strong NMOS (0.5/0.13) move the threshold to about 0.4 V, close to M3's drain.

Comparator current above budget
-------------------------------

The vbp_comp unit carries about 123 nA at tt rather than 100 nA, because MN3 in bias_gen
runs at about 0.8 V of drain voltage against MN1's 0.22 V. With a 14-unit tail and a 7-unit
load the comparator drew 2.6 uA after the trip. We went to 10 and 5 units, which gives
1.9 uA.

One transient per ngspice process with d_cosim
----------------------------------------------

Icarus cannot start twice in one process, so a second ``tran`` (with or without ``reset``)
left the d_cosim instance with no ports and frozen outputs, with only a warning. The
conversion bench therefore runs its four conversions in one transient, in 30 us slots, and
steps vin while the ramp is held in reset.

Code read on the done edge
--------------------------

done and code change on the same clock edge, so a code read at done's crossing caught one
bit half way. The benches read the code half a clock (50 ns) after done rises.

Icarus and ``$isunknown`` on a concatenation
--------------------------------------------

In Icarus 13, ``$isunknown`` on a concatenation of three or more operands returns 1 even
when every bit is known. A reset check must test each output on its own, or assign the
concatenation to a wire first.

MIM units above the generator's limit
-------------------------------------

The plan drew the ramp capacitor as 16 units of 32.6 um, but the kit's Magic generator
refuses a cap_cmim side above 30 um. The array is now 20 units of 29.16 um in 4 columns and
5 rows, 25.60 pF at tt by the kit's model, and the schematic's m follows the drawn count.

Layout scripts drawing over their last run
------------------------------------------

A script that loads its cell from build/layout read back the cell saved by the run before
and drew over it, and renaming the generated unit then failed because the name existed.
Each script now deletes its own .mag files before ``load``.

Instances placed by their bounding box
--------------------------------------

``getcell`` lines a cell's bounding box up with the box, not its origin, so leaves and the
reset switch landed 0.4 to 2 um off (the switch's box includes its implants). ramp and
vstart swapped on the switch and its gate floated. Every placement now uses
``getcell CELL child 0 0 parent X Y``.

Magic writing cells into the working folder
-------------------------------------------

``writeall`` saved every cell in the folder Magic ran in, tried to save its empty start-up
cell, and ``save build/layout/CELL`` put the path into the cell's name in the GDS. The
scripts now change to build/layout before ``load`` and name the cells that they write.

Generator vias failing M2.d
---------------------------

The device generators' default vias on source, drain and gate leave Metal2 pads below the
0.144 um2 minimum area on narrow devices. The scripts set viasrc, viadrn and viagate to 0
and draw their own 0.4 um vias.

Guard ring failing pSD.j
------------------------

An NMOS guard ring with the upper gate contact left out put the ring's pSD within 0.30 um of
the uncontacted gate end. The reset switch has no ring, and its substrate taps sit in the
vssa rail 4 um away.

Tap contacts failing Cnt.c and Cnt.g2
-------------------------------------

Painting ``ptapc`` alone leaves too little Activ and pSD around the contacts. The tap area
``ptap`` is now painted at least 0.15 um beyond its contacts.

Comparator loads in strong inversion
------------------------------------

Long mirror loads of about 8 um2 in strong inversion (0.8/10 at 0.6 uA) put the mirror's Vgs
at 0.41 V at tt and 0.45 V at ss_cold, and the pair left saturation at low inputs. The
nominal offset at 0.1 V reached 4.4, 6.2 and -9.7 mV at tt, ss_cold and ff_hot. The loads now
run at a W/L of 0.5 in moderate inversion and get their matching from area.

Short second stage against a long mirror
----------------------------------------

With single 2/10 loads and M5 at 0.4/2, M5 sank 0.49 uA against the loads' 0.61 uA at the
first stage's balance, because the threshold rises at short L. That gave +0.84 mV of offset
at 0.125 V and about 600 ns of delay. The mirror is now four 5/2.5 devices in series on each
side, so M5 (0.7/2.5) shares their channel length. Its width of 0.7 um, rather than the exact
ratio's 0.625 um, centres the offset over the corners.

Comparator pair too large for the ramp
--------------------------------------

A 16/4 pair (64 um2) raised ramp_inl from 0.03 LSB to 0.49 at tt and 0.59 at ff_hot. The
pair's gate charge loads the ramp while the tail current hands over near the comparator's
input, and the ramp_inl bench holds that input at 0.55 V, just above its window. The same
extracted deck with the earlier comparator gave 0.030 and 0.064 LSB, which showed the cause.
The pair is now 16/2 (32 um2), which gives ramp_inl 0.13 to 0.21 LSB.

Comparator oscillating through its bias line
--------------------------------------------

After the resize for offset, the conversion of 0.100 V read 1 at tt. During reset the ramp
sat only 0.18 mV above the input, and the comparator oscillated there with a period of about
450 ns, so it happened to be low at the release. The second stage's 1.2 V swing kicked
vbp_comp through M6 by about 10 mV, which moved the tail current and the first stage's
balance, and the slow first stage closed the loop. It oscillated with the input driven
straight from a source too, so the input network was not the cause. A 1.2 pF cap_cmim from
vbp_comp to vdda inside the comparator holds the bias, and the comparator now settles high
at 0.18 mV. The kick had also been speeding the trip, so the delay grew from 130 to 202 ns at
tt and from 177 to 253 ns at ss_cold.

Model missing a release during its wait
---------------------------------------

The first model slept in its release block until the comparator edge of that release fell
due. A reset and a new release during that wait went unseen, so the conversion after a reset
in the middle of a conversion got no comp edge and read 1023. The logic bench showed it with
a reset at count 100 of a 0.300 V conversion. The wait now runs in a task of its own, forked
from the release, and a trip that a later reset or release has overtaken is dropped.

Model's INL line anchored at the release level
----------------------------------------------

The first full-code sweep drew the end-point line from code 2's transition. At ss_cold the
comparator's delay is 2.5 clocks, so code 2 is only half wide and its lower transition sits
at the release level, which the ramp sets and not the slope. The whole line moved by half an
LSB and every code showed -0.5 LSB of INL. meas/model_linearity.tcl now finds the codes that
share the release level as their lower transition, starts the line at the transition above
them, and reports the first code's width on its own.

Inverting comparator buffer fault stopping its benches
------------------------------------------------------

The planted fault comparator_buffer_inverting was meant to drive every code to 0, so that
model_agreement would fail with a figure. The first input of the conversion, 0.100 V, lies
below the release level, so with comp inverted the logic saw it low from the release on and
counted to full scale, past the conversion's 26 us slot. The conversion and model benches then
stop with their missing-done error and print no figure, and signoff doesn't take an error as a
catch. The missing-done rule stays as it is, so the fault stays in and is listed as a miss in
signoff/pending, and tail_single_unit is the circuit fault that moves a figure of the model.

Model bench losing its logic in a folder with capitals
------------------------------------------------------

The model bench wrote the project's absolute path into d_cosim's sim_args, and ngspice
lowercases the deck, that path included. In a clone under a temporary folder with capitals,
Icarus couldn't open ramp_ctrl.vvp, the logic's outputs stayed frozen, and the transistor
conversion at tt ran into the bench's 20 minute limit, while those at ss_cold and ff_hot
ended with missing done. The bench now links each file that d_cosim loads into its working
folder and names the link, as signoff does for its own decks.

Hand-over charge above its budget line
--------------------------------------

The handover bench leaves the ramp 0.44, 0.41 and 0.45 LSB behind at tt, ss_cold and ff_hot
after the comparator trips at 0.175 V, against the offset budget's +0.4 LSB for the pair's
hand-over (0.42, 0.40 and 0.43 LSB at the trip itself). The pair runs in weak inversion, so its
tail current starts to move over to M2 some 75 mV below the input, and at tt the ramp is already
0.01 LSB behind 1 us after release. A smaller pair would take less charge but give more
offset, which costs far more than the 0.05 LSB here, so the comparator stays as it is. The
offset budget takes the measured figure, and the handover_shift row holds it at 0.5 LSB. The
worst sum at code 192 is then +7.1 LSB, with 0.9 LSB unspent where the plan kept 1.

Bench holder drawing from the reference
---------------------------------------

In the first startup bench the NMOS that holds vg at 0, a 1/1 device with its gate on vssa once
released, drew about 6 nA from iref at ff_hot. Every start then settled at 106.2 nA of ramp
current rather than 100.1 nA. Both holders now take their gates 0.3 V beyond their rails when
they are off.

Stacked vias failing M2.d
-------------------------

Where the comparator's script stacked a Via1 and a Via2 (on the M6 gates and on the drains of
M7 and M8), the 0.3 um Metal2 pad between them was 0.09 um2, below the 0.144 um2 minimum of
M2.d. Those pads are now 0.4 um square.

Stalled conversion printing no figure
-------------------------------------

A conversion that missed its slot left the conversion deck with no figure at all, so a slip
that stalls the logic, such as the inverting comparator buffer, showed up as an error, and
signoff doesn't take an error as a catch. The deck also took the k-th release and the k-th done
as the k-th slot's, so one late done would have moved the later slots' edges onto the wrong
inputs. The deck now looks for each slot's release in the first 5 us of its slot and for the
first done after it within 26 us, from the edge vectors rather than from measures that can
fail, and prints conversions_finished, which our own row holds at 4 at every corner. A slot
without its done reads -1 for its code, and the steps that need it read -1 and 1024, so the
code and step rows fail too. With the inverting buffer the deck prints conversions_finished = 0
and codes of -1 at tt (`signoff sim` of conversion in a patched copy), and the fault was
aimed at that row until CI ran past its 30 minutes (below).

Model bench on the cells' separate extractions
----------------------------------------------

The model bench listed ramp_core and the comparator as its cells, so its block runs and its
transistor conversion placed their two extractions, wired by the hand-written adc_core, while
the ramp_inl, comparator_delay and conversion benches placed adc_core's own extraction. The
model's td came out 0.5 ns short of the comparator_delay bench's mean at tt, and its
transistor conversion read 72 at 0.125 V at ss_cold where the conversion bench read 73 (the
analog code there is 73.04). The bench now lists ramp_core and adc_core, and it leaves out the
include of a cell's own file when the corner's netlist already defines that cell. Its ss_cold
run then reads 73, with td the mean of the delay bench's two figures.

Icarus and unpacked array parameters
------------------------------------

The transfer target's model bench first kept its eleven inputs in an unpacked array
localparam, which Icarus refuses ("unpacked array parameters are not supported yet"). A
function with a case statement gives them now.

CI past its 30 minutes
----------------------

A clean clone's .ci/run on the drawn core took 38 min 3 s, where one a few commits earlier,
with the same benches and faults, had taken 25 min 26 s. signoff runs a fault's corners one after another, and
two faults reran whole-circuit transients on adc_core's extraction at all three corners. The
nominal_capacitance fault reran the model bench (27 minutes) and comparator_buffer_inverting
the conversion bench (25 minutes), while each of those runs takes 8 to 10 minutes. The model
fault is now caught by the model's equation test, which compares its codes with the ramp's
equation off the nominal capacitor in seconds. The buffer fault is aimed at code_0125, which
reads -1 with it and is judged at tt alone, so it costs one conversion run.

Icarus and ``$isunknown`` on a function's value
-----------------------------------------------

The eight-column logic bench first passed a function's return value straight to
``$isunknown``, and Icarus 13 returned 1 for every code, known or not. The bench now copies
the value into a variable and tests that.

Shared bench steps not found
----------------------------

The single and the eight-column logic benches share their steps through an included file,
and Icarus did not look for it beside the file that includes it. Both compile rules now pass
``-I benches``.

Gate-level bench of the eight-column logic without delays
---------------------------------------------------------

The first flow of the eight-column logic failed at its gate-level bench. The flattened
netlist names its instances ``control.*`` with an escaped dot, and Icarus's SDF reader takes
that dot for a hierarchy separator ("Submodule control in port path not found"). The
gate-level copies of the netlist and the SDF now turn those dots into underscores.

Single converter's slack moved by the column logic
--------------------------------------------------

With COLUMNS = 1 the reworked ramp_ctrl is the same logic as before, but yosys maps it to
163 cells against 162, and the flow's worst slacks moved from 9.567 and 0.111 ns to 9.573
and 0.107 ns (setup and hold). We found no readable form of the RTL that gives the old
netlist back, and both slacks stay far above 0.

Ramp buffer's bias mirror above its ratio
-----------------------------------------

The buffer's NMOS bias mirror carried 25 to 30 % more than its width ratio, because its
drain sits about 0.6 V above the diode's and the kit's NMOS has a large output conductance.
A mirror of twice the width gave 2.65 times the current. The bias now uses equal units and
counts their real current, about 62 nA a unit at tt.

Ramp buffer's transfer error at ff_hot
--------------------------------------

The first buffer missed its 40 uV transfer row at ff_hot. Its mirror output, o1, sits near
0.15 V with the bus at 0.1 V, so the mirror device had almost no Vds, and a second stage a
little weak lifted o1 further and squeezed the pair's Vsd, which gave 115 to 220 uV. The
mirror is now a stack of four devices a side, and the second stage is sized a little strong.

Ramp buffer ringing with the comparators on the bus
---------------------------------------------------

A comparator whose inn lies below the bus loads the bus with a negative conductance of about
-1.5 uS near 4 MHz. With a nulling resistor of about 160 kOhm the loop gain rose back through
0 dB near 3.7 MHz (+4.5 dB at -194 degrees), and the bus rang for microseconds at 0.55 V. A
bench with one shared input network for all eight comparators hid it. buffer_loop now gives
every comparator its own input network, takes the phase margin at every 0 dB crossing, and
the nulling resistor is about 76 kOhm.

Ramp buffer's phase margin with the comparators near their trip
---------------------------------------------------------------

Comparators near their trip load the bus with 0.52 to 0.72 pF, not the plan's 0.2 to 0.5 pF,
and with a 0.8 pF Miller capacitor the phase margin at 0.3 V was 51 to 57 degrees. The
Miller capacitor is now about 1.1 pF, which brought the unity-gain frequency down to 0.64 to
0.68 MHz.

Ramp buffer's slow settling after reset
---------------------------------------

With 0.6 pF on the buffer's bias diode, the kick of the reset step took long to recover, and
the bus settled within 20 uV only after 3.55 us at ss_cold, past the 3.2 us reset. The bias
capacitor is now 0.15 pF, and the bus settles in 2.89 us there.

A buffer sweep point at the supply
----------------------------------

At ss_cold one .dc point of the buffer's closed loop on the extracted comparators came back
with the bus at the supply. buffer_loop now sets itl2=500 and fails the run when any point
lies more than 10 mV from its input.

Mode's codes lost past bit 31 in d_cosim
----------------------------------------

The mode's logic first reached ngspice through one 82-bit output port, and done, rst_ramp and
every code above bit 31 stayed at 0, so no conversion ended. ngspice's Icarus shim keeps each
port's value in one 32-bit word. The co-simulation top now splits the outputs into three ports
of at most 32 bits, laid end to end in the order that the deck's output vector expects.

Bus far from the ramp at the first release
------------------------------------------

Through the operating point the logic holds the reset switch open, so the ramp and the bus
sit near vdda. The buffer slews the bus down at only about 0.3 V/us, and at tt it was still
at 0.15 V when the first conversion released the ramp, so 0.100 V read 7. The mode's whole
circuit decks now start the ramp at the start level, where the idle logic holds it.

cp_ramp's operating point at ss_cold
------------------------------------

At ss_cold the tripping run's operating point failed within ngspice's default 100
iterations, and the transient's own start left every comparator high until 10 to 20 us, so
the crosstalk compared nothing. The deck now sets itl1=500, and a column counts as tripped
only when it rises from low inside the ramp window.

0.100 V read 1 at ss_cold in the mode
-------------------------------------

cp_spread read 1 for 0.100 V at ss_cold. The ramp is released about 0.2 mV above vstart, and
the buffer's systematic offset of -0.22 mV took the bus to 4 uV under 0.100 V, so that column's
comparator was low at release and rose 415 ns later. With the output device M5 at 8.5 um in
place of 9.5 um the systematic offset at 0.1 V is -0.10 to -0.16 mV over the corners, and the
column reads 0 (`signoff sim` of cp_spread at ss_cold). A 7.5 um device nulls the offset at tt
but gave 61 uV of transfer error at ff_hot.

Attempts at the buffer's offset given as text
---------------------------------------------

The buffer_offset row first listed its three attempts in out_of_reach as sentences. signoff
takes each entry as the path of a record, so CI's run stopped the row with an error that no
such file exists, although the run still ended SIGNOFF OPEN on the pending row. Each attempt
now has its record in signoff/attempts, and a `signoff run` of the row alone reads them and
notes the row as out of reach.

Diode-loaded first stage too slow and too dear
----------------------------------------------

Our first rework moved M4's gates to o1, so that each side of the pair worked into its own
diode, and took the gain after it in a second stage that compares copies of both diode
currents. On the schematic, with an ideal ramp into the comparator alone (a scratch run), the
delay stopped following the input level, but it was 305 to 361 ns over the corners, because
o1 then carries 100 um2 of gate in its diode, a cross-coupled share and the copy, and the copy of x1's current
ran before the trip at 0.5 uA more supply current. The offset sigma rose to 0.92 mV. The bridge across the
unchanged mirror does the diode's job without putting gate area on o1 or running a copy.

Second stage's trip point moving with the corner
------------------------------------------------

With the bridge in place and M5 kept at 0.7/2.5, the first stage's gain of about 8 divides
any mismatch between M5 and the mirror's stack by only that much, and the offset ran from
-0.17 mV at ff_hot to +2.10 mV at ss_cold in the same scratch run, about 540 ns of delay at
ss_cold. M5 now has a long channel like the mirror's stack at about half its W/L, and its
width is set for no offset at tt, after which the offset stays within 0.3 mV at every corner.

Short pair in triode at ff_hot
------------------------------

The 32/1 pair over the old 5/10 mirror sat below its Vdsat at 0.1 V at ff_hot, and the delay
part of the converter's INL came back to 0.18 LSB there (transfer at ff_hot, on the
schematic). The mirror went to a W/L of 1 in 10 um devices, whose lower Vgs leaves the pair
20 mV above its Vdsat.

Noise estimate over its row
---------------------------

The first drawn cut had a bridge of four 0.15/8 and M5 at 3/5, and the noise bench read 0.506
and 0.528 LSB rms at tt and ff_hot on its extraction, against our own row of 0.5 LSB. The
faster first stage integrates its noise up to a higher pole at o1, and the comparator's part
rose from 62 to 110 uV at tt. Four 0.15/10 and M5 at 3.96/7 lower that pole, and the part is
83 and 97 uV at tt and ff_hot in CI's run, at about 45 ns more delay.

Tail fault with no figure
-------------------------

With the tail at one unit the reworked comparator no longer trips within the delay bench's
run, and the deck stopped with an error, which signoff does not count as a catch. The deck
now reads comp's peak after the crossing first, and a comparator that never rises reads as
the rest of the run after the crossing, a figure that fails the 300 ns row.

Comparator drawing more than before
-----------------------------------

With 12 tail units the reworked comparator drew 1.514 uA averaged over the power bench's
conversion at tt, against 1.496 uA for the mirror-loaded one (a copy of the power deck with a
0 V source in the comparator's supply, on the schematic). The first stage's lower gain lets
M5 conduct for a few microseconds before the trip. M6 at 2 units in place of 3 saved only 4 nA
of the 18, so the tail went to 11 units, and the analog power over that conversion is 2.30 uW against
2.43 uW before.

Handover bench lost in a mixed-case folder
------------------------------------------

A clean clone under a temporary folder with capitals in its name stopped the handover bench
with no figure. ngspice's set folds its whole line to lower case, so the backquoted command
that lists the PMOS models looked for benches/pmos_models.tcl under a folder that does not
exist, no model got SWIGATE off, and the deck's own check of the resting current refused the
run. The deck now uses setcs, which keeps the case. The first CI run had passed only because
its folder's name was in lower case.

Column-parallel decks past their minutes
----------------------------------------

A clean clone's .ci/run ended SIGNOFF FAIL with no figure from cp_spread at ss_cold and from
cp_equal at tt and ss_cold, since ngspice had not finished within the 35 and 20 minutes that
signoff/sialia_ramp.toml gave those decks. The minutes had been set at twice the runs timed
before the comparator's rework, on a faster machine. We timed the mode's three decks again on
the machine of the failing run and set their minutes at twice those times, which stand beside
them in signoff/sialia_ramp.toml.
