# Reset-voltage line driver on IHP SG13G2

This IP drives the reset line of a global-shutter image sensor's pixel array. It is a
unity-gain buffer on the 3.3 V domain that copies a reset level between 0.8 V and 1.6 V onto
a 10 pF line. A 0.8 V step settles to within 1 mV in 400 ns in fast mode, or in 2.5 us in
low-power mode. Between frames the driver is powered down, and a wake-up sequencer on the
1.2 V domain, clocked at 20 MHz, brings it back within 1.5 us: it parks the amplifier behind
its output switch, enables the bias while the amplifier settles on its own output stage,
precharges the line to the input, then connects the amplifier to the line and raises ready
once the line has settled. The amplifier is a two-stage Miller design whose
nulling resistor is a triode MOS driven from a replica of the second stage, so that its
resistance follows 1/gm5 in both modes and at every corner. A VDDH-good detector, enabled by
en, is drawn and signed off on its own; it is not yet in the driver, because it starts too
slowly for the wake-up, so bring VDDH up before en.

```
   VDDL domain (1.2 V)            |             VDDH domain (3.3 V)
                                  |
            +-----------+ bias_en |  +--------+ en_h, en_hb    +----------+  vbp   +------------------+
  clk ----->|           |----------->| rld_ls |--------------->|          |------->|                  |
  rst_n --->|  rld_seq  | fast    |  +--------+ fast_h, fast_hb| rld_bias |        |     rld_amp      |
  en ------>|           |----------->| rld_ls |--------------->|  mirror  |        |  two stages, Cc, |
  mode ---->| kit std   | park    |  +--------+ park_h          |   bank   |        |  replica-driven  |
  ready <---| cells,    |----------->| rld_ls |------------------------------------>|  nulling device  |
            | clock     | pre     |  +--------+ pre_h, pre_hb  +----^-----+  en_hb |  (pd, park)      |
            | gated     |----------->| rld_ls |-----+                |   ------------>|                  |
            +-----------+         |  +---^----+     |               iref            +--+------------+--+
                                  |      | absent   |                                inp|        out |
                                  |  rld_vddl_detect|                                   |            |
  vin ------------------------------------------+---|-----------------------------------+            |
                                  |             |  +v--------+                                      |
                                  |             +--| rld_pre |--------------------------------------+--> vout
                                  |                +---------+ transmission gate, closed while pre      10 pF

  vddh_ok (to rld_seq) <-- en for now; rld_vddh_detect (a bandgap of npn13G2 on a divider of VDDH,
  enabled by en) is drawn and signed off on its own, and joins once it starts faster
```

## Results

Every figure below comes from the whole sign-off as CI runs it: `bash .ci/run` on a fresh
clone of commit 50b42c4 (a run on 3912249, whose circuits and benches are the same, gave the
same figures), which ran
`signoff run` on each of the seven configurations in `signoff/`: `rld.toml` (the whole
driver), `rld_amp.toml` (the amplifier core) and one for each other drawn leaf,
`rld_bias.toml`, `rld_ls.toml`, `rld_pre.toml`, `rld_vddl_detect.toml` and
`rld_vddh_detect.toml`. Every analog leaf is drawn, and every bench simulates the leaves it
holds as their extracted layouts ("extracted" below; the sign-off's own table labels the
whole-circuit rows "on the schematic", while its run folders' netlists read "extracted by
Magic" for every leaf). The frame, settling, wake and powerorder benches run the sequencer as
the stock flow's routed netlist in ngspice's co-simulation; pd, power and powerup run that
netlist as the kit's transistor netlists. "tt" is the typical corner (VDDH 3.3 V, VDDL 1.2 V,
27 C); the worst figure is taken over tt, ss_cold (2.97 V, 1.08 V, -40 C), ss_hot (2.97 V,
1.08 V, 85 C) and ff_hot (3.63 V, 1.32 V, 85 C), or over the corners that a row names. The
model's rows compare the real-number model with the transistors, and the sequencer's rows come
from logic simulation of the RTL and the routed netlist and from the stock flow's routed
layout. The verdicts were `SIGNOFF PASS` for six configurations and `SIGNOFF OPEN` for
`rld.toml`, whose one open row, powerorder, stands in `signoff/pending`: the VDDH-good
detector is drawn and signed off on its own, but it starts too slowly for the wake-up
(ready 1.67 us after en at ss_cold with it in the driver), so it is not yet in the driver and
the sequencer's vddh_ok takes en.

