# Guard-ring check

Extraction cannot see a missing guard ring, so we check the rings on the drawn layout. `make rings KIT=sky130` (or `KIT=ihp` for SG13G2) runs `checks/rings.py` on the GDS of every cell in the `[library]` list of the kit's sign-off configuration, after `make` has built them. It prints one line a cell and a verdict line, and exits non-zero when any cell fails. `make check` runs it beside the project's tests and the sign-off.

## What it checks

For every transistor of the flattened cell, found as poly over diffusion, three things are checked:

- The diffusion that the gate sits on lies wholly inside the hole of one merged tap polygon. A tap polygon has a hole only if it closes on itself, so a cut of one grid step (0.005 um) leaves no hole and fails.
- The tap polygon is of the device's own type. An nfet needs p+ tap outside the n well, and a pfet needs n+ tap inside the n well. A device is an nfet or a pfet by whether its gate lies in the n well.
- The tap's net reaches a label of the supply, VSS for a p ring and VDD for an n ring. The net is traced upwards through the contacts, the local interconnect where the kit has one, the metals, their vias and the MIM top plate with KLayout's netlist extraction.

The check reads the devices from the layout itself and never from a list, so a deleted ring cannot take its devices off the list. A cell that places one of the kit's transistor cells but shows no gate fails rather than passing empty. A missing, unreadable or garbled layout fails, as does a configuration without a cell list.

For each passing cell it prints the least enclosure, the smallest distance from a device's diffusion to the edge of its ring's hole, taken between bounding boxes. Test `rings-1` compares it with the 0.550 um of the drawn coordinates of case `clean_p`, and `rings-8` shows that the least of two devices is found whichever one is closer. On the built cells it reads 0.760 um.

With `-v` (or `--verbose`) the check prints one line for every closed ring ahead of the cell's line, giving the ring type, the ring's bounding box in um and the names of the labels on its net, for example `mixcore_s5: p ring (101.765, 51.315) to (108.235, 58.085) on VSS`. A ring whose net has no label reads `on no label`. Test `rings-18` compares the listing of case `nested` with its drawn rings.

## SG13G2

The kit `ihp` holds the SG13G2 layers. We took the GDS numbers from the layer table of the SG13G2 layout rules (chapter 2) and checked them against `sg13g2.lyp` of the PDK's KLayout technology and the `calma` lines of `ihp-sg13g2-cifout.tech`.

| Layer | GDS | Text | Used as |
|---|---|---|---|
| Activ | 1/0 | | diffusion, taps and the bottom of the stack |
| GatPoly | 5/0 | | gates |
| pSD | 14/0 | | p+ implant |
| NWell | 31/0 | | n well |
| Cont | 6/0 | | Activ to Metal1 |
| Metal1, Metal2, Metal3, Metal4, Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | 8/25, 10/25, 30/25, 50/25, 67/25 | conductors |
| Via1, Via2, Via3, Via4 | 19/0, 29/0, 49/0, 66/0 | | vias |
| TopVia1, TopMetal1 | 125/0, 126/0 | 126/25 | via and conductor |
| TopVia2, TopMetal2 | 133/0, 134/0 | 134/25 | via and conductor |
| MIM | 36/0 | | MIM top plate |
| Vmim | 129/0 | | via from the MIM top plate to TopMetal1 |

Labels are read from the text purpose (datatype 25) of each metal. Magic's GDS output writes every label there, ports included, and puts only the pin shape on datatype 2. The PDK's LVS deck reads its labels from the same datatype.

SG13G2 differs from SKY130 in the following ways:

- There is no tap layer and no local interconnect. A tap is Activ that touches no gate. A p ring is such Activ under pSD outside NWell, and an n ring is such Activ in NWell without pSD, since the n+ implant is implied wherever pSD is not drawn. Cont joins Activ to Metal1.
- A device's source and drain are Activ too, so Activ that touches a gate is never taken for a ring. A source that closes round another device is therefore not a ring (case `ihp_source_loop`, test `rings-27`).
- The gates are cut out of the bottom conductor before the extraction, because in SG13G2 it is Activ. A channel would otherwise join a ring that is tied to a device's source to the net of its drain (`ihp_source_tied`, `rings-28`). The same cut is made in SKY130, where the tap layer has no gates and nothing changes.
- The resistors rsil, rppd and rhigh are GatPoly over field under their own markers (RES 24/0, PolyRes 128/0), so they never form a gate. The check does not read the markers. Case `ihp_rsil` has an rsil body beside an nfet in its ring and counts one transistor (`rings-26`).
- Magic's generator names its transistor cells after the device, for example `sg13_lv_nmos_MTAUAE`. A cell that places one whose name starts with `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` or `sg13_hv_pmos` but shows no gate fails (`rings-25`).

The cases `ihp_clean_p` and `ihp_clean_n` have a least enclosure of 0.740 um in their drawn coordinates (`rings-20`, `rings-21`), and a cut of one grid step fails (`rings-22`). As a real device we drew `sg13_lv_nmos` with Magic's generator (w 3, l 0.13, nf 2, guard 1, topc 1, botc 1, full_metal 1). The generator labels the guard ring B, and the check fails the cell with "nfet at (-0.255, 0.000) is in a p ring not tied to VSS (B) and 1 more". Case `ihp_nmos_guard` places this cell as Magic wrote it, with a VSS label on the ring, and passes with two transistors and a least enclosure of 0.210 um (`rings-35`).

## MIM capacitors

Each kit names its MIM top plate, the via of the stack that can land on it, and any via layer that is drawn only on the plate.

