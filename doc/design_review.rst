Design review
=============

The plan was reviewed before any design work, and reviewed again after the first
cut was planned. Each finding below gives the case that fails, its severity, the
fix taken (or the reason for none), and the test or run that covers it. Rows R1
to R8 come from the first round, rows C1 to C4 from the second. The bench and row
names are those of ``signoff/rld.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Power-down at ff_hot with the 20 MHz clock running: synchroniser flops
       outside the clock gate toggle every cycle, about 1.1 to 1.5 uA against
       the 1 uA limit.
     - serious
     - Every flop, synchronisers included, sits behind the clock gate
       (sg13g2_lgcp_1). The gate's enable is raw en, or a state other than
       IDLE, or the en synchroniser not clear.
     - Row pd_current (bench pd at ff_hot, clock running, mode left at 1);
       frame checkpoint off_current at every corner.
   * - R2
     - A nulling device with its gate on vddh costs only about 5 degrees of
       phase margin, so that slip would pass every row and the tracking would
       go unchecked.
     - serious
     - The loop bench prints Rz times gm5 in both modes. The planned circuit
       fault puts M9's gate on M11's gate, which turns M9 off.
     - Rows rz_gm5_fast and rz_gm5_lp; the circuit fault entry once planted.
   * - R3
     - With node A released at bias enable, the amplifier itself slews vout
       during BIAS and the precharge switch does nothing visible, so a broken
       precharge gate passes.
     - serious
     - park ties node A to the replica's gate through BIAS and PRE, so the
       output stage sits at its quiescent current and the line is charged by
       the precharge switch.
     - Frame checkpoint off_isolation; the wake bench prints vout_bias_mv, the
       most vout reaches during BIAS.
   * - R4
     - The level shifter's hv NMOS sees 0.18 to 0.24 V of overdrive at ss,
       -40 C and VDDL 1.08 V; with VDDH at 3.63 V a shifter sized on 0.3 V
       never flips.
     - serious
     - Long, weak PMOS loads for a beta ratio near 200 instead of wide NMOS.
     - Rows ls_delay and ls_split_supply (ss_cold at VDDH 3.63 V, VDDL 1.08 V).
   * - R5
     - A mode change that bypasses the sequencer leaves ready high while vout
       sags; an equality compare miscounts SETTLE after a change.
     - minor
     - mode reaches the bank only through the sequencer; a change drops ready
       and restarts SETTLE, compared with >=.
     - Frame checkpoints mode_low_power and mode_fast.
   * - R6
     - VDDH up with VDDL at 0 leaves each level shifter's latch in a random
       state, which may enable the amplifier or close the precharge switch.
     - minor
     - A clamp in each shifter forces its off state while VDDL is absent.
     - Row powerup_current (bench powerup).
   * - R7
     - The reference current counted in the IP's power, or drawn from the vddh
       node of a deck, reads as 10 uA of power-down current.
     - minor
     - iref comes from a bench supply of its own; power and power-down count
       only the vddh and vddl pins.
     - Source wiring of the power and pd decks (bench harness).
   * - R8
     - In low-power mode vbp charges with 1.25 uA, about 0.45 us, after a
       4-cycle BIAS has ended.
     - minor
     - BIAS lasts 16 cycles in low-power mode.
     - Bench settle_lp (wakes in low-power); frame checkpoint wake_low_power.
   * - C1
     - The binding rows run on the schematic amplifier; layout parasitics on
       node A, vbp and out could move settling or phase margin past a limit
       on the circuit that ships while every row passes.
     - serious
     - Once the core is drawn, its layout key goes into ``signoff/rld.toml``
       so that every row there runs on the extracted core.
     - Not built yet: the core's layout is on the pending list.
   * - C2
     - No row holds the nulling resistance near 1/gm5, so a nulling device
       that no longer tracks would pass every row.
     - serious
     - Project rows hold Rz times gm5 within 0.8 to 1.25 in both modes at
       every corner.
     - Rows rz_gm5_fast and rz_gm5_lp.
   * - C3
     - A VDDH-domain inverter of vddl in each shifter conducts with both
       supplies up, about 1 uA each at ff_hot, four times over.
     - serious
     - One shared detector (rld_vddl_detect) whose pull-up current is limited
       by stacked long PMOS devices; its current is in the power-down budget.
     - Rows pd_current and pd_low_vddl (ff_hot with VDDL at 1.08 V).
   * - C4
     - With mode left at 1 after a fast-mode frame, a clock gate held open by
       the mode synchroniser clocks every flop between frames.
     - serious
     - Only the en synchroniser holds the gate open.
     - Bench pd wakes in fast mode and powers down with mode left at 1.
