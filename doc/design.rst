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
mobility. The rout bench prints the saturation margins with the ramp at 0.55 V. On the
schematic M1 keeps 105 to 131 mV above its Vdsat and M2 183 to 351 mV above its own, from
ss_cold to ff_hot (signoff sim of the rout bench at each corner).

Output resistance
-----------------

The rout bench forces the ramp node from 0.1 to 0.55 V in 10 mV steps. At each point it
computes Rout = ro1 + ro2 + gm2 ro1 ro2 from the operating point of M1 (both units) and M2,
and runs an .ac point at 1 Hz on the same node. The row takes the .ac figure. The formula's
terms come from the devices' operating-point probes, which keep their schematic names in
both `signoff sim` and `signoff run` while the cells are schematics. An extracted netlist
renumbers its devices, so once the core is drawn the bench will have to find M1 and M2 by
their terminals in the extracted netlist.

The .ac figure lies below the formula. At tt and ss_cold the gap is 2 to 20 %, at ff_hot it
reaches a factor of 3 at the bottom of the ramp. The formula counts only the channel, while
the .ac figure also sees M2's gate tunnelling and drain junction currents, which the
operating point reports at about 0.1 pA at tt and which grow with temperature.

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
the window. release_mv is the ramp minus the start level source at the release instant.

Comparator
----------

The comparator is a PMOS pair (4/1, two fingers) in weak inversion on a 10-unit tail, an
NMOS mirror load (0.5/1), an NMOS second stage that copies the mirror diode and carries half
the tail current, and an inverter with its threshold near 0.4 V. On a 3.9 mV/us ramp both
stages follow the input almost statically (first-stage gain near 26), so the delay is the
first stage's lag of about 14 ns plus the systematic offset rather than the integrator time
that the plan's budget assumed. The comparator_delay bench measures 55 to 73 ns over the
corners.

The comparator's random offset is large. A 30-sample mismatch run of the comparator alone,
made while sizing it and not kept as a bench, gave about 6 mV of input offset sigma (about
15 LSB), mostly from the 0.5 um2 mirror devices. It adds to the untrimmed offset of every
code. No row of the specification bounds it, and the next revision of the comparator has to
trade the first-stage node capacitance for larger mirror devices.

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
