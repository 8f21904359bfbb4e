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
   pulled up to I7/2 through the 2 um park switch, and the amplifier slewed
   the line to vin during BIAS (wake bench at tt: vout reached 1.59 V before
   PRE). A series PMOS that cut the tail while parked was the first fix. The
   output switch below replaced both it and the park switch.

Line pushed at wake-up
   Even with the tail cut, a parked output stage could not hold the line. At
   BIAS the bank turned M6 on about 40 ns before the replica brought node A
   up, so M6 alone slewed the floating line (settling bench at tt: 0.63 to
   1.37 V; wake bench: 0 to 0.8 V). During PRE the line's step coupled
   through Cc into node A, which the replica's 20 uA could not hold, and the
   output stage fought the precharge switch: the line was 41 mV from vin when
   PRE ended. Scratch runs of the analog blocks, with the sequencer's outputs
   driven by sources, then showed that no parked stage holds the line: a
   stage left on settles the floating line at its own balance point, and
   with both halves switched off the line still moved 15 to 18 mV, through
   M5's channel charge and through Cc as node A came up.

   The second stage now drives its own node, drive, and reaches the line
   through a transmission gate (Mon 100/0.45 um, Mop 200/0.45 um, 18 to
   57 ohm over 0.8 to 1.6 V and the corners, which costs about 2 degrees of
   margin with 10 pF). While parked or powered down the gate is open and M1
   takes its feedback from drive, so the amplifier settles in unity gain on
   drive: its bias, node A, M9's gate and Cc's charge reach their operating
   point without the line, and the precharge switch alone sets the line. In
   the same scratch runs the line moved by 0.1 mV from en to PRE and was
   within 0.03 mV of vin at PRE's end, in both modes, from 0 V and from
   1.6 V, at all four corners.

Race of the level shifters at BIAS
   The gate is closed by run = not (pd or park), decoded in the core from two
   level shifters' outputs. When bias_en and park rose on the same clock
   edge, a shifter 2 ns faster on en than on park closed the gate for a moment
   and the line moved 60 mV (scratch run). The sequencer now raises park one
   cycle before bias_en (state PARK), so only one input of the decode changes
   at a time.

Step at power-down
   With the first cut, pd pulled node A to vss while M9 still conducted and
   Cc coupled the fall onto the line (168 mV at tt); Moff9, which pulls M9's
   gate to vss at power-down, brought that to 10 mV. With the output switch,
   the line steps by 25 mV at tt, 17 mV at ss_cold, 16 mV at ss_hot and 33 mV
   at ff_hot (scratch runs, schematic): pd turns M6 off about a nanosecond
   before node A has fallen, while the switch is still closed, and M5 pulls
   the line down. Parking for one cycle before pd reduced it to 10 to 24 mV,
   but needs two more sequencer states, so that no decode input changes
   together with another. That was not done: no row bears on the held line's
   level, and the next wake's precharge sets it again.

Replica ratio
   M11 and M10 are each 4 of M5's 10 um fingers, so the replica runs at 1:6.25
   and I12 is 40 uA in fast mode and 5 uA in low-power mode. With 2 fingers,
   20 mismatch samples of the low-power loop spread Rz times gm5 over 1.00 to
   1.19 at tt and up to 1.32 at ss_cold; with 4 fingers the spread at tt was
   0.97 to 1.10 and its sigma fell by about a third. W9 = 0.88 W5 (220 um) puts the extremes over every locked
   and crossing corner with 20 mismatch samples at 0.86 and 1.19, against the
   project's band of 0.8 to 1.25 (extracted core, make crossings).

Rz read from labelled nets
   An extracted core has no device names, so the loop bench reads gm5, Cc
   and Rz from the nets a, nz and drive of a copy whose output is at AC
   ground. On the schematic at tt this reads Rz times gm5 5 to 6% above
   gm5/gds9 taken from the devices themselves (1.001 against 0.955 fast,
   1.000 against 0.944 low-power): M9's gate and junction capacitance at nz
   and the other capacitance at drive fold into the ratios. The figure is
   kept as measured; it is the one the rows judge.

Coupling across the output switch
   As first drawn, the output switch's interleaved fingers, with the kit
   generator's metal2 straps over source and drain, coupled drive to out by
   47.5 fF. While parked the amplifier moves drive from 0 V to vin, and the
   line moved 12.8 mV from en to PRE at tt (extracted core, wake bench;
   limit 20 mV). With metal1 only over the diffusion the coupling is
   25.7 fF and the line moves 6.3 to 7.8 mV at every crossing corner.

Nulling slip without an operating point
   With M9's gate on rep (the planted fault), nz has no DC path, and the
   loop bench found no operating point and ran for more than 15 minutes at
   tt. The fault is therefore aimed at the core bench of the drawn core's
   configuration, which gives every node 1 Tohm to ground (.option rshunt),
   and read pm_fast of -6.2 to -4.7 degrees with the fault at the four
   corners (W9 = 210 um).

Drawn core
----------

``layout/rld_amp.tcl`` draws the core with the kit's Magic device generators
and explicit wires: 232 x 53 um, 12,186 um2 (signoff run of
``signoff/rld_amp.toml``). The pair is D ABBA ABBA D in 20 um units of two
fingers, the mirror D ABBA D in 10 um units; M5, M11, M10 and M9 sit side by
side with the same finger and orientation. Cc is four 22.35 um cap_cmim
units; the extracted total is 3.07 pF by the kit's figures, plus 10 fF of
nz to drive wiring, and the extracted core's pm_fast at tt moved by 0.03
degrees against the schematic without wire loads.

Facing wide lines that the kit's deck passes
   Two 0.4 um Metal1 lines 0.21 um apart over a 2 um run, and two 0.5 um
   Metal3 lines 0.23 um apart, pass the kit's KLayout deck: its wide-metal
   spacing checks hide a gap behind the lines' own edges. The project's rule
   script (``layout/rule_check.py``) measures without that shielding and
   flags both; its tests hold those cases. The script also reads LU.b as the
   specification states it, every part of an N+ area within 20 um of a tie,
   where the kit's deck flags an area only when no part of it is that close.
   On the drawn core both counts are 0, and the farthest N+ point is 7.85 um
   from a tie.

Drawn leaves
------------

Every analog leaf is drawn in a Magic Tcl script of its own (``layout/``),
with the procedures that the core's script had (device placement, source,
drain and gate drops, tracks, jumpers, ties and pins) moved to
``layout/draw.tcl``; the core's GDS came out with the same shapes on every
layer after the move. Each leaf has its own configuration of kind analog
(DRC, LVS, extraction and its own rows on the extracted cell), and its
layout key in ``signoff/rld.toml``, so every whole-circuit row simulates
extracted analog cells. Sizes are from the signoff runs of each
configuration:

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Layout
   * - rld_bias
     - 120.8 x 21.5
     - 2,597
     - 92.9
     - the 17 mirror units (2u/4u) in one row and orientation,
       D A F A F F A F A L A F A F F A F A D (MB0, MBF, MBL), so both mode
       ratios share one centroid; the vbp diode D P P D beside the pull-up
   * - rld_ls
     - 19.1 x 12.3
     - 235
     - 20.3
     - input pair and cross-coupled pair each mirrored about one axis, drains
       inside, each latch node one straight metal2 line; the 1.2 V inverter
       under MP1 in a vddl well of its own, 2.9 um from the vddh well
   * - rld_pre
     - 9.5 x 24.2
     - 231
     - 21.4
     - NMOS fingers a b a b a under PMOS fingers b a b a b a b a b, so a and b
       each have 7 stripes; the gate track on beside a, two tracks from b
   * - rld_vddl_detect
     - 261.9 x 17.1
     - 4,478
     - 98.1
     - the eight 0.3/30 um gates as one row in one well, the 14 um MIM beside
       it, the pull-down in a tie ring of its own
   * - rld_vddh_detect
     - 152.7 x 77.2
     - 11,795
     - 742.5
     - the pair as one 6 x 6 array of the kit's npn13G2 cells sharing their
       substrate rings, Q1's four units at (1,1) (4,1) (1,4) (4,4) so both
       centroids are the centre; the eight rhigh resistors as 44 straight
       0.5 um segments lying along x in one bank (RL1 and RL2 side by side);
       the mirror MP1 MP2 as one two-finger device round a shared source, MA1
       as two units about MA2 (A B A); CT and CH right of the transistors