| Row | Bench | Limit | tt | Worst, corner | Source | Status |
|---|---|---|---|---|---|---|
| settle_fast_rise: fast 0.8 to 1.6 V step to 1 mV | settle_fast | at most 400 ns | 137.0 ns | 153.8 ns, ss_hot | extracted | met |
| settle_fast_fall: fast 1.6 to 0.8 V step to 1 mV | settle_fast | at most 400 ns | 106.6 ns | 125.9 ns, ss_hot | extracted | met |
| settle_lp_rise: low-power 0.8 to 1.6 V step to 1 mV | settle_lp | at most 2500 ns | 722.5 ns | 833.1 ns, ss_hot | extracted | met |
| settle_lp_fall: low-power 1.6 to 0.8 V step to 1 mV | settle_lp | at most 2500 ns | 635.9 ns | 672.6 ns, ss_hot | extracted | met |
| pm_fast: phase margin, fast, 10 pF | loop | at least 55 deg | 63.7 deg | 61.4 deg, ff_hot | extracted | met |
| pm_lp: phase margin, low-power, 10 pF | loop | at least 55 deg | 67.9 deg | 65.7 deg, ff_hot | extracted | met |
| pm_fast of the core alone, bias from the bench (rld_amp.toml) | core | at least 55 deg | 63.2 deg | 60.9 deg, ff_hot | extracted | met |
| wake: en to vout within 1 mV, fast | wake | at most 1500 ns | 611.9 ns | 617.1 ns, ff_hot | extracted | met |
| offset: mean +/- 3 sigma, 40 samples | offset | within +/- 15 mV | -5.1 to +7.0 mV | tt only | extracted | met |
| power_fast: both supplies, fast | power | at most 1.7 mW | 1.170 mW | tt only | extracted | met |
| pd_current: both supplies, powered down (goal 0.6 uA) | pd | at most 1 uA | | 0.712 uA, ff_hot only | extracted | met |
| function_tt: frame checkpoints failed | frame | 0 | 0 | tt only | extracted | met |
| function: frame checkpoints failed | frame | 0 | 0 | 0 at every corner | extracted | met |
| gain_fast (stretch): open-loop gain, fast | loop | at least 70 dB | 80.3 dB | 79.8 dB, ff_hot | extracted | met |
| gain_lp (stretch): open-loop gain, low-power | loop | at least 70 dB | 83.4 dB | 83.2 dB, ff_hot | extracted | met |
| psrr_fast (stretch): VDDH rejection at 100 kHz | psrr | at least 40 dB | 106.4 dB | 100.4 dB, ss_hot | extracted | met |
| model_settle: model's fast settling time against the transistors', worse edge | model | at most 15 % | 1.4 % | 1.9 %, ss_hot | model against extracted | met |
| seq_bench: sequencer bench failures, RTL and netlist with the model | seq_tb | 0 | 0 | no corners | logic | met |
| seq_reset: outputs unknown after reset, netlist | seq_reset | 0 | 0 | no corners | logic | met |
| seq_route: routing violations, stock flow | seq_flow | 0 | 0 | no corners | routed layout | met |
| seq_setup: worst setup slack, slow and fast, 5% derate | seq_flow | at least 0 ns | 8.81 ns | no corners | routed layout | met |
| seq_hold: worst hold slack, slow and fast, 5% derate | seq_flow | at least 0 ns | 0.081 ns | no corners | routed layout | met |
| seq_netlist (own row): routed sequencer against the netlist the benches simulate | seq_flow | 0 changes | 0 | no corners | routed netlist | met |
| model_pm_fast (own row): fitted model's phase margin, fast | model | at least 55 deg | 62.5 deg | 60.4 deg, ff_hot | model fitted to extracted | met |
| model_pm_lp (own row): fitted model's phase margin, low-power | model | at least 55 deg | 67.2 deg | 65.1 deg, ff_hot | model fitted to extracted | met |
| rz_gm5_fast (own row): Rz times gm5, fast | loop | 0.8 to 1.25 | 1.010 | 1.049, ss_cold | extracted | met |
| rz_gm5_lp (own row): Rz times gm5, low-power | loop | 0.8 to 1.25 | 0.995 | 0.930, ff_hot | extracted | met |
| rz_gm5_fast_mismatch (own row): 20 mismatch samples | loop | 0.8 to 1.25 | 0.979 to 1.031 | tt only | extracted | met |
| rz_gm5_lp_mismatch (own row): 20 mismatch samples | loop | 0.8 to 1.25 | 0.923 to 1.082 | tt only | extracted | met |
| wake_hold (own row): line movement from en to PRE | wake | at most 20 mV | 7.02 mV | 7.28 mV, ff_hot | extracted | met |
| wake_precharge (own row): line against vin as PRE ends | wake | at most 5 mV | 0.006 mV | 0.023 mV, ss_hot | extracted | met |
| pd_low_vddl (own row): power-down, VDDL 1.08 V | pd | at most 1 uA | | 0.592 uA, ff_hot only | extracted | met |
| powerup_current (own row): VDDH current, VDDL absent | powerup | at most 1 uA | 0.026 uA | 0.036 uA, ff_hot | extracted | met |
| powerorder (own row): VDDH up last at fixed levels, then dropped from READY | powerorder | 0 failures | | not measured: vddh_ok takes en | extracted leaves, no VDDH detector | pending |
| bias_error (own row, rld_bias.toml): worst load current against its design value | bias | at most 10 % | 4.6 % | 5.7 %, ff_hot | extracted | met |
| bias_off_current (own row, rld_bias.toml): bank and loads, disabled | bias | at most 10 nA | 0.003 nA | 0.48 nA, ff_hot | extracted | met |
| ls_delay (own row, rld_ls.toml): level shifter, either edge | ls | at most 50 ns | 9.22 ns | 13.96 ns, ss_hot | extracted | met |
| ls_split_supply (own row, rld_ls.toml): VDDH 3.63 V, VDDL 1.08 V | ls | at most 50 ns | | 7.60 ns, ss_cold only | extracted | met |
| pre_ron (own row, rld_pre.toml): highest on-resistance, vin 0.8 to 1.6 V | pre | at most 300 ohm | 131 ohm | 253 ohm, ss_hot | extracted | met |
| pre_step (own row, rld_pre.toml): step on the line as the switch opens | pre | at most 10 mV | 5.86 mV | 7.51 mV, ff_hot | extracted | met |
| detect_current (own row, rld_vddl_detect.toml): VDDH current, VDDL 1.08 and 1.32 V | vddl_detect | at most 100 nA | 48.2 nA | 63.2 nA, ff_hot, VDDL 1.08 V | extracted | met |
| absent_high (own row, rld_vddl_detect.toml): absent with VDDL absent | vddl_detect | at least 1.1 V | 2.46 V | 2.28 V, ss_hot | extracted | met |
| rise_threshold (own row, rld_vddh_detect.toml): VDDH where vddh_ok rises, VDDL 1.08 and 1.32 V | vddh_detect | at most 2.97 V | 2.761, 2.779 V | 2.819 V, ff_hot, VDDL 1.32 V | extracted | met |
| fall_threshold (own row, rld_vddh_detect.toml): VDDH where vddh_ok falls, VDDL 1.08 and 1.32 V | vddh_detect | at least 2.45 V | 2.612, 2.636 V | 2.582 V, ss_cold, VDDL 1.08 V | extracted | met |
| rise_threshold_mismatch (own row, rld_vddh_detect.toml): 10 samples at each corner | vddh_detect | at most 2.97 V | 2.708 to 2.800 V | 2.849 V, ff_hot | extracted | met |
| fall_threshold_mismatch (own row, rld_vddh_detect.toml): 10 samples at each corner | vddh_detect | at least 2.45 V | 2.564 to 2.649 V | 2.525 V, ss_cold | extracted | met |
| enabled_current (own row, rld_vddh_detect.toml): both supplies, enabled | vddh_detect | at most 5 uA | 2.04 uA | 3.79 uA, ff_hot | extracted | met |
| off_current (own row, rld_vddh_detect.toml): both supplies, power-down | vddh_detect | at most 20 nA | 0.49 nA | 7.36 nA, ff_hot | extracted | met |
| off_tail (own row, rld_vddh_detect.toml): both supplies, 0.3 us after en falls | vddh_detect | at most 20 nA | 0.59 nA | 7.14 nA, ff_hot | extracted | met |
| start_glitch (own row, rld_vddh_detect.toml): vddh_ok when enabled at VDDH 2.55 V | vddh_detect | at most 0.1 V | 0.5 mV | 0.7 mV, ss_cold | extracted | met |
| start_time (own row, rld_vddh_detect.toml): en to vddh_ok | vddh_detect | at most 1200 ns | 537 ns | 1033 ns, ss_cold | extracted | met |

