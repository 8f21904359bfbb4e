Reset-voltage line driver: datasheet
====================================

The driver copies a reset level from vin onto the 10 pF reset line of a
global-shutter pixel array. It is a unity-gain buffer on VDDH with two speeds,
a power-down state between frames, and a wake-up sequencer on VDDL that is
clocked at 20 MHz. You enable it with en and choose its speed with mode; it
raises ready when the line is within 1 mV of its final value.

Every figure below comes from transistors: the amplifier core as its
extracted layout, the other analog cells as schematics with estimated wire
loads. The column "tt" is the typical corner; "worst" is the worst of the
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
     - Function
   * - vddh
     - 3.3 V
     - supply
     - amplifier, bias bank, level shifters and precharge switch
   * - vddl
     - 1.2 V
     - supply
     - sequencer and the level shifters' input stage
   * - vss
     -
     - ground
     - one ground for both domains
   * - vin
     - VDDH
     - input
     - reset level
   * - vout
     - VDDH
     - output
     - the reset line
   * - iref
     - VDDH
     - input
     - bias current
   * - clk
     - VDDL
     - input
     - sequencer clock
   * - rst_n
     - VDDL
     - input
     - asynchronous reset of the sequencer, active low
   * - en
     - VDDL
     - input
     - high wakes the driver, low powers it down
   * - mode
     - VDDL
     - input
     - 1 fast, 0 low-power
   * - ready
     - VDDL
     - output
     - the line has settled

Performance
-----------

The figures come from the sign-off run that CI made on a fresh clone of
commit 1300806 (``signoff run signoff/rld.toml`` and ``signoff run
signoff/rld_amp.toml``), except the tt power-down figures, which come from
``make`` on the same commit (all benches at tt). Limits are the
specification's, except the rows it does not name (Rz times gm5, the line's
hold and precharge error, the level shifter, the current with VDDL absent),
which are the project's own. "Extracted" marks a bench that simulates the
amplifier core's extracted layout; the level-shifter bench holds no
amplifier and runs schematics only.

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
     - 132.9 ns
     - 151.1 ns (ss_hot)
     - settle_fast
     - extracted
   * - Settling, fast, 1.6 to 0.8 V step to 1 mV
     - at most 400 ns
     - 103.1 ns
     - 123.3 ns (ss_hot)
     - settle_fast
     - extracted
   * - Settling, low-power, 0.8 to 1.6 V step to 1 mV
     - at most 2500 ns
     - 693.5 ns
     - 810.0 ns (ss_hot)
     - settle_lp
     - extracted
   * - Settling, low-power, 1.6 to 0.8 V step to 1 mV
     - at most 2500 ns
     - 613.5 ns
     - 652.4 ns (ss_hot)
     - settle_lp
     - extracted
   * - Phase margin, fast, open loop into 10 pF
     - at least 55 deg
     - 63.6 deg
     - 61.3 deg (ff_hot)
     - loop
     - extracted
   * - Phase margin, low-power
     - at least 55 deg
     - 67.8 deg
     - 65.6 deg (ff_hot)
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
     - 1.009 / 0.996
     - 1.048 / 1.086 (ss_cold), 0.977 / 0.932 (ff_hot)
     - loop
     - extracted
   * - Rz times gm5, 20 mismatch samples, fast / low-power
     - 0.8 to 1.25
     - 0.961 to 1.028 / 0.926 to 1.074
     - tt only
     - loop
     - extracted
   * - Open-loop gain, fast / low-power
     - at least 70 dB (stretch)
     - 80.3 / 83.3 dB
     - 79.7 / 83.1 dB (ff_hot)
     - loop
     - extracted
   * - PSRR from VDDH at 100 kHz, fast
     - at least 40 dB (stretch)
     - 105.6 dB
     - 100.3 dB (ss_hot)
     - psrr
     - extracted
   * - Wake-up, en to vout within 1 mV, fast
     - at most 1500 ns
     - 612.1 ns
     - 616.9 ns (ff_hot)
     - wake
     - extracted
   * - Line movement from en until the precharge starts
     - at most 20 mV
     - 7.03 mV
     - 7.33 mV (ff_hot)
     - wake
     - extracted
   * - Line against vin as the precharge ends
     - at most 5 mV
     - 0.011 mV
     - 0.031 mV (ss_hot)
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
     - -5.6 to +7.0 mV
     - tt only
     - offset
     - extracted
   * - Power, fast mode, both supplies
     - at most 1.7 mW
     - 1.217 mW
     - tt only
     - power
     - extracted
   * - Power-down current, both supplies, clock running
     - at most 1 uA
     - 0.26 uA (make)
     - 0.849 uA (ff_hot)
     - pd
     - extracted
   * - Power-down current at VDDL 1.08 V
     - at most 1 uA
     - 
     - 0.701 uA (ff_hot)
     - pd
     - extracted
   * - VDDH current with VDDL absent
     - at most 1 uA
     - 0.025 uA
     - 0.035 uA (ff_hot)
     - powerup
     - extracted
   * - Level-shifter delay, either edge
     - at most 50 ns
     - 6.66 ns
     - 9.96 ns (ss_hot)
     - ls
     - schematic
   * - Level-shifter delay, VDDH 3.63 V, VDDL 1.08 V
     - at most 50 ns
     - 
     - 5.46 ns (ss_cold)
     - ls
     - schematic
   * - Failed checkpoints of the whole frame
     - 0
     - 0
     - 0 at every corner
     - frame
     - extracted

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

   The line holds while the amplifier wakes: it moves by at most 20 mV from
   en until the precharge starts, and it is within 5 mV of vin when PRE
   ends (project rows wake_hold and wake_precharge, every corner). The charge
   that a wake draws from the vin source is the line's, 10 pF times the step
   from the held level to vin: 16.0 pC from 0 V to 1.6 V (wake bench). The
   source must deliver it within PRE's 200 ns; through 1 kohm it settles in
   about 15 time constants of (1 kohm + Ron) x 10 pF.

