# Wire loads

The numerator, the summing section and the wiring between the sections are not drawn yet, so their wire loads are estimates, kept as capacitors to ground in the SPICE levels above the leaves they load (`spice/`). Each estimate is built from three kinds of figure, all taken from the drawn recursion section's C-only extraction: capacitance per um of each kind of line, capacitance per capacitor unit for the plates, and capacitance per switch or driver pin. The numerator and the summing section use the same unit and switch cells, and their lines are taken to be routed like the recursion section's, so the figures carry over. The line lengths are assumptions until those sections are drawn.

## Deriving the figures

Run this after `make layout` to print every figure below with the nets it comes from:

    make wires

It extracts the switch cells `sw_s`, `sw_m`, `sw_l` and the driver `swdrv` on their own with Magic, in the style of the recursion section's extraction (`layout/cell_caps.tcl`). It then traces the nets of `build/layout/recursion.gds` on metal2 to metal4 with KLayout and measures each net's routing (`layout/wires.rb`). Every wire that the layout script draws is 0.4 um wide, so a net's length is its drawn area over 0.4 um. The length is split into track (metal3 inside the unit array), strap (metal4 from a plate to its track) and channel (metal2 lines, metal3 drops and spines), and the units whose plates the net reaches are counted. Finally `layout/wire_loads.tcl` takes each net's capacitance from `build/layout/recursion_extracted.spice`, subtracts the pins of the cells on it, and fits or divides what is left. The output is kept in `build/layout/wire_loads.txt`.

The coupling between a unit's own two plates (2.59 to 2.62 fF a unit) is left out. It is part of every unit in the same proportion, so it scales all capacitors together and moves no ratio.

| Figure | Value | Source in the recursion section |
|---|---|---|
| Top plate | 0.95 fF a unit | least squares over the top plates of C_W, C_E, both C_D2 copies and the three trim groups (2 to 180 units, 1,167 to 4,239 um), p and n averaged, every pair within 1.8 % of the fit |
| Bottom plate | 1.08 fF a unit | the same fit over the bottom plates of C_W, C_E and both C_D2 copies, within 0.7 % |
| Summing line, shielded | 0.21 fF/um (0.15 to vssa) | xs_p: 1,753 fF over 2,438 um of track in 8 array columns and 1,619 um of channel, less 128 top plates and 437 fF of pins (30 `sw_l` x sides and one `sw_m` c side), 0.209 fF/um. xs_n: 1,781 fF over 4,130 um, 0.211 fF/um |
| Output line, shielded | 0.20 fF/um (0.18 to 0.21 to vssa) | yp: 1,487 fF over 4,470 um, less 128 bottom plates and 166 fF of pins, 0.187 fF/um. yn: 1,595 fF over 4,418 um, 0.213 fF/um |
| Drive, phase, input and bias line | 0.16 fF/um (0.02 to vssa, the rest to the neighbouring lines) | 50 switch-drive, phase, trim and enable lines, 2,268 fF less their pins over 14,035 um of channel |

The switch and driver pins, from each cell extracted alone, are in the next table. A switch's x side is the one without dummies. The coupling across a switch is counted once, on its x side, which in the numerator is the summing node, the input or vcm.

| Cell | x side | c side | across, c to x | en | enb |
|---|---|---|---|---|---|
| `sw_s` | 7.00 fF | 8.00 fF | 4.21 fF | 3.37 fF | 3.66 fF |
| `sw_m` | 9.47 fF | 10.84 fF | 6.25 fF | 4.13 fF | 4.64 fF |
| `sw_l` | 14.21 fF | 16.19 fF | 9.70 fF | 5.40 fF | 6.30 fF |

The driver's pins are 3.35 fF (ph), 2.90 fF (on) and 7.95 fF (onb).

The recursion's own summing input wp reaches only the six `sw_l` of C_W and 146 um of line, so it checks these figures: the extraction gives 106.6 fF and the figures 108.9 fF (wn 110.6 fF against 114.5 fF). The recursion's bias lines run only about 30 um from their ports to the OTA, and their extracted 32 to 505 fF are the OTA's own wiring. They give no figure per um, so the bias lines take that of the drive lines, which run in the same unshielded channel group.

## Estimates in the SPICE levels

| Net | Level | Estimate | Made of |
|---|---|---|---|
| sump, sumn | `numerator` | 105 fF | 500 um across the numerator at 0.21 fF/um |
| sump, sumn | each copy | 7.00, 9.47 or 14.21 fF | the x side of the copy's dump switch, 335 fF over the 33 copies |
| sump, sumn | `summing` | 90.1 fF | 90 C_FS top plates (85.5 fF) and the reset switch's c side (4.59 fF) |
| sump, sumn | `decim` | 42 fF | 200 um from the numerator to the summing OTA at 0.21 fF/um |
| tap top plates | each copy | units x 0.95 fF plus 7.58, 9.18 or 12.98 fF | the plates and the c sides of the two switches on them |
| tap bottom plates | each copy | units x 1.08 fF plus 7.58, 9.18 or 12.98 fF | the same for the bottom plates |
| wp, wn | `summing` | 228 fF | 90 C_FS bottom plates (97.2 fF), the reset switch's x side (9.47 fF) and the compensation plate's top taken as 128 units (121.6 fF) |
| wp, wn | `decim` | 80 fF | 400 um from the summing OTA across the recursion array to C_W at 0.20 fF/um |
| vinp, vinn | `numerator` and each copy | 80 fF, and one x side a copy | 500 um at 0.16 fF/um |
| vcm | `numerator` and each copy | 80 fF, and four x sides a copy | 500 um at 0.16 fF/um |
| s1 to s4, s1b to s4b | each copy | 33.6 to 44.6 fF | 150 um to the p and n switches at 0.16 fF/um, two gate pins and the driver's on or onb pin |
| trk_e0 to trk_l2, pa_e, pa_l | `numerator` | 126 to 207 fF | 600 um at 0.16 fF/um and the ph pin of every driver of the role (9 to 33) |
| vbp, vbcp, vbcn, vbn, vbs | `decim` | 96 fF | 300 um from the bias cell to each OTA at 0.16 fF/um |

