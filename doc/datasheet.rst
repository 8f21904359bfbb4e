Reset-voltage line driver: datasheet
====================================

The driver copies a reset level from vin onto the 10 pF reset line of a
global-shutter pixel array. It is a unity-gain buffer on VDDH with two speeds,
a power-down state between frames, and a wake-up sequencer on VDDL that is
clocked at 20 MHz. You enable it with en and choose its speed with mode; it
raises ready when the line is within 1 mV of its final value.

Every figure below comes from transistor-level schematic netlists of the
leaf cells and the kit's transistor netlists of the standard cells, with
estimated wire loads. No layout has been drawn or extracted yet. The column
"tt" is the typical corner; "worst" is the worst of the four corners of the
sign-off run (tt; ss_cold: 2.97 V, 1.08 V, -40 C; ss_hot: 2.97 V, 1.08 V,
85 C; ff_hot: 3.63 V, 1.32 V, 85 C).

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

The figures come from the sign-off run that CI made (``signoff run
signoff/rld.toml``), on schematic netlists. Limits are the specification's,
except the rows it does not name (Rz times gm5, the level shifter, the
current with VDDL absent), which are the project's own. The tt power-down
figure is the frame bench's off-current checkpoint, since the specification
states that row at ff_hot only.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - Worst (corner)
     - Bench
   * - Settling, fast, 0.8 to 1.6 V step to 1 mV
     - at most 400 ns
     - 110.1 ns
     - 130.8 ns (ss_hot)
     - settle_fast
   * - Settling, fast, 1.6 to 0.8 V step to 1 mV
     - at most 400 ns
     - 103.4 ns
     - 122.8 ns (ss_hot)
     - settle_fast
   * - Settling, low-power, 0.8 to 1.6 V step to 1 mV
     - at most 2500 ns
     - 690.3 ns
     - 799.8 ns (ss_hot)
     - settle_lp
   * - Settling, low-power, 1.6 to 0.8 V step to 1 mV
     - at most 2500 ns
     - 537.1 ns
     - 653.6 ns (ss_hot)
     - settle_lp
   * - Phase margin, fast, open loop into 10 pF
     - at least 55 deg
     - 66.4 deg
     - 64.2 deg (ff_hot)
     - loop
   * - Phase margin, low-power
     - at least 55 deg
     - 69.4 deg
     - 67.3 deg (ff_hot)
     - loop
   * - Unity-gain frequency, fast / low-power
     -
     - 11.8 / 2.66 MHz
     -
     - loop
   * - Rz times gm5, fast / low-power
     - 0.8 to 1.25
     - 1.048 / 1.034
     - 1.096 / 1.129 (ss_cold)
     - loop
   * - Open-loop gain, fast / low-power
     - at least 70 dB (stretch)
     - 80.3 / 83.3 dB
     - 79.7 / 83.1 dB (ff_hot)
     - loop
   * - PSRR from VDDH at 100 kHz, fast
     - at least 40 dB (stretch)
     - 98.8 dB
     - 94.4 dB (ss_hot)
     - psrr
   * - Wake-up, en to vout within 1 mV, fast
     - at most 1500 ns
     - 598.5 ns
     - 618.3 ns (ss_hot)
     - wake
   * - Wake-up, en to ready, fast
     -
     - 824.4 ns
     - 824.7 ns (ss_cold)
     - wake
   * - Input offset, mean +/- 3 sigma, 40 samples
     - within +/- 15 mV
     - -5.5 to +6.6 mV
     - tt only
     - offset
   * - Power, fast mode, both supplies
     - at most 1.7 mW
     - 1.146 mW
     - tt only
     - power
   * - Power-down current, both supplies, clock running
     - at most 1 uA
     - 0.29 uA (frame)
     - 0.828 uA (ff_hot)
     - pd
   * - Power-down current at VDDL 1.08 V
     - at most 1 uA
     -
     - 0.687 uA (ff_hot)
     - pd
   * - VDDH current with VDDL absent
     - at most 1 uA
     - 0.025 uA
     - 0.035 uA (ff_hot)
     - powerup
   * - Level-shifter delay, either edge
     - at most 50 ns
     - 6.66 ns
     - 9.96 ns (ss_hot)
     - ls
   * - Level-shifter delay, VDDH 3.63 V, VDDL 1.08 V
     - at most 50 ns
     -
     - 5.46 ns (ss_cold)
     - ls
   * - Failed checkpoints of the whole frame
     - 0
     - 0
     - 0 at every corner
     - frame

Operation
---------

Wake-up
   en passes a two-flop synchroniser, so the sequencer leaves IDLE two or
   three clock edges after en rises. BIAS then turns on the bank and parks
   the amplifier's output stage (node A tied to the replica, the input pair's
   tail cut) for 4 cycles in fast mode or 16 in low-power mode. PRE keeps the
   park and closes the precharge switch for 4 cycles, so the line charges to
   vin through the source resistance and the switch. SETTLE releases both and
   waits 6 cycles (fast) or 40 (low-power) before ready rises. In fast mode
   ready rises 825 ns after en at tt (wake bench), and the line is within 1 mV
   of its final value about 600 ns after en.

   During BIAS the line floats and drifts to the output stage's own balance
   point, where M5's and M6's currents meet: from 0 V it reaches about 0.8 V
   at tt (wake bench, vout_bias_mv). The precharge then sets it to vin.

Mode changes
   mode is synchronised like en. A change while awake switches the bank's
   ratio, drops ready and restarts SETTLE with the new mode's count, so ready
   rises again only once the line has settled.

Power-down
   en low returns the sequencer to IDLE: the bank steers iref to vss and
   pulls vbp to VDDH, node A and M9's gate are pulled to vss, and the
   precharge switch opens. The clock gate then closes, and only its input
   stage sees the clock. The line keeps its charge: it steps by about 10 mV
   at power-down and then droops by about 0.5 mV/us at tt and 0.7 mV/us at
   ff_hot, mostly through M5's leakage. The next wake precharges it.

Power-up
   VDDH may come up before VDDL. While VDDL is absent, a shared detector
   clamps every level shifter to its off state, so the amplifier stays off
   and the precharge switch open (powerup bench: VDDH current 0.025 uA at tt
   with VDDL at 0). Do not drive vin above VDDH while VDDH ramps: the
   precharge switch's PMOS body diode would tie vin to VDDH.

Precharge switch
   The switch's on-resistance is 86 to 255 ohm over vin = 0.8 to 1.6 V across
   corners, and it leaves a step of -5.1 to +1.9 mV on the line when it
   opens (scratch runs of the switch alone). The amplifier removes the step
   during SETTLE.

Not yet characterised
---------------------

The amplifier core has no layout, so no figure here is from an extracted
netlist. The real-number model, the sequencer's self-checking bench, its
reset test and its run through the stock flow are not built yet. These are
listed in ``signoff/pending``.
