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

Every figure below is from transistor-level schematic netlists (no layout yet), at the typical
corner (tt, VDDH 3.3 V, VDDL 1.2 V, 27 C), from the run `make`, which calls
`signoff sim signoff/rld.toml BENCH --corner tt` for each bench. The whole sign-off over all
corners is `signoff run signoff/rld.toml`; its report is in `build/signoff/rld/`.

| Row | Bench | Limit | tt figure | Source |
|---|---|---|---|---|
TABLE

The figures at the other corners, and every row not met yet, are in the sign-off report and
in `signoff/pending`.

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

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| vddh | 3.3 V | supply | amplifier, bias, level shifters, precharge (2.97 to 3.63 V) |
| vddl | 1.2 V | supply | sequencer and level-shifter inputs (1.08 to 1.32 V) |
| vss | | ground | one ground for both domains |
| vin | VDDH | input | reset level, 0.8 to 1.6 V |
| vout | VDDH | output | the reset line, 10 pF |
| iref | VDDH | input | 10 uA bias current into the IP, from the chip's bias generator |
| clk | VDDL | input | 20 MHz sequencer clock |
| rst_n | VDDL | input | asynchronous reset of the sequencer, active low |
| en | VDDL | input | high wakes the driver, low powers it down |
| mode | VDDL | input | 1 fast, 0 low-power; a change while awake drops ready until the line settles |
| ready | VDDL | output | the line is within 1 mV of its final value |

Power-up: VDDH may come up before VDDL; while VDDL is absent the level shifters hold the
driver off and the precharge switch open. vin must not be driven above VDDH while VDDH is
ramping, because the precharge switch's PMOS body diode would then tie vin to VDDH.

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: rld_amp, rld_bias, rld_ls, rld_pre, rld_vddl_detect |
| `rtl/rld_seq.sv` | the sequencer, synthesised by `flow/synth_seq.sh` onto the kit's standard cells |
| `spice/rld_top.spice` | the IP's top level, with its estimated wire loads |
| `benches/` | ngspice decks, one per bench of `signoff/rld.toml` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | tests of the benches' own measurements, with their stand-in circuits |
| `doc/` | design review table, design notes |
