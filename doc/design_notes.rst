Design notes
============

Each failure met while building the driver is listed here with its cause and
its fix. Figures name the run that showed them; all are schematic runs unless
stated otherwise.

Amplifier (rld_amp)
-------------------

Input polarity
   The first sizing netlist drove the pair device whose drain is node A from
   inn, which closed positive feedback; the output latched at VDDH. inn now
   drives M1 (the mirror's diode side) and inp drives M2 (node A's side).

Park could not hold node A
   With park tying node A to the replica's gate (M11) and the pair still
   running, the pair's full imbalance at wake-up (vin at 1.6 V, vout at 0 V)
   pulled up to I7/2 through the 2 um park switch. Node A moved by tens of
   millivolts, M5's current changed by far more than its quiescent value, and
   the amplifier slewed the line to vin during BIAS, before the precharge
   (wake bench at tt: vout reached 1.59 V before PRE). A series PMOS (Mcut,
   gate on park) now cuts the tail current while parked, so the first stage
   draws nothing and node A rests on the replica. During BIAS the line drifts
   only to the output stage's own balance point, where M5's and M6's currents
   meet (wake bench at tt in the sign-off run: vout_bias_mv = 799 mV from
   0 V), and the precharge switch then sets it to vin. The architecture's park switch alone would not
   have done this.

Replica ratio
   M11 is 2 of M5's 25 fingers, so the replica runs at 1:12.5 and I12 is
   20 uA in fast mode and 2.5 uA in low-power mode, not the planned 25 and
   3 uA. W9 = 0.8 W5 gives Rz times gm5 of 1.05 (fast) and 1.03
   (low-power) at tt in the loop bench.