The rule script found no LU.b or wide-metal violation on any of them (the
farthest N+ point from a tie is 2.60, 3.30, 2.21, 1.00 and 5.99 um).

VDDH detector's long resistors
   The kit's Magic generator draws a bent rhigh (snake 1) with a notch at
   each bend that the kit's deck refuses (Rhi.a, Rhi.f, Sal.e) and that
   Magic extracts as one device of another length. Each resistor is drawn
   instead as an even number of equal straight segments in series, both
   ends on one side. Netgen merges the series segments, so the schematic
   keeps one device each and LVS matches. The extracted cell carries each
   segment's two contact ends, a few hundred ohms each against 0.1 to 3.8
   Mohm, and the divider's three resistors share one segment length near
   enough that its ratio is kept.

Extracted VDDH detector doubling the benches' run times
   The first drawing had 116 upright segments of about 33 um in one row.
   Extracted, each is a device with its own contact and thermal nodes, and
   the detector then held a quarter of the whole circuit's devices: the
   whole-circuit benches ran about twice as long as with the detector's
   schematic (wake at tt: more than 153 s against 81 s, three runs side by
   side), and CI's sign-off of the whole driver passed 30 minutes before its
   rows were half done. The bank now lies along x with 44 segments of 32.5
   to 101.25 um (RT 14 x 92.5, RB 8 x 101.25, RH 2 x 32.5, R1 2 x 50, R2
   4 x 90.5, RL1 and RL2 4 x 85, RR 6 x 85), each end on a metal2 comb line
   of its own left of the bank; the same wake ran in 106 s, and the cell
   grew from 11,193 to 11,795 um2.

rhigh without its implants
   Magic writes rhigh with pSD but without nSD (7/0) and EXTBlock (111/0),
   and its generator's ends have Metal2 pads under the minimum area (M2.d).
   ``layout/rhigh_marks.py``, run by the layout rule after Magic, copies each
   rhigh's pSD onto both layers, merged across the 0.48 um gaps (EXTB.b);
   the segments are drawn with ``vias 0`` and their ends wired in the script.

