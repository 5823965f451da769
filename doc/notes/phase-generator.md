# Phase generator at transistor level

Every whole-filter run simulates the sequencer's phase generator (`seq_phases`) at transistor level. The flow keeps `seq_phases` as its own module through synthesis, and `flow/phases_spice.tcl` writes `build/flow/seq_phases.spice` from that module of the synthesised netlist (`1_2_yosys.v`), with each cell taken from the kit's cell netlist. The schedule and the registered enables (`seq_core`) stay RTL, co-simulated through d_cosim, and reach the phase generator through bridges with 0.2 ns edges. The Icarus benches (`seq`, the model) keep the Liberty delay model of the kept cells.

| Figure, tt, filter run | Liberty delay model before | Transistor level |
|---|---|---|
| Gain at 1 MHz, code 2 | -0.038 dB | -0.036 dB |
| Power, all supplies | 7.99 mW | 8.18 mW |
| Gap from phase A's end to phase B's start (early phases) | 0.55 ns, one delay cell | 1.94 ns |
| Gap from phase B's end to phase A's start | 0.55 ns | 2.04 ns |

The gaps now hold the late phase's delay cell, the gap cell and the gates and line drivers between them, where the delay model gave the delay cell alone. The power adds the phase generator's own supply current, mostly its twelve buf_16 line drivers charging about 1 pF of switch-driver gates on each phase A line. The figures before come from the clean-clone CI run at commit 03390e5, those after from `signoff sim signoff/decim.toml filter --corner tt` at commit 5ca89ad (recursion section and bias extracted, other cells schematic).

## Run time

The filter run at tt with the phase generator took 24.9 CPU-minutes with the cells as the kit writes them, and 26.0 with their fingers merged while a test run shared the machine, where the delay model took about 12. Two causes were looked at.

- Each kit MOSFET instance carries its own copy of the binned models, and the cell netlists hold every finger as an instance (44 in each buf_16). `flow/phases_spice.tcl` merges the parallel fingers of each cell with the procedure that merges the recursion section's extraction (`layout/fingers.tcl`), 70 fingers into 30 devices. The phase generator alone, with its line loads and 0.1 ns steps, then took 35 s in place of 92 s for 1 us, and the filter figures stayed the same to the last printed digit. In the whole filter the merge saved little.
- The kit cells' internal nodes of a few fF switch in tens of ps, and with ngspice's charge tolerance of 1e-14 C their truncation error set the time step. A 0.6 us stretch of the tt deck, run alone, took 4,914 accepted time points and 349 s of transient time, against 3,644 and 214 s with the delay model. With `chgtol=1e-13` it took 2,770 and 208 s.

The whole-filter decks now run with `chgtol=1e-13`. The tt filter run took 14.1 CPU-minutes, and its gain (-0.0364 against -0.0368 dB), power (8.1836 against 8.1831 mW) and output common mode (5.82 against 5.81 mV) moved by less than the figures' resolution. The `settle`, `loop` and other block decks keep the default tolerance.
