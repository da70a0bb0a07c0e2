# Sialia-Ramp

Sialia-Ramp is a 10-bit single-slope ADC for IHP SG13G2. It digitises slow sensor voltages
from 0.1 to 0.5 V for a microwatt sensor-interface chip and draws at most 4 uW of analog
power. A PMOS cascode current source charges a 25.6 pF MIM capacitor at 100 nA, so the ramp
climbs one LSB (0.39 mV) in each 100 ns clock. A comparator watches the ramp against the
input, and the conversion logic counts clocks from the release of the reset switch until the
comparator trips.

The linearity rests on the ramp source's output resistance. Its cascode gate bias vb2 comes
from a wide-swing replica whose long diode tracks the cascode's threshold and mobility over
process, supply and temperature, so both devices of the stack stay saturated over the whole
ramp at 1.08 V and 0 C.

```
                vdda
     +-------------+-------------+
     | mirror_array  MA    M1    |   common-centroid pair, dummies at both ends
     +------+-------------+------+
      d_ref |             | d_ramp
     +------+-------------+------+
vb2->| ramp_source  M2r   M2     |   cascodes, each in its own n-well
     +------+-------------+------+
      iref = vg           | ramp
            |             +---------------> inp  comparator  out --> comp
100 nA sink |        ramp_cap           vin -> inn     ^
            |     25.6 pF, switch                      | vbp_comp
            +--> bias_gen --> vb2, vbp_comp -----------+
                                     ramp_ctrl (SystemVerilog): clk, rst_n, start, comp
                                               -> rst_ramp, code[9:0], done
```

## Results

The analog core is drawn. ramp_core holds the mirror, the cascodes, the bias and the
capacitor with its switch, and adc_core places ramp_core and the comparator and wires them.
Every bench that places them simulates their extractions, and only the kit's cells at the
logic interface run as schematics and the logic in Icarus. The source column says which. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V, 70 C,
passives bcs).