Every drawn leaf passed DRC (the kit's KLayout deck) and LVS, and the project's own check of
LU.b and the wide-metal spacing rules found no violation on any of them:

| Cell | Size | Area | Farthest N+ point from a tie |
|---|---|---|---|
| rld_amp | 231.8 x 52.6 um | 12,186 um2 | 7.85 um |
| rld_bias | 120.8 x 21.5 um | 2,597 um2 | 2.60 um |
| rld_ls (placed four times) | 19.1 x 12.3 um | 235 um2 | 3.30 um |
| rld_pre | 9.5 x 24.2 um | 231 um2 | 2.21 um |
| rld_vddl_detect | 261.9 x 17.1 um | 4,478 um2 | 1.00 um |
| rld_vddh_detect | 152.7 x 77.2 um | 11,795 um2 | 5.99 um |

The planted faults were each caught: the precharge gate slip (in the switch's schematic and
layout script) by the switch's own pre_step row, the nulling-gate slip by the core's pm_fast
and, planted once more, by the model's fitted margin, the crossed pair straps by LVS, and ready
raised in SETTLE's first cycle by the sequencer's bench. The VDDH detector's slip
(`tests/faults/vddh_ok.patch`, in both views) is not planted yet: it is aimed at the
powerorder row, which can see it only once the detector is in the driver.

The model agrees with the transistors' fast-mode settling within 1.9% at every corner (1.2 to
1.9%, worst of the two edges), and within 2.2% in low-power mode. Longer records on the model
(`make model_records`: 72 steps between every pair of input levels in each mode, and 200 frames
with level steps and mode changes) found no miss at any corner.

