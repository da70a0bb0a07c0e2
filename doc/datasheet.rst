Sialia-Ramp datasheet
=====================

Sialia-Ramp is a 10-bit single-slope ADC for IHP SG13G2 that digitises slow sensor voltages
from 0.1 to 0.5 V and draws 2.4 uW of analog power at the typical corner. A wide-swing PMOS
cascode source charges a 25.6 pF MIM capacitor at 100 nA, so the ramp climbs one LSB
(0.39 mV) in each 100 ns clock. A two-stage comparator watches the ramp against the input,
and ramp_ctrl counts clocks from the release of the ramp's reset switch until the
comparator trips. The cascode's gate bias comes from a replica whose long diode tracks the
cascode over process, supply and temperature, which keeps the source's output resistance
above 50 GOhm over the whole ramp at every corner. There is no trim.

A conversion starts on start, holds the ramp in reset for 32 clocks, and takes one clock for
each code after the release, so it ends within about 106 us (1,060 clocks) and done then
holds with the code until the next conversion.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Pin
     - Direction
     - Supply
     - Function
   * - vdda
     - supply
     - 
     - analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - 
     - supply of the logic and of the kit buffers at the logic interface
   * - vssa
     - ground
     - 
     - analog and logic ground, and the substrate taps
   * - iref
     - input
     - vdda
     - reference current, 100 nA drawn out of the pin to ground, which the ramp mirrors.
       The pin is the mirror's gate and takes no decoupling capacitor.
   * - vin
     - input
     - vdda
     - analog input, 0.1 to 0.5 V, DC or slow
   * - vstart
     - input
     - vdda
     - ramp start level, 0.1 V, the input that reads code 0
   * - clk_in
     - input
     - vddd
     - 10 MHz clock, buffered inside for the logic
   * - rst_n
     - input
     - vddd
     - asynchronous reset of ramp_ctrl, active low, released through a two-flop synchroniser
   * - start
     - input
     - vddd
     - begins a conversion when high at a clock edge, and back-to-back conversions while it
       stays high
   * - code[9:0]
     - output
     - vddd
     - result of the last conversion, held until the next one is stored
   * - done
     - output
     - vddd
     - high from the end of a conversion until the next one begins

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdda and vddd
     - 1.08 to 1.32 V, 1.2 V typical
   * - temperature
     - 0 to 70 C, 27 C typical
   * - input vin
     - 0.1 to 0.5 V, driven through 10 kOhm with 1 pF at the pin in the benches
   * - start level vstart
     - 0.1 V, through 1 kOhm with 10 pF at the pin
   * - reference iref
     - 100 nA, from a sink with 10 GOhm and no capacitor in the benches
   * - clock
     - 10 MHz, 1 ns edges from 50 Ohm in the benches
   * - power-up
     - the first conversion starts at least 10 us after vdda reaches 90 %, with no
       capacitor on iref. A capacitor there slows the reference loop's power-up, and the
       first conversion then reads low.

The corners are tt (1.2 V, 27 C, typical passives), ss_cold (1.08 V, 0 C, slow devices,
passives at their worst case) and ff_hot (1.32 V, 70 C, fast devices, passives at their
best case).

Results
-------

