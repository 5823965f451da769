# Operating points of the whole-filter and model block runs

Every whole-filter deck holds the nodes of the reset state at the operating point, which then converges without a failed step at tt, ss_cold and ff_hot. ngspice releases the holds (`.ic` without `uic`) when the transient starts.

## What the operating point saw

The sequencer runs in Icarus through d_cosim, and Icarus has not run at the operating point, so every output of the sequencer's bridge reads 0 there. Every switch is open and rec_rst is low, though the sequencer raises rec_rst at the first clock edge (10 ns) and holds it until the recursion starts. Each OTA then stood open-loop with its CMFB sense node floating, and so did every capacitor plate between open switches.

In the filter run at tt (code 2, before this change), dynamic gmin stepping failed and true gmin stepping converged to a point with the summing and recursion outputs near 0.12 V. The run recovered in its 200 ns of reset. The model's recursion block run (`bench/model_rec.sp`) failed every step of the search, dynamic gmin, true gmin and source stepping, and started from ngspice's transient operating point. With mismatch, the summing block run (`bench/model_sum.sp`) failed dynamic gmin stepping in six of the eight tt samples before true gmin stepping converged. `logs::check_run` let all of these pass.

## Holds

| Deck | Held node | Value |
|---|---|---|
| whole filter | summing OTA reset drive (`sum_pre`, `sum_preb`) | vddd, 0 |
| whole filter | recursion reset drive (`xrec.rst`, `xrec.rstb`) | vddd, 0 |
| whole filter | summing nodes, 132 numerator plates, 16 recursion plates, the summing OTA's 6 CMFB refresh plates | 0.9 V |
| recursion block | 16 recursion plates | 0.9 V |
| summing block | OTA inputs, dumping and C_W plates | 0.9 V |

A hold on rec_rst itself does nothing, because the bridge drives it as an ideal source: the node stays at 0 and 1.8e10 A flows in the operating point. The reset drives are therefore held downstream of it, at the switch drivers' outputs. The recursion OTA's CMFB refresh plates are left free, because the extraction names them after device terminals (`xota.ma4.c`). A held node that the netlist lacks makes ngspice print "IC on non-existent node", which fails the run.

The summing block deck now drives the OTA's reset pins, where they were tied off, and releases the reset at 0.4 ns, before the first phase edge. From the old operating point its outputs started near 0.13 V and their common mode was still 58 mV short of its final value at 400 ns, where the step is fitted. From the reset state it is within 1 mV by 300 ns. The fit at tt moved from 5.24 to 5.29 ns and from 0.0328 to 0.0346 V/ns. The recursion block's fit did not move (4.07 ns, 0.062 V/ns).

## Check

`logs::check_run` fails a run on any failed step of ngspice's operating point search ("Dynamic gmin stepping failed", "True gmin stepping failed", "gmin step failed", "source stepping failed" and the like), even where a later step converges, on "Transient op started", and on a held node that the netlist lacks. A search whose first step completes ("Dynamic gmin stepping completed") passes, as in the OTA block runs.

## Runs

| Run | Corner | Operating point |
|---|---|---|
| `signoff sim signoff/decim.toml alias --corner tt` | tt | converged on the first try |
| `signoff sim signoff/decim.toml filter --corner tt`, made before the summing OTA's refresh plates were held | tt | dynamic gmin stepping completed |
| filter deck with every hold, code 3, stopped at 20 ns | tt, ff_hot | converged on the first try |
| the same | ss_cold | dynamic gmin stepping completed |
| `signoff sim signoff/decim.toml model` | tt, ss_cold, ff_hot, 8 tt samples | no failed step in any block run |

The first try stays marginal at one corner or another. Holding the recursion OTA's refresh plates as well, by their extracted names, moved the gmin stepping from ss_cold to ff_hot, and a DC iteration limit of 400 (`itl1`) did not spare it at ss_cold, so neither was kept. At the operating point of the filter deck, the output common mode is 0.903 V at tt, 0.897 V at ss_cold and 0.904 V at ff_hot.
