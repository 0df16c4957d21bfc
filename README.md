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
order. With HALF set, units 2 and 4 stay off, switched capacitors on the
combiner's primaries retune it so that units 1 and 3 drive the load alone,
and the driver's bias steps down, for a lower saturated output power at a
lower supply current.

```
 RFIP/RFIN ─ input match ─ pq_drv ═ pq_split ═ pq_core (4 × pq_ua) ═ pq_comb ─ RFOUT 50 Ω
  100 Ω diff               │ 2 coils   │ tap VD_DRV   │ 8 coils        │ taps VDD
                           │           │ taps VG_OUT (units 1 and 3)   │ 4 × pq_tsw
                           │           │ and VG_OFF (units 2 and 4)    │
                           └─ VG_DRV ─ pq_bias ─ pq_vreg (0.75 V)      │
                                         │└─ TUNE, TUNE_B ─────────────┘
 IREF 50 µA ─────────────────────────────┘ ▲ BIAS_EN DRV_EN PA_EN FAST HALF_EN
 CLK 32 MHz, RST_N, EN, HALF ──────── pq_seq (SystemVerilog) ── READY
```

## Results

The figures below come from `signoff run signoff/pewter_quad.toml` and
`signoff run signoff/pq_core.toml` in the CI run of commit 9b9e784 on
2026-12-22 (`.ci/run` on a clean clone, 56.1 minutes of wall time and 263.5
minutes of CPU, high because a second CI run shared the machine for its
first 35 minutes), at the four corners named below the table. The CI run of
commit d1ae805 on 2026-12-22, alone on the machine, printed the same worst,
least and greatest figures in its results table in 14.7 minutes of wall
time and 96.7 minutes of CPU. The core's
configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN, because two
rows miss their limits and only one of the four planted faults is caught.
Only SIGNOFF PASS is signed off. The
output-stage core is simulated from its drawn layout, extracted by Magic
and folded back into the schematic's instances with every extracted
capacitor (view "extracted core"), and every other analog block from its
schematic in transistors. The rows marked schematic core run the core's
schematic in place of its extraction.