Every figure comes from one clean clone's .ci/run, from its `signoff run` of
signoff/sialia_ramp.toml, except rst_coupling and the areas, which come from its runs of
signoff/ramp_core.toml and signoff/adc_core.toml. `signoff sim signoff/sialia_ramp.toml BENCH
--corner CORNER` runs one bench at one corner.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| ramp source output resistance, lowest over 0.1 to 0.55 V (rout) | at least 15 GOhm | 86.0 | 52.5 | 103.0 | ramp_core extracted |
| ramp INL from 0.1 to 0.5 V, reset switch included (ramp_inl) | at most 0.5 LSB | 0.075 | 0.062 | 0.129 | adc_core extracted |
| ramp release level above vstart, from the line fitted to the ramp (ramp_inl) | none | 0.159 mV | 0.195 mV | 0.162 mV | adc_core extracted |
| ramp current against the reference, 30 mismatch samples (mirror) | within 8 % at 3 sigma | -3.4 to +4.1 % | | | schematic |
| code for 0.125 V (conversion) | 56 to 72 at tt | 66 | 71 | 60 | adc_core extracted, kit cells as schematics, ramp_ctrl in Icarus |
| code for 0.150 V (conversion) | none | 130 | 142 | 118 | as above |
| code for 0.175 V (conversion) | 184 to 200 at tt | 194 | 213 | 176 | as above |
| smaller code step (conversion) | at least 1 LSB | 64 | 71 | 58 | as above |
| difference of the two code steps (conversion) | at most 2 LSB | 0 | 0 | 0 | as above |
| code for 0.100 V (conversion, our own row) | 0 | 0 | 0 | 0 | as above |
| conversions that end on their own done in their slots (conversion, our own row) | 4 | 4 | 4 | 4 | as above |
| margin of the slowest conversion to the 26 us timeout (conversion) | none | 6.3 us | 4.4 us | 8.1 us | as above |
| analog supply power over a conversion of 0.3 V (power) | at most 4 uW at tt | 2.30 uW | | | as above |
| comparator delay at 0.125 / 0.175 V (comparator_delay, our own rows) | at most 300 ns | 204 / 207 ns | 176 / 180 ns | 238 / 242 ns | adc_core extracted |
| comparator offset, 30 mismatch samples (comparator_offset, our own row) | within 3.125 mV at 3 sigma | -1.80 to +1.20 mV | | | comparator extracted, its bias as schematics |
| ramp left behind by the pair's hand-over at 0.175 V (handover, our own row) | at most 0.5 LSB | 0.331 | 0.301 | 0.366 | adc_core extracted |
| the same, part from the pair's gate tunnelling (handover) | none | 0.002 | 0.000 | 0.006 | adc_core extracted |
| converter INL from 0.105 V to the top of the range, end-point line (transfer, our own row) | at most 0.5 LSB | 0.193 | 0.170 | 0.225 | adc_core extracted |
| comparator delay, largest over the transfer's inputs in range (transfer, our own row) | at most 300 ns | 225 ns | 203 ns | 259 ns | adc_core extracted |
| converter noise at full scale, an estimate from .noise over 1 Hz to 100 MHz (noise, our own row) | at most 0.5 LSB rms | 0.471 | 0.431 | 0.486 | adc_core extracted |
| power-up time of the ramp current and vb2, longest of three starts (startup, our own row) | at most 10 us | 5.23 us | 5.77 us | 4.71 us | ramp_core and comparator extracted |
| final ramp current, largest difference between the three starts (startup, our own row) | at most 0.1 % | 2e-5 % | 2e-5 % | 1e-5 % | as above |
| largest gap of the Rout formula to .ac (rout_formula, our own row) | at most 10 % | 0.14 % | 0.06 % | 0.33 % | schematic |
| whole ramp node with the switch open, lowest (node_rout, our own stretch row) | at least 15 GOhm | 70.2 | 52.5 | 2.0 | ramp_core extracted |
| reset switch leakage, largest over the ramp (node_rout) | none | 0.56 pA | 0.003 pA | 33.9 pA | ramp_core extracted |
| rst_ramp coupling into ramp, vg, d_ref and d_ramp (rst_coupling, our own row) | at most 0.5 fF | 0.038 fF | | | ramp_core extracted |
| largest code difference of the model to the transistors (model) | at most 2 LSB | 1 | 0 | 1 | model against the conversion as above |
| failed checks of the logic bench (logic_bench) | 0 | 0 | | | RTL and model in Icarus |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL in Icarus |
| worst setup and hold slack, slow and fast Liberty, 5 % derate (flow) | at least 0 | 9.573 / 0.107 ns | | | routed netlist |
| detailed-routing violations (flow) | 0 | 0 | | | routed netlist |
| failed checks of the logic bench on the routed netlist (flow, our own row) | 0 | 0 | | | routed netlist in Icarus |

Every drawn cell is DRC clean in the kit's deck and matches its schematic in LVS, the four
leaves, ramp_core, the comparator and adc_core. adc_core keeps ramp_core's 33,201 um2
(adc_core.area_um2), since the comparator's 3,461 um2 fill a corner of that box that was
empty. The codes at ss_cold and ff_hot follow the capacitor's corner (1.1 and 0.9 times
nominal), and the specification holds them to ideal at tt only. The stretch row for the
output resistance, at least 50 GOhm, is met at every corner. node_rout's stretch row is
missed at ff_hot, where the open reset switch conducts near 0.1 V. That costs the ramp
nothing that ramp_inl would not show, and a longer switch would cost charge injection
(design notes, Output resistance).

The converter's own INL comes from the comparator's trip times at eleven inputs on
adc_core's extraction (transfer). The comparator's first stage works into a bridge across
its mirror, so its delay does not follow the input level, and its 32/1 pair hands little
charge to the ramp. The INL is within our design goal of 0.25 LSB at every corner, against
0.43, 0.35 and 0.67 LSB with the mirror-loaded first stage it replaces, and what is left is
the start effect of the pair's hand-over charge. The noise is an estimate from .noise, since ngspice
has neither periodic noise analysis nor noise in transient, and the ramp mirror's flicker
noise is most of it. The design notes give both (Converter transfer, Noise estimate).

## Column-parallel mode

The column-parallel mode converts eight inputs at once on one ramp, as the columns of a
column-parallel converter do. ramp_core's ramp drives ramp_buffer, a unity-gain two-stage
Miller amplifier with its own bias, and the buffer's output ramp_bus runs past eight copies
of the drawn comparator. ramp_ctrl_cp is ramp_ctrl with eight columns, one counter for all,
and a fixed subtraction of 3 counts for the buffer's lag. The buffer keeps the comparators'
hand-over charge off the ramp node, which has no restoring path.