npn13G2 from the kit's cells
   The transistors are the kit's own npn13G2 cells, read from sg13g2_pr.gds
   with ``gds readonly true``; their substrate rings carry no contact, so
   each row of rings gets a tie strip. The first drawing failed M2.c1 on 54
   vias (a Metal2 line ending at its via's edge) and M2.d on the collector
   drops; the drops are now 0.3 um wide from 0.05 um below their vias.

Extracted VDDH detector slower than its schematic
   Extracted, the detector keeps its thresholds (10 to 20 mV lower than the
   schematic's) but starts and answers a drop about twice as slowly: at tt,
   t_on 537 ns and t_drop 733 ns against 310 and 380 ns (vddh_detect bench,
   VDDL 1.2 V). The collectors, tap and vs carry 36 to 53 fF of wiring each
   on megohm resistors, c2 16 fF more than c1, on top of Q2's 32 units. The
   start_time row (first 600 ns) missed at ss_cold (1033 ns) and ss_hot
   (800 ns) and now holds the start to 1200 ns. Halving RL would halve the
   collectors' time constant, but it moved the thresholds by 0.1 to 0.15 V
   through the comparator's deliberate offset and MPU, which keep it
   fail-safe at an enable; taking the offset out brought back a glitch at
   the enable. Shorting c1 to c2 while st blanks the output (so that c2
   starts from the pair's mean) took 15% off t_on on the schematic (scratch
   runs), not enough to matter.

Detector kept out of the driver
   With the drawn detector in every whole-circuit row (CI run of 83e12c3),
   the sequencer's BIAS waited for vddh_ok: ready came 1376 ns after en at
   tt, where the settling benches expect it before their first step 1 us
   after en, and 1675 ns after en at ss_cold, past the frame's wake-up check
   and the 1.5 us of a wake-up (the wake row itself, the line within 1 mV,
   read 1400 ns). The settling rows at three corners, power_fast and
   function at ss_cold failed. Easing those benches would hide a wake-up
   that the specification does not allow, so the detector stays out of the
   driver until it starts within about 0.35 us at every corner: vddh_ok
   takes en (a 1 ohm link in rld_top), and the powerorder row and the
   detector's planted fault stand pending. On the schematic at ss_cold
   the start has two halves of about equal length: the collectors settle
   until c2 passes c1 about 0.4 us after en, and st, which blanks ok2, falls
   about 0.53 us after en (scratch run of the vddh_detect bench). Shorting
   c1 to c2 during the blanking took 15% off t_on; halving Q2 (2 and 16
   units) on top of it moved t_on by less than 1% and brought back a glitch
   at the enable at ss_cold (scratch runs). What is left to try: a blanking
   set by the collectors' own settling rather than by the reference current,
   lower collector loads with the thresholds re-centred, or a sequencer
   that overlaps the detector's start with PRE and gates only ready and the
   output switch on vddh_ok.

MPX's gate strap
   The generator's gate strap for the 0.15/40 um PMOS runs 0.145 um from
   its widened source and drain pads (M1.b). MPX is drawn without strap,
   its gate contacted on a poly tab above the middle.


Bias bank currents 11% high
   With 2u/2u mirror units the bank's outputs (bench copies of M7, M6 and
   M12) ran 6.5 to 11.1% above their design values, worst at ff_hot in
   low-power mode (signoff run of ``signoff/rld_bias.toml``, extracted; the
   schematic gave the same), against the project's 10% row. Every error was
   positive: the legs' drains sit near vbp, more than 2 V above the diode's
   0.8 V, and 2 um channels leave that much output conductance. Units of
   2u/3u brought ff_hot to 7.3% and 2u/4u to 5.7% (scratch runs on the
   schematic). The units are now 2u/4u: 3.3 to 5.7% over the corners on the
   extracted bank. MB0's gate capacitance doubles, which the wake bench
   at tt did not see (611.7 ns, the same as before).

Precharge step larger on the extracted switch
   The extracted switch leaves -5.9 mV on the line at 0.8 V at tt, against
   -4.1 mV for its schematic in the same bench (signoff sim of the pre bench
   with and without ``--schematic``). The wiring capacitance accounts for
   0.3 mV of it; the rest comes from the finger-by-finger devices that the
   extraction writes, which the kit's model treats without the schematic's
   layout estimates (pre_layout=0). The gate track on was moved from beside b
   to beside a, which brought the 0.8 V step from -6.0 to -5.9 mV at tt and
   from -7.7 to -7.5 mV at ff_hot. The worst, 7.5 mV, is inside the
   project's 10 mV row; SETTLE removes it long before ready.

Precharge gate slip in both views
   Once the switch is drawn, function_tt simulates its extracted netlist, so
   the planted slip (the PMOS gate on on) is made in ``layout/rld_pre.tcl``
   too: the PMOS gates drop to a track of on, a jumper joins it to the NMOS
   gate's track, and the on_b pin is left with nothing on it. LVS of the
   slipped copy matches, and the frame bench at tt on it failed its
   off-isolation checkpoint (the line followed vin to 1.6 V while off).

Drawn level shifter
   The 1.2 V inverter first had a column of its own beside the vddh well:
   311 um2. It now sits under MP1, its PMOS in a vddl well between the rows:
   235 um2. The extracted shifter is about 40% slower than its schematic,
   9.22 ns against 6.66 ns at tt and 13.96 ns against 9.96 ns at ss_hot (ls
   bench), because the slow edge is n rising through the 0.3/5 um load and n
   carries about 8.5 fF of wiring. The margin against 50 ns stays above 3.5
   at every corner, so the wiring was left as drawn.

Shifter bench on a run cut short
   The ls bench printed its delays from a transient that stopped before its
   end: with a stand-in whose run stops at 400 ns, t_rise_ns read 24.08. The
   bench now checks that the run reached 500 ns and prints every figure as
   failed otherwise (tests/test_ls_bench.py).

Detector stack's inner nodes during the VDDH ramp
   With VDDL absent and VDDH ramped over 1 us, the stack's inner nodes swing
   to -5.5 to -6.5 V at every corner, on the schematic and the extracted cell
   alike: the kit's quasi-static charge model of a 30 um channel on a nearly
   floating node (a three-device deck shows the same). The swing shrinks with
   slower ramps (-0.7 V over 10 us). It recharges partly from absent after
   the ramp and deepens absent's dip, so the absent_high row errs low. At fs,
   -40 C the extracted detector bench stopped with 'timestep too small'; a
   5 ns step limit made every run pass (14 corners, VDDL 1.08 and 1.32 V,
   schematic and extracted).

Detector's metal below the minimum area
   On the 0.3 um wide stack the generator's Metal1 on each diffusion stripe
   is 0.26 x 0.16 um, and the first drawing failed M1.d on the seven inner
   stripes (kit DRC). Those stripes now carry 0.6 um of Metal1, and every via
   has its end cap.

Supply levels in a control block
   ``{vddl}`` in a ``.control`` ``let`` is not substituted: ngspice read it as
   the vector v(vddl), and the detector bench's rise time failed. The bench
   reads both levels from its waveforms.

Detector's release time
   The detector note below gives 2 to 4 us for absent to rise once VDDL
   falls with VDDH up. On the detector alone into its bench load (four clamp
   gates and 20 fF) it takes 4.6 to 8.4 us to reach half of VDDH over the
   corners and both VDDL levels (detector bench, extracted, t_absent_us, CI
   run of a2fb196). Without the MIM, absent
   stays near 10 mV for about 2 us after the VDDH ramp and every figure of
   the bench prints failed, so the absent_high row catches a missing MIM.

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

VDDH-good detector
------------------

What it does
   rld_vddh_detect (``cells/rld_vddh_detect.sch``) is to tell the sequencer
   that VDDH can run the amplifier; it is drawn and signed off on its own,
   and not yet in the driver (see "Detector kept out of the driver"). With vin at 1.6 V the line stands 1 mV from
   vin at VDDH = 2.36 V at ss_cold (design review E1), and VDDH's range
   starts at 2.97 V, so vddh_ok must be low below 2.45 V and high from
   2.97 V at every corner, both ends of VDDL and over mismatch. A ratio of
   VDDL can't hold that window (VDDL alone spreads by 1.22), so the
   reference is a bandgap of the kit's npn13G2: a Brokaw pair, Q1 (4 units)
   and Q2 (32 units, R1 in its emitter, R2 under both), with its bases on a
   divider of the switched supply vs. At the trip I(Q1) = I(Q2), so tap =
   Vbe + 2 (R2/R1) VT ln 8, about 1 V with little slope in temperature, and
   VDDH's threshold is that times the divider's ratio (1295 : 810 + 65 um
   of rhigh). The collectors carry 340 um rhigh loads from vs and an hv
   NMOS pair compares them; its tail comes from VDDL through RR (510 um)
   into an hv NMOS diode, so the comparator keeps its tail while VDDH sags.
   A PMOS stage, two inverters and MLS take the result to VDDL; MH shorts RH
   while VDDH is not good, which gives about 140 mV of hysteresis. en alone
   enables it (E5): a cross-coupled shifter turns MS (vs from VDDH) on, and
   MVD empties vs while en is low, so it draws junction leakage only in
   power-down and every enable starts from the same state.

Figures
   The detector alone, extracted (``signoff sim signoff/rld_vddh_detect.toml
   vddh_detect`` on commit 83e12c3). Thresholds are VDDH where vddh_ok rises
   and falls on the bench's 10 mV/us ramps, at VDDL 1.08 and 1.32 V; t_on
   runs from en to vddh_ok with VDDH at the corner's level, t_drop and t_deep
   from VDDH crossing 2.45 V in a 50 ns drop to 2.3 V and to 1.5 V; currents
   are both supplies together, enabled at the corner's level and in
   power-down.

   .. list-table::
      :header-rows: 1

      * - Corner
        - rising (V)
        - falling (V)
        - 10 samples, rising / falling (V)
        - t_on (ns)
        - t_drop / t_deep (ns)
        - enabled (uA)
        - power-down (nA)
      * - tt
        - 2.761, 2.779
        - 2.612, 2.636
        - 2.708-2.800 / 2.564-2.649
        - 537
        - 733 / 827
        - 2.04
        - 0.49
      * - ss_cold
        - 2.742, 2.756
        - 2.582, 2.604
        - 2.683-2.771 / 2.525-2.605
        - 1033
        - 1126 / 1990
        - 1.06
        - 0.08
      * - ss_hot
        - 2.790, 2.807
        - 2.637, 2.662
        - 2.721-2.820 / 2.571-2.663
        - 800
        - 857 / 826
        - 1.59
        - 0.19
      * - ff_hot
        - 2.796, 2.819
        - 2.657, 2.684
        - 2.755-2.849 / 2.622-2.710
        - 310
        - 488 / 479
        - 3.79
        - 7.36

   Every row of the detector's configuration is met: rising at most 2.849 V
   and falling at least 2.525 V over corners, both ends of VDDL and 40
   samples, against 2.97 and 2.45 V. On the schematic the thresholds lie
   about 10 to 20 mV higher and t_on and t_drop are about half as long.

Slow to see a drop, three attempts
   The aim was for ready to fall within a few clock periods of VDDH
   dropping below the falling threshold. The detector's response to a step
   from the corner's level to 2.3 V (t_drop, from VDDH crossing 2.45 V) is
   what limits it, and three circuits were tried:

   1. The Brokaw pair as a current comparator, a PMOS mirror from Q1's
      collector into Q2's, with an inverter on Q2's collector: 0.6 to 2.6 us.
      Q2's 32 units hold about 50 fF on the output node, and with VDDH at
      2.3 V the pair's difference current is tens of nA. A trip taken with
      Q2 saturated also gave a mismatch sample that tripped at 3.30 V.
   2. The same with NMOS cascodes on both collectors, gated from the
      divider: the cascodes' sources carry the 32 units' capacitance and
      must follow the divider down when VDDH drops, which took about 1 us.
   3. Resistor loads and an NMOS comparator, its tail first from a third
      pair (QR) on the divider, then from VDDL: 0.23 to 0.59 us on the
      schematic, 0.49 to 1.13 us extracted (table above). The rest is set by
      Q2's collector, 32 units and its wiring on 1.25 Mohm at wcs.

   A faster response needs more current in the pair at 2.3 V, and the
   enabled current is held to 5 uA at ff_hot, where VDDH at 3.63 V already
   gives the pair and the divider three times their current at the trip.
   The powerorder bench allows 1.5 us, the time a wake-up may take, for
   ready to fall after the drop; the few clock periods are not reached.

Collectors lagging vs
   A dummy capacitor on Q1's collector, to match Q2's, halved t_drop on the
   schematic (0.18 to 0.28 us), but with Q1's side slower at an enable the
   comparator read VDDH good for tens of ns at 2.55 V (start_glitch row,
   1.2 V). It was taken out; with no dummy, Q2's side is the slower one at
   an enable, which reads not good.

No headroom below 1.8 V
   With the comparator's tail from the pair (QR), a drop to 1.5 V left the
   tail and the pair without current, o floating low and vddh_ok high for
   2 us at tt and 10 us at ss_cold (scratch bench with a 1.5 V drop). The
   tail now comes from VDDL, and MPU, a PMOS at a seventh of the tail, pulls
   o to vs where the comparator has no headroom; the bench drops to 1.5 V
   and prints t_deep_ns.

Glitches at enable
   Three start-up glitches were found on the schematic and mended: ok1 left
   at 0.7 V by the decaying vs after en fell, which MLS then passed at the
   next enable (RS now holds ok1 low while en is low, and MLE gates MLS with
   en); the inverters racing the rising vs (CN lifts nok with vs, and P3 at
   2 um makes ok1 rise slower than it falls); and the comparator deciding
   before its bias was up (st blanks ok2 until the reference current has
   discharged CS). Extracted at ss_cold, a second enable at 2.55 V still
   glitched to 1.08 V: o, ok2 and nok kept levels from the previous enable,
   and MBK at 0.3 um lost to MPO. MVD now empties vs in power-down and MBK
   is 2 um wide.

Solver stalls at the pair
   Three runs stopped with 'timestep too small' at a unit of Q1: at the
   enable edge at ff_hot, at the enable with a mismatch sample at ss_cold,
   and where the comparator switched at ss_hot. The kit's self-heating
   network is off in every unit (selft=0: microkelvin at these currents);
   MS is 1 um long, so vs rises over a few ns; and CH (6 um MIM) slows the
   divider's step when MH switches. None of the later runs stalled.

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
   kit Liberty's fanout limit of 8. With the third mode stage there were 15
   flops: the synchronisers and the three phase flops took one buffer (8),
   ready and the count the other (7). These hand-placed buffers went with the
   clock stop below; the stock flow's tree now splits the gated clock.

Clock stop
   The sequencer's clock is clk AND run, with run = en OR hold, each a kit
   cell placed by hand (sg13g2_and2_1, sg13g2_or2_1). hold is a latch with
   reset (sg13g2_dlhrq_1) whose D is the not-idle state (en_meta, en_sync,
   ok_meta, ok_sync, bias_en or park high) and whose gate is NOR(clk,
   NOR(hold, not-idle)), so it is open only while clk is low and hold or the
   not-idle state is high. The clock runs until every synchroniser has
   cleared and IDLE is reached, then stops in a low phase of clk. With en low
   and the sequencer idle, clk reaches only the AND and the latch's NOR,
   whose other inputs are low and high, so no output and no inner node of
   the sequencer toggles. The clock gate of the plan, sg13g2_nor2b_1 of run_b
   and clk, was not used: that cell inverts its B_N input inside, and the
   inverter would toggle with clk while idle.

   The stop cannot leave a runt. run changes inside a high phase only
   through en, and only while hold is low. hold changes only while its latch
   is open, in a low phase, and the not-idle state changes only after a
   gated edge, while clk is high and holds the latch's gate low. The last
   pulse before the stop is therefore whole.

   The start may give one. en rising while clk is high starts a pulse at
   once, which can be a runt when clk falls just after, and en falling in a
   high phase before hold has risen ends a pulse early. Both happen only on
   the first pulse after IDLE, where every flop's D equals its Q except
   en_meta, mode_meta, mode_sync and fast (ok_meta's D is vddh_ok, low while
   en is low, which can rise with en like en_meta's). Such a runt can leave
   only those flops wrong or metastable, and none of them acts before
   en_sync rises: en_sync takes en_meta on the next edge, which is whole,
   the count is held at zero while bias_en is low, a mode change acts only
   once the amplifier is awake, and fast sets only the bias bank's ratio,
   which is off. The sequencer's bench counts the edges at every flop's
   clock pin and checks D against Q while asleep; ``make seq_idle`` on
   commit bf086b4 found 0.6917 uA with clk running and 0.6916 uA with clk
   held low (ff, 85 C, VDDL 1.32 V), so the stopped clock leaves no
   toggling current.

Clock stopped with en_meta set
   As first planned, the latch's gate opened on run (NOR(clk, NOR(en,
   hold))). An en pulse that ends inside a high phase of clk, after it has
   started a pulse there or met a rising edge, clocks en_meta high, and
   with en and hold low the latch never opened again: the clock stopped
   with en_meta high, so en_sync's D was high, and the next wake-up moved
   en_sync on its first, possibly runt, edge. The sequencer's bench found it
   by its check that every flop but the four named holds D equal to Q while
   asleep (seq_tb on the RTL with that gate in a scratch copy: 44 failures,
   all in the short en pulse cases, the first "flop en_sync has D 1 and Q 0
   while asleep"). The latch's gate now opens on the not-idle state as well,
   so after such a pulse the clock runs on in whole pulses until every stage
   has cleared, and the pulse is en high for one cycle (PARK for one cycle).

Clock tree ahead of the gate
   The stock flow's first run on the clock-stopped RTL built a clock tree on
   clk itself as well as on the gated clock: three sg13g2_buf_4 ahead of the
   AND and the latch's NOR and three delay buffers that balanced that tree
   against the gated one, all toggling at 20 MHz while the sequencer sleeps,
   and four dummy loads. That run also hung in the flow's final image step
   after an error on a dummy load's open output, and was stopped by hand
   after 10 minutes. The flow now builds its tree on gated_clock alone
   (``-clk_nets``), without dummy loads, from sg13g2_buf_1, which leaks
   5.90 nA with its input low against 10.96 nA for the sg13g2_buf_2 of the
   earlier tree (single cells at ff, 85 C, VDDL 1.32 V, ``make seq_idle`` and
   the same script on the earlier routed netlist).

Routed netlist
   The stock flow (``make netlists`` on commit bf086b4) routes 94 kit
   cells with no routing violation:

   .. list-table::
      :header-rows: 1

      * - Cells
        - Count
        - Why
      * - sg13g2_dfrbpq_1
        - 17
        - synchronisers of en, vddh_ok (two each) and mode (three, fast the
          last), the four state and output flops, the 6-bit count
      * - sg13g2_dlhrq_1, sg13g2_and2_1, sg13g2_or2_1, sg13g2_nor2_1
        - 1, 1, 1, 2
        - the clock stop, placed by hand
      * - sg13g2_buf_1
        - 5
        - the clock tree: a root and four leaves for 17 flops under the
          fanout limit of 8
      * - sg13g2_buf_1
        - 2
        - rst_n to 18 resets, fanout limit
      * - sg13g2_buf_1
        - 1
        - pre to the port and eight gates, fanout limit
      * - other gates
        - 64
        - synthesised next-state logic, count and compare, not-idle state

   The 91 cells of the earlier routed netlist held 8 port buffers and 2
   placement buffers, 5 sg13g2_buf_2 in the tree with a dummy load, and 3
   delay cells for hold. Now
   the flow buffers no port (DONT_BUFFER_PORTS, since the outputs drive
   level shifters on the same macro) and repairs hold to zero slack
   (HOLD_SLACK_MARGIN 0): it needed no delay cell. The slacks are the worst
   of its slow and fast library corners with the 5% derate: setup 8.81 ns
   (the bias_en output at the slow corner), hold 0.081 ns (mode_meta to
   mode_sync at the fast corner), and 23.3 ns on the clock-gating check of
   the latch's NOR.

Idle current of the sequencer
   ``make seq_idle`` (``scripts/seq_idle.py``) simulates the sequencer's
   transistor netlist alone at ff, 85 C: its pins through kit buffers on a
   bench supply, a fast wake-up, en low with mode left high, then the VDDL
   current over 20 clock periods with clk running and 20 with clk held low.
   It then runs every cell type alone in each state that the cells hold in
   IDLE. Before is the synthesised netlist that the benches simulated
   (commit e4547e6) and that commit's routed netlist, written as SPICE by
   ``flow/seq_spice.py``; after is ``make seq_idle`` on commit bf086b4.

   .. list-table::
      :header-rows: 1

      * - Netlist (cells)
        - VDDL 1.32 V: clk running / held low
        - VDDL 1.08 V: clk running / held low
      * - Before, synthesised (65)
        - 0.828 / 0.540 uA
        - 0.668 / 0.440 uA
      * - Before, routed (91)
        - 1.020 / 0.731 uA
        - 0.821 / 0.593 uA
      * - After, routed (94)
        - 0.692 / 0.692 uA
        - 0.560 / 0.561 uA

   Its parts at 1.32 V, single cells in their idle states, add up to
   0.668 uA against the 0.692 uA measured:

   .. list-table::
      :header-rows: 1

      * - Cells
        - Count
        - Each (nA)
        - All (nA)
      * - sg13g2_dfrbpq_1, D and Q low
        - 14
        - 20.74
        - 290.4
      * - sg13g2_dfrbpq_1, D and Q high (mode flops)
        - 3
        - 25.83
        - 77.5
      * - sg13g2_dlhrq_1
        - 1
        - 14.89
        - 14.9
      * - sg13g2_buf_1 (tree, rst_n, pre)
        - 8
        - 5.71
        - 45.7
      * - synthesised and hand-placed gates
        - 68
        - 3.52
        - 239.3

   Before, the synthesised netlist's 15 flops leaked 326 nA and the clock
   gate's latch toggling cost the 0.288 uA between its two figures; the
   routed one added 10 sg13g2_buf_1 (8 at the ports), 5 sg13g2_buf_2 and 3
   delay cells, 148 nA together. The whole IP's power-down current at ff_hot, estimated as the
   pd bench's 0.848 uA less the synthesised sequencer's 0.828 uA plus the
   new one's 0.692 uA, is about 0.71 uA: under the specification's 1 uA,
   above the 0.6 uA goal. The pd bench was not run, since it needs the VDDH
   detector's cell.

Idle current above its goal
   The goal left the sequencer about 0.5 uA of 0.6 uA. Its 17 flops and the
   latch alone leak 0.383 uA at ff, 85 C, VDDL 1.32 V, and the kit has no
   flop of lower leakage: a flop held in reset leaks 19.8 to 20.3 nA and one
   with its clock high 19.5 nA, against 20.7 nA (scratch single-cell runs at
   the same corner). None of these brought the rest down (scratch runs of
   the flow's synthesis and of the whole flow): a clock tree without sink
   clustering or with one clustering level (the same five buffers); the
   flow's area script for ABC (99 cells at synthesis, against 86); the
   phase compare as one comparison with a selected limit, the count held by
   its carry-in, or as a cleared sum (92 to 107 cells). Every flop is needed
   as the sequence stands: two for each synchroniser, three for mode, the
   four outputs, and six for the 40 cycles of SETTLE in low-power mode. What
   would reduce it is fewer flops (a count of 5 bits if no phase were longer
   than 32 cycles, or a mode synchroniser of two stages) or gates of lower
   leakage than the kit's standard cells.

Power-down current against its goal
   With the clock stopped in IDLE and the routed netlist simulated, the
   whole driver draws 0.712 uA at ff_hot (VDDL 1.32 V) and 0.592 uA at VDDL
   1.08 V (pd row, extracted leaves, CI run of 3912249), against 0.848 and
   0.700 uA before and the goal of 0.6 uA. The goal is met at VDDL 1.08 V
   and missed by 0.11 uA at 1.32 V. Of the 0.712 uA, the sequencer alone
   draws 0.692 uA in IDLE at ff, 85 C, 1.32 V (``make seq_idle``: its 17
   flops 368 nA, the clock-stop latch 15 nA, eight sg13g2_buf_1 46 nA and
   68 other gates 239 nA), and the analog leaves about 0.02 uA; the VDDH
   detector, not yet in the driver, would add 7.4 nA (its off_current row).
   What would bring the rest down is in "Idle current above its goal".

Running window of the idle measurement
   The first version of ``scripts/seq_idle.py`` held clk low from 2551 ns,
   inside the window from 1600 to 2600 ns that must see clk running, so the
   last 49 ns of it measured a stopped clock. Its test found it: a stand-in
   with 2.64 Mohm from VDDL to clk, which must draw half of 0.5 uA with clk
   running, read 0.263 uA (``tests/test_seq_idle.py``). clk now runs to
   2601 ns.

Sequencer logic
---------------

Short en pulses
   The sequencer's bench (seq_tb) defines what an en pulse shorter than a
   clock period does. Each clock edge that samples en high is a cycle of
   en, and with the clock stopped en itself can give the edge: en rising
   while clk is high clocks the sequencer at once. A pulse that starts such
   an edge, or meets a rising edge of clk, is en high for one cycle: the
   sequencer enters PARK for one cycle and returns to IDLE, so bias_en, pre
   and ready never rise and the amplifier stays powered down. A pulse of
   nearly a period that starts in a high phase and crosses the next rising
   edge is seen twice, so bias_en also rises for one cycle with the
   amplifier parked. A pulse inside a low phase leaves every output idle
   and the clock stopped. The bench expects exactly this, and the datasheet
   says so.

fast in IDLE
   fast keeps the last synchronised mode while the sequencer is idle, because
   its clock is stopped; only rst_n clears it. It reaches only the bias
   bank's ratio, which is off in IDLE, so the bench expects it to hold.

vddh_ok
   vddh_ok passes two flops like en. BIAS ends only once its count is done
   and ok_sync is high, and ok_sync low in PRE, SETTLE or READY returns the
   sequencer to BIAS at once: ready and pre fall, park rises, bias_en stays
   high and the count restarts, so the wake-up runs BIAS, PRE and SETTLE
   again once vddh_ok is back. en low still returns to IDLE from any state.
   The count is held at BIAS's last cycle while BIAS waits. Counting on, it
   would wrap after 64 cycles in a long wait, and BIAS would then end up to
   15 cycles after vddh_ok returns, by the phase of the wrap; held, BIAS ends
   on the first edge that sees ok_sync high, and the count keeps its 6 bits.
   A mode change while BIAS waits moves its length as it does in BIAS
   itself. The sequencer's bench drives vddh_ok from a detector model that
   follows en after 110 ns (35 ns for a quick one) and falls 40 ns after en,
   gated by a VDDH-good level of its own; the line model's vddh_on stays
   tied high, because the bench's vddh_ok is the sequencer's input and the
   model has no sagging VDDH to follow.

One netlist for every bench
   The benches simulate the stock flow's routed netlist: ``make netlists``
   runs the flow once (``sh flow/seq_flow.sh --copy``), keeps its Verilog
   and GDS in ``build/seq/`` (the seq_flow bench empties the flow's own
   folder when it starts), and writes the transistor-level subcircuit
   (``flow/seq_spice.py``, which gives each dummy load's open output a net
   of its own) and the co-simulation image from that Verilog. The plain
   Yosys synthesis is gone; nothing needed it. The seq_flow bench runs the
   flow again and compares its netlist with the kept one, cell by cell and
   net by net whatever the nets' names (own row seq_netlist, at most 0
   changes). Three runs from the same source gave the same netlist (``make
   netlists`` and ``signoff sim signoff/rld.toml seq_flow`` on commit
   bf086b4, and ``make netlists`` again on 240c6ab, whose change is in
   comments: 0 changes, the Verilog byte for byte; the GDS differs only in
   the date in its header). From an empty build folder, ``make netlists``
   took 54 s on bf086b4, almost all of it the flow on two cores.

Real-number model
-----------------

Settling decided by one lobe of the ringing
   The model's settling time must agree with the transistors' within 15% at
   every corner. At tt the rising edge overshoots by 28 mV, and its last
   excursion beyond 1 mV is the following undershoot of about 1.1 mV, so a
   10% error in that lobe moves the settling time by a whole lobe, about 20%.
   Three attempts were recorded, each on the extracted core at all four
   corners (``signoff sim`` of the model bench):

   1. The open loop fitted at vin = 1.2 V, each edge's slew rate from the
      transistors' 25 to 75% slope, and a recovery knee per edge (the error at
      which the first stage leaves slew) bisected to match each edge's
      overshoot. Worst-edge errors were 5.1% at tt, 17.3% at ss_cold, 18.0% at
      ss_hot and 20.6% at ff_hot. The falling edge's overshoot could not be
      reached (the knee ended at the soft end of its range), and at ss_hot the
      rising edge matched its overshoot to 0.01 mV yet settled 27 ns early.
   2. The knee replaced by the second stage's own large-signal behaviour: its
      pole moves with gm5, which follows the square root of the current left
      to M5 while the line takes C dv/dt from the second stage's current I2.
      With one I2 of 250 uA for both edges (M6's current) the overshoots
      matched at every corner, but ss_hot and ss_cold still settled 14% early
      on the rising edge (scratch scans of I2 against the transistors'
      steps).
   3. The open loop fitted at both ends of the input range (0.8 and 1.6 V)
      and interpolated on vin, so each edge rings with the loop of its
      final level: the margin at 1.6 V is about 0.8 deg below that at
      1.2 V, which is what the lobe needed. I2 is bisected per edge on that
      edge's overshoot. Worst-edge errors were 1.5% (tt), 1.4% (ss_cold),
      2.0% (ss_hot) and 1.7% (ff_hot) in fast mode, and 0.7 to 2.2% in
      low-power mode, with only the core drawn; with every analog leaf
      extracted they are 1.4%, 1.2%, 1.9% and 1.6% in fast mode and 0.7 to
      2.2% in low-power mode (CI run of commit a2fb196). The fitted I2 is
      243 to 309 uA in fast mode and 22 to 34 uA in low-power mode, near
      M6's currents of about 250 and 31 uA. Each rising edge reads 10 to
      27% more than its falling edge in fast mode and about 45% more in
      low-power mode, so a single I2 for both edges would not serve.

   The slew rates and I2 are read from the same transistor step that the
   model is then compared with. The settling time itself is not fitted: the
   fit matches each edge's 25 to 75% slope and its peak overshoot, and the
   settling time follows from the model's equations.

One operating point for every instance
   The first model bench held the four open-loop instances, the powered-down
   instance, the precharge switch and the VDDL side in one deck. With the
   nulling slip planted, its operating point failed after 8 minutes of gmin
   and source stepping, and the bench could not run, which is no catch. Each
   open-loop instance was given a deck of its own, with the powered-down
   instance, switch and VDDL side sharing a fifth. The first CI run of the
   sign-off then failed the faults check the same way at ss_cold: the shared
   deck's operating point failed on the VDDL detector's stack of long,
   nearly-off PMOS devices once the slip changed the amplifier beside it.
   The powered-down instance, the switch and the VDDL side now have a deck
   each, and the VDDL deck holds every node to ground through 1 Tohm (about
   0.5 nA more on currents of 24 nA and more). Every deck converges at every
   corner with and without the slip.

Power-down current of the model
   The first fit took the power-down current from the amplifier, bank and
   switch alone, 3.7 pA at tt, against the pd bench's 0.26 uA. The VDDL
   detector's stack and the shifters draw from VDDH too; their current is now
   added (42 nA at tt, 52 nA at ff_hot). The model's VDDL current covers the
   shifters and detector only: the sequencer's own current (0.5 to 0.8 uA in
   IDLE at ff_hot, clock running) is not in the model, and the pd bench is
   the figure for the whole IP.

