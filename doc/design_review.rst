Design review
=============

The plan was reviewed before any design work, again after the first cut was
planned, once more after the first cut was built, and again before every
analog leaf was drawn. Each finding below gives the case that fails, its
severity, the fix taken (or the reason for none), and the test or run that
covers it. Rows R1 to R8 come from the first round, rows C1 to C4 from the
second, rows D1 to D10 from the third, and rows E1 to E8 from the fourth.
The bench and row names are those of
``signoff/rld.toml`` unless a leaf's own configuration is named.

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
       the precharge switch. The output switch of D1 later replaced this.
     - Frame checkpoint off_isolation (fault_precharge_gate was caught there
       first; it is now aimed at the switch's own row pre_step); wake rows
       wake_hold and wake_precharge.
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
     - The core is drawn (``layout/rld_amp.tcl``) and its layout key is in
       ``signoff/rld.toml``, so every bench that holds the amplifier
       simulates its extracted layout.
     - Every row of ``signoff/rld.toml`` except the level shifter's; pm_fast
       of the core alone in ``signoff/rld_amp.toml``.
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
   * - D1
     - At wake-up the bias bank turns M6 on about 40 ns before the replica
       brings node A up, so M6 alone slews the floating line (0.63 to 1.37 V
       in the settling bench at tt). The precharge then dumps the line onto
       vin, the step couples through Cc into node A, and the output stage
       fights the switch: the line is still 41 mV from vin when PRE ends.
     - serious
     - The second stage drives the line through a switch (Mon, Mop) that is
       open while parked or powered down. While parked the amplifier runs in
       unity gain on its own drive node, so its bias, node A, M9's gate and
       Cc's charge settle without touching the line, and the precharge switch
       alone sets the line. The sequencer raises park one cycle before
       bias_en, so the switch is open before the amplifier's power-down input
       falls. The tail cut and the park switch on node A are gone.
     - Project rows wake_hold (at most 20 mV from en to the precharge) and
       wake_precharge (within 5 mV of vin as PRE ends) on the wake bench at
       every corner; the bench also prints the charge drawn from vin.
   * - D2
     - The sign-off took 67 minutes against the aim of 30: the sequencer's 740
       transistors at a 0.2 ns step cost about 2.5 CPU-minutes per simulated
       microsecond, and the frame at ss_cold alone took an hour.
     - serious
     - The frame, settling and wake benches run the synthesised sequencer as
       gate-level Verilog in ngspice's co-simulation (Icarus), from a top
       level generated out of ``spice/rld_top.spice``. The pd and power
       benches keep the transistor-level sequencer, whose current is their
       figure.
     - CI time on a clean clone, and each bench's CPU time per corner, in the
       design notes.
   * - D3
     - The mode synchroniser's first stage fed logic: a metastable mode_meta
       could reach the ready and count flops through mode_change.
     - minor
     - fast is a third stage behind two synchroniser stages, and a mode change
       is the difference of the second and third, both settled.
     - Frame checkpoints mode_low_power and mode_fast; the sequencer's own
       bench once built.
   * - D4
     - The loop bench read Rz and gm5 from device probes
       (@n.xamp_fast.xm5...), which an extracted netlist renumbers: the run
       would be void and six rows would lose their figures.
     - serious
     - Every amplifier quantity comes from terminals and labelled nets. A
       copy of the amplifier with its output at AC ground gives gm5 and Cc
       from the current leaving it and the nets a, nz and drive, and Rz from
       the ratio across M9 and Cc. The nets are labelled in the core's top
       cell.
     - Loop bench on the extracted core: pm_fast, pm_lp, gain_fast, gain_lp,
       rz_gm5_fast and rz_gm5_lp at every corner.
   * - D5
     - The kit's Magic cap_cmim generator clamps each side at 30 um, while Cc
       was one 44.7 um square: drawn as one device it would be 1.35 pF, fail
       LVS and leave the loop near 45 degrees of margin.
     - serious
     - Cc is four equal 22.35 um units, in the schematic and the layout.
     - lvs of signoff/rld_amp.toml; pm_fast on the extracted core; the
       extracted Cc in the design notes.
   * - D6
     - The logic fault that raises ready in SETTLE's first cycle escapes a
       bench that checks only that ready rises once vout is within 1 mV of
       vin: PRE has already left the model's line on vin to microvolts.
     - serious
     - seq_tb checks the sequence in clock edges, with the counts of the
       datasheet's wake-up sequence typed into the bench (synchroniser depths,
       PARK, BIAS, PRE and SETTLE in both modes, the SETTLE restart after a
       mode change), beside the 1 mV check on the model's line.
     - Row seq_bench; fault_ready_early (1074 failures on RTL and netlist
       together, 0 on the clean sequencer).
   * - D7
     - The nulling-gate slip changes no operating point, so a model whose
       poles come from gm and currents does not move, and with Rz near
       infinity its zero formula even adds phase lead.
     - serious
     - The model's gain, GBW, second pole and zero are fitted to the
       transistors' open-loop AC response at both ends of the input range,
       and its slew and recovery to a transistor step. A second fault entry
       plants the slip and aims it at the fitted margin.
     - Rows model_pm_fast and model_pm_lp; fault_nulling_model (fitted
       margin 60.4 to 64.0 deg clean, -7.0 to -4.7 deg with the slip).
   * - D8
     - The lock gained the drawn core's limits file: until the project holds
       an equal copy, every configuration's lock check fails.
     - serious
     - The copy was the first change made for the drawn core.
     - Lock check of both configurations.
   * - D9
     - Command benches that exit non-zero on a failing figure read as "can't
       run", and a crash is no catch; two fault entries with one patch and no
       names stop the faults check.
     - minor
     - The model, seq_tb, seq_reset and seq_flow commands print a failing
       figure (a number, or "failed" where none can be measured) and exit 0;
       they exit non-zero only when a tool or a simulation fails. Every fault
       entry is named.
     - Faults check of both configurations; the model bench under the
       nulling slip prints its margin and exits 0.
   * - D10
     - The model's 15% agreement is fragile: at tt the rising edge settles on
       the last lobe of its ringing, so an error in that lobe moves the
       settling time by about 20%.
     - minor
     - Each edge has its own slew rate and its own recovery, the second
       stage's current that sets how far its pole moves while the line
       takes C dv/dt, fitted to that edge's overshoot; the open loop is
       fitted at the edge's final level. Three recorded attempts are in the
       design notes.
     - Row model_settle at every corner (1.4 to 2.0% worst of the edges).
   * - E1
     - The plan allowed vddh_ok's falling threshold down to 2.2 V, but with
       vin at 1.6 V the line is 0.97 mV from vin at VDDH = 2.36 V and 1.79 mV
       at 2.2 V at ss_cold: a droop to 2.25 V keeps ready high with the line
       off. A row "ready not before 2.97 V" on a ramp depends on the ramp's
       rate, and a threshold that is a ratio of VDDL can't hold the window.
     - serious
     - The detector (rld_vddh_detect) compares a divider of VDDH with a
       bandgap of the kit's npn13G2 (a Brokaw pair, 4 and 32 units), so its
       thresholds follow neither VDDL nor the corner's MOS: rising 2.74 to
       2.82 V and falling 2.58 to 2.68 V over the corners and both ends of
       VDDL, extracted. The powerorder bench holds VDDH at fixed levels
       (0, 1.8, 2.25, 2.45, 2.7 and 2.97 V) and then drops it from READY to
       2.3 V, so no figure depends on a ramp's rate. Drawn, the detector
       starts too slowly for the wake-up (ready 1.67 us after en at
       ss_cold), so it is not yet in the driver, whose vddh_ok takes en.
     - The detector's rows rise_threshold and fall_threshold in its own
       configuration (met). Row powerorder is pending: with the drawn
       detector in the driver it met at every corner (CI run of 83e12c3),
       but the wake-up did not; with vddh_ok on en it fails, as it should.
   * - E2
     - The planted precharge slip patched only the switch's schematic. Once
       the switch has a layout key, function_tt simulates the unpatched
       extracted switch (or the extraction no longer matches and the run is
       void), and the fault escapes.
     - serious
     - The slip is made in ``layout/rld_pre.tcl`` as well: the PMOS gates
       drop to a track of on, joined to the NMOS gate's track, in the same
       change that gave the switch its layout key. LVS of the slipped copy
       matches.
     - fault_precharge_gate, now in ``signoff/rld_pre.toml`` and aimed at
       the switch's own row pre_step on the extracted switch (the slip keeps
       the PMOS on while the switch is off, and the pre bench's isolation
       check sees the line follow vin, in seconds); it
       was first caught by function_tt (frame at tt: the line followed vin to
       1.6 V while off), which cost about 330 s of CI.
   * - E3
     - The stock flow's routed sequencer (91 cells: port buffers, clock
       buffers and hold delay cells) leaks more in IDLE than the synthesised
       netlist that the benches simulated; swapped in before the clock
       stops, power-down at ff_hot would pass the 1 uA limit.
     - serious
     - The benches simulate the flow's routed netlist, which has no port
       buffer, no delay cell and a tree of sg13g2_buf_1 on the gated clock
       alone, and the clock stops in IDLE. The seq_flow bench compares its
       own routed netlist with the one simulated.
     - Rows seq_netlist (0 changes), seq_route, seq_setup and seq_hold;
       ``make seq_idle`` (0.692 uA at ff, 85 C, VDDL 1.32 V, clock running
       or held low, against 0.828 and 1.020 uA before), and the pd row
       (0.712 uA at ff_hot, 0.592 uA at VDDL 1.08 V; CI run of 3912249).
   * - E4
     - "In IDLE every flop's D equals its Q except the first en stage" is
       false: a mode change while asleep, or one or two edges after en
       falls, leaves mode_meta, mode_sync or fast unequal, and a runt at the
       clock's start can reach them.
     - minor
     - The rule reads: D equals Q except en_meta, mode_meta, mode_sync and
       fast, none of which acts before en_sync rises. The clock-stop latch
       also opens on the not-idle state, so that a short en pulse cannot
       stop the clock with en_meta set.
     - seq_bench: edges at every flop's clock pin and D against Q while
       asleep, on the RTL and the routed netlist; cases with mode changed
       while asleep and one and two edges after en falls, and en rising at
       nine phases of clk.
   * - E5
     - Enabling the VDDH detector from bias_en deadlocks: bias_en needs
       PARK, and PARK needs vddh_ok.
     - minor
     - The detector is enabled from en alone (its port en), and the
       sequencer takes vddh_ok only to end BIAS and to stay past it.
     - seq_bench cases with vddh_ok low as en rises (the wait in BIAS, both
       modes); the detector's bench, which enables it from power-down at the
       corner's level and at 2.55 V. The powerorder bench, where en is up
       5 us before VDDH reaches 2.97 V, waits for the detector to join the
       driver.
   * - E6
     - The locked corners pair ss only with VDDL 1.08 V and ff only with
       1.32 V, while the detector's thresholds must hold over 1.08 to 1.32 V
       at every corner, and mismatch moves them.
     - minor
     - The threshold rows run at = {vddl = [1.08, 1.32]}, and two more rows
       run 20 mismatch samples at each of the four corners.
     - Rows rise_threshold, fall_threshold, rise_threshold_mismatch and
       fall_threshold_mismatch of ``signoff/rld_vddh_detect.toml`` (80
       samples: rising at most 2.87 V, falling at least 2.50 V, extracted).
   * - E7
     - The shifter's bench instantiates the VDDL detector and the precharge
       switch; a shifter configuration that lists only rld_ls leaves them
       undefined and its row's run void.
     - minor
     - ``signoff/rld_ls.toml`` lists rld_ls, rld_vddl_detect and rld_pre,
       each with its layout, so its bench runs all three extracted.
     - Rows ls_delay and ls_split_supply of ``signoff/rld_ls.toml``.
   * - E8
     - The CI budget counted six configurations where the step gives seven.
     - minor
     - CI's time is measured on a clean clone with every configuration, and
       each configuration's time is given.
     - CI time in the design notes, with each of the seven configurations'
       times.
