Reset-voltage line driver: datasheet
====================================

The driver copies a reset level from vin onto the 10 pF reset line of a
global-shutter pixel array. It is a unity-gain buffer on VDDH with two speeds,
a power-down state between frames, and a wake-up sequencer on VDDL that is
clocked at 20 MHz. You enable it with en and choose its speed with mode; it
raises ready when the line is within 1 mV of its final value.

Every analog figure below comes from transistors: every analog cell as its
extracted layout, with estimated wire loads between the cells. The model's rows compare the real-number model with those transistors,
and the sequencer's rows come from logic simulation and the stock flow's
routed layout. The column "tt" is the typical corner; "worst" is the worst of the
four corners of the sign-off run (tt; ss_cold: 2.97 V, 1.08 V, -40 C;
ss_hot: 2.97 V, 1.08 V, 85 C; ff_hot: 3.63 V, 1.32 V, 85 C).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDH
     - 2.97 to 3.63 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - vin
     - 0.8 to 1.6 V, from a source of up to 1 kohm
   * - Load on vout
     - 10 pF
   * - iref
     - 10 uA into the pin, from a supply of its own
   * - clk
     - 20 MHz

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Range
     - Function
   * - vddh
     - 3.3 V
     - supply
     - 2.97 to 3.63 V
     - amplifier, bias bank, level shifters and precharge switch
   * - vddl
     - 1.2 V
     - supply
     - 1.08 to 1.32 V
     - sequencer and the level shifters' input stage
   * - vss
     - 
     - ground
     - 0 V
     - one ground for both domains
   * - vin
     - VDDH
     - analog input
     - 0.8 to 1.6 V, source of up to 1 kohm
     - reset level
   * - vout
     - VDDH
     - analog output
     - 0.8 to 1.6 V into 10 pF
     - the reset line
   * - iref
     - VDDH
     - bias input
     - 10 uA into the pin, from a supply of its own
     - bias current
   * - clk
     - VDDL
     - input
     - 20 MHz, 0 to VDDL
     - sequencer clock
   * - rst_n
     - VDDL
     - input
     - 0 to VDDL
     - asynchronous reset of the sequencer, active low
   * - en
     - VDDL
     - input
     - 0 to VDDL, asynchronous to clk
     - high wakes the driver, low powers it down
   * - mode
     - VDDL
     - input
     - 0 to VDDL, asynchronous to clk
     - 1 fast, 0 low-power
   * - ready
     - VDDL
     - output
     - 0 to VDDL, changes on clk's rising edge
     - the line has settled

Performance
-----------