```
  ramp_core ramp --> ramp_buffer --> ramp_bus --+--> comparator 0 <-- vin0 --> comp0 --+
  (vg copy biases     unity gain                +--> comparator 1 <-- vin1 --> comp1 --+--> ramp_ctrl_cp
   the buffer)                                  |    ...                               |    (COLUMNS 8,
                                                +--> comparator 7 <-- vin7 --> comp7 --+     DELAY_COUNTS 3)
                                                                                            -> rst_ramp,
                                                                                               code[79:0], done
```

The mode's rows are our own, in signoff/sialia_ramp.toml, and CI holds them as it holds the
single converter's. ramp_buffer is not drawn, so it runs as its schematic, while ramp_core
and the comparators run as their extractions, the kit's cells as schematics and
ramp_ctrl_cp in Icarus.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| buffer transfer from its end-point line, 0.1 to 0.55 V (buffer_loop) | at most 40 uV | 4.9 uV | 2.2 uV | 37.6 uV | buffer schematic, ramp_core and comparators extracted |
| buffer phase margin, eight comparators on the bus (buffer_loop) | at least 60 deg | 69.8 | 75.2 | 63.8 | as above |
| bus settling after the ramp's reset (buffer_loop) | at most 3.2 us | 2.54 us | 2.90 us | 2.66 us | as above |
| buffer offset, 30 mismatch samples (buffer_offset) | within 1.5 mV at 3 sigma | -2.22 to +1.81 mV, missed | | | buffer schematic |
| ramp_bus INL with seven comparators tripping (cp_ramp) | at most 0.5 LSB | 0.141 | 0.100 | 0.200 | buffer schematic, ramp_core and comparators extracted |
| largest difference of ramp_bus between tripping and quiet runs (cp_ramp) | at most 0.25 LSB | 0.027 | 0.047 | 0.028 | as above |
| code for 0.100 V (cp_spread) | 0 | 0 | 0 | 0 | as above, kit cells as schematics, ramp_ctrl_cp in Icarus |
| columns that store before done (cp_spread) | 8 | 8 | 8 | 8 | as above |
| largest code error from 0.125 to 0.275 V (cp_spread) | at most 8 LSB at tt | 3 | | | as above |
| codes for 0.125 and 0.275 V (cp_spread) | none | 65, 451 | 71, 495 | 59, 407 | as above |
| smallest of the six code steps (cp_spread) | at least 1 LSB | 64 | 70 | 58 | as above |
| largest minus smallest code step (cp_spread) | at most 2 LSB | 1 | 1 | 0 | as above |
| analog power per column, reference and buffer included (cp_spread) | at most 2.5 uW at tt | 2.17 uW | | | as above |
| code spread of eight equal inputs at 0.2 V (cp_equal) | at most 1 LSB | 0 | 0 | 0 | as above |
| power-up time, with vbp_comp and ramp_bus (startup_cp) | at most 100 us | 45.1 us | 54.8 us | 36.6 us | as above, without the logic |
| final ramp current, largest difference between three starts (startup_cp) | at most 0.1 % | 4e-5 % | 2e-6 % | 3e-5 % | as above |
| failed checks of the eight-column logic bench (logic_bench_cp) | 0 | 0 | | | RTL and model in Icarus |
| unknown outputs after reset (logic_reset_cp) | 0 | 0 | | | RTL in Icarus |
| worst setup and hold slack, slow and fast Liberty, 5 % derate (flow_cp) | at least 0 | 9.569 / 0.103 ns | | | routed netlist |
| detailed-routing violations (flow_cp) | 0 | 0 | | | routed netlist |
| failed checks of the eight-column bench on the routed netlist (flow_cp) | 0 | 0 | | | routed netlist in Icarus |

Every figure comes from the same clean clone's `signoff run` of signoff/sialia_ramp.toml as
the single converter's. The buffer's offset row is missed after three designs, and stands in
signoff/pending with its best figure. The design notes give its cause and what each attempt
cost (Column-parallel mode). Vbp_comp carries eight 1.2 pF capacitors in the mode, so the
first conversion waits longer after power-up than in the single converter (datasheet,
Column-parallel mode).

