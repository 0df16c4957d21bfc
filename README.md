<!-- ---------------------------------------------------------------------- -->
<!-- README.md   pewter-quad 2.4 GHz power amplifier macro                   -->
<!-- ---------------------------------------------------------------------- -->

# pewter-quad

pewter-quad is a 2.4 GHz class-AB power amplifier hard macro for a wireless
microcontroller on IHP SG13G2. It delivers at least 12 dBm into 50 ohm at
the worst corner from a 1.08 to 1.32 V supply, and wakes from power-down to
a settled burst within 300 ns. A pseudo-differential sg13_lv driver feeds
four pseudo-differential sg13_hv output unit amplifiers through a lumped
interstage transformer, and a lumped 4-way transformer combiner (two series
pairs in parallel, k 0.75, winding Q 12) sums them into one single-ended
output. Every unit amplifier, the driver included, has an inductive
degeneration coil of Q 10 at each source, which trades some MSG for a
higher Edwards mu in both differential and common mode. A SystemVerilog
sequencer on a 32 MHz clock steps bias, driver and output stage on in
order.

```
 RFIP/RFIN ─ input match ─ pq_drv ═ pq_split ═ pq_core (4 × pq_ua) ═ pq_comb ─ RFOUT 50 Ω
  100 Ω diff               │ 2 coils   │ tap VD_DRV   │ 8 coils        │ taps VDD
                           │           │ taps VG_OUT
                           └─ VG_DRV ─ pq_bias ─ pq_vreg (0.75 V)
 IREF 50 µA ─────────────────────────────┘ ▲ BIAS_EN DRV_EN PA_EN FAST
 CLK 32 MHz, RST_N, EN ────────────── pq_seq (SystemVerilog) ── READY
```

## Results

The figures below come from `signoff run signoff/pewter_quad.toml` in the
CI run of 2026-12-21 (`.ci/run` on a clean clone), at the four corners
named below the table. Every figure is from the schematic view, with
every analog block as transistors. The specification sets Psat, PAE, gain
and the output units' mu on the extracted core, which is not drawn yet, so
those rows are judged on its schematic until then (`signoff/pending`).

| Figure | Limit | typ | slow | cold | fast | View |
|---|---|---|---|---|---|---|
| Psat at 2.44 GHz (dBm) | at least 12 | 15.42 | 13.11 | 14.99 | 16.95 | schematic |
| PAE at Psat (%) | at least 20 | 31.3 | 24.2 | 31.1 | 35.6 | schematic |
| Small-signal gain, 2.40 to 2.4835 GHz (dB) | at least 18 | 21.36 | 19.35 | 20.79 | 22.65 | schematic |
| Supply current at Psat (mA) | at most 145 at typ | 90.0 | | | | schematic |
| Stress margin, whole psat run (V) | at least 0 | 0.120 | 0.118 | 0.080 | 0.055 | schematic |
| Edwards mu, driver, differential | at least 1.05 | 1.066 | 1.066 | 1.066 | 1.065 | schematic |
| Edwards mu, driver, common mode | at least 1.05 | 1.065 | 1.064 | 1.064 | 1.067 | schematic |
| Edwards mu, output units, differential | at least 1.05 | 1.105 | 1.105 | 1.107 | 1.107 | schematic |
| Edwards mu, output units, common mode | at least 1.05 | 1.114 | 1.119 | 1.113 | 1.108 | schematic |
| Regulator phase margin (deg) | at least 45 | 81.1 | 86.1 | 86.0 | 76.7 | schematic |
| EN edge to envelope within 0.5 dB (ns) | at most 300 | 132.1 | 134.6 | 134.2 | 130.5 | schematic, pq_seq in d_cosim |
| Pout after wake-up (dBm) | at least 12 | 15.43 | 13.13 | 14.99 | 16.95 | schematic, pq_seq in d_cosim |
| Power-down current, 1.32 V and 85 C (uA) | at most 10 | | | | 2.14 | schematic, without pq_seq's idle current |

The corners are typ (tt, 1.20 V, 27 C), slow (ss and wcs passives, 1.08 V,
85 C), cold (ss and wcs, 1.08 V, -40 C) and fast (ff and bcs, 1.32 V,
-40 C). Over eight fixed-seed mismatch samples at typ, Psat lies between
15.33 and 15.52 dBm. The stretch goal is met at typ (15.42 dBm at 31.3 %).
The model's agreement, the sequencer's bench and its flow are not built
yet and stand in `signoff/pending`, which CI prints after the sign-off.

## Use

The project needs the machine's ngspice (with Icarus Verilog's libvvp for
d_cosim), xschem, Icarus Verilog, Tcl with tcllib, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off.

Set up and run the main job (the input-power sweep at 2.44 GHz):

    make build && make pout VDD=1.08

Run the tests and the sign-off (what CI runs through `.ci/run`):

    make test

Other runs: `make mu CORNER=slow` (S-parameters from 0.5 to 10 GHz and
the mu and MSG table), `make wake TEMP=-40` (enable edge to settled
envelope with the sequencer in d_cosim), `make layout` (Magic draws the
output-stage core, which is then checked for DRC and LVS, extracted, and
plotted in doc/pq_core_layout.png). `make model` is not built yet and stops
with an error.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaves (pq_bias, pq_vreg, pq_drv, pq_ua, pq_core) and SPICE levels (pq_coil, pq_split, pq_comb, pq_out, pq_top) |
| rtl/ | pq_seq, the wake-up sequencer |
| bench/ | ngspice benches for the sign-off rows and the user runs |
| layout/ | the Magic script of the output-stage core and its plot |
| tools/ | measurement code in Tcl: Touchstone, mixed modes, Edwards mu, envelope, stress, passivity, ring-down, the folding of the extracted core |
| tests/ | tcltest cases; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design failure notes |
