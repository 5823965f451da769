# mallard-decim

mallard-decim is a switched-capacitor decimation filter for the SKY130 process. It takes a fully differential signal sampled at 30 MS/s and delivers it at 10 MS/s (M = 3) with a passband flat to 2.5 MHz, and rejects the tones from 7.5 to 12.5 MHz that would fold onto that passband. It sits between a relaxed continuous-time anti-aliasing filter and a 10 MS/s ADC, at 1.8 V.

The filter is the polyphase IIR form H(z) = Q(z) / D(z^3). The numerator Q(z) = A(z)P(z) runs passively on three branches of capacitor copies at the input rate, and each amplifier settles once per 100 ns output period. A summing integrator adds the eleven taps, and a recursion integrator realises 1/D(z) at 10 MHz, with a 3-bit trim on the d1 capacitor.

```
vinp/vinn ──► numerator Q0 Q1 Q2 ──► summing OTA ──► C_W ──► recursion (1/D) ──► voutp/voutn
 30 MS/s      33 tap capacitors a side  reset in φB    φA→φB   integrator, held    10 MS/s
              bottom-plate TG switches  C_FS = 64 Cu           through φA
                     ▲                       ▲                        ▲
  clk ──► decim_seq (SystemVerilog) ──► swdrv switch drivers ─────────┘     ibias ──► bias ──► both OTAs
```

## Results

All figures come from one clean-clone run of `bash .ci/run` (`signoff run -j 7 signoff/decim.toml`, 43 minutes on 8 cores) on the schematic view (leaf cells netlisted from xschem, estimated wire loads in the levels above), with the sequencer as RTL through d_cosim. No figure comes from a layout or a model yet.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Gain at 1 MHz, typical (`filter`) | 0 ± 0.5 dB | -0.066 dB | tt, code 2 | met |
| Gain at 1 MHz (`filter`) | 0 ± 1 dB | -0.139 to -0.066 dB | tt, ss_cold, ff_hot | met |
| Power (`filter`) | at most 9 mW | 6.65 mW | tt; the sequencer's own power is not included | met |
| Trimmed flatness, 2.5 MHz less 0.5 MHz (`trim`) | ± 0.6 dB | -0.002 dB at code 2, -0.009 dB at code 2, -0.005 dB at code 1 | tt, ss_cold, ff_hot | met |
| Worst alias, 7.5 to 12.5 MHz (`alias`) | at most -30 dB | -39.4 dB (tt), -38.2 dB (ss_cold), -39.7 dB (ff_hot), each at 8 MHz | tt, ss_cold, ff_hot | met |
| Recursion settling, 0.4 V to 0.1 % (`settle`) | at most 45 ns | 26.7 to 44.5 ns; 0.6 V step 27.2 to 44.8 ns | every corner at -40 and 85 C | met |
| Output noise, 0 to 5 MHz (`noise`, estimate from .noise plus kT/C) | at most 250 uVrms | 212 to 296 uVrms | every corner at -40 and 85 C | unmet at 85 C |
| Phase margins (`loop`): summing, recursion, reset, hold, common mode | 60, 60, 45, 45, 45 degrees | at least 89.4, 85.0, 50.2, 79.3, 85.3 degrees | every corner at -40 and 85 C | met |
| Start-up to output CM within 20 mV (`startup`) | at most 2 us | 1.27 to 1.41 us | tt, ss_cold, ff_hot | met |
| Sequencer bench failures and unknown outputs (`seq`) | 0 and 0 | 0 and 0 | Icarus, RTL with the Liberty delay model | met |
| Model rows (ripple, THD, agreement), flow rows | | not built | | pending |

The open items, each with its reason, are listed in `signoff/pending`. The whole-filter waveform at typical is in `doc/filter_tt.png`, from `signoff sim signoff/decim.toml filter --corner tt` on the same netlists (schematic): the summing node settles in phase A and does not ring in phase B, the output holds through phase A, and the output common mode stays within 0.3 mV of vcm at the sample instants (it spikes by up to 60 mV at the phase edges and recovers within a few ns). The output common mode at the sample instants stays within 2.8 mV of vcm at every corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | 0.8 Vpp differential full scale, common mode 0.9 V |
| voutp, voutn | output | 10 MS/s, held through phase A; sample on the falling edge of clk_adc |
| vcm | input | 0.9 V common-mode reference |
| ibias | input | 20 uA bias current into the pin |
| clk | input | 30 MHz clock, duty 45 to 55 % |
| rst_n | input | active-low reset of the sequencer and the recursion integrator; during reset each OTA pulls its outputs towards vcm and holds its CMFB sense node at vbn, so the common mode starts near its operating point |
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

`make` alone netlists the xschem leaves into `build/xschem/` and compiles the sequencer for d_cosim into `build/seq/`. `make signoff` runs every check of `signoff/decim.toml`, and `bash .ci/run` does what CI does. A whole sign-off run holds 12 to 18 whole-filter transient runs (13 in the run above, since the trim takes one to three a corner) and costs about 270 CPU-minutes, so `.ci/run` takes 29 to 45 minutes on 8 cores (28.8 minutes on an otherwise idle machine, 43 minutes in the earlier runs). It runs signoff with seven benches at a time, each whole-filter run on one thread, because each needs about 1.6 GB of memory.

Run each block's shortest bench at the crossing corners (ff at 1.62 V and 85 C, ff at -40 C, and each process against the opposite passives), and the whole filter at ss, 1.62 V and 85 C with 45 % and 55 % clock duty:

    make crossings

These runs take about 50 minutes one after another and are not part of CI. Their configuration is `crossings/crossings.toml`, their logs go to `build/crossings/`, and their figures are kept in the design note "Crossing corners" (`doc/notes/crossings.md`).

Draw the transistor cells of the recursion section (`sw_l`, `sw_m`, `sw_s`, `swdrv` and `ota`) with Magic under the kit's magicrc:

    make layout-cells

Each cell is written to `build/layout/` as `.mag` and `.gds`, and its Magic DRC count (full rule set) is printed. `CELLS="sw_l ota"` draws only the cells named. The procedures are in `layout/cells.tcl`, which the script of the `recursion` cell sources. The comment above each procedure gives the cell's size and the position and metal of every pin.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (OTA, bias, switches, switch driver, capacitor arrays) and the array generator |
| `spice/` | hand-written levels above the leaves: `numerator`, `recursion`, `decim` |
| `rtl/`, `tb/` | the sequencer `decim_seq`, its delay-cell model and its testbenches |
| `bench/` | ngspice decks and the Tcl drivers of the whole-filter runs |
| `tcl/` | response, coefficient search, tone, settling, kT/C, trim and Liberty code |
| `tests/` | tcltest suite; `tests/cases/` holds inputs written for it |
| `layout/` | Magic Tcl scripts that draw the recursion section and the bias generator, the transistor cells they use, and their build driver |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