## Use

We need the tools of the machine image (ngspice 45 with d_cosim, xschem, Magic, Netgen,
KLayout with its Python module in $PYTHON_EXE, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts under FLOW_HOME, Tcl 8.6 with tcllib, the ihp-sg13g2 kit under
PDK_ROOT) and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off, and anything not met stands in signoff/pending, which CI prints.

On a fresh machine of that image, the set-up installs the Debian packages that it lacks
(gnuplot only draws the datasheet's plots, and CI does without it), and the test is what CI
runs:

    apt-get install -y make rsync patch tcl tcllib gnuplot-nox
    make test

The test builds the netlists, the logic and the layout from source, runs the tcltest cases
and our own layout rule check on the GDS of ramp_core, the comparator and adc_core, then
`signoff run` of signoff/ramp_core.toml, signoff/adc_core.toml and signoff/sialia_ramp.toml,
whole. A clean clone's .ci/run with an empty HOME took 65 min 36 s on 8 cores. The runs of
signoff/ramp_core.toml and signoff/adc_core.toml ended SIGNOFF PASS, and that of
signoff/sialia_ramp.toml ended SIGNOFF OPEN, with the buffer's offset as its one open row,
which stands in signoff/pending. That is over the 30 minutes that we aim at, and the mode's
whole-circuit decks take the time. The spec check took 52.1 min of wall time and the eight
planted faults 12.8 min. signoff/sialia_ramp.toml gives the mode's deck times beside their
minutes.

Each bench alone at the typical corner, through `signoff sim`, is a make target of its own
name (`make rout`, `make ramp_inl`, `make conversion`, `make handover`, `make noise`,
`make startup`, `make model`, `make logic_bench`, `make flow` and so on, and `make rst_coupling` for the
core's configuration). The mode's benches are targets in the same way (`make buffer_loop`,
`make cp_ramp`, `make cp_spread`, `make cp_equal`, `make startup_cp`, `make flow_cp`). `make layout` writes every drawn cell to build/gds from the Magic
scripts in layout/, adc_core.gds at the top, and `make figures` draws its plot.

The datasheet's tables and plots come from a run folder that holds the model, ramp_inl and
rout benches at every corner, by default build/signoff/sialia_ramp/spec of the last
`signoff run`:

    make linearity curves offset_sweep MODEL_RUN=build/signoff/sialia_ramp/spec

Each block's shortest bench and one conversion at the crossings of the ranges (ss_cold with
bcs passives, ff_hot with wcs passives, ff_hot at 1.08 V, ss_cold at 1.32 V) run outside CI.
They take about 25 minutes, and their results are kept in the design notes:

    make crossings

The converter's transfer at eleven inputs from 0.1 to 0.5 V runs in CI with its rows.
`make transfer` prints each corner's transistor codes from a run folder with the model's
codes beside them, from the same folder's model runs:

    make transfer MODEL_RUN=build/signoff/sialia_ramp/spec

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics with their symbols, ramp_core.spice, adc_core.spice and sialia_ramp.spice above them, and adc_core_cp.spice and sialia_ramp_cp.spice for the column-parallel mode |
| layout | a Magic script for each drawn leaf, the comparator, ramp_core and adc_core |
| rtl | ramp_ctrl, the conversion logic, and ramp_ctrl_cp, its eight-column configuration |
| model | the real-number model of the ramp core and the comparator |
| flow | ramp_ctrl's configuration, constraints and hooks for OpenROAD-flow-scripts, and its figures |
| benches | ngspice decks, the shared fixture, the d_cosim wiring, the crossings configuration, the model benches and the logic benches |
| meas | the ramp INL measurement, the converter's transfer, the model's full-code linearity and the rst_ramp coupling (Tcl), the layout rule check (KLayout Python) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults |
| signoff | the three configurations, the locked limits, the pending list and the records of the attempts at a row out of reach |
| doc | the datasheet, the design notes, the design review table, the failure notes, the plots and the scripts that draw them |
| mk | the make targets of the layout, logic, model, flow, crossings and transfer |

The project is licensed under the Apache License 2.0 (LICENSE).