CI took 21.1 minutes on 8 cores on the clone of 50b42c4 (`bash .ci/run`, empty HOME, alone on
the machine; 23.7 minutes on 3912249): build, rule check and the measurement tests (run side by
side) about 2.5 minutes, `signoff/rld.toml` 18.5 minutes (1,107 s), and beside it the leaves'
configurations one after another: `rld_vddh_detect.toml` 186 s and each other leaf's 9 to 18
seconds. On another host with 8 cores (Intel Xeon at 2.0 GHz) the same circuits and benches
(CI run of 48d7ae5) took 47.9 minutes, over the 30-minute aim: `signoff/rld.toml` 40.9 minutes
(2,454 s); each configuration there took 1.6 to 2.3 times as long. The crossing runs
(`make crossings`, outside CI) are in the design notes (`doc/design_notes.rst`), with each
bench's CPU time per corner.

## Set-up

On a machine with the tools below, these two commands do everything:

```
make            # the main job: the whole circuit at typical, printing its results table
bash .ci/run    # the tests: builds from source, runs the measurement tests and the whole sign-off
```

`make test` runs the same as `.ci/run` without its install step.

The project needs:

- `signoff`, the sign-off command. It judges every row of `signoff/rld.toml` (the whole driver,
  kind models) and of each drawn leaf's configuration (`signoff/rld_amp.toml`,
  `rld_bias.toml`, `rld_ls.toml`, `rld_pre.toml`, `rld_vddl_detect.toml`,
  `rld_vddh_detect.toml`, kind analog: DRC, LVS and the extracted leaf) over the corners and
  mismatch. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
  pending list, `signoff/pending`.
- ngspice 45 (with its d_cosim code model for Icarus), xschem, Magic, Yosys (with read_slang),
  Icarus Verilog, Verilator 5, Python 3 with KLayout's Python module, and OpenROAD with the
  stock OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

## Using the driver

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, every figure with
the run that made it, the wake-up sequence, mode changes, power-down, the power-up order, and how
to use the real-number model (`model/rld_driver.sv` with a corner's file from `model/params/`)
in a chip's simulation.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: rld_amp, rld_bias, rld_ls, rld_pre, rld_vddl_detect, rld_vddh_detect |
| `layout/` | one Magic Tcl script for each drawn leaf (rld_amp, rld_bias, rld_ls, rld_pre, rld_vddl_detect, rld_vddh_detect) with the kit's device generators, the drawing procedures they share (`draw.tcl`), and `rhigh_marks.py`, which adds the implant layers that Magic leaves off rhigh |
| `layout/rule_check.py` | the project's own check of LU.b and the wide-metal spacing rules, run on every drawn leaf by `make rules` |
| `rtl/rld_seq.sv` | the sequencer, routed onto the kit's standard cells by the stock flow (`flow/seq_flow.sh`), whose netlist every bench simulates |
| `model/` | the real-number model (`rld_model.sv`), the driver for chip simulations (`rld_driver.sv`), its benches, and each corner's fitted parameters (`params/`, written by `make model_params`) |
| `flow/` | the stock-flow script with its configuration (`seq_flow.sh`, `seq_flow/`), the routed netlist's reader and comparison, the sequencer's transistor netlist writer, and the co-simulation top level's writer and wrapper |
| `spice/rld_top.spice` | the IP's top level, with the estimated wire loads between its blocks |
| `benches/` | ngspice decks, one per bench of the seven configurations |
| `signoff/` | the seven sign-off configurations, the locked limits (the macro's, `rld_top.limits.toml`, copied ahead of its configuration), the pending list, and the crossing corners (`signoff/crossings/`, outside CI) |
| `tests/` | tests of the benches' own measurements, the model, the rule check and the co-simulation top; the sequencer's bench (`seq_tb/`) and reset test (`seq_reset/`); stand-ins (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `scripts/` | the typical run, the crossings, the records on the model (`make model_records`), the sequencer's idle current (`make seq_idle`) and the test command |
| `doc/` | datasheet, design review table, design notes, plots and a picture of each drawn leaf |