Each copy takes its unit count as the parameter `units` of `ncopy_s`, `ncopy_m` or `ncopy_l`.

In phase A the summing node carries 775 fF a side, where it had 140 fF: 572 fF of its own lines, pins and C_FS plates, and the top plates of the 11 dumping copies with their switches' c sides (203 fF). In phase B it carries 572 fF. The summing output carries 417 fF besides C_W, which is the 308 fF above and the recursion's own wp and wn wiring with the C_W switches (107 and 111 fF, extracted). The block benches that stand in for these nets use the same totals: `bench/loop.sp` (both summing copies), `bench/noise_sum.sp`, `bench/sum_transfer.sp` (its `cw_*` lines and the plates of each tap) and the model's `sum_wire_f` in `bench/model_blocks.tcl`.

Left out of the estimates are the compensation plates' bottom plates, the sequencer's enable lines to the copies, the summing section's own drive lines and the summing OTA's internal wiring, since the OTA is simulated from its schematic. Every coupling to another net is put to ground, which counts a line's neighbours as quiet.

## Figures before and after

The three benches ran with `signoff sim signoff/decim.toml BENCH --corner C` at tt, ss_cold and ff_hot, each at -40 and 85 C, before and after the estimates changed. They hold the summing OTA as a schematic with the extracted bias generator, and `loop` holds the extracted recursion section. The noise figure is an estimate from `.noise` plus kT/C terms.

| Corner | Noise (uVrms) | Summing OTA term (uVrms) | Summing slewing (ns) | Summing error (%) |
|---|---|---|---|---|
| tt, -40 C | 176.78 to 177.65 | 64.6 to 66.9 | 8.054 to 8.121 | -0.0020 to -0.0184 |
| tt, 85 C | 226.96 to 228.08 | 86.6 to 89.5 | 8.214 to 8.263 | 0.4438 to 0.3756 |
| ss_cold, -40 C | 159.23 to 159.74 | 40.0 to 42.0 | 8.543 to 8.628 | -0.2067 to -0.2201 |
| ss_cold, 85 C | 207.20 to 208.09 | 65.9 to 68.7 | 9.240 to 9.324 | -0.0341 to -0.1083 |
| ff_hot, -40 C | 192.36 to 193.28 | 75.8 to 78.2 | 6.583 to 6.616 | -0.0917 to -0.1007 |
| ff_hot, 85 C | 245.47 to 246.63 | 98.6 to 101.5 | 6.826 to 6.838 | 0.2326 to 0.1858 |

| Corner | Summing, phase A (deg) | Summing reset (deg) | Recursion, phase B (deg) | Recursion hold (deg) | Common mode (deg) |
|---|---|---|---|---|---|
| tt, -40 C | 98.90 to 97.93 | 66.30 to 65.39 | 88.64 | 84.31 | 93.26 |
| tt, 85 C | 93.45 to 93.06 | 61.49 to 60.69 | 86.18 | 80.76 | 94.27 |
| ss_cold, -40 C | 81.13 to 84.39 | 76.57 to 76.37 | 102.40 | 105.38 | 90.94 |
| ss_cold, 85 C | 100.53 to 103.53 | 69.68 to 69.10 | 91.96 | 91.28 | 93.11 |
| ff_hot, -40 C | 86.60 to 86.74 | 59.54 to 59.21 | 85.72 | 78.96 | 93.83 |
| ff_hot, 85 C | 84.28 to 84.62 | 56.91 to 56.51 | 84.11 | 77.01 | 94.48 |

Every row keeps its limit. The recursion and common-mode margins do not move, because the recursion section is simulated from its extraction in both runs. The summing OTA's noise term rises by 2 to 3 uVrms, because the larger summing node lowers its feedback factor in phase A, and the summing reset loop loses at most 0.9 degrees.

The noise estimate at ff_hot, 85 C is now 246.63 uVrms, 3.4 uVrms inside the specification's 250 uVrms and 21.6 uVrms over the design target of 225 uVrms. At tt, 85 C it is 228.08 uVrms, 3.1 uVrms over the target. The recursion OTA's noise decks held 2 units (112 fF) for the wiring of the recursion's summing node in the phase A hold and none in phase B, against 1.41 pF on xs_p in the extraction once the coupling between C_D0's own plates is left out. Both decks now carry 1.41 pF on each summing node, which lowers the recursion loop's feedback factor in both phases. With it the estimate reads 249.21 uVrms at ff_hot, 85 C, 0.8 uVrms inside the specification's 250 uVrms and 24.2 uVrms over the 225 uVrms target, and 230.40 uVrms at tt, 85 C and 210.19 uVrms at ss_cold, 85 C (`signoff sim signoff/decim.toml noise` at each corner at commit 79b4dd3). The recursion OTA's terms at ff_hot, 85 C rise from 115.5 to 119.1 uVrms in phase B and from 93.8 to 96.1 uVrms in the hold. The `filter` bench ran once at tt with these estimates, and only after the change: gain -0.1366 dB, THD -69.98 dB, power 8.234 mW and model agreement -0.0205 dB, each within its row. The `trim` and `alias` benches, the `filter` bench at the other corners, the model bench and the `settle` and `startup` benches were not rerun with these estimates.