Mode changes
   mode passes a synchroniser of two stages and a third flop, so a change is
   seen three clock edges after it. A change while awake switches the bank's
   ratio, drops ready and restarts SETTLE with the new mode's count, so ready
   rises again only once the line has settled.

Power-down
   en low returns the sequencer to IDLE: the bank steers iref to vss and
   pulls vbp to VDDH, node A and M9's gate are pulled to vss, and the output
   and precharge switches open. The clock gate then closes, and only its
   input stage sees the clock. The line keeps its charge: it steps by about
   25 mV at power-down (16 to 33 mV over the corners, schematic), because the
   output stage's two halves turn off a nanosecond apart before the output
   switch has opened, and it then holds behind the open switches. The next
   wake precharges it.

Power-up
   VDDH may come up before VDDL. While VDDL is absent, a shared detector
   clamps every level shifter to its off state, so the amplifier stays off
   and both switches open (powerup bench, VDDH current with VDDL at 0). Do
   not drive vin above VDDH while VDDH ramps: the precharge switch's PMOS
   body diode would tie vin to VDDH.

Precharge switch
   The switch's on-resistance is 86 to 255 ohm over vin = 0.8 to 1.6 V across
   corners, and it leaves a step of -5.1 to +1.9 mV on the line when it
   opens (scratch runs of the switch alone). The amplifier removes the step
   during SETTLE.

How the figures were made
-------------------------

Every figure in the performance table comes from the sign-off run named
above it. The amplifier core (rld_amp) is simulated as its extracted layout
in every bench; the bias bank, level shifters, VDDL detector and precharge
switch as schematics, and the sequencer as follows.

.. list-table::
   :header-rows: 1

   * - Benches
     - Sequencer
     - Corners
   * - frame, settle_fast, settle_lp, wake
     - the synthesised gate-level netlist in ngspice's co-simulation
       (Icarus, the kit's Verilog cell models), bridged at VDDL levels
     - tt, ss_cold, ss_hot, ff_hot
   * - pd, power, powerup
     - the kit's transistor netlists of the standard cells
     - pd and power at their rows' corners (ff_hot, tt); powerup at every
       corner
   * - loop, psrr, offset, ls, core
     - not in the bench
     - loop, psrr, ls and core at every corner; offset at tt

The frame's off_current checkpoint therefore counts the analog cells alone;
the pd bench gives the whole IP's power-down current, logic included.

The amplifier core is 232 x 53 um (12,186 um2). Its picture below is written
by ``make layout_png`` from the drawn core.

.. image:: rld_amp_layout.png
   :alt: Layout of the amplifier core: devices left, the four Cc units right

Not yet characterised
---------------------

The real-number model, the sequencer's self-checking bench, its reset test
and its run through the stock flow are not built yet. These are listed in
``signoff/pending``.