Each row below is held by `signoff run` of signoff/sialia_ramp.toml (rst_coupling of
signoff/ramp_core.toml), and the worst figure is the one farthest toward its limit over
the corners that the row is judged at. Every figure comes from one clean clone's CI run,
from its `signoff run` of the configuration that holds the row. The source says which drawn
cell ran as its extraction, and what ran as a schematic, in Icarus or as the flow's routed
netlist. The kit's cells at the logic interface are not drawn, so they are schematics in
every run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 12 26

   * - Row
     - Limit
     - Worst figure
     - Bench
     - Source
   * - ramp source output resistance, lowest over 0.1 to 0.55 V
     - at least 15 GOhm
     - 52.5 GOhm at ss_cold
     - rout
     - ramp_core extracted
   * - the same, stretch row
     - at least 50 GOhm
     - 52.5 GOhm at ss_cold
     - rout
     - ramp_core extracted
   * - ramp INL over 0.1 to 0.5 V, reset switch included
     - at most 0.5 LSB
     - 0.129 LSB at ff_hot
     - ramp_inl
     - adc_core extracted
   * - ramp current against the reference, 30 mismatch samples
     - within 8 % at 3 sigma
     - -3.4 to +4.1 % at tt
     - mirror
     - schematic
   * - code for 0.125 V
     - 56 to 72 at tt
     - 66
     - conversion
     - adc_core extracted, kit cells as schematics, ramp_ctrl in Icarus
   * - code for 0.175 V
     - 184 to 200 at tt
     - 194
     - conversion
     - as above
   * - smaller of the two code steps, 0.125 to 0.15 and 0.15 to 0.175 V
     - at least 1 LSB
     - 58 LSB at ff_hot
     - conversion
     - as above
   * - difference of the two code steps
     - at most 2 LSB
     - 0 LSB at every corner
     - conversion
     - as above
   * - analog supply power, reference included, over a conversion of 0.3 V
     - at most 4 uW at tt
     - 2.30 uW
     - power
     - as above
   * - largest code difference of the model to the transistors, 0.125, 0.15 and 0.175 V
     - at most 2 LSB
     - 1 LSB at tt and ff_hot
     - model
     - model against the conversion as above
   * - failed checks of the logic bench
     - 0
     - 0
     - logic_bench
     - RTL and the model in Icarus
   * - unknown outputs after reset
     - 0
     - 0
     - logic_reset
     - RTL in Icarus
   * - worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 9.573 ns
     - flow
     - routed netlist
   * - worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.107 ns
     - flow
     - routed netlist
   * - detailed-routing violations
     - 0
     - 0
     - flow
     - routed netlist

We hold some figures to rows of our own as well.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 12 26

   * - Row
     - Limit
     - Worst figure
     - Bench
     - Source
   * - code for 0.100 V, below the release level
     - 0
     - 0 at every corner
     - conversion
     - adc_core extracted, kit cells as schematics, ramp_ctrl in Icarus
   * - conversions that end on their own done within 26 us of their release
     - 4
     - 4 at every corner
     - conversion
     - as above
   * - comparator delay on the 3.9 mV/us ramp at 0.125 and 0.175 V
     - at most 300 ns
     - 242 ns at ff_hot
     - comparator_delay
     - adc_core extracted
   * - comparator offset, 30 mismatch samples
     - within 3.125 mV at 3 sigma
     - -1.80 to +1.20 mV at tt
     - comparator_offset
     - comparator extracted, its bias leaves as schematics
   * - ramp left behind by the pair's hand-over at 0.175 V
     - at most 0.5 LSB
     - 0.366 LSB at ff_hot
     - handover
     - adc_core extracted
   * - converter INL from 0.105 V to the top of the range, end-point line, from trip times
     - at most 0.5 LSB
     - 0.225 LSB at ff_hot
     - transfer
     - adc_core extracted
   * - comparator delay, largest over the transfer's inputs in range
     - at most 300 ns
     - 259 ns at ff_hot
     - transfer
     - adc_core extracted
   * - converter noise at full scale, an estimate from .noise over 1 Hz to 100 MHz
     - at most 0.5 LSB rms
     - 0.486 LSB rms at ff_hot
     - noise
     - adc_core extracted
   * - power-up time, until the ramp current is within 0.1 % and vb2 within 1 mV
     - at most 10 us
     - 5.77 us at ss_cold
     - startup
     - ramp_core and comparator extracted
   * - final ramp current, largest difference between a free start and starts with vg held
       at either rail
     - at most 0.1 %
     - 2e-5 % at ss_cold
     - startup
     - as above
   * - gap of the Rout formula to .ac
     - at most 10 %
     - 0.33 % at ff_hot
     - rout_formula
     - schematic
   * - whole ramp node with the switch open, stretch row
     - at least 15 GOhm
     - 2.0 GOhm at ff_hot, missed
     - node_rout
     - ramp_core extracted
   * - rst_ramp coupling into the ramp and the mirror's nodes
     - at most 0.5 fF
     - 0.038 fF
     - rst_coupling
     - ramp_core extracted
   * - failed checks of the logic bench on the flow's routed netlist, slow corner delays
     - 0
     - 0
     - flow
     - routed netlist in Icarus