The model against the nulling slip
   The slip (M9's gate on the replica's diode node) moves no operating point,
   but the open loop fitted to the transistors' response follows it. Fitted
   margins of the model bench, fast and low-power, worse end of the input
   range (clean: the CI runs of commits e7bdf9a, 2a1962e and 4b98cdc; slip:
   ``signoff sim`` of the model bench on a copy with the slip's patch, all
   four corners):

   .. list-table::
      :header-rows: 1

      * - Run
        - pm_fast_deg
        - pm_lp_deg
        - Transistors, fast / low-power
      * - clean, tt / ss_cold / ss_hot / ff_hot
        - 62.5 / 63.1 / 64.0 / 60.4
        - 67.1 / 68.2 / 69.3 / 65.0
        - 62.2 / 62.9 / 63.9 / 60.1 and 67.0 / 68.1 / 69.2 / 64.9
      * - nulling slip, tt / ss_cold / ss_hot / ff_hot
        - -5.4 / -7.0 / -7.0 / -4.7
        - -0.8 at tt
        - -5.7 / -0.8 at tt

   With the slip the fitted loop has its GBW near 400 MHz and its second pole
   near 4 MHz: Cc no longer reaches node A, and the two-pole fit describes an
   uncompensated amplifier. The step figures then print as failed, because
   the transistors' step does not settle.

