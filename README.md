# Read-DFE lane: the read side of one DRAM data slice on IHP SG13G2

Product IP: the read side of one DQ bit of a DRAM data slice, a half-rate 2 Gb/s receiver in the style of a
DDR5 read path, on IHP SG13G2 1.2 V CMOS, at transistor level in hand-written ngspice SPICE. Its equaliser
is a current-domain decision-feedback equaliser: a source-degenerated NMOS transconductor turns the pad
voltage against VREF into a differential current; a binary cascoded current-steering DAC, driven by
low-swing positive-feedback switch drivers, subtracts the second tap at the summing nodes; the first tap is
loop-unrolled on four StrongARM slicers, two per half-rate phase, offset by +h1 and -h1 through the same kind
of DAC, and a mux picks on the previous decision. Around it: the 40 ohm rppd termination, an offset trim DAC
per slicer, the DQS receiver and switched-load delay into the half-rate clocks, a 2:8 deserialiser, and the
two-segment pseudo-open-drain write driver held in high impedance during reads.

The byte-lane SystemVerilog logic, the NumPy statistical-eye model, the block benches of the other rows
and the layout are not built yet: `signoff/pending` lists them, and every row not met.

## Block diagram

```
 bench: DRAM model          bench: channel ladder        IP: dq_bit (circuits/dq_bit.spice)
 34 ohm POD, 60 ps edges -- pkg 25 mm, board 90 mm, -- PAD(200 fF) -+- odt40 (40 ohm rppd to VDDQ, on)
 PRBS7 on DQ (seeded PWL),   via stub 3 mm, connector,    |          +- pod_wdrv (high impedance)
 two aggressors, DQS         2 x 15 mm, 1 pF, idle        |          +- gm_deg(pad, VREF) ==I==> dfe_core summing nodes <== tap_dac h2 (sign d[n-2])
 forwarded edge-aligned      rank at 240 ohm              |                                     4 StrongARM: +h1/-h1 even, +h1/-h1 odd
 VREF = f(6-bit code)        (coupled RLGC, skin and      |                                     <== tap_dac h1 x4, trim_dac x4
                              dielectric branches)        |          unroll_mux --de,do--> deser28 --8 bits, wclk 250 MHz--> (logic: not built)
 DQS_t/DQS_c ---- own copy of the route ------------- 2 PADs, odt40 x2 -> dqs_rx -> dqs_dly(6-bit code) -> clke, clko   (circuits/dqs_path.spice)
                                                           bias_gen: one 20 uA reference in, every block's bias out
```

Leaf blocks are one `.subckt` a file in `circuits/` (ports, widths, polarities and timing in
`docs/blocks.md`); each header gives its topology, the reason for each size and its bench figures.

## Results

<!-- results table: filled from the runs named in each row -->

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, installed on this kind of machine
(`signoff help`). Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which is the list of what is not met yet. The configuration is
`signoff/lane.toml`, which includes the locked `signoff/lane.limits.toml` (the specification's corners and
rows) and names every leaf block as a cell with its schematic, and the bench `lane` (`benches/lane.tcl`).

Until the logic exists, the lane's tap codes come from a pulse-response run of the lane's own front end at
the same corner, and the strobe delay code from its own strobe-table run; the four trims stay at code 0.
The specification's row `prbs_errors` asks for the codes that the logic found; that row stays pending.

## Use

Set-up on a fresh machine of this kind (ngspice 45, the kit under `$PDK_ROOT` and `signoff` come with it):

    git clone <this repository> lane && cd lane
    bash .ci/setup --plots

The lane at the typical corner (one bench, one corner, about 25 CPU minutes):

    make lane CORNER=typ_1p20V_25C

The tests, as CI runs them (the own tests, then `signoff run` whole on each `signoff/*.toml`):

    make test

`make` alone lists every target. `.ci/run` is what CI runs: it installs what it uses, runs `make test` and
prints `signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| `circuits/` | the leaf blocks, one `.subckt` a file, and the two levels above (`dq_bit`, `dqs_path`) |
| `channel/` | the route's per-unit-length values (`rlgc.tcl`), its generator and the generated ladders |
| `benches/` | the lane bench (`lane.tcl`), the DRAM model, the channel's `.ac` bench; `blocks/` the block benches used while designing |
| `scripts/` | running ngspice, the lane's measurements, the PRBS source, plots |
| `tests/` | the own tests of the measurement code, the PRBS source, the channel loss and the lane's failure paths |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/` | the project's copy of the block page with its choices, design notes, images |
| `dev/` | the behavioural stand-ins used to bring the lane up (development only, never a signoff cell) |