node_rout's stretch row is missed at ff_hot because the open reset switch conducts near
0.1 V there. ramp_inl, which includes the switch, shows what that costs the ramp, and a
longer switch would inject several LSB of charge.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - How it was found
   * - analog core, adc_core (mirror, cascodes, bias, capacitor, switch and comparator)
     - 33,201 um2
     - drawn, `signoff run signoff/adc_core.toml`
   * - of it the comparator
     - 3,461 um2
     - drawn, 54.0 by 64.1 um, in a corner of ramp_core's box that was empty
   * - ramp_ctrl
     - about 7,800 um2
     - estimate from the flow bench (`make flow`), 3,088 um2 of 194 cells in the
       flow's 7,804 um2 core
   * - in all
     - about 41,000 um2
     - sum of adc_core and ramp_ctrl
   * - the column-parallel mode's seven more comparators
     - 18,676 um2
     - drawn, seven times the comparator, not yet placed in a drawn top
   * - ramp_buffer
     - not given
     - not drawn, it runs as its schematic
   * - ramp_ctrl_cp
     - about 25,700 um2
     - estimate from the flow_cp bench of CI's run, 11,184 um2 of cells in the flow's
       25,681 um2 core

Untrimmed gain and offset
-------------------------

The converter has no trim, so its gain and offset are those of the ramp, the comparator and
the logic's count as built. We give them as the code error against the ideal 0.390625 mV
LSB counted from vstart.

The gain follows the ramp's slope, I/C. The capacitor's corners move C by a tenth, and the
mirror's mismatch moves I. The slope comes from the line that meas/ramp_inl.tcl fits to the
ramp in the ramp_inl runs, and the mismatch from the mirror run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp LSB (mV)
     - Gain error, nominal
     - With the mirror's 3 sigma current error
   * - tt
     - 0.3889
     - +0.45 %
     - -3.5 to +3.9 %
   * - ss_cold
     - 0.3538
     - +10.4 %
     - +6.1 to +14.2 %
   * - ff_hot
     - 0.4316
     - -9.5 %
     - -13.0 to -6.3 %

The last column combines the two by multiplication, so it is an estimate and not a run.

The offset is written at code 192 (0.175 V), where the offset budget is. The ramp starts a
little above vstart (the release level, from the ramp_inl fit), which makes codes read low.
The comparator trips td after the ramp crosses the input, and the pair's hand-over charge
leaves the ramp behind by the handover bench's figure. Both make codes read high. On top of
them comes the comparator's offset from mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release level
     - Comparator delay td
     - Hand-over
     - Systematic offset
   * - tt
     - 0.159 mV, -0.41 LSB
     - 205 ns, +2.05 LSB
     - +0.33 LSB
     - +1.97 LSB
   * - ss_cold
     - 0.195 mV, -0.55 LSB
     - 178 ns, +1.78 LSB
     - +0.30 LSB
     - +1.53 LSB
   * - ff_hot
     - 0.162 mV, -0.38 LSB
     - 240 ns, +2.40 LSB
     - +0.37 LSB
     - +2.39 LSB

td is the mean of the comparator_delay bench's delays at 0.125 and 0.175 V, as the model
takes it, and the release level and LSB come from the ramp_inl runs. The comparator's offset
at 3 sigma, -1.80 to +1.20 mV at tt, moves the codes by -4.6 to +3.1 LSB. The untrimmed
offset at tt is therefore about -2.7 to +5.1 LSB at 3 sigma.

Converter linearity
-------------------