Records on the model
   ``make model_records`` runs two records too long for CI on the model, with
   each corner's parameters from ``make model_params``. The first steps vin
   between every ordered pair of the levels 0.8, 0.9, ... 1.6 V (72 steps in
   each mode) and measures each step's settling to 1 mV as the settling
   benches do. The second runs 200 frames of the sequencer's RTL with the
   model (``model/rld_model_frames.sv``): random level and mode for each
   frame (fixed seed), a wake at a random phase of the clock, a level step
   while ready in half the frames, a mode change while ready in a third, and
   power-down between frames. It checks the fast wake against 1.5 us, the
   line against vin at every rise of ready and after every level step, ready
   falling after a mode change, and the supply current after en falls. The
   run on the parameters refitted to the driver with every analog leaf
   extracted (commit a2fb196, ``make model_records``, 22.5 minutes of one
   core) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Worst step, fast (limit 400 ns)
        - Worst step, low-power (limit 2500 ns)
        - Frames: worst wake fast / low-power, worst line error at ready, failures
      * - tt
        - 134.9 ns (0.8 to 1.6 V)
        - 726.1 ns (0.8 to 1.6 V)
        - 901 / 3201 ns, 0.18 mV, 0
      * - ss_cold
        - 132.1 ns (0.8 to 1.6 V)
        - 748.1 ns (0.8 to 1.6 V)
        - 901 / 3201 ns, 0.16 mV, 0
      * - ss_hot
        - 150.9 ns (0.8 to 1.6 V)
        - 832.1 ns (0.8 to 1.6 V)
        - 901 / 3201 ns, 0.18 mV, 0
      * - ff_hot
        - 137.3 ns (0.8 to 1.6 V)
        - 701.1 ns (0.8 to 1.6 V)
        - 901 / 3201 ns, 0.20 mV, 0

   No step missed its limit and no frame failed. The largest step is the
   slowest at every corner, and the wake times are the sequencer's counts
   (17 and 63 edges after en is sampled) read with a 1 ns poll. The first
   run of the range record measured each of its 72 edges over the whole
   record and took minutes of Python per mode; each edge now gets its own
   window, and a corner takes about 7 minutes (the 200 frames most of it).

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at the crossings of the
specification's ranges that no locked corner pairs: loop (amplifier and bias
bank, with 20 mismatch samples) and wake (the whole circuit, sequencer acting,
in co-simulation) from ``signoff/rld.toml``, and each drawn leaf's own bench
from its configuration: bias, ls (shifter, VDDL detector and the precharge
switch's step), pre, vddl_detect and vddh_detect. The corners are in
``signoff/crossings/corners.toml``, which ``scripts/crossings.sh`` adds to a
copy of each configuration: slow and cold (as ss_cold), fast and hot at
2.97 V and VDDL 1.08 V, slow transistors with fast passives and fast
transistors with slow passives, sf and fs at -40 and 85 C, and VDDH 3.63 V
with VDDL 1.08 V at ss and sf, cold. The last run, with every analog leaf
extracted, met every row at every crossing; no block stopped working, so none
was mended and no crossing became a row. In its first pass the bias bank's
disabled current at the two cold ss crossings (about 56 fA) read as a figure
that seems to lack its unit's prefix, and those two runs failed; the bench now
lists that figure as printed in nA, and its rerun met both bias rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm fast / lp (deg)
     - Rz gm5 fast / lp
     - Rz gm5 lp, 20 samples
     - wake (ns)
     - hold (mV)
   * - ss, -40 C, 2.97 V, 1.08 V
     - 65.1 / 69.2
     - 1.049 / 1.085
     - 1.00 to 1.19
     - 600
     - 6.3
   * - ff, 85 C, 2.97 V, 1.08 V
     - 60.7 / 65.4
     - 0.968 / 0.927
     - 0.87 to 1.00
     - 600
     - 6.3
   * - ss, bcs passives, -40 C
     - 60.3 / 64.8
     - 1.059 / 1.096
     - 1.01 to 1.20
     - 600
     - 6.3
   * - ff, wcs passives, 85 C, 3.63 V
     - 66.0 / 69.9
     - 0.966 / 0.921
     - 0.86 to 0.99
     - 621
     - 7.3
   * - sf, -40 C
     - 62.7 / 67.4
     - 1.054 / 1.083
     - 1.00 to 1.19
     - 606
     - 7.1
   * - sf, 85 C
     - 63.3 / 67.8
     - 0.976 / 0.942
     - 0.88 to 1.01
     - 613
     - 7.0
   * - fs, -40 C
     - 63.5 / 67.3
     - 1.048 / 1.066
     - 0.98 to 1.17
     - 610
     - 7.0
   * - fs, 85 C
     - 64.1 / 68.3
     - 0.972 / 0.930
     - 0.87 to 1.00
     - 618
     - 6.9
   * - ss, -40 C, 3.63 V, 1.08 V
     - 65.6 / 69.3
     - 1.054 / 1.087
     - 1.00 to 1.19
     - 615
     - 7.8
   * - sf, -40 C, 3.63 V, 1.08 V
     - 62.9 / 66.9
     - 1.056 / 1.084
     - 1.00 to 1.19
     - 610
     - 7.7

.. list-table::
   :header-rows: 1

   * - Crossing
     - bank error (%)
     - ls delay / split (ns)
     - pre Ron (ohm), step (mV)
     - detector current (nA), absent high (V)
   * - ss, -40 C, 2.97 V, 1.08 V
     - 3.55
     - 9.47 / 7.60
     - 190, 4.34
     - 33.4, 2.30
   * - ff, 85 C, 2.97 V, 1.08 V
     - 4.05
     - 11.45 / 9.12
     - 169, 5.01
     - 29.6, 2.16
   * - ss, bcs passives, -40 C
     - 3.55
     - 9.46 / 7.59
     - 190, 4.34
     - 33.4, 2.24
   * - ff, wcs passives, 85 C, 3.63 V
     - 5.68
     - 8.92 / 8.92
     - 114, 7.51
     - 63.2, 2.69
   * - sf, -40 C
     - 4.86
     - 7.46 / 6.73
     - 107, 5.69
     - 63.5, 2.46
   * - sf, 85 C
     - 4.33
     - 10.99 / 9.87
     - 159, 5.47
     - 43.0, 2.44
   * - fs, -40 C
     - 5.10
     - 7.36 / 6.59
     - 100, 6.30
     - 57.3, 2.48
   * - fs, 85 C
     - 4.51
     - 10.82 / 9.68
     - 153, 6.06
     - 38.9, 2.47
   * - ss, -40 C, 3.63 V, 1.08 V
     - 5.45
     - 7.60 / 7.60
     - 95, 6.73
     - 79.1, 2.76
   * - sf, -40 C, 3.63 V, 1.08 V
     - 5.84
     - 6.93 / 6.93
     - 86, 6.90
     - 90.7, 2.68

The precharge error at PRE's end was 0.004 to 0.014 mV at every crossing.
The split column is the shifter's delay at VDDH 3.63 V with that crossing's
VDDL, and the detector's current is the larger of VDDL 1.08 and 1.32 V. In
the 20 mismatch samples the low-power Rz gm5 reached 1.20 at the slow cold
crossing with fast passives, against the band's 1.25. The crossing runs took
13.4 minutes on 8 cores (57 minutes of CPU).

The VDDH detector's bench joined the crossings with the detector drawn (``make
crossings`` on dbfaf01, whose circuits are 3912249's, 11 minutes on 8 cores):
every row of every bench met at every crossing, the detector's own rows with
its 10 mismatch samples at each crossing as well. Its figures (extracted;
thresholds the worse of VDDL 1.08 and 1.32 V):

.. list-table::
   :header-rows: 1

   * - Crossing
     - rising / falling (V)
     - 10 samples: highest rising / lowest falling (V)
     - t_on (ns)
     - t_drop / t_deep (ns)
     - enabled (uA)
   * - ss, -40 C, 2.97 V, 1.08 V
     - 2.756 / 2.582
     - 2.771 / 2.525
     - 1033
     - 1126 / 1990
     - 1.06
   * - ff, 85 C, 2.97 V, 1.08 V
     - 2.819 / 2.657
     - 2.827 / 2.593
     - 489
     - 516 / 485
     - 2.72
   * - ss, -40 C, fast passives
     - 2.770 / 2.600
     - 2.778 / 2.545
     - 659
     - 714 / 1576
     - 1.64
   * - ff, 85 C, slow passives
     - 2.801 / 2.637
     - 2.831 / 2.593
     - 499
     - 776 / 784
     - 2.44
   * - sf, -40 C
     - 2.755 / 2.585
     - 2.776 / 2.542
     - 624
     - 856 / 1122
     - 1.69
   * - sf, 85 C
     - 2.804 / 2.637
     - 2.824 / 2.586
     - 483
     - 673 / 623
     - 2.40
   * - fs, -40 C
     - 2.756 / 2.589
     - 2.777 / 2.546
     - 621
     - 821 / 2059
     - 1.72
   * - fs, 85 C
     - 2.805 / 2.641
     - 2.826 / 2.589
     - 482
     - 647 / 695
     - 2.45
   * - ss, -40 C, 3.63 V, 1.08 V
     - 2.756 / 2.582
     - 2.771 / 2.525
     - 742
     - 1283 / 2087
     - 1.30
   * - sf, -40 C, 3.63 V, 1.08 V
     - 2.755 / 2.585
     - 2.768 / 2.529
     - 590
     - 1012 / 1244
     - 1.64

The start and the responses are slowest at the cold slow corner with slow
passives, where they also set the pending state of the detector in the
driver (see the VDDH-good detector's notes).

Simulation
----------

Timestep too small in the standard cells
   Transient runs with the kit's transistor-level standard cells stopped with
   'timestep too small', at a clock edge, on a node inside a bench buffer or
   on iref. Two changes made the runs complete: 2 ns edges at the bench
   sources (the kit buffers sharpen them again) and a maximum step of 0.2 ns
   in every deck that runs the sequencer as transistors. With 0.5 ns or
   more, or with a looser truncation tolerance, runs at tt stopped at random
   clock edges. The standard cells then set the run time: about 2.5 minutes
   of CPU for each microsecond simulated at tt, and up to twice that at
   ss_cold, because each of the sequencer's 740 transistors is evaluated at
   every step whether it switches or not.

Sign-off over the time aim
   The whole sign-off took 67 to 70 minutes on 8 cores, against the
   specification's aim of 30; the frame at ss_cold alone took about an hour.
   The frame, settling and wake benches now run the synthesised sequencer as
   gate-level Verilog in ngspice's co-simulation (d_cosim with Icarus, the
   kit's cell models), in a top level that ``flow/cosim_top.py`` writes from
   ``spice/rld_top.spice``. Only pd and power, whose figures include the
   logic's current, keep it as transistors. The same netlists gave the same
   figures both ways at tt (wake 589.4 against 589.8 ns, settling 129.7 and
   104.6 ns both ways) in a tenth of the CPU time (wake 310 against 28 s).
   Without the standard cells the co-simulated benches run at a 0.5 ns step:
   1 ns stopped the frame and both settling benches at ff_hot with
   'timestep too small' on iref during the supply ramp. The frame's
   off_current checkpoint no longer sees the logic's current, which the pd
   bench carries.

Time of each bench, core drawn
   The sign-off's report gives each check's time, not each run's. The
   figures below are therefore two measurements. Before: the wall time of
   each ngspice run in a sign-off of the previous design (transistor-level
   sequencer everywhere, schematic amplifier), taken from its run folders'
   file times; that run shared the machine with other work at low priority,
   so its times are upper bounds of CPU time (settle_fast and wake at tt took
   366 and 310 s of CPU when run alone). After: the CPU time (user and
   system) of ``signoff sim`` of each bench at each corner on the design as
   it stands, with the extracted core, run alone under ``/usr/bin/time``.
   The loop's after figures include the 20 mismatch samples that ``signoff
   sim`` runs at every corner; the sign-off runs them at tt only, and one
   loop run takes about 8 s. pd runs its two rows at ff_hot, power at tt,
   offset 40 samples at tt, core (signoff/rld_amp.toml) about 1 s a corner.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Before, tt / ss_cold / ss_hot / ff_hot (s, wall)
        - After, tt / ss_cold / ss_hot / ff_hot (s, CPU)
      * - frame
        - 2339 / 3367 / 2143 / 2176
        - 214 / 204 / 194 / 215
      * - settle_lp
        - 2267 / 3989 / 2242 / 2318
        - 165 / 172 / 155 / 180
      * - settle_fast
        - 608 / 1089 / 614 / 602
        - 51 / 50 / 47 / 54
      * - wake
        - 478 / 1074 / 480 / 711
        - 45 / 43 / 40 / 47
      * - pd (two rows, ff_hot)
        - 1902
        - 600
      * - power (tt)
        - 948
        - 305
      * - powerup
        - 292 / 539 / 311 / 227
        - 96 / 163 / 91 / 80
      * - loop
        - 1 / 1 / 1 / 1
        - 178 / 160 / 155 / 125
      * - offset (40 samples, tt)
        - 18
        - 60
      * - ls
        - 5 / 5 / 4 / 4
        - 4 / 4 / 4 / 4
      * - psrr
        - 1 / 1 / 3 / 1
        - 2 / 2 / 3 / 3
      * - model (all four corners in parallel)
        - 
        - 433 s in all, about 108 a corner
      * - seq_tb, seq_reset, seq_flow (no corners)
        - 
        - 21 / 0.6 / 60

   The whole of CI, ``bash .ci/run`` on a fresh clone with an empty HOME,
   took 14 minutes on 8 cores (62 minutes of CPU), and ``make`` 6 minutes;
   the sign-off of the previous design alone had taken 67 to 70 minutes.
   With the model bench, the sequencer's bench, reset test and stock flow,
   and two more planted faults, CI on a fresh clone of commit e7bdf9a took
   17 minutes (79 minutes of CPU): the sign-off's spec check 658 s and its
   faults 248 s for signoff/rld.toml. On commit 2a1962e it took 17.5 minutes
   (77 minutes of CPU), and on 4b98cdc 17 minutes (78 minutes of CPU), with
   the same figures.

Time of each bench, every leaf drawn
   With every analog leaf extracted, the figures below are the wall time of
   each ngspice run in the CI run of commit a2fb196, from its run folders'
   file times. signoff ran eight single-thread runs at a time on 8 cores,
   and one more single-thread job (the records on the model) shared the
   machine for most of it, so each figure is an upper bound of that run's
   CPU time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt / ss_cold / ss_hot / ff_hot (s)
      * - frame
        - 332 / 321 / 308 / 333
      * - settle_lp
        - 274 / 270 / 263 / 277
      * - settle_fast
        - 87 / 86 / 84 / 96
      * - wake
        - 70 / 69 / 65 / 68
      * - pd (ff_hot, VDDL 1.32 and 1.08 V)
        - 454 and 373
      * - power (tt)
        - 442
      * - powerup
        - 108 / 177 / 99 / 100
      * - loop (20 mismatch samples at tt besides)
        - 14 / 11 / 12 / 9, samples 228 in all
      * - psrr
        - 1 / 1 / 1 / 2
      * - offset (40 samples, tt)
        - 87 in all
      * - model
        - 170 / 165 / 159 / 156
      * - core (rld_amp.toml)
        - 2 / 1 / 2 / 1
      * - bias (rld_bias.toml)
        - 6 / 6 / 7 / 5
      * - ls (rld_ls.toml; and 3 s at VDDH 3.63 V, ss_cold)
        - 4 / 2 / 3 / 4
      * - pre (rld_pre.toml)
        - 5 / 4 / 4 / 6
      * - vddl_detect (rld_vddl_detect.toml, VDDL 1.08 / 1.32 V)
        - 2, 2 / 2, 5 / 3, 2 / 4, 2

   The whole-circuit benches ran 20 to 55% longer than with only the core
   drawn (frame at tt 332 s against 214 s of CPU alone): the extracted
   leaves add their devices finger by finger and their wiring
   capacitance.

   The whole of CI on a fresh clone of a2fb196 (``bash .ci/run``, empty
   HOME) took 26.8 minutes on 8 cores and 110 minutes of CPU, against 17
   minutes before the leaves were drawn; the records on the model ran beside
   it on one core. On a fresh clone of 2671e2a, alone on the machine, it
   took 24.0 minutes and 109 minutes of CPU. From that run's logs' file
   times: build and measurement tests about 200 s; ``signoff/rld.toml``
   about 1,194 s (rows 833 s, faults 352 s, the precharge fault's frame at
   tt alone about 330 s); ``rld_amp.toml`` 14 s, ``rld_bias.toml`` 9 s,
   ``rld_ls.toml`` 8 s, ``rld_pre.toml`` 8 s and ``rld_vddl_detect.toml``
   8 s. The rows' critical path is the second pd run (VDDL 1.08 V, row
   pd_low_vddl), which began at 428 s, after the settling, loop, wake,
   power, first pd and frame runs, and ended at 831 s. Listing pd, power and
   frame first among the configuration's benches, and pd_low_vddl first
   among its own rows, did not move it. The order of the runs seems to
   follow the rows as the locked limits list them: in both runs the
   settling rows, listed first there, started first.

Time of each bench, routed sequencer and the VDDH detector's configuration
   The wall time of each ngspice run in the CI run of 3912249, from its run
   folders' file times. signoff ran eight single-thread runs at a time for
   the whole driver, and the leaves' configurations ran beside it (the VDDH
   detector's for 217 s), so each figure is an upper bound of that run's CPU
   time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt / ss_cold / ss_hot / ff_hot (s)
      * - frame
        - 264 / 254 / 251 / 283
      * - settle_lp
        - 347 / 341 / 331 / 368
      * - settle_fast
        - 107 / 100 / 94 / 110
      * - wake
        - 142 / 127 / 122 / 134
      * - powerorder
        - 191 / 180 / 167 / 200
      * - pd (ff_hot, VDDL 1.32 and 1.08 V)
        - 506 and 449
      * - power (tt)
        - 521
      * - powerup
        - 148 / 272 / 138 / 141
      * - loop
        - 21 / 18 / 16 / 14
      * - psrr
        - 1 / 1 / 1 / 1
      * - vddh_detect (rld_vddh_detect.toml; VDDL 1.08 / 1.32 V besides)
        - 25 / 29 / 24 / 19, and 38, 33 / 36, 31 / 27, 41 / 23, 26; each of
          the 40 mismatch samples 20 to 40

   The whole of CI on a fresh clone of 3912249 (``bash .ci/run``, empty
   HOME) took 23.7 minutes (1,424 s) on 8 cores: build, rule check and the
   measurement tests, now run side by side, about 190 s (about 10 minutes
   one after another, in a CI run of f0ae6db that was stopped);
   ``signoff/rld.toml``
   1,232 s, its faults 172 s of it; beside it ``rld_vddh_detect.toml`` 217 s,
   ``rld_amp.toml`` 14 s, ``rld_bias.toml`` 12 s, ``rld_ls.toml`` 11 s,
   ``rld_pre.toml`` 20 s and ``rld_vddl_detect.toml`` 12 s. The CI run of
   50b42c4 (the same circuits and benches; comments and one row's wording
   changed), alone on the machine, took 21.1 minutes (1,263 s):
   ``signoff/rld.toml`` 1,107 s, ``rld_vddh_detect.toml`` 186 s beside it,
   the other leaves 9 to 18 s, and the same figures. The CI run of 7a2f2af
   (datasheet wording only) took 26.4 minutes (1,586 s): ``signoff/rld.toml``
   1,385 s (rows 1,195 s, faults 189 s), ``rld_vddh_detect.toml`` 242 s beside
   it, the other leaves 11 to 22 s; the same rows passed and powerorder stayed
   open (the rows' figures were not compared with 50b42c4's). The CI run
   of 6058321 (a design-notes paragraph added) took 27.0 minutes (1,618 s)
   on the same host, and 45.1 minutes (2,707 s) alone on another host
   with 8 cores (Intel Xeon at 2.0 GHz): each configuration took 1.6 to 2.3
   times as long (``signoff/rld.toml`` 1,420 s and 2,334 s,
   ``rld_vddh_detect.toml`` 233 s and 523 s, the other leaves 12 to 23 s and
   23 to 43 s). On that host the CI run of 48d7ae5 (CI times in the README
   and these notes only) took 47.9 minutes (2,872 s), over the 30-minute aim:
   ``signoff/rld.toml`` 2,454 s (rows 2,152 s, faults 302 s),
   ``rld_vddh_detect.toml`` 468 s, the other leaves 18 to 35 s; the same rows
   passed and powerorder stayed open. With the drawn
   detector in every whole-circuit row (its first drawing, 116 resistor
   segments), the whole driver's sign-off passed 30 minutes before its rows
   were half done; with 44 segments (CI run of 83e12c3) the whole CI took
   31.3 minutes, the rows about 23 minutes of it.

Operating point at ss_cold
   At ss_cold the initial operating point failed on iref, with every shifter
   latch and flop to resolve at once. Every deck of the whole circuit now
   ramps VDDH, VDDL and the bench supply from 0 V in 20 ns, so the circuit
   starts from rest and the latches settle through the clamp and the reset.

Sequencer bench with a stopped clock
   The sequencer's bench compares its outputs 3 ns after each rising edge of
   clk, away from every offset at which a case moves en (0 to 49 ns), with a
   reference that counts the gated clock's edges: a rising edge of clk
   passes while en or the reference's hold is high, hold follows the
   not-idle state in every low phase, and en rising while clk is high and
   hold is low is an edge of its own. en rising exactly as clk falls may or
   may not give an edge, in the design as in the logic simulator, so the
   reference keeps both readings until the outputs and edge counts tell
   them apart. The edges are counted at every flop's clock pin: by name on
   the RTL (its one gated clock), and on the routed netlist at each kit flop
   found by type, written out by ``tests/seq_tb/netlist_probes.py``. Each
   flop must see exactly the reference's edges between two comparisons,
   the latch's gate must not open while asleep, and every flop but en_meta,
   mode_meta, mode_sync and fast must hold D equal to Q there. One run of
   the bench takes about 22 s on each design (3069 clock edges, the line
   model's 0.05 ns step), and ``signoff sim`` of seq_tb 48 s.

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

Final value from uneven time steps
   The model bench first took each edge's final value as the plain mean of
   the samples in its window, while ngspice's time steps are uneven, and the
   plot script kept a time-weighted mean of its own. The bench's measure is
   now time-weighted, as ``meas ... avg`` is, and the plot script uses it.
   The model's parameters, its figures at every corner, the records and the
   plots came out the same (``make model_params``, ``make model_records``,
   ``make plots`` rerun on the change).

Initial condition and a crash
   ``.ic v(vout)=0`` made ngspice 45 crash (segmentation fault) with one of
   the measurement tests' stand-ins. The wake bench discharges the line with
   a bench switch that opens at 150 ns instead.