| Kit | Bottom plate | Top plate | Via of the stack | Via only on the plate |
|---|---|---|---|---|
| sky130 | metal 3 (70/20) | capm (89/44) | via3 (70/44) | none |
| ihp | Metal5 (67/0) | MIM (36/0) | TopVia1 (125/0) | Vmim (129/0) |

The via of the stack is cut along the plate edge, as described below for SKY130. A via drawn only on the plate joins the plate and the conductor above where it lies on the plate, and joins nothing off the plate.

### SKY130

The bottom plate of `cap_mim_m3_1` is metal 3 (70/20) and its top plate is capm (89/44). A via3 (70/44) that lands on capm stops on the top plate and does not reach the metal 3 under it. The check therefore cuts the via3 layer along the capm edge before the extraction and joins the two parts as follows.

| via3 | Joined to |
|---|---|
| wholly on capm | capm and metal 4 |
| wholly off capm, also when it abuts the capm edge | metal 3 and metal 4 |
| across the capm edge | metal 3, capm and metal 4 |

A via3 across the edge is a DRC error. The check joins all three conductors, because the part off the plate reaches metal 3. Such a via can therefore tie a ring to its supply in this check, and only DRC catches it. There is no text layer for capm in SKY130, and a top-plate net takes its name from the labels on the metal 4 above it.

Before capm was known, every via3 was joined to metal 3, and a via3 on a top plate shorted it to the bottom plate in the extraction. In `mixcore_s1` and `mixcore_s5` the BB0 to BB7 plates and VSS were then one net, and RO and VBP were one net in `gm_bias` and `gm_s1` (read from the check's extraction with capm left out of the kit). A ring tied to a top plate alone passed. The verbose run of `checks/rings.py --kit sky130 -v` over the GDS of these four cells in `build/sky130/gds` now shows every p ring on VSS alone and every n ring on VDD alone.

The cases of `tests/cases/rings` cover the edge:

- `mim_top` has a ring tied through metal 4 (BB3) to a via3 flush with the inner side of the capm edge, above a bottom plate labelled VSS. It must fail as a ring not tied to VSS and read BB3 alone (`rings-14`).
- `mim_off` moves that via3 wholly off capm so that it abuts the edge. It lands on the bottom plate and the case passes (`rings-15`).
- `mim_straddle` moves it one grid step (0.005 um) across the edge, and the ring reads BB3 and VSS (`rings-16`).
- `mim_beside` has a ring on the VSS bottom plate of a capacitor whose top plate is on BB3. It passes and reads VSS alone (`rings-17`).

### SG13G2

The bottom plate of `cap_cmim` is Metal5 and its top plate is MIM, joined to TopMetal1 through Vmim. The layout rules (section 6.11) allow TopVia1 in place of Vmim within MIM, and the PDK's LVS deck joins either one on MIM to the top plate and not to Metal5. The check does the same, so a TopVia1 is cut along the MIM edge like a via3 on capm. There is no text layer for MIM, and a top-plate net takes its name from the labels on the TopMetal1 above it.

The SG13G2 cases have a ring tied through an unlabelled TopMetal1 strip to a via near the right edge of the top plate. A second Vmim joins the plate to a TopMetal1 plate labelled BB3, and the Metal5 bottom plate is labelled VSS.

- `ihp_mim_top` has a Vmim flush with the inner side of the MIM edge. It must fail and read BB3 alone (`rings-29`).
- `ihp_mim_topvia` has a TopVia1 in the same place, with the same result (`rings-30`).
- `ihp_mim_off` moves the TopVia1 wholly off MIM so that it abuts the edge. It lands on the bottom plate and the case passes (`rings-31`).
- `ihp_mim_straddle` moves it one grid step across the edge, and the ring reads BB3 and VSS (`rings-32`).
- `ihp_vmim_off` moves the Vmim wholly off MIM. It joins nothing, and the ring reads no label (`rings-33`).
- `ihp_mim_beside` has a ring on the VSS bottom plate of a capacitor whose top plate is on BB3. It passes and reads VSS alone (`rings-34`).

## What it does not check

- A ring that is closed but far from its devices passes, since no largest enclosure is set.
- A ring tied to its supply through a high resistance passes, since only connectivity is traced. One contact at one end of a long ring is enough.
- Only the tap polygon is looked at. A ring whose local interconnect or metal is broken but whose tap is whole passes.
- The supply is recognised by its label text. That the label belongs to the cell's VSS or VDD port is LVS's to show.
- Resistors and capacitors are not checked as devices. The capm and MIM layers are only traced as conductors.
- Poly is not traced as a conductor in either kit, so a ring tied to its supply only through poly fails.
- In SG13G2, Activ under nSD block (7/21) without pSD is still read as an n+ tap.

## Faults

Three planted faults come with the check, each a `[[fault]]` of the kit's configuration.

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring_removed | the ring of switch 3 of `mixcore_s5` is deleted | `make rings`, "mixcore_s5: FAIL, nfet at (103.080, 54.725) is outside every p ring and 8 more" |
| guard_ring_removed (SG13G2) | the ring of switch 3 of the SG13G2 `mixcore_s5` is deleted (`tests/faults/guard_ring_removed_ihp.patch`) | `make rings KIT=ihp`, "mixcore_s5: FAIL, nfet at (105.960, 24.085) is outside every p ring and 8 more" |
| spacing_cut | the metal 4 jog from the ring of switch 0 to VSS starts 0.3 um further left, 0.15 um from the BB0 plate | drc, m4.2 spacing of 0.3 um in both cores |

The check took 0.88 to 1.03 s a run on `mixcore_s5`, Python's start included (three runs of `checks/rings.py --kit sky130` on its GDS with the capm change, against 0.53 to 0.65 s for the check of commit 450b152).