The converter's INL holds what ramp_inl leaves out, the pair's hand-over charge on the ramp
and any change of the comparator's delay with the input. The transfer bench converts eleven
inputs from 0.1 to 0.5 V on adc_core's extraction at each corner and takes each trip in
clocks after the release, before the logic rounds it. The INL is against the line through
the lowest and highest inputs that convert in range, the lowest being 0.105 V at every
corner, and it splits into the INL of the ramp's crossings alone and of the delays alone.
The figures come from CI's run, whose rows hold the INL within 0.5 LSB and the largest delay
within 300 ns at every corner. Our design goals are 0.25 LSB and a spread of the delay
within 10 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Converter INL
     - From the crossing
     - From the delay
     - Largest delay
     - Delay spread
     - Code 1023 from
   * - tt
     - 0.193 LSB at 0.2 V
     - 0.186 LSB
     - 0.009 LSB
     - 225 ns
     - 23 ns
     - 0.497 V
   * - ss_cold
     - 0.170 LSB at 0.2 V
     - 0.170 LSB
     - 0.014 LSB
     - 203 ns
     - 29 ns
     - 0.461 V
   * - ff_hot
     - 0.225 LSB at 0.2 V
     - 0.191 LSB
     - 0.034 LSB
     - 259 ns
     - 25 ns
     - 0.540 V, extrapolated from 0.45 and 0.5 V

The INL is a bow that peaks at 0.2 V. The ramp crosses 0.105 V before the pair's hand-over
charge has built up on it, so the lowest code comes early against the rest. The delay moves
by 23 to 29 ns over the range, almost in a straight line with the input, which the
end-point line takes out. The code saturates below 0.5 V at tt and ss_cold. At ss_cold the
capacitor at its slow corner is 1.1 times nominal, and at tt the ramp's step is 0.4 % below
the ideal LSB and the comparator's delay adds about 2 codes.

While the ramp passes the input, a current flows out of vin through the pair's gate
capacitance. It is displacement current, since the gates leak only about 1 pA. The source's
resistance turns it into an error at the trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin's current before the trip
     - Through the trip
     - Source resistance for 0.25 LSB
   * - tt
     - -0.69 nA
     - -0.74 nA
     - 131 kOhm
   * - ss_cold
     - -0.71 nA
     - -0.80 nA
     - 111 kOhm
   * - ff_hot
     - -0.67 nA
     - -0.75 nA
     - 145 kOhm

Both currents flow out of the pin. Before the trip is the mean over the microsecond before
the crossing, and through the trip is the largest from the crossing to 1 us after the trip,
each over the inputs in range. The last column is a quarter of that corner's LSB over the
current through the trip, so a source up to about 110 kOhm keeps the error within 0.25 LSB
at every corner. Most of that error is the same at every input and reads as offset. The
benches drive vin through 10 kOhm.

Noise
~~~~~

The converter's noise is an estimate from .noise, over 1 Hz (a one-second record) to
100 MHz, since ngspice has no periodic noise analysis and its devices make no noise in
transient. Three parts add in power: the ramp source's current noise integrated on the ramp
capacitor up to the crossing, the comparator's noise at o1 referred to its input, and kT/C
of the reset. Mid-scale is the crossing of 0.3 V, and full scale the last crossing that a
conversion sees. Our own row holds the full-scale sum within 0.5 LSB rms at every corner.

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
     - 0.319 / 0.471 LSB rms
   * - ss_cold
     - 92.3 / 152.9 uV
     - 69.5 uV
     - 11.6 uV
     - 0.297 / 0.431 LSB rms
   * - ff_hot
     - 92.0 / 162.3 uV
     - 97.3 uV
     - 14.3 uV
     - 0.345 / 0.486 LSB rms

The ramp's part is almost all the mirror's flicker noise. The LSB here is the ideal
0.390625 mV.

Model and full-code linearity
-----------------------------

model/adc_core_model.sv is a real-number SystemVerilog model of the ramp core and the
comparator. At release the ramp leaves vstart plus the release level and charges C with I
less the loss through Rout,

.. math::

   \frac{dv}{dt} = \frac{I - (v - v_{release}) / R_{out}}{C},

