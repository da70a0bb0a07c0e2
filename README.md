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

The ramp core (mirror_array, ramp_source, bias_gen and ramp_cap) is drawn as one cell,
ramp_core, and every bench that places it simulates its extraction. The comparator, the
kit's cells at the logic interface and the logic are not drawn and run as schematics and in
Icarus. The source column says which. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C,
passives wcs) and ff_hot (1.32 V, 70 C, passives bcs).

Each figure comes from `signoff sim signoff/sialia_ramp.toml BENCH --corner CORNER`, one run
of each bench at each corner, except rst_coupling and the area, which come from
`signoff run signoff/ramp_core.toml`. CI's `signoff run` of both configurations repeats them.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| ramp source output resistance, lowest over 0.1 to 0.55 V (rout) | at least 15 GOhm | 86.0 | 52.5 | 103.0 | extraction |
| ramp INL from 0.1 to 0.5 V, reset switch included (ramp_inl) | at most 0.5 LSB | 0.154 | 0.132 | 0.209 | extraction, comparator schematic |
| ramp release level above vstart, from the line fitted to the ramp (ramp_inl) | none | 0.163 mV | 0.199 mV | 0.154 mV | extraction |
| ramp current against the reference, 30 mismatch samples (mirror) | within 8 % at 3 sigma | -3.4 to +4.1 % | | | schematic |
| code for 0.125 V (conversion) | 56 to 72 at tt | 66 | 72 | 59 | extraction, comparator schematic |
| code for 0.150 V (conversion) | none | 130 | 143 | 117 | as above |
| code for 0.175 V (conversion) | 184 to 200 at tt | 194 | 214 | 175 | as above |
| smaller code step (conversion) | at least 1 LSB | 64 | 71 | 58 | as above |
| difference of the two code steps (conversion) | at most 2 LSB | 0 | 0 | 0 | as above |
| code for 0.100 V (conversion, our own row) | 0 | 0 | 0 | 0 | as above |
| margin of the slowest conversion to the 26 us timeout (conversion) | none | 6.3 us | 4.3 us | 8.2 us | as above |
| analog supply power over a conversion of 0.3 V (power) | at most 4 uW at tt | 2.43 uW | | | as above |
| comparator delay at 0.125 / 0.175 V (comparator_delay, our own rows) | at most 300 ns | 202 / 212 ns | 246 / 253 ns | 150 / 171 ns | as above |
| comparator offset, 30 mismatch samples (comparator_offset, our own row) | within 3.125 mV at 3 sigma | -2.42 to +2.32 mV | | | schematic |
| comparator offset without mismatch (comparator_offset) | none | +0.04 mV | +0.13 mV | -0.09 mV | schematic |
| largest gap of the Rout formula to .ac (rout_formula, our own row) | at most 10 % | 0.14 % | 0.06 % | 0.33 % | schematic |
| whole ramp node with the switch open, lowest (node_rout, our own stretch row) | at least 15 GOhm | 70.2 | 52.5 | 2.0 | extraction |
| reset switch leakage, largest over the ramp (node_rout) | none | 0.56 pA | 0.003 pA | 33.9 pA | extraction |
| rst_ramp coupling into ramp, vg, d_ref and d_ramp (rst_coupling, our own row) | at most 0.5 fF | 0.038 fF | | | extraction |
| largest code difference of the model to the transistors (model) | at most 2 LSB | 1 | 1 | 1 | model against the conversion |
| failed checks of the logic bench (logic_bench) | 0 | 0 | | | RTL and model in Icarus |
| unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL in Icarus |
| worst setup and hold slack, slow and fast Liberty, 5 % derate (flow) | at least 0 | 9.567 / 0.111 ns | | | routed netlist |
| detailed-routing violations (flow) | 0 | 0 | | | routed netlist |
| failed checks of the logic bench on the routed netlist (flow, our own row) | 0 | 0 | | | routed netlist in Icarus |

ramp_core is DRC clean in the kit's deck and matches its schematic in LVS, as are its four
leaves, and its area is 33,201 um2 (ramp_core.area_um2). The codes at ss_cold and ff_hot
follow the capacitor's corner (1.1 and 0.9 times nominal), and the specification holds them
to ideal at tt only. The stretch row for the output resistance, at least 50 GOhm, is met at
every corner. node_rout's stretch row is missed at ff_hot, where the open reset switch
conducts near 0.1 V. That costs the ramp nothing that ramp_inl would not show, and a longer
switch would cost charge injection (design notes, Output resistance).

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
and our own layout rule check on the core, then `signoff run` of signoff/ramp_core.toml and
of signoff/sialia_ramp.toml, whole. A clean clone's .ci/run took 20 min 6 s on 8 cores, and
the run of signoff/sialia_ramp.toml ended SIGNOFF OPEN for the one planted fault that
signoff/pending lists.

Each bench alone at the typical corner, through `signoff sim`, is a make target of its own
name (`make rout`, `make ramp_inl`, `make conversion`, `make model`, `make logic_bench`,
`make flow` and so on, and `make rst_coupling` for the core's configuration). `make layout`
writes the drawn core to build/gds/ramp_core.gds from the Magic scripts in layout/.

The datasheet's tables and plots come from a run folder that holds the model, ramp_inl and
rout benches at every corner, by default build/signoff/sialia_ramp/spec of the last
`signoff run`:

    make linearity curves offset_sweep MODEL_RUN=build/signoff/sialia_ramp/spec

Each block's shortest bench and one conversion at the crossings of the ranges (ss_cold with
bcs passives, ff_hot with wcs passives, ff_hot at 1.08 V, ss_cold at 1.32 V) run outside CI.
They take about 25 minutes, and their results are kept in the design notes:

    make crossings

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics with their symbols, ramp_core.spice, adc_core.spice and sialia_ramp.spice above them |
| layout | a Magic script for each drawn leaf and one for ramp_core |
| rtl | ramp_ctrl, the conversion logic |
| model | the real-number model of the ramp core and the comparator |
| flow | ramp_ctrl's configuration, constraints and hooks for OpenROAD-flow-scripts, and its figures |
| benches | ngspice decks, the shared fixture, the d_cosim wiring, the crossings configuration, the model bench and the logic benches |
| meas | the ramp INL measurement, the model's full-code linearity and the rst_ramp coupling (Tcl), the layout rule check (KLayout Python) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults |
| signoff | the two configurations, the locked limits and the pending list |
| doc | the datasheet, the design notes, the design review table, the failure notes, the plots and the scripts that draw them |
| mk | the make targets of the layout, logic, model, flow and crossings |

The project is licensed under the Apache License 2.0 (LICENSE).
