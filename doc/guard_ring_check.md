# Guard-ring check

Extraction cannot see a missing guard ring, so we check the rings on the drawn layout. `make rings KIT=sky130` runs `checks/rings.py` on the GDS of every cell in the `[library]` list of the kit's sign-off configuration, after `make` has built them. It prints one line a cell and a verdict line, and exits non-zero when any cell fails. `make check` runs it beside the project's tests and the sign-off.

## What it checks

For every transistor of the flattened cell, found as poly over diffusion, three things are checked:

- The diffusion that the gate sits on lies wholly inside the hole of one merged tap polygon. A tap polygon has a hole only if it closes on itself, so a cut of one grid step (0.005 um) leaves no hole and fails.
- The tap polygon is of the device's own type. An nfet needs p+ tap outside the n well, and a pfet needs n+ tap inside the n well.
- The tap's net reaches a label of the supply, VSS for a p ring and VDD for an n ring. The net is traced upwards through the contacts, local interconnect, the five metals, their vias and the MIM top plate with KLayout's netlist extraction.

The check reads the devices from the layout itself and never from a list, so a deleted ring cannot take its devices off the list. A cell that places one of the kit's transistor cells but shows no gate fails rather than passing empty. A missing, unreadable or garbled layout fails, as does a configuration without a cell list.

For each passing cell it prints the least enclosure, the smallest distance from a device's diffusion to the edge of its ring's hole, taken between bounding boxes. Test `rings-1` compares it with the 0.550 um of the drawn coordinates of case `clean_p`, and `rings-8` shows that the least of two devices is found whichever one is closer. On the built cells it reads 0.760 um.

With `-v` (or `--verbose`) the check prints one line for every closed ring ahead of the cell's line, giving the ring type, the ring's bounding box in um and the names of the labels on its net, for example `mixcore_s5: p ring (101.765, 51.315) to (108.235, 58.085) on VSS`. A ring whose net has no label reads `on no label`. Test `rings-18` compares the listing of case `nested` with its drawn rings.

## MIM capacitors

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

## What it does not check

- A ring that is closed but far from its devices passes, since no largest enclosure is set.
- A ring tied to its supply through a high resistance passes, since only connectivity is traced. One contact at one end of a long ring is enough.
- Only the tap polygon is looked at. A ring whose local interconnect or metal is broken but whose tap is whole passes.
- The supply is recognised by its label text. That the label belongs to the cell's VSS or VDD port is LVS's to show.
- Resistors and capacitors are not checked as devices. The capm layer is only traced as a conductor.
- Only the SKY130 layers are known so far. The SG13G2 layers come with the SG13G2 cells.

## Faults

Two planted faults come with the check, each a `[[fault]]` of `signoff/frontend_sky130.toml`.

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring_removed | the ring of switch 3 of `mixcore_s5` is deleted | `make rings`, "mixcore_s5: FAIL, nfet at (103.080, 54.725) is outside every p ring and 8 more" |
| spacing_cut | the metal 4 jog from the ring of switch 0 to VSS starts 0.3 um further left, 0.15 um from the BB0 plate | drc, m4.2 spacing of 0.3 um in both cores |

The check took 0.88 to 1.03 s a run on `mixcore_s5`, Python's start included (three runs of `checks/rings.py --kit sky130` on its GDS with the capm change, against 0.53 to 0.65 s for the check of commit 450b152).