and comp rises td after the ramp crosses vin plus the comparator's offset. The model bench
takes its parameters from block runs at each corner: I and Rout at 0.3 V from an operating
point and an .ac point of the ramp core, C as I over the fitted slope of the ramp_inl run, the
release level from the same fit, and td as the mean of the comparator's delays on the real
ramp at 0.125 and 0.175 V. Its offset parameter is zero in the bench. The model then drives
the same ramp_ctrl as the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - I (nA)
     - C (pF)
     - Rout at 0.3 V (GOhm)
     - td (ns)
     - Release (mV)
     - Codes, transistors
     - Codes, model
   * - tt
     - 100.06
     - 25.73
     - 146.6
     - 205.4
     - 0.159
     - 66, 130, 194
     - 65, 130, 194
   * - ss_cold
     - 100.05
     - 28.28
     - 103.2
     - 177.7
     - 0.195
     - 71, 142, 213
     - 71, 142, 213
   * - ff_hot
     - 100.08
     - 23.19
     - 132.0
     - 240.2
     - 0.162
     - 60, 118, 176
     - 59, 117, 175

`make linearity` sweeps every code transition of the model at each corner by bisection to
1/256 LSB and writes the table of DNL and INL. An input at or below the release level
reads 0, and one just above it reads the code that the comparator's delay gives, about two
clocks. That first code is cut short by the fraction of a clock in the delay, and the codes
below it are missing. The end-point line therefore runs from the transition above the first
code to that of code 1023, and the first code's width is given on its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst DNL
     - Worst INL
     - First code, width
     - Missing codes
   * - tt
     - 0.001 LSB
     - 0.005 LSB
     - 2, 0.94 LSB
     - 1
   * - ss_cold
     - 0.001 LSB
     - 0.005 LSB
     - 1, 0.22 LSB
     - none
   * - ff_hot
     - 0.001 LSB
     - 0.005 LSB
     - 2, 0.60 LSB
     - 1

The model's ramp bends only through Rout, so its INL is the small bow that Rout gives, close
to the sweep's resolution. The transistors' ramp INL, 0.06 to 0.13 LSB over the corners,
also holds the comparator's load on the ramp and the reset switch, and the converter's INL
under Converter linearity holds the hand-over charge and the delay's change with the input
as well, none of which the model has. The model's DNL and INL come from the model runs named
above through `make linearity`.

.. image:: model_linearity.png
   :width: 600

Column-parallel mode
--------------------

In the column-parallel mode, sialia_ramp_cp and ramp_ctrl_cp convert eight inputs at once on
one ramp. ramp_core's ramp drives ramp_buffer, a unity-gain two-stage amplifier with its own
bias from the reference, and the buffer's output ramp_bus feeds eight comparators, one a
column. A conversion runs as in the single converter. It starts on start, holds the ramp in
reset for 32 clocks and counts from the release, each column stores the count when its
comparator trips, and done rises once every column has stored or the count has saturated. A
column that has not tripped by then reads 1023. Each code is the count less the
synchroniser's 2 clocks and 3 more for the buffer's lag.

The mode keeps the single converter's supplies, iref, vstart, clk_in, rst_n and start, and
these pins differ.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Pin
     - Direction
     - Supply
     - Function
   * - vin0 to vin7
     - input
     - vdda
     - the columns' analog inputs, 0.1 to 0.5 V, DC or slow
   * - code[79:0]
     - output
     - vddd
     - the eight columns' results, column k in bits 10k+9 to 10k, each held until its
       column stores again
   * - done
     - output
     - vddd
     - high from the end of a conversion of all eight columns until the next one begins

vbp_comp carries one 1.2 pF capacitor for each comparator, eight in the mode, and reaches
its level from the supply through its 100 nA diode current. With no capacitor on iref, the
first conversion therefore starts at least 60 us after vdda reaches 90 %, the startup_cp
bench's longest power-up at any corner rounded up.

