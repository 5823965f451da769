# mallard-decim

mallard-decim is a switched-capacitor decimation filter for the SKY130 process. It takes a fully differential signal sampled at 30 MS/s and delivers it at 10 MS/s (M = 3) with a passband flat to 2.5 MHz, and rejects the tones from 7.5 to 12.5 MHz that would fold onto that passband. It sits between a relaxed continuous-time anti-aliasing filter and a 10 MS/s ADC, at 1.8 V.

The filter is the polyphase IIR form H(z) = Q(z) / D(z^3). The numerator Q(z) = A(z)P(z) runs passively on three branches of capacitor copies at the input rate, and each amplifier settles once per 100 ns output period. A summing integrator adds the eleven taps, and a recursion integrator realises 1/D(z) at 10 MHz, with a 3-bit trim on the d1 capacitor.

```
vinp/vinn ──► numerator Q0 Q1 Q2 ──► summing OTA ──► C_W ──► recursion (1/D) ──► voutp/voutn
 30 MS/s      33 tap capacitors a side  reset in φB    φA→φB   integrator, held    10 MS/s
              bottom-plate TG switches  C_FS = 90 Cu           through φA
                     ▲                       ▲                        ▲
  clk ──► decim_seq (SystemVerilog) ──► swdrv switch drivers ─────────┘     ibias ──► bias ──► both OTAs
```

## Status of the views

| Cell | Schematic | Layout | DRC (KLayout, Magic) | LVS | Simulated in sign-off as |
|---|---|---|---|---|---|
| `recursion` (recursion integrator: `ota`, `sw_l`, `swdrv`, `dz_array`) | xschem | `layout/recursion.tcl`, 461 x 656 um | 0, 0 | match | extracted, C only, fingers merged |
| `bias` | xschem | `layout/bias.tcl`, 37 x 34 um | 0, 0 | match | extracted, C only |
| `ota` (summing integrator) | xschem | drawn only inside `recursion` | | | schematic |
| `num_q0`, `num_q1`, `num_q2`, `cfs`, `sw_s`, `sw_m` | xschem | not drawn | | | schematic, wire loads estimated in `spice/` |
| `decim_seq` | SystemVerilog | flow not built | | | RTL through d_cosim |
| real-number model | not built | | | | |

## Results

Every figure below comes from one clean-clone run of `bash .ci/run` at commit 03390e5 (`signoff run -j 4` on `signoff/decim.toml` and `signoff/recursion.toml`), with the sequencer as RTL through d_cosim. The view is given for each row: "extracted" rows simulate the drawn recursion section and bias generator from their extraction (C only), with the other cells as schematics; "schematic" rows simulate no drawn cell except the bias generator. No figure comes from a model.

| Row | Limit | Result | Corners | View | Status |
|---|---|---|---|---|---|
| Gain at 1 MHz, typical (`filter`) | 0 ± 0.5 dB | -0.038 dB | tt, code 2 | extracted | met |
| Gain at 1 MHz (`filter`) | 0 ± 1 dB | -0.110 to -0.038 dB | tt, ss_cold, ff_hot | extracted | met |
| Power (`filter`) | at most 9 mW | 7.99 mW | tt; the sequencer's own power is not included | extracted | met |
| Trimmed flatness, 2.5 MHz less 0.5 MHz (`trim`) | ± 0.6 dB | +0.007, +0.006 and +0.002 dB, each at code 3 | tt, ss_cold, ff_hot | extracted | met |
| Worst alias, 7.5 to 12.5 MHz (`alias`) | at most -30 dB | -38.8 dB (tt), -38.3 dB (ss_cold), -38.9 dB (ff_hot), each at 8.33 MHz | tt, ss_cold, ff_hot | extracted | met |
| Recursion settling, 0.4 V to 0.1 % (`settle`) | at most 45 ns | 23.2 to 40.6 ns, in both configurations | every corner at -40 and 85 C | extracted | met |
| Recursion settling with mismatch (`settle`, 8 fixed-seed samples) | at most 45 ns | 28.8 to 31.6 ns | tt | extracted | met |
| Recursion output offset with zero input (`settle`, 8 samples) | within ± 10 mV | -1.9 to +2.7 mV | tt | extracted | met |
| Output noise, 0 to 5 MHz (`noise`, estimate from .noise plus kT/C) | at most 250 uVrms | 164 to 239 uVrms | every corner at -40 and 85 C | schematic OTA | met |
| Phase margins (`loop`): summing, recursion, reset, hold, common mode | 60, 60, 45, 45, 45 degrees | at least 84.5, 84.1, 53.2, 77.0, 90.9 degrees | every corner at -40 and 85 C | extracted recursion section | met |
| Start-up to output CM within 20 mV (`startup`) | at most 2 us | 1.44 to 1.50 us; 1.40 to 1.45 us over 8 mismatch samples at tt | tt, ss_cold, ff_hot | schematic OTA | met |
| OTA gain at the 0.45 V swing edge (`ota`) | at least 55 dB | 55.9 dB worst (ff, 1.62 V, 85 C) | every corner at -40 and 85 C, 1.62 and 1.98 V | schematic OTA | met |
| OTA noise factor (`ota`) | at most 2 | 1.67 to 1.84 | every corner at -40 and 85 C | schematic OTA | met |
| Sequencer bench failures and unknown outputs (`seq`) | 0 and 0 | 0 and 0 | Icarus, RTL with the Liberty delay model | RTL | met |
| Recursion section: DRC, LVS, extraction (`signoff/recursion.toml`) | 0 errors, match | 0 in KLayout and Magic, match for `recursion` and `bias` | | layout | SIGNOFF PASS |
| Model rows (ripple, THD, agreement), flow rows | | not built | | | pending |

