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
     - reference current, 100 nA drawn out of the pin to ground, which the ramp mirrors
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
     - 100 nA
   * - clock
     - 10 MHz, 1 ns edges from 50 Ohm in the benches

The corners are tt (1.2 V, 27 C, typical passives), ss_cold (1.08 V, 0 C, slow devices,
passives at their worst case) and ff_hot (1.32 V, 70 C, fast devices, passives at their
best case).

Results
-------

Each row below is held by `signoff run` of signoff/sialia_ramp.toml (rst_coupling of
signoff/ramp_core.toml), and the worst figure is the one farthest toward its limit over
the corners that the row is judged at. Every figure comes from `signoff sim
signoff/sialia_ramp.toml BENCH --corner CORNER` of the named bench, one run for each bench
and corner (`make BENCH` is the tt run), except rst_coupling, which comes from `signoff run
signoff/ramp_core.toml`, and the logic and flow figures, which come from their make
targets. The source says whether the ramp core ran as its extraction, and what else ran as a
schematic, in Icarus or as the flow's routed netlist. The comparator and the kit's cells at
the logic interface are not drawn, so they are schematics in every run.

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
     - extraction
   * - the same, stretch row
     - at least 50 GOhm
     - 52.5 GOhm at ss_cold
     - rout
     - extraction
   * - ramp INL over 0.1 to 0.5 V, reset switch included
     - at most 0.5 LSB
     - 0.209 LSB at ff_hot
     - ramp_inl
     - extraction, comparator schematic
   * - ramp current against the reference, 30 mismatch samples
     - within 8 % at 3 sigma
     - -3.4 to +4.1 % at tt
     - mirror
     - schematic
   * - code for 0.125 V
     - 56 to 72 at tt
     - 66
     - conversion
     - extraction, comparator and kit cells as schematics, ramp_ctrl in Icarus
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
     - 2.43 uW
     - power
     - as above
   * - largest code difference of the model to the transistors, 0.125, 0.15 and 0.175 V
     - at most 2 LSB
     - 1 LSB at every corner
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
     - 9.567 ns
     - flow
     - routed netlist
   * - worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.111 ns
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
     - extraction, comparator and kit cells as schematics, ramp_ctrl in Icarus
   * - comparator delay on the 3.9 mV/us ramp at 0.125 and 0.175 V
     - at most 300 ns
     - 253 ns at ss_cold
     - comparator_delay
     - extraction, comparator schematic
   * - comparator offset, 30 mismatch samples
     - within 3.125 mV at 3 sigma
     - -2.42 to +2.32 mV at tt
     - comparator_offset
     - schematic
   * - gap of the Rout formula to .ac
     - at most 10 %
     - 0.33 % at ff_hot
     - rout_formula
     - schematic
   * - whole ramp node with the switch open, stretch row
     - at least 15 GOhm
     - 2.0 GOhm at ff_hot, missed
     - node_rout
     - extraction
   * - rst_ramp coupling into the ramp and the mirror's nodes
     - at most 0.5 fF
     - 0.038 fF
     - rst_coupling
     - extraction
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
   * - ramp core (mirror, cascodes, bias, capacitor and switch)
     - 33,201 um2
     - drawn, `signoff run signoff/ramp_core.toml`
   * - comparator
     - about 1,700 um2
     - estimate, its devices at four times their 196 um2 of gate and its 28 by 28 um
       bias capacitor at 30 by 30 um
   * - ramp_ctrl
     - about 7,800 um2
     - estimate from the flow bench (`make flow`), 3,088 um2 of 194 cells in the
       flow's 7,804 um2 core
   * - in all
     - about 42,700 um2
     - sum of the above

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
     - 0.3891
     - +0.4 %
     - -3.6 to +3.9 %
   * - ss_cold
     - 0.3540
     - +10.3 %
     - +6.0 to +14.2 %
   * - ff_hot
     - 0.4319
     - -9.6 %
     - -13.1 to -6.4 %

The last column combines the two by multiplication, so it is an estimate and not a run.

The offset is the code that an input at vstart would read. The ramp starts a little above
vstart (the release level, from the ramp_inl fit), which makes codes read low, and the
comparator trips td after the ramp crosses the input, which makes them read high. On top of
both comes the comparator's offset from mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release level
     - Comparator delay td
     - Systematic offset
   * - tt
     - 0.163 mV, -0.42 LSB
     - 207 ns, +2.07 LSB
     - +1.65 LSB
   * - ss_cold
     - 0.199 mV, -0.56 LSB
     - 250 ns, +2.50 LSB
     - +1.94 LSB
   * - ff_hot
     - 0.154 mV, -0.36 LSB
     - 161 ns, +1.61 LSB
     - +1.25 LSB

td is the mean of the delays at 0.125 and 0.175 V in the model runs, and the release
level and LSB come from the ramp_inl runs. The comparator's
offset at 3 sigma, -2.42 to +2.32 mV at tt, moves the codes by -6.2 to +6.0 LSB, and the
model's conversions agree (`make offset_sweep`, with 2.5 mV either way, gives 59 to 72 for
0.125 V at tt where 65 is the model's code without offset). The untrimmed offset at tt is
therefore about -4.6 to +7.6 LSB at 3 sigma. The comparator's pair also takes charge off the
ramp as its tail current hands over, estimated at about 0.4 LSB later on every code and not
measured on its own. The transistor conversion reads 66 at 0.125 V at tt where the model
reads 65, which fits a shift of that size.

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
     - 25.71
     - 146.6
     - 206.9
     - 0.163
     - 66, 130, 194
     - 65, 130, 194
   * - ss_cold
     - 100.05
     - 28.26
     - 103.2
     - 249.8
     - 0.199
     - 72, 143, 214
     - 72, 143, 213
   * - ff_hot
     - 100.08
     - 23.17
     - 132.0
     - 160.8
     - 0.154
     - 59, 117, 175
     - 59, 117, 174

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
     - 0.004 LSB
     - 2, 0.93 LSB
     - 1
   * - ss_cold
     - 0.001 LSB
     - 0.005 LSB
     - 2, 0.50 LSB
     - 1
   * - ff_hot
     - 0.001 LSB
     - 0.005 LSB
     - 1, 0.39 LSB
     - none

The model's ramp bends only through Rout, so its INL is the small bow that Rout gives, close
to the sweep's resolution. The transistors' ramp INL, 0.13 to 0.21 LSB over the corners,
also holds the comparator's load on the ramp and the reset switch, which the model lacks,
and it is the figure to use for the converter. The model's DNL and INL come from the model
runs named above through `make linearity`.

.. image:: model_linearity.png
   :width: 600

Curves
------

The ramp's INL against the end-point line over the input range, from the ramp_inl runs on
the extracted core with the comparator's schematic (`make curves`):

.. image:: ramp_inl.png
   :width: 600

The ramp source's output resistance over the ramp, from the rout runs on the extracted core:

.. image:: rout.png
   :width: 600

The drawn ramp core, from build/gds/ramp_core.gds:

.. image:: ramp_core_layout.png
   :width: 350