| Figure | Limit | typ | slow | cold | fast | View |
|---|---|---|---|---|---|---|
| Psat at 2.44 GHz (dBm) | at least 12 | 14.69 | 13.19 | 14.57 | 15.87 | extracted core |
| PAE at Psat (%) | at least 20 | 27.6 | 25.0 | 30.3 | 29.2 | extracted core |
| Small-signal gain, 2.40 to 2.4835 GHz (dB) | at least 18 | 20.49 | 19.06 | 20.44 | 21.43 | extracted core |
| Supply current at Psat (mA) | at most 145 at typ | 86.0 |  |  |  | extracted core |
| Stress margin, whole psat run (V) | at least 0 | 0.181 | 0.179 | 0.159 | 0.105 | extracted core |
| Edwards mu, driver, differential | at least 1.05 | 1.065 | 1.065 | 1.065 | 1.065 | extracted core |
| Edwards mu, driver, common mode | at least 1.05 | 1.071 | 1.070 | 1.070 | 1.074 | extracted core |
| Edwards mu, output units, differential | at least 1.05 | 1.099 | 1.113 | 1.114 | 1.085 | extracted core |
| Edwards mu, output units, common mode | at least 1.05 | 1.138 | 1.137 | 1.137 | 1.139 | extracted core |
| Edwards mu, output units, differential | at least 1.05 | 1.153 | 1.154 | 1.154 | 1.153 | schematic core |
| Edwards mu, output units, common mode | at least 1.05 | 1.137 | 1.136 | 1.137 | 1.138 | schematic core |
| core_mu, output units in place, lowest mode | at least 1.05 | 1.099 | 1.113 | 1.114 | 1.085 | extracted core |
| Regulator phase margin (deg) | at least 45 | 81.3 | 87.9 | 86.6 | 76.0 | extracted core |
| EN edge to envelope within 0.5 dB (ns) | at most 300 | 195.6 | 223.9 | 207.5 | 162.8 | extracted core, pq_seq in d_cosim |
| Pout after wake-up (dBm) | at least 12 | 14.67 | 13.12 | 14.53 | 15.87 | extracted core, pq_seq in d_cosim |
| Power-down current, 1.32 V and 85 C (uA) | at most 10 |  |  |  | 7.05 | extracted core, pq_seq as routed kit cells |
| Model's Pout against the transistors' (dB) | at most 0.5 | 0.380 | 0.318 | 0.394 | 0.514, unmet | model against extracted core |
| Stress margin at Psat (V) | at least 0.1 (own row) | 0.181 | 0.179 | 0.159 | 0.105 | extracted core |
| H3 at Psat (dBc) | at most -35 (own row) | -42.3 | -41.9 | -36.9 | -47.7 | extracted core |
| Driver's tap, distance from 0.75 V (V) | at most 0.05 (own row) | 0.0014 | 0.0127 | 0.0066 | 0.0019 | extracted core |
| lv/hv skews, smallest stress margin (V) | at least 0 (own row) |  | 0.117 |  | 0.093 | extracted core |
| VSWR 3:1, four phases, smallest stress margin (V) | at least 0 (own row) |  |  |  | 0.057 | extracted core |
| Ring 40 to 50 ns after a kick, worst of four (dB) | at most -20 (own row) | -64.9 | -62.1 | -66.4 | -72.1 | extracted core |
| Half power: Psat at full drive (dBm) | at least 8 at typ, 6 at slow (own row) | 10.30 | 8.77 |  |  | extracted core |
| Half power: PAE at full drive (%) | at least 20 at typ (own row) | 16.8, unmet |  |  |  | extracted core |
| Half power, stretch: PAE at full drive (%) | at least 25 at typ (own row) | 16.8, unmet |  |  |  | extracted core |
| Half power: stress margin, whole psat run (V) | at least 0 at typ and fast (own row) | 0.0165 |  |  | 0.0335 | extracted core |
| Half power: Edwards mu, driver, differential | at least 1.05 (own row) | 1.065 | 1.065 | 1.065 | 1.065 | extracted core |
| Half power: Edwards mu, driver, common mode | at least 1.05 (own row) | 1.071 | 1.070 | 1.070 | 1.072 | extracted core |
| Half power: Edwards mu, units 1 and 3, differential | at least 1.05 (own row) | 1.092 | 1.119 | 1.111 | 1.074 | extracted core |
| Half power: Edwards mu, units 1 and 3, common mode | at least 1.05 (own row) | 1.138 | 1.137 | 1.138 | 1.140 | extracted core |
| Half power: ring 40 to 50 ns after a kick, worst of four (dB) | at most -20 at cold and fast (own row) |  |  | -105.3 | -120.3 | extracted core |
| Half power: EN edge to envelope within 0.5 dB (ns) | at most 300 at slow (own row) |  | 236.2 |  |  | extracted core, pq_seq in d_cosim |
| Half power: model's Pout against the transistors' (dB) | at most 0.5 at typ and slow (own row) | 0.338 | 0.368 |  |  | model against extracted core |

The corners are typ (tt, 1.20 V, 27 C), slow (ss and wcs passives, 1.08 V,
85 C), cold (ss and wcs, 1.08 V, -40 C) and fast (ff and bcs, 1.32 V,
-40 C). Over eight fixed-seed mismatch samples at typ, Psat lies between
14.67 and 14.77 dBm and the stress margin between 0.166 and 0.187 V. At the
lv/hv MOS skews of the slow and fast corners the tap stays within 12.8 mV
of 0.75 V. The model's Pout lies 0.514 dB from the transistors' at fast,
over the 0.5 dB limit, since the tuning switches were added
(doc/failures.rst, note 8.9). The stretch goal on Psat is met at typ, and
the one on PAE is not (27.6 % against 30 %), because the driver's drain
clamps conduct there and the tuning switches' damping and gate capacitors
cost 1.7 points. In the half-power mode the PAE row and its stretch
goal are unmet (16.8 % against 20 % and 25 % at typ), and every other
half-power row is met. Of the four planted faults, only the swapped
wake-up steps are caught (91 failures of the sequencer's testbench). With
the output units' sources tied to VSS the mu rows still hold (1.081 dm and
1.139 cm at fast). With the off units' tuning switches left open, Pout in
the half-power mode falls only to 9.83 dBm at typ, above its 8 dBm row.
The reversed interstage secondary cannot be judged while the model's row
misses at fast without it. All three are on the pending list. The
sequencer's testbench with the model around it counts 0 failures and 0
unknown outputs after reset. The drawn core is 269.8 um square, with zero
DRC errors and an LVS match for Magic's extraction and for the folded one.
On the kit's RF MOS model, outside CI, the gain at slow is 17.1 dB, under
the 18 dB limit (doc/crossings.rst, section 4). doc/datasheet.rst holds the
whole set of figures with its plots. `signoff/pending` lists what is still
open, and CI prints it after the sign-off.

## Use