The mode's rows are our own and held by `signoff run` of signoff/sialia_ramp.toml in the
same CI run as the rows above. ramp_buffer is not drawn and runs as its schematic.
ramp_core and the comparators run as their extractions, the kit's cells as schematics and
ramp_ctrl_cp in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 12 26

   * - Row
     - Limit
     - Worst figure
     - Bench
     - Source
   * - buffer transfer from its end-point line, 0.1 to 0.55 V
     - at most 40 uV
     - 37.6 uV at ff_hot
     - buffer_loop
     - buffer schematic, ramp_core and comparators extracted
   * - buffer phase margin with eight comparators on the bus
     - at least 60 deg
     - 63.8 deg at ff_hot
     - buffer_loop
     - as above
   * - bus settling after the ramp's reset
     - at most 3.2 us
     - 2.90 us at ss_cold
     - buffer_loop
     - as above
   * - buffer offset, 30 mismatch samples
     - within 1.5 mV at 3 sigma
     - -2.22 to +1.81 mV at tt, missed
     - buffer_offset
     - buffer schematic
   * - ramp_bus INL with seven comparators tripping
     - at most 0.5 LSB
     - 0.200 LSB at ff_hot
     - cp_ramp
     - buffer schematic, ramp_core and comparators extracted
   * - largest difference of ramp_bus between tripping and quiet runs
     - at most 0.25 LSB
     - 0.047 LSB at ss_cold
     - cp_ramp
     - as above
   * - code for 0.100 V
     - 0
     - 0 at every corner
     - cp_spread
     - as above, kit cells as schematics, ramp_ctrl_cp in Icarus
   * - largest code error from 0.125 to 0.275 V
     - at most 8 LSB at tt
     - 3 LSB
     - cp_spread
     - as above
   * - smallest of the six code steps, 0.125 to 0.275 V
     - at least 1 LSB
     - 58 LSB at ff_hot
     - cp_spread
     - as above
   * - largest minus smallest code step
     - at most 2 LSB
     - 1 LSB at tt and ss_cold
     - cp_spread
     - as above
   * - analog power per column, reference and buffer included
     - at most 2.5 uW at tt
     - 2.17 uW
     - cp_spread
     - as above
   * - code spread of eight equal inputs at 0.2 V
     - at most 1 LSB
     - 0 at every corner
     - cp_equal
     - as above
   * - power-up time, with vbp_comp and ramp_bus
     - at most 100 us
     - 54.8 us at ss_cold
     - startup_cp
     - buffer schematic, ramp_core and comparators extracted
   * - worst setup and hold slack of ramp_ctrl_cp, 5 % derate
     - at least 0
     - 9.569 and 0.103 ns
     - flow_cp
     - routed netlist

The buffer's offset is missed after three designs. Its mirror gives most of it, and the
designs that shrank it cost the bus's settling or its transfer error at ff_hot (design
notes, Column-parallel mode).

Every column's offset is its comparator's plus the buffer's, which the eight columns share.
At tt the random parts have sigmas of 0.50 mV and 0.67 mV (comparator_offset and
buffer_offset), 0.84 mV or 2.2 LSB together, and the systematic part is the +1 code that the
0.125 V column reads above ideal in cp_spread. A column's untrimmed offset at tt therefore
lies within about -5.5 and +7.5 LSB at 3 sigma, and the columns of one die differ by their
comparators' offsets alone. The mode's codes sit about one code below the single
converter's, because the buffer's lag is 2.4 to 2.5 clocks against the 3 that ramp_ctrl_cp
takes off.

Curves
------

The ramp's INL against the end-point line over the input range, from the ramp_inl runs of
CI's `signoff run` on adc_core's extraction (`make curves`):

.. image:: ramp_inl.png
   :width: 600

The ramp source's output resistance over the ramp, from the rout runs of the same CI run on
ramp_core's extraction:

.. image:: rout.png
   :width: 600

The drawn analog core, from build/gds/adc_core.gds, with the comparator on the left above
bias_gen:

.. image:: adc_core_layout.png
   :width: 350
