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

RESULTS_TABLE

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
envelope with the sequencer in d_cosim). `make layout` and `make model` are
not built yet and stop with an error.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaves (pq_bias, pq_vreg, pq_drv, pq_ua, pq_core) and SPICE levels (pq_coil, pq_split, pq_comb, pq_out, pq_top) |
| rtl/ | pq_seq, the wake-up sequencer |
| bench/ | ngspice benches for the sign-off rows and the user runs |
| tools/ | measurement code in Tcl: Touchstone, mixed modes, Edwards mu, envelope, stress, passivity |
| tests/ | tcltest cases; own inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design failure notes |
