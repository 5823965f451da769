# Bias generator layout

The bias generator is one Magic cell, `bias`, drawn by `layout/bias.tcl` from the strip, strap, bar and tap procedures of `layout/cells.tcl` (`make layout` writes `build/layout/bias.gds` and `.mag`). The script places each device and draws each wire itself. The cell is 37.4 x 34.0 um (1,271 um² as signoff measures it).

From the bottom, the cell holds R2 along the edge, a substrate tap, the NMOS row, and one n-well with a tap at each end that contains the PMOS row and MB5. R1 lies above the n-well. Each device has its own metal1 strap on its drain, the gates of each row meet on a poly bar along the top of the row, and the NMOS sources reach the substrate tap through local interconnect. Vertical metal2 lines join the straps and bars of a net by vias, and the lines of the NMOS and PMOS rows meet on metal3 tracks laid over the PMOS row's vdda strap. No two nets' lines share an x, so a line crosses other nets' straps and tracks without a via.

## Devices

| Devices | Drawn | Placement |
|---|---|---|
| MB1, MB2, MB3 | nfet, one finger each, 4.8/1 | side by side in this order, sources on the left, between two dummies, on one ibias bar |
| MB11, MB12 | nfet, one finger each, 3.62/1 and 5.5/1 | left end of the NMOS row, on one vbn bar |
| MB9 | nfet, one finger, 2.67/2 | beside MB12 |
| MB8 | nfet_01v8_lvt, one finger, 6/0.5 | right end of the NMOS row, 3.9 um from the nearest standard-Vt device |
| MB10, MB4, MB6 | pfet, one finger each, 19.6/2 | PMOS row, MB4 in the middle |
| MB7 | pfet, four fingers of 9.5/2 | two fingers on either side of MB4 |
| MB5 | pfet_01v8_lvt, six fingers of 10/1, bulk on the n-well (vdda) | right of the PMOS row in the same n-well, on its own vbcp bar |
| R1 | res_high_po 0.35 x 13.7, xp to vdda | above the n-well, xp head over MB5 |
| R2 | res_high_po 0.35 x 18.7, vssa to xn | bottom edge, xn head under MB8 |

Each transistor is drawn with the schematic's finger width, because the bias voltages are replicas of the OTA's devices at their own current densities and a different finger width moves them (see the first failure below). The vbp mirror group (MB4, MB6, MB7, MB10) shares one gate bar and one n-well. The dummies at both ends of the mirror rows have gate, source and drain on one supply (vssa for the NMOS, vdda for the PMOS), so they stay off and LVS drops them as shorted. MB5, a lone diode, has no dummies. R1 and R2 lie on the substrate, so their bodies are on vssa as in the schematic.

Each resistor's body is drawn 0.16 um shorter than its L. Magic's sky130 extraction adds 0.08 um at each xpc head to the xhrpoly length, which is also where the POLYRES marker of the written GDS ends. The extracted netlist therefore reports l = 13.7 and 18.7 um, which is the length that the pex netlist simulates.

## Ports

The ports carry the schematic's order, so LVS matches them by name.

| Index | Port | Metal | Where |
|---|---|---|---|
| 1 | vdda | metal1 | upper n-well tap, where R1's vdda head joins it |
| 2 | vssa | metal1 | substrate tap, left end |
| 3 | ibias | metal2 | line over MB1 |
| 4 | vbp | metal2 | line over MB2 |
| 5 | vbcp | metal2 | line over MB3 |
| 6 | vbcn | metal2 | line over MB8 |
| 7 | vbn | metal2 | line over MB11 |
| 8 | vbs | metal2 | line over MB12 |

## Checks

Both configurations take the drawn cell with C-only extraction: `signoff/recursion.toml` for the settle bench, and `signoff/decim.toml` for the benches that hold `bias`. Run the layout checks with:

    make layout
    signoff run signoff/recursion.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation in `bias` or `recursion` |
| LVS | 14 devices and 8 ports match in bias, 2,191 devices and 30 ports in recursion |
| Extraction | 169 fF of wiring capacitance |
| `signoff sim signoff/recursion.toml settle --corner tt` | 26.4 ns at -40 C and 33.2 ns at 85 C, row recursion_settling met (limit 45 ns) |
| `signoff sim signoff/decim.toml ota --corner tt` | gain at the swing edge 58.1 to 71.7 dB, noise factor 1.68 to 1.78, both rows met |

## Failures met

### Halved fingers moved the CMFB reference
The first drawing split MB4, MB6 and MB10 into two 9.8 um fingers, MB7 into four and MB1 to MB3 into two each, to share diffusion. LVS passed, but at tt, 85 C the extraction set vbp 3.6 mV, vbn 2.8 mV, vbcp 14 mV and vbs 5.5 mV above the schematic's. vbs is set by the small difference between a folding-source replica's current and a half-tail replica's, so these shifts put the OTA bench's copies 19 to 28 mV below vcm. The noise copy then lay outside its 20 mV window at both tt temperatures, and no noise factor was printed. The schematic's fingers (19.6, 19.4 and 10 um) were chosen near the OTA's folding-source and cascode fingers, and at another finger width the kit's models give another gate voltage for the same current density. The devices are now drawn with the schematic's finger widths, which brings each bias voltage within 0.5 mV of the schematic's and the copies' common mode back within 8.5 mV of vcm.

### Dummies on a signal bar were not dropped
The first dummies shared the gate bar of their row (ibias, vbp or vbcp) with source and drain on a supply. LVS only drops a shorted device whose gate is on the same net as its source and drain, so it counted one extra device of each type. Each dummy now has its own bar, tied to its supply by a metal2 line.

### Resistor heads failed met1.5
The metal1 over each xpc head enclosed its contact by 0.04 um along the resistor, which Magic's full rules refuse. The metal now ends 0.03 um from the head's ends, which gives 0.06 um along the resistor, as the kit's own resistor cell does.

### The planted bias fault was no longer seen
`tests/faults/bias_vbcp_replica.patch` drew MB5 6 um wide in the schematic only. Once `signoff/decim.toml` simulated the drawn bias, the OTA bench no longer saw the fault, and its gain at the swing edge stayed at 58.1 dB. The patch now makes the same change in `layout/bias.tcl`, and the fault's build remakes the bias GDS. The drawing then still matches the patched schematic, and the gain at the swing edge falls to 44.5 dB at tt, 1.62 V, 85 C, against a limit of 55 dB. The MB5 lines and R1 are placed from MB5's first column and gate so that a one-finger MB5 still draws cleanly.