The project needs the machine's ngspice (with Icarus Verilog's libvvp for
d_cosim), xschem, Icarus Verilog, Magic, OpenROAD with its flow scripts
under `$FLOW_HOME` and Yosys, Tcl with tcllib, gnuplot (Debian's
gnuplot-nox, for `make plots`), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off.

Set up once (as root; it installs the Debian packages, then checks that the
machine's tools, the kit and the flow scripts are found), build, and run the
main job (the input-power sweep at 2.44 GHz):

    ./setup.sh
    make build && make pout VDD=1.08

Run the tests and the sign-off (what CI runs through `.ci/run`, which calls
the same `setup.sh`):

    make test

The user runs take CORNER (typ, slow, cold or fast; typ by default), and
the simulated ones also TEMP, VDD and HALF. HALF=1 runs the half-power
mode alone and HALF=0 the full-power mode alone. Without HALF, a bench runs
the full-power mode and also the half-power mode where its rows ask for it
at that corner (`make psat` and `make model` at typ, for example), and
prints both. Each run keeps its folder under `build/signoff/runs/`, named
after the target and its conditions (for example `pout-typ-half1` for
`make pout HALF=1`), and ends as listed in the following table.

| Target | Run | Printed at the end |
|---|---|---|
| `make mu CORNER=X` | S-parameters of the driver and each output unit in place, 0.5 to 30.2 GHz, with and without degeneration | the mu and MSG table: for each stage, sources on their coils and tied to VSS, the lowest mu in both modes from 0.5 to 10 GHz and MSG at 2.44 GHz in both modes |
| `make wake CORNER=X` | EN edge at full drive with the sequencer in d_cosim | the settling time, the envelope error at READY, the drift after EN + 300 ns and Pout after wake-up |
| `make pout CORNER=X` | input-power sweep from -30 to +3 dBm at 2.44 GHz, 910 carrier cycles | Pout at full drive (0 dBm), the sweep's largest Pout (+3 dBm), P1dB, the largest PAE, the small-signal gain, and the supply current and PAE at 8 dBm output, then Pin, Pout, gain, PAE and supply current at each 1 dB step |
| `make layout` | Magic draws the output-stage core, and the core's sign-off runs | the DRC count, the LVS result, core_mu at each corner and the core's verdict |
| `make model CORNER=X` | fits the SystemVerilog model from this corner's block runs, in the mode that HALF selects | the fitted parameters, the model's sweep beside the transistors' and its largest difference from them |
| `make plots` | gnuplot on the runs of make pout at typ and slow, make pout HALF=1 at typ, make mu at fast and make wake at typ | the plots that it wrote in doc/; it fails when one of those runs is missing |

`make kick` runs the ring-down after a kick into an output gate and into
VDD with trapezoidal integration, and `make psat`, `make gain`, `make pdown`
and `make vreg` run one sign-off bench each. TEMP (-40 to 85 C) and VDD
(1.08 to 1.32 V) move a corner's temperature and supply, and a value
outside those ranges, or a HALF other than 0 or 1, stops the run at once.
Every run ends with a line that names its corner, conditions, power mode,
view and run folder, and its figures are printed even when signoff reports
a missed row. signoff judges every row of the bench against the run, so
`make wake` at typ, cold or fast reports the half-power wake-up row as not
measured (that wake-up runs beside the full-power one only at slow, or
alone with HALF=1), a run with HALF=1 judges the full-power rows against
half-power figures, and make then ends with an error after the figures.

The user runs leave tracked files alone. Two targets refresh them:
`make layout-plot` redraws doc/pq_core_layout.png from the drawn core, and
`make model-params` writes model/pq_model_typ.params, the typical corner's
fit in both power modes that the sequencer's testbench reads. The datasheet is doc/datasheet.rst.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaves (pq_bias, pq_vreg, pq_drv, pq_ua, pq_core) and SPICE levels (pq_coil, pq_split, pq_comb, pq_out, pq_top) |
| rtl/ | pq_seq, the wake-up sequencer |
| flow/ | the script that takes pq_seq through the kit's OpenROAD flow, and the writer of the routed netlist in kit cells for ngspice |
| model/ | pq_model, the real-number model; its fit; the typical corner's parameters in both power modes |
| bench/ | ngspice benches for the sign-off rows and the user runs, the command benches and post scripts beside their decks, the run printer, and the sequencer's testbench |
| layout/ | the Magic script of the output-stage core, the folding of its extraction, and its plot |
| tools/ | measurement code in Tcl packages: Touchstone, mixed modes, Edwards mu, envelope, harmonics, stress, passivity, ring-down, raw files, netlists |
| tests/ | tcltest cases; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots and their gnuplot scripts, design review findings, design failure notes and the crossings |