Step at power-down
   When pd pulled node A (about 0.7 V) to vss while M9 still conducted, Cc
   coupled the fall onto the output: the held line stepped down by 168 mV at
   tt, 200 mV at ss_cold and 139 mV at ff_hot (scratch runs of the analog
   blocks with the sequencer's outputs driven by sources). Moff9 now pulls
   M9's gate to vss at power-down, so nz floats and the fall no longer reaches
   the line: the step is 10 mV at tt, 12 mV at ss_cold and 9 mV at ff_hot.
   After the step the line droops by about 0.5 mV/us at tt and 0.7 mV/us at
   ff_hot, mostly the subthreshold leakage of the 250 um M5. The frame
   bench's isolation checkpoint therefore compares vout just before and
   0.4 us after vin steps, which a closed precharge switch would move by
   nearly 0.8 V, rather than over the whole off period.

Level shifters, detector and precharge
--------------------------------------

One VDDL detector for four shifters
   The plan gave each shifter a VDDH-domain inverter of vddl to drive its
   clamp. With both supplies up that inverter conducts all the time, about
   1 uA each at ff_hot, which alone breaks the power-down limit. One shared
   detector (rld_vddl_detect) now drives every clamp; its pull-up is a stack
   of eight 0.3/30 um hv PMOS devices and draws 63 nA at ff_hot with VDDH
   3.63 V and VDDL 1.08 V (scratch run).

Shifter powered up on with VDDL absent
   With VDDH ramping over 0.1 to 10 us and VDDL at 0, the shifters' outputs
   rose with VDDH and the precharge switch closed, at ff_hot, tt and ss_cold.
   The output inverters' gate capacitance coupled the latch node up, while the
   current-limited detector took about 1 us to raise its output. A 0.3 pF MIM
   capacitor from vddh to the detector's output now makes it follow the ramp
   at once; the shifter outputs stay below 0.11 V. The cost is that the
   detector output rises in 2 to 4 us, not 1 us, when VDDL falls with VDDH up.

Charge injection of the precharge switch
   out and out_b were first taken from different latch nodes, so the switch's
   PMOS turned off about 5 ns before its NMOS, and the NMOS dumped its channel
   charge on the line (-4.7 mV at 0.8 V, tt). Both outputs now come from one
   latch node, and the worst step at tt is -3.9 mV; over corners it lies
   between -5.1 and +1.9 mV (scratch runs).

Sequencer
---------

Idle current over budget at ff_hot
   The first RTL, with its state kept apart from the outputs, synthesised to
   87 cells and drew 0.93 uA from VDDL in IDLE at ff_hot with the clock
   running (0.60 uA of it leakage). The state is now the output flops
   themselves, written as next-state equations, and the count runs on in
   READY, where it is not used: 63 cells and 0.80 uA. These figures come
   from scratch runs of the synthesised netlist alone (kit buffers on the
   inputs, one fast-mode frame, then en low with mode left at 1); that deck
   is not kept, and the whole circuit's pd bench carries the row.

Standard-cell leakage three times the plan
   The plan budgeted 0.15 uA of standard-cell leakage at ff_hot. The 14
   flops alone leak 0.30 uA there (21.5 nA each), because no Liberty corner is
   both fast and hot and the plan's figure came from a typical table. With
   the clock gate's toggling (about 0.31 uA) the sequencer draws 0.80 uA in
   IDLE at ff_hot, which leaves about 0.2 uA for the analog cells under the
   1 uA limit.

Clock buffer fanout
   The first split of the gated clock put ten flops on one buffer, beyond the
   kit Liberty's fanout limit of 8; it is now 8 and 6.

Simulation
----------

Timestep too small in the standard cells
   Transient runs with the kit's transistor-level standard cells stopped with
   'timestep too small', at a clock edge, on a node inside a bench buffer or
   on iref. Two changes made the runs complete: 2 ns edges at the bench
   sources (the kit buffers sharpen them again) and a maximum step of 0.2 ns
   in every deck that runs the sequencer. With 0.5 ns or more, or with a
   looser truncation tolerance, runs at tt stopped at random clock edges.
   The standard cells set the run time: about 2.5 minutes of CPU for each
   microsecond simulated at tt, and up to twice that at ss_cold, because
   every one of the sequencer's 740 transistors is evaluated at every 0.2 ns
   step whether it switches or not. The benches are kept short for that
   reason (the frame bench runs the low-power step during the mode change's
   SETTLE), but the whole sign-off still takes about 70 minutes on 8 cores,
   beyond the specification's aim of 30 minutes; the frame at ss_cold alone
   takes about an hour.

Operating point at ss_cold
   At ss_cold the initial operating point failed on iref, with every shifter
   latch and flop to resolve at once. Every deck of the whole circuit now
   ramps VDDH, VDDL and the bench supply from 0 V in 20 ns, so the circuit
   starts from rest and the latches settle through the clamp and the reset.

Measurement code
----------------

Failed measures that printed numbers
   ngspice's ``meas ... avg`` over a window past the end of an aborted run
   returns 0 without an error, and ``let`` takes ``>`` for an output
   redirect, so a validity flag written with ``>`` was never set. Every deck
   of the whole circuit now checks that its run reached its end time, and
   writes its comparisons in ``let`` with ``gt``, ``lt`` and ``ge``.

Loop gain of the wrong sign
   The phase margin was read as 180 degrees plus the phase at unity gain,
   which assumes the loop's phase starts near 0 degrees. A loop that is
   positive feedback at low frequency printed a margin of 245 degrees. The
   loop bench now prints a failure when the phase at 1 Hz is more than 90
   degrees from zero.

Offset from a failed operating point
   When the operating point fails, ngspice falls back to a transient
   operating point without an error, and an undriven output read as an
   offset of -1200 mV. The offset bench now checks the buffer's gain from vin
   to out (0.9 to 1.1) with ``tf`` before it reads the offset.

Initial condition and a crash
   ``.ic v(vout)=0`` made ngspice 45 crash (segmentation fault) with one of
   the measurement tests' stand-ins. The wake bench discharges the line with
   a bench switch that opens at 150 ns instead.
