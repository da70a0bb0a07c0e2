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

Every figure below is from a simulation of the schematic (no block is drawn yet), at the
corner named, in the run named. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C,
passives wcs) and ff_hot (1.32 V, 70 C, passives bcs).

The figures come from `signoff sim signoff/sialia_ramp.toml BENCH --corner CORNER`, one run
of each bench at each corner, which `signoff run` in CI repeats.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp source output resistance, lowest over 0.1 to 0.55 V (rout) | at least 15 GOhm | 85.2 | 52.3 | 101.1 |
| ramp INL from 0.1 to 0.5 V, reset switch included (ramp_inl) | at most 0.5 LSB | 0.030 | 0.028 | 0.064 |
| ramp release level above vstart (ramp_inl) | none | 0.16 mV | 0.20 mV | 0.15 mV |
| ramp current against the reference, 30 mismatch samples (mirror) | within 8 % at 3 sigma | -3.4 to +4.1 % | | |
| code for 0.125 V (conversion) | 56 to 72 at tt | 64 | 70 | 57 |
| code for 0.150 V (conversion) | none | 128 | 140 | 115 |
| code for 0.175 V (conversion) | 184 to 200 at tt | 192 | 211 | 173 |
| smaller code step (conversion) | at least 1 LSB | 64 | 70 | 58 |
| difference of the two code steps (conversion) | at most 2 LSB | 0 | 1 | 0 |
| code for 0.100 V (conversion, our own row) | 0 | 0 | 0 | 0 |
| margin of the slowest conversion to the 26 us timeout (conversion) | none | 6.5 us | 4.6 us | 8.4 us |
| analog supply power over a conversion of 0.3 V (power) | at most 4 uW at tt | 2.14 uW | | |
| comparator delay at 0.125 / 0.175 V (comparator_delay, our own rows) | at most 300 ns | 55 / 60 ns | 68 / 73 ns | 52 / 58 ns |
| model against transistors (model) | within 2 LSB | not built yet | | |

The codes at ss_cold and ff_hot follow the capacitor's corner (1.1 and 0.9 times nominal),
and the specification holds them to ideal at tt only. The stretch row for the output
resistance, at least 50 GOhm, is met at every corner on the schematic.

The ramp source's output resistance and the ramp INL are binding on the extracted core. They
are judged on the schematic here, and signoff/pending says so until the core is drawn.

## Use

We need the tools of the machine image (ngspice 45 with d_cosim, xschem, Icarus Verilog, Tcl
8.6 with tcllib, the ihp-sg13g2 kit under PDK_ROOT) and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. Until the whole
specification is built, the run ends SIGNOFF OPEN, and what is not met yet stands in
signoff/pending.

One conversion of the whole circuit at the typical corner (0.100, 0.125, 0.150 and 0.175 V):

    make conversion

The tests, which CI runs (netlists and logic from source, the measurement's tcltest cases,
then `signoff run signoff/sialia_ramp.toml` whole):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics, adc_core.spice and sialia_ramp.spice above them |
| rtl | ramp_ctrl, the conversion logic |
| benches | ngspice decks, the shared fixture and the d_cosim wiring |
| meas | the ramp INL measurement (Tcl) |
| tests | tcltest cases, their inputs in tests/cases and the planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the failure notes |