The figures come from the sign-off run that CI made on a fresh clone of
commit 2671e2a (``signoff run`` of ``signoff/rld.toml`` and of each drawn
leaf's configuration; the run on commit a2fb196 gave the same figures), except the tt power-down figure, which comes from
``make`` (all whole-circuit benches at tt) on a later commit with the same
circuits and measures. Limits are the specification's, except the rows it
does not name (Rz times gm5, the line's hold and precharge error, the
current with VDDL absent, and each leaf's own rows), which are the
project's own. "Extracted" marks a bench that simulates the extracted
layouts of the analog cells it holds.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - Worst (corner)
     - Bench
     - Source
   * - Settling, fast, 0.8 to 1.6 V step to 1 mV
     - at most 400 ns
     - 137.0 ns
     - 153.8 ns (ss_hot)
     - settle_fast
     - extracted
   * - Settling, fast, 1.6 to 0.8 V step to 1 mV
     - at most 400 ns
     - 106.6 ns
     - 125.9 ns (ss_hot)
     - settle_fast
     - extracted
   * - Settling, low-power, 0.8 to 1.6 V step to 1 mV
     - at most 2500 ns
     - 722.5 ns
     - 833.1 ns (ss_hot)
     - settle_lp
     - extracted
   * - Settling, low-power, 1.6 to 0.8 V step to 1 mV
     - at most 2500 ns
     - 635.9 ns
     - 672.6 ns (ss_hot)
     - settle_lp
     - extracted
   * - Phase margin, fast, open loop into 10 pF
     - at least 55 deg
     - 63.7 deg
     - 61.4 deg (ff_hot)
     - loop
     - extracted
   * - Phase margin, low-power
     - at least 55 deg
     - 67.9 deg
     - 65.7 deg (ff_hot)
     - loop
     - extracted
   * - Phase margin, fast, the core alone with bias from the bench
     - at least 55 deg
     - 63.2 deg
     - 60.9 deg (ff_hot)
     - core
     - extracted
   * - Rz times gm5, fast / low-power
     - 0.8 to 1.25
     - 1.010 / 0.995
     - 1.049 / 1.085 (ss_cold), 0.977 / 0.930 (ff_hot)
     - loop
     - extracted
   * - Rz times gm5, 20 mismatch samples, fast / low-power
     - 0.8 to 1.25
     - 0.979 to 1.031 / 0.923 to 1.082
     - tt only
     - loop
     - extracted
   * - Open-loop gain, fast / low-power
     - at least 70 dB (stretch)
     - 80.3 / 83.4 dB
     - 79.8 / 83.2 dB (ff_hot)
     - loop
     - extracted
   * - PSRR from VDDH at 100 kHz, fast
     - at least 40 dB (stretch)
     - 106.4 dB
     - 100.4 dB (ss_hot)
     - psrr
     - extracted
   * - Wake-up, en to vout within 1 mV, fast
     - at most 1500 ns
     - 611.9 ns
     - 617.1 ns (ff_hot)
     - wake
     - extracted
   * - Line movement from en until the precharge starts
     - at most 20 mV
     - 7.02 mV
     - 7.28 mV (ff_hot)
     - wake
     - extracted
   * - Line against vin as the precharge ends
     - at most 5 mV
     - 0.006 mV
     - 0.023 mV (ss_hot)
     - wake
     - extracted
   * - Charge drawn from vin, wake from 0 V to 1.6 V
     - 
     - 16.0 pC
     - 
     - wake
     - extracted
   * - Input offset, mean +/- 3 sigma, 40 samples
     - within +/- 15 mV
     - -5.1 to +7.0 mV
     - tt only
     - offset
     - extracted
   * - Power, fast mode, both supplies
     - at most 1.7 mW
     - 1.170 mW
     - tt only
     - power
     - extracted
   * - Power-down current, both supplies, clock running
     - at most 1 uA
     - 
     - 0.712 uA (ff_hot)
     - pd
     - extracted
   * - Power-down current at VDDL 1.08 V
     - at most 1 uA
     - 
     - 0.592 uA (ff_hot)
     - pd
     - extracted
   * - VDDH current with VDDL absent
     - at most 1 uA
     - 0.026 uA
     - 0.036 uA (ff_hot)
     - powerup
     - extracted
   * - Level-shifter delay, either edge (rld_ls.toml)
     - at most 50 ns
     - 9.22 ns
     - 13.96 ns (ss_hot)
     - ls
     - extracted
   * - Level-shifter delay, VDDH 3.63 V, VDDL 1.08 V (rld_ls.toml)
     - at most 50 ns
     - 
     - 7.60 ns (ss_cold)
     - ls
     - extracted
   * - Bias bank, worst load current against its design value (rld_bias.toml)
     - at most 10%
     - 4.6%
     - 5.7% (ff_hot)
     - bias
     - extracted
   * - Bias bank and its loads, VDDH current while disabled (rld_bias.toml)
     - at most 10 nA
     - 0.003 nA
     - 0.48 nA (ff_hot)
     - bias
     - extracted
   * - Precharge switch, highest on-resistance over vin 0.8 to 1.6 V (rld_pre.toml)
     - at most 300 ohm
     - 131 ohm
     - 253 ohm (ss_hot)
     - pre
     - extracted
   * - Precharge switch, step on the 10 pF line as it opens (rld_pre.toml)
     - at most 10 mV
     - 5.86 mV
     - 7.51 mV (ff_hot)
     - pre
     - extracted
   * - VDDL detector, VDDH current with VDDL at 1.08 or 1.32 V (rld_vddl_detect.toml)
     - at most 100 nA
     - 48.2 nA
     - 63.2 nA (ff_hot, VDDL 1.08 V)
     - vddl_detect
     - extracted
   * - VDDL detector, absent with VDDL absent (rld_vddl_detect.toml)
     - at least 1.1 V
     - 2.46 V
     - 2.28 V (ss_hot)
     - vddl_detect
     - extracted
   * - Failed checkpoints of the whole frame
     - 0
     - 0
     - 0 at every corner
     - frame
     - extracted
   * - Model's fast-mode settling time against the transistors', worse edge
     - at most 15%
     - 1.4%
     - 1.9% (ss_hot)
     - model
     - model against extracted
   * - Model's low-power settling time against the transistors', worse edge
     - 
     - 1.4%
     - 2.2% (ss_cold)
     - model
     - model against extracted
   * - Phase margin of the model's fitted open loop, fast / low-power
     - at least 55 deg
     - 62.5 / 67.2 deg
     - 60.4 / 65.1 deg (ff_hot)
     - model
     - model fitted to extracted
   * - Sequencer bench failures, RTL and netlist with the model
     - 0
     - 0
     - no corners
     - seq_tb
     - logic
   * - Outputs unknown after reset, netlist
     - 0
     - 0
     - no corners
     - seq_reset
     - logic
   * - Routing violations of the sequencer, stock flow
     - 0
     - 0
     - no corners
     - seq_flow
     - routed layout
   * - Setup / hold slack of the sequencer, slow and fast corners, 5% derate
     - at least 0 ns
     - 8.71 / 0.138 ns
     - worst of both corners
     - seq_flow
     - routed layout

Operation
---------

Wake-up
   en passes a two-flop synchroniser. On the next clock edge the sequencer
   enters PARK for one cycle: the amplifier's output switch opens and the
   amplifier takes its feedback from its own output stage. BIAS then turns on
   the bank for 4 cycles in fast mode or 16 in low-power mode, while the
   amplifier settles in unity gain on its own output stage, away from the
   line. PRE closes the precharge switch for 4 cycles, so the line charges
   to vin through the source resistance and the switch. At PRE's end the
   precharge switch opens, the output switch closes and the amplifier takes
   its feedback from the line; SETTLE then waits 6 cycles (fast) or 40
   (low-power) before ready rises.

   The table gives each phase in clock edges, counted from the edge that
   first samples en high (edge 0). While the sequencer is idle its clock is
   stopped, and en starts it: en rising in a low phase of clk is sampled on
   the next rising edge, and en rising while clk is high gives a clock edge
   at once, which is then edge 0. ready rises exactly at SETTLE's end, 17
   edges after en is sampled in fast mode and 63 in low-power mode, so 825
   to 875 ns (fast) and 3125 to 3175 ns (low-power) after en rises at 20 MHz,
   provided that vddh_ok is high by BIAS's end. The line itself is within
   1 mV of vin before ready: 612 ns after en at tt in fast mode (wake bench),
   during PRE.

   .. list-table::
      :header-rows: 1

      * - Phase
        - Outputs (bias_en park pre ready)
        - Fast: edges
        - Low-power: edges
      * - en synchroniser
        - 0 0 0 0
        - 0 to 2
        - 0 to 2
      * - PARK
        - 0 1 0 0
        - 2 to 3
        - 2 to 3
      * - BIAS
        - 1 1 0 0
        - 3 to 7
        - 3 to 19
      * - PRE
        - 1 1 1 0
        - 7 to 11
        - 19 to 23
      * - SETTLE
        - 1 0 0 0
        - 11 to 17
        - 23 to 63
      * - READY
        - 1 0 0 1
        - from 17
        - from 63

   Each clock edge that samples en high counts as one cycle of en. An en
   pulse shorter than a clock period inside a low phase of clk is missed. A
   pulse that starts a clock edge in a high phase, or meets a rising edge,
   is en high for one cycle: the sequencer enters PARK for one cycle and
   returns to IDLE, so the amplifier is never biased and ready stays low. A
   pulse that does both (nearly a period long, starting in a high phase) is
   en high for two cycles and also turns the bias on for one cycle, with the
   amplifier parked. en dropped in any phase returns the sequencer to IDLE
   two edges later, and the next rise of en starts the whole sequence again.

VDDH good
   The sequencer has a vddh_ok input for a VDDH-good detector. The detector
   (rld_vddh_detect) is designed, drawn and signed off on its own: a bandgap
   of npn13G2 transistors on a divider of VDDH, high from a rising threshold
   of 2.74 to 2.82 V and low below a falling one of 2.58 to 2.68 V
   (extracted, every corner, VDDL 1.08 and 1.32 V; 2.53 to 2.85 V with
   mismatch), enabled by en alone, with no current in power-down and at
   most 3.8 uA while enabled. Drawn, it takes 0.31 to 1.03 us from en to
   vddh_ok, which put ready past the 1.5 us of a wake-up at ss_cold, so in
   this release it is not yet in the driver and vddh_ok takes en. The
   sequencer's handling of vddh_ok, below, is in the routed netlist and
   tested in the sequencer's bench. vddh_ok passes a two-flop synchroniser
   like en. The wake-up runs PARK and BIAS as above,
   but BIAS ends only once its count is done and vddh_ok is high: while
   vddh_ok is low, the sequencer waits in BIAS with the amplifier parked,
   the bias on and the line untouched, and PRE starts two edges after the
   edge that first samples vddh_ok high. vddh_ok falling in PRE, SETTLE or
   READY returns the sequencer to BIAS two edges after the edge that samples
   it low: ready and pre fall, park rises and opens the output switch, the
   bias stays on, and BIAS counts again. When vddh_ok returns, the wake-up
   goes on through BIAS, PRE and SETTLE, so ready rises only while vddh_ok
   is high, at least 12 edges after the edge that first samples it high in
   fast mode and 46 in low-power mode. A low pulse of vddh_ok between two
   rising edges of clk is not seen; one across a rising edge is vddh_ok low
   for one cycle.

   The line holds while the amplifier wakes: it moves by at most 20 mV from
   en until the precharge starts, and it is within 5 mV of vin when PRE
   ends (project rows wake_hold and wake_precharge, every corner). The charge
   that a wake draws from the vin source is the line's, 10 pF times the step
   from the held level to vin: 16.0 pC from 0 V to 1.6 V (wake bench). The
   source must deliver it within PRE's 200 ns; through 1 kohm it settles in
   about 15 time constants of (1 kohm + Ron) x 10 pF.

Modes and mode changes
   Fast mode settles a 0.8 V step within 400 ns and draws 1.2 mW; low-power
   mode settles it within 2.5 us on about an eighth of the current. mode
   passes a synchroniser of two stages and a third flop, so a change is seen
   three clock edges after it. A change while awake switches the bank's
   ratio, drops ready and restarts SETTLE with the new mode's count, so ready
   rises again only once the line has settled. A change while asleep takes
   effect at the next wake. The sequencer's fast output keeps the last
   synchronised mode while idle; only rst_n clears it.

Power-down
   en low returns the sequencer to IDLE: the bank steers iref to vss and
   pulls vbp to VDDH, node A and M9's gate are pulled to vss, and the output
   and precharge switches open. Once the synchronisers have cleared, the
   sequencer's clock stops in a low phase of clk, and no cell of the
   sequencer toggles while en stays low: clk reaches only one AND and one
   NOR gate, whose outputs hold. The line keeps its charge: it steps down by
   a few tens of millivolts at power-down (16 to 33 mV over the corners on
   the schematic at vin = 1.2 V, and more on the extracted layout and at
   vin = 0.8 V), because the output stage's two halves turn off a nanosecond
   apart before the output switch has opened, and it then holds behind the
   open switches. The next wake precharges it.

Power-up
   VDDH may come up before VDDL. While VDDL is absent, a shared detector
   clamps every level shifter to its off state, so the amplifier stays off
   and both switches open (powerup bench, VDDH current with VDDL at 0). In
   this release the sequencer's vddh_ok input takes en (see VDDH good), so
   raise en only once VDDH is within its range: with en up and VDDH absent
   the sequencer raises ready with the line undriven (powerorder bench, a
   pending row). When VDDL falls with VDDH up, the VDDL detector's output
   takes 4.6 to 8.4 us to reach half of VDDH (detector bench), so power the
   driver down (en low) before VDDL is removed. Do not drive vin above VDDH
   while VDDH ramps: the precharge switch's PMOS body diode would tie vin to
   VDDH through the source's 1 kohm. Hold rst_n low until VDDL is up.
   Without a reset the sequencer can power up with pre or ready high, and
   either then stays high while en is low, until en next rises: the
   precharge switch stays closed between vin and the line, or ready reads
   high with the driver powered down.

Precharge switch
   The switch's on-resistance is 85 to 253 ohm over vin = 0.8 to 1.6 V across
   corners, and it leaves a step of -7.5 to +0.2 mV on the line when it
   opens, largest at vin = 0.8 V (pre bench on the extracted switch, driven
   as a level shifter drives it). The amplifier removes the step during
   SETTLE.

How the figures were made
-------------------------

Every figure in the performance table comes from the sign-off run named
above it. Every analog cell (the amplifier core, bias bank, level shifters,
VDDL detector and precharge switch) is simulated as its extracted layout in
every bench that holds it, with the estimated wire loads of the top level
between the cells, and the sequencer as follows.

.. list-table::
   :header-rows: 1

   * - Benches
     - Sequencer
     - Corners
   * - frame, settle_fast, settle_lp, wake, powerorder
     - the stock flow's routed gate-level netlist in ngspice's co-simulation
       (Icarus, the kit's Verilog cell models), bridged at VDDL levels
     - tt, ss_cold, ss_hot, ff_hot
   * - pd, power, powerup
     - the routed netlist as the kit's transistor netlists of the standard
       cells
     - pd and power at their rows' corners (ff_hot, tt); powerup at every
       corner
   * - loop, psrr, offset, core, and the leaves' own benches bias, ls, pre,
       vddl_detect and vddh_detect
     - not in the bench
     - every corner; offset at tt
   * - model
     - not in the bench (the model's own fit and step)
     - every corner
   * - seq_tb, seq_reset
     - the RTL and the synthesised netlist (seq_tb, with the model at its
       typical parameters), or the netlist alone (seq_reset), in Icarus
     - no corner
   * - seq_flow
     - the stock OpenROAD flow from the RTL, timed with its slow and fast
       libraries
     - no corner

The frame's off_current checkpoint therefore counts the analog cells alone;
the pd bench gives the whole IP's power-down current, logic included.

Each analog cell is drawn in a Magic Tcl script with the kit's device
generators. The pictures below are written by ``make layout_png`` from the
drawn cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - rld_amp
     - 231.8 x 52.6 um
     - 12,186 um2
   * - rld_bias
     - 120.8 x 21.5 um
     - 2,597 um2
   * - rld_ls (placed four times)
     - 19.1 x 12.3 um
     - 235 um2
   * - rld_pre
     - 9.5 x 24.2 um
     - 231 um2
   * - rld_vddl_detect
     - 261.9 x 17.1 um
     - 4,478 um2
   * - rld_vddh_detect
     - 152.7 x 77.2 um
     - 11,795 um2

.. image:: rld_amp_layout.png
   :alt: Layout of the amplifier core: devices left, the four Cc units right

The amplifier core: pair and mirror common-centroid, M5, the replica and
the nulling device side by side, Cc as four MIM units on the right.

.. image:: rld_bias_layout.png
   :alt: Layout of the bias bank: one row of mirror units, switches and the vbp diode right

The bias bank: its 17 mirror units in one row between dummies, the
switches and the vbp diode on the right.

.. image:: rld_ls_layout.png
   :alt: Layout of the level shifter

The level shifter: input pair and cross-coupled pair mirrored about one
axis, the 1.2 V inverter in its own well at the lower left.

.. image:: rld_pre_layout.png
   :alt: Layout of the precharge switch: PMOS above, NMOS below

The precharge switch: PMOS fingers above, NMOS fingers below.

.. image:: rld_vddl_detect_layout.png
   :alt: Layout of the VDDL detector: the PMOS stack in one row, the MIM at the right

The VDDL detector: the eight 30 um gates in one row, the pull-down and the
MIM at the right.

.. image:: rld_vddh_detect_layout.png
   :alt: Layout of the VDDH detector: the npn array lower left, the resistor row right of it, transistors above

The VDDH detector: the 36 npn13G2 units as one 6 x 6 array (lower left), the
44 rhigh segments lying along x in one bank beside it, the transistor rows
above, and CT and CH at the right.

Curves
------

The plots below are written by ``make plots`` (``doc/plots.py``), which runs
the benches named under each with ``signoff sim`` on the extracted leaves and
checks the plotted data against each bench's own printed figures.

.. image:: plot_step_fast.png
   :alt: Fast-mode step, both edges, tt and ss_hot, with the 1 mV band

Fast-mode step (settle_fast at tt and ss_hot). The lower panels show the error
against the final value: the rising edge settles on the undershoot that
follows its overshoot.

.. image:: plot_step_lp.png
   :alt: Low-power step, both edges, tt and ss_hot

Low-power step (settle_lp at tt and ss_hot).

.. image:: plot_loop_gain.png
   :alt: Open-loop gain and phase in both modes at tt

Open-loop gain and phase into 10 pF (loop at tt), unity-gain frequency and
phase margin marked.

.. image:: plot_wake.png
   :alt: Wake-up at tt: en, the sequencer's phases, vin and vout

Wake-up in fast mode from a line at 0 V with vin at 1.6 V (wake at tt). vin
dips while PRE charges the line through the 1 kohm source, and the line is
within 1 mV of its final value 612 ns after en, before ready.

.. image:: plot_offset.png
   :alt: Histogram of the input offset of 40 mismatch samples

Input offset of the 40 fixed-seed mismatch samples (offset at tt): mean
0.97 mV, sigma 2.01 mV.

The real-number model
---------------------

``model/rld_driver.sv`` is the driver as a chip's simulation sees it: the
sequencer's RTL (``rtl/rld_seq.sv``) and the analog part's timed real-number
model (``model/rld_model.sv``). vin, vout and the supply currents are reals
in volts and amperes, and vddh_on and vddl_on tell the model which supplies
are present. The model steps in fixed time (STEP_NS, 0.05 ns by default),
so it runs in any simulator with real variables and delays; it is tested in
Icarus 13 and Verilator 5 with ``--timing``, which give the same waveform to
the microvolt. An input that changes at the very instant of a model step is
read at that step by one simulator and at the next by another: change vin
between steps (the model's benches change it 10 ps after each 0.05 ns
instant) where two simulators must agree.

The model follows the amplifier's equations. The open loop into the 10 pF
line is A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)), fitted to the transistors' AC
response at vin = 0.8 V and 1.6 V and interpolated between them. The first
stage is limited to each edge's slew rate, and the second stage's pole moves
with the square root of the current that the line leaves it (I2 per edge).
Offset, finite gain, the precharge switch's RC with the 1 kohm source, the
quiescent currents of each mode and power-down, and the output switch (the
line holds while parked or powered down) complete it. Without VDDL the
shifters hold every control low, so the model powers down.

Each corner has its own parameters in ``model/params`` (one macro,
``RLD_MODEL_PARAMS``), written by ``make model_params`` from the model bench
on the extracted leaves. The driver's vddh_ok is en while VDDH is on (the
VDDH detector by its function). Read a corner's file before the driver, and
add the kit's standard-cell models for the sequencer's clock-stop cells:

.. code-block:: sh

   iverilog -g2012 model/params/rld_model_params_ss_hot.svh model/rld_driver.sv \
     model/rld_model.sv rtl/rld_seq.sv \
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v your_bench.sv

Without a parameter file the model takes the typical corner's fit.

The model agrees with the transistors' fast-mode settling time within 1.9%
at every corner, and within 2.2% in low-power mode (model bench). Note what
it leaves out:

* The amplifier's poles were fitted with 10 pF on the line. C_LINE_F changes
  only the precharge time constant and the second stage's load current.
* VOS is the corner's systematic offset, tens of microvolts. The mismatch
  spread, -5.6 to +7.0 mV (mean +/- 3 sigma), is not in the model.
* The line holds exactly while the output switch is open, and takes the
  parked amplifier's level at once when it closes. The transistors' line
  steps down by a few tens of millivolts at power-down (16 to 33 mV over the
  corners on the schematic at vin = 1.2 V, and more on the extracted layout
  and at vin = 0.8 V), moves by up to 7.3 mV while the amplifier wakes,
  and is kicked by a few mV as the switches change over at PRE's end (see
  the wake-up curve).
* i_vddl covers the level shifters and detector only. The sequencer's own
  VDDL current (0.69 uA idle at ff, 85 C, VDDL 1.32 V, its clock stopped,
  ``make seq_idle``) is not in the model; the pd bench gives the whole IP's
  power-down current.
* There is no noise, no temperature or supply dependence within a corner,
  and vin outside 0.8 to 1.6 V uses the nearer end's loop.

Longer records than CI runs were made on the model with ``make
model_records`` at every corner: a step between every pair of input levels
from 0.8 to 1.6 V in 0.1 V steps (72 steps in each mode), and 200 frames of
random levels and modes with level steps and mode changes while ready. The
results are in the design notes.
