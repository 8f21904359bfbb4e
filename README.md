# Reset-voltage line driver on IHP SG13G2

This IP drives the reset line of a global-shutter image sensor's pixel array. It is a
unity-gain buffer on the 3.3 V domain that copies a reset level between 0.8 V and 1.6 V onto
a 10 pF line. A 0.8 V step settles to within 1 mV in 400 ns in fast mode, or in 2.5 us in
low-power mode. Between frames the driver is powered down, and a wake-up sequencer on the
1.2 V domain, clocked at 20 MHz, brings it back within 1.5 us: it enables the bias, parks
the output stage while the line is precharged to the input, releases the precharge and
raises ready once the line has settled. The amplifier is a two-stage Miller design whose
nulling resistor is a triode MOS driven from a replica of the second stage, so that its
resistance follows 1/gm5 in both modes and at every corner.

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
```

## Results

Every figure below comes from the whole sign-off, `signoff run signoff/rld.toml`, as CI ran it
(`bash .ci/run` on a fresh clone of the commit that added these benches). All are from
transistor-level schematic netlists with estimated wire loads; no layout has been drawn yet.
"tt" is the typical corner (VDDH 3.3 V, VDDL 1.2 V, 27 C); the worst figure is taken over
tt, ss_cold (2.97 V, 1.08 V, -40 C), ss_hot (2.97 V, 1.08 V, 85 C) and ff_hot (3.63 V,
1.32 V, 85 C), or over the corners that a row names. The verdict of that run was
`SIGNOFF OPEN`: every row that is built was met, and the rows still to be built are on the
pending list.

| Row | Bench | Limit | tt | Worst, corner | Status |
|---|---|---|---|---|---|
| settle_fast_rise: fast 0.8 to 1.6 V step to 1 mV | settle_fast | at most 400 ns | 110.1 ns | 130.8 ns, ss_hot | met |
| settle_fast_fall: fast 1.6 to 0.8 V step to 1 mV | settle_fast | at most 400 ns | 103.4 ns | 122.8 ns, ss_hot | met |
| settle_lp_rise: low-power 0.8 to 1.6 V step to 1 mV | settle_lp | at most 2500 ns | 690.3 ns | 799.8 ns, ss_hot | met |
| settle_lp_fall: low-power 1.6 to 0.8 V step to 1 mV | settle_lp | at most 2500 ns | 537.1 ns | 653.6 ns, ss_hot | met |
| pm_fast: phase margin, fast, 10 pF | loop | at least 55 deg | 66.4 deg | 64.2 deg, ff_hot | met |
| pm_lp: phase margin, low-power, 10 pF | loop | at least 55 deg | 69.4 deg | 67.3 deg, ff_hot | met |
| wake: en to vout within 1 mV, fast | wake | at most 1500 ns | 598.5 ns | 618.3 ns, ss_hot | met |
| offset: mean +/- 3 sigma, 40 samples | offset | within +/- 15 mV | -5.5 to +6.6 mV | tt only | met |
| power_fast: both supplies, fast | power | at most 1.7 mW | 1.146 mW | tt only | met |
| pd_current: both supplies, powered down | pd | at most 1 uA | | 0.828 uA, ff_hot only | met |
| function_tt: frame checkpoints failed | frame | 0 | 0 | tt only | met |
| function: frame checkpoints failed | frame | 0 | 0 | 0 at every corner | met |
| gain_fast (stretch): open-loop gain, fast | loop | at least 70 dB | 80.3 dB | 79.7 dB, ff_hot | met |
| gain_lp (stretch): open-loop gain, low-power | loop | at least 70 dB | 83.3 dB | 83.1 dB, ff_hot | met |
| psrr_fast (stretch): VDDH rejection at 100 kHz | psrr | at least 40 dB | 98.8 dB | 94.4 dB, ss_hot | met |
| model_settle: model against transistors | model | at most 15 % | | | not built, pending |
| seq_bench, seq_reset, seq_route, seq_setup, seq_hold | seq_tb, seq_reset, seq_flow | | | | not built, pending |
| rz_gm5_fast (own row): Rz times gm5, fast | loop | 0.8 to 1.25 | 1.048 | 1.096, ss_cold | met |
| rz_gm5_lp (own row): Rz times gm5, low-power | loop | 0.8 to 1.25 | 1.034 | 1.129, ss_cold | met |
| ls_delay (own row): level shifter, either edge | ls | at most 50 ns | 6.66 ns | 9.96 ns, ss_hot | met |
| ls_split_supply (own row): VDDH 3.63 V, VDDL 1.08 V | ls | at most 50 ns | | 5.46 ns, ss_cold only | met |
| pd_low_vddl (own row): power-down, VDDL 1.08 V | pd | at most 1 uA | | 0.687 uA, ff_hot only | met |
| powerup_current (own row): VDDH current, VDDL absent | powerup | at most 1 uA | 0.025 uA | 0.035 uA, ff_hot | met |

The sign-off took about 70 minutes on 8 cores. Most of it is the frame bench at ss_cold:
the sequencer runs as the kit's transistor netlists, at a 0.2 ns step.

## Set-up

On a machine with the tools below, these two commands do everything:

```
make            # the main job: the whole circuit at typical, printing its results table
bash .ci/run    # the tests: builds from source, runs the measurement tests and the whole sign-off
```

`make test` runs the same as `.ci/run` without its install step.

The project needs:

- `signoff`, the sign-off command. It judges every row of `signoff/rld.toml` over the corners
  and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF
  OPEN` means that everything that failed is on the pending list, `signoff/pending`.
- ngspice 45, xschem, Yosys (with read_slang) and Python 3.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

## Using the driver

The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, every figure with
the run that made it, the wake-up sequence, mode changes, power-down and the power-up order.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: rld_amp, rld_bias, rld_ls, rld_pre, rld_vddl_detect |
| `rtl/rld_seq.sv` | the sequencer, synthesised by `flow/synth_seq.sh` onto the kit's standard cells |
| `spice/rld_top.spice` | the IP's top level, with its estimated wire loads |
| `benches/` | ngspice decks, one per bench of `signoff/rld.toml` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | tests of the benches' own measurements, with their stand-in circuits |
| `doc/` | datasheet, design review table, design notes |