The open items, each with its reason, are listed in `signoff/pending`. The noise estimate misses its design target of 225 uVrms at ff_hot and 85 C (239.3 uVrms), though it meets the specification's 250 uVrms. The design note "Output noise estimate" gives its terms. The whole-filter waveform at typical in `doc/filter_tt.png` comes from an earlier schematic run and is kept for its shape: the summing node settles in phase A, the output holds through phase A, and the output common mode spikes at the phase edges and recovers within a few ns.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | 0.8 Vpp differential full scale, common mode 0.9 V |
| voutp, voutn | output | 10 MS/s, held through phase A; sample on the falling edge of clk_adc |
| vcm | input | 0.9 V common-mode reference |
| ibias | input | 20 uA bias current into the pin |
| clk | input | 30 MHz clock, duty 45 to 55 % |
| rst_n | input | active-low reset of the sequencer and the recursion integrator; during reset each OTA pulls its outputs towards vcm and holds its CMFB sense node at vbs, so the common mode starts near its operating point |
| trim[2:0] | input | d1 trim code, static, changed only while rst_n is low |
| clk_adc | output | 10 MHz ADC clock; it falls 33.3 ns after the period starts and the output holds for 16.7 ns after that edge |
| vdda, vssa | supply | analog 1.8 V |
| vddd, vssd | supply | sequencer and switch drivers, 1.8 V |

## Using the project

The tools are those of the chip image: ngspice 45 with XSPICE d_cosim and its Icarus shim, xschem, Icarus Verilog, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. The sign-off command `signoff` is a required tool. Its verdict is its last line, and only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

Run the whole filter at the typical corner and print its figures:

    make filter

Run the measurement and trim tests (CI runs this command):

    make test

`make` alone netlists the xschem leaves into `build/xschem/`, compiles the sequencer for d_cosim into `build/seq/`, and draws the recursion section and the bias cell with Magic into `build/layout/` (`make layout`), with the recursion section's extraction. `make signoff` runs every check of `signoff/decim.toml`, and `bash .ci/run` does what CI does. CI signs off two configurations: `signoff/decim.toml` (the whole filter, kind models, with the drawn cells simulated as extracted) and `signoff/recursion.toml` (the drawn recursion section and bias cell, kind analog: DRC, LVS, C-only extraction and the settling row on the extraction). It runs signoff with four benches at a time (as many as the machine has cores, where it has fewer), each ngspice run on one thread: each whole-filter run needs about 1.8 GB of memory, and more runs at a time slow each other down. The clean-clone run above took 43.0 minutes of wall time on 8 cores and 157.5 CPU-minutes (user plus sys), inside the 200 CPU-minutes that a 2-core machine allows within CI's limit. Where those minutes go, and what was cut, is in the design note "Whole-filter runs over the CI budget".

Run each block's shortest bench at the crossing corners (ff at 1.62 V and 85 C, ff at -40 C, and each process against the opposite passives), and the whole filter at ss, 1.62 V and 85 C with 45 % and 55 % clock duty:

    make crossings

These runs take about 40 minutes one after another and are not part of CI. Their configuration is `crossings/crossings.toml`, their logs go to `build/crossings/`, and their figures are kept in the design note "Crossing corners" (`doc/notes/crossings.md`).

Draw the transistor cells of the recursion section (`sw_l`, `sw_m`, `sw_s`, `swdrv` and `ota`) on their own, each with its Magic DRC count (full rule set):

    make layout-cells

`CELLS="sw_l ota"` draws only the cells named. The procedures are in `layout/cells.tcl`, which the scripts of the `recursion` and `bias` cells source. The comment above each procedure gives the cell's size and the position and metal of every pin. `make layout-plot` redraws `doc/recursion_layout.png` from the recursion GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (OTA, bias, switches, switch driver, capacitor arrays, the recursion section) and the array generator |
| `spice/` | hand-written levels above the leaves: `numerator` and `decim`, with their estimated wire loads |
| `rtl/`, `tb/` | the sequencer `decim_seq`, its delay-cell model and its testbenches |
| `bench/` | ngspice decks and the Tcl drivers of the whole-filter runs |
| `tcl/` | response, coefficient search, tone, settling, noise, power, log reading, kT/C, trim and Liberty code |
| `tests/` | tcltest suite; `tests/cases/` holds inputs written for it, `tests/faults/` the planted faults |
| `layout/` | Magic Tcl scripts that draw the recursion section and the bias generator, the transistor cells they use, and their build driver |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `crossings/` | the crossing-corner configuration and its driver, outside CI |
| `doc/` | datasheet, design review table, design notes and plots |
