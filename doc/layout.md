# Layout of the drawn core

The drawn core is sense, lvlshift, hlshift, qdrv and rdrv. One Magic script, `layout/core.tcl`, draws every cell
from the kit's own device generators (`magic::gencell sg13g2::*`) and writes `build/gds/CELL.gds`. `make layout`
runs it, and `make drc lvs pex` run those checks of each cell's analog configuration (`signoff/CELL.toml`).

![drawn core](core.png)

The picture is made by `make doc/core.png` (`tools/plot_layout.py`) from the GDS of every drawn cell, placed side
by side.

## Floorplan of a cell

The transistors of a cell stand in a row, left to right, with their diffusion bottoms on one base line. Every net
has one Metal3 track. Sources, drains and well ties reach their tracks in the channel below the row, and gates
reach theirs in the channel above it. Each source or drain finger is brought down past the poly end caps on
Metal1 and dropped on Metal2 to its track. Each gate rises from its contact bar on Metal1 and then on Metal2. A net
that is both a drain and a gate has its two tracks joined by a Metal4 strap at a place the cell names. The devices
are generated without guard rings (`guard 0`, gate contacts on top only), because the kit generator's own ring
leaves no room for these drops and fails pSD.j with a bottom gate contact omitted.

Wells and ties are drawn for each group of devices that share a body:

| group | drawn as |
|---|---|
| nMOS on the substrate | a p-tap column, or a contacted p-tap ring around the group |
| pMOS | an n-well over the group with an n-tap column, or an n-tap ring in its own n-well |
| high-side lv nMOS (body at vql) | an isolated p-well: a deep n-well 1.9 um beyond the active, closed by an n-well ring 1.2 um wide that overlaps it by 0.8 um, with a contacted n-tap ring tied to vqd and a p-tap column at vql inside |

The ring sizes follow the kit's DRC deck (nmosi.b asks 1.24 um of nBuLay round the isolated active, nmosi.d a
0.62 um wide n-well ring over it). The kit's own `deep_nwell_draw` ring overlaps the deep n-well by only 0.365 um,
so the script draws its own. A p-well is painted inside the ring because Magic joins the nMOS bodies to the p-tap
only through it.

Tracks are 0.24 um wide at 0.55 um pitch, and two nets whose spans lie apart may share a lane. The anode and vq
straps of rdrv and qdrv are 1 um wide, and each drop into a strap gets two via2 cuts. Every net is labelled on one
of its tracks, so an extraction keeps the schematic's net names. A cell too long for one row (sense) takes further
rows above the first, each with its own channels, joined on Metal4, and its MIM capacitors stand in a strip above
them. The rhigh resistor of sense is drawn as straight segments in series. Magic writes rhigh without its nSD and
EXTBlock layers, which `layout/rhigh_layers.py` copies from its pSD into the GDS after the script.

## Isolated p-wells and LVS

Magic extracts no isolbox, and signoff's LVS stops at the schematic's isolbox with "neither a defined subcircuit
nor a device of the kit", so it compares nothing for a cell that holds one. Such a cell is simulated from its own
extraction, `build/own/CELL.spice`: Magic's flat extraction of the drawn cell with capacitance, plus one isolbox
for each deep n-well as drawn. The script writes it after the GDS. Capacitors on nets that touch no device (the
bodies of the rhigh segments) are left out, because they leave the DC solution singular. The configuration names it as the cell's
`extracted` netlist, and signoff's pex check then compares it with the schematic, device by device and net by
net, before it is simulated. A gate moved to the wrong net in that file made the pex check fail (run by hand on
qdrv). The lvs item of each such cell stays open in `signoff/pending` with a `tool:` reason. The schematic's
isolbox carries the drawn size of the deep n-well.

## Cells

| cell | area (um2) | block row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| rdrv | 550 | discharge of 0.65 pF to 50 mV (ns) | 1.01 | 1.82 | 0.72 | at most 2.5 |
| qdrv | 706 | input to anode at 90% of vq, 0.7 pF from ground (ns) | 1.66 | 3.72 | 0.99 | at most 4.0 |
| lvlshift | 605 | low output above vql after each switch (V) | 0.014 | 0.020 | 0.015 | at most 0.1 |
| sense | 6261 | sense margin, worst of vq 1.5, 2.5 and 3.3 V (V) | 0.765 | 0.593 | 0.954 | at least 0.2 |
| hlshift | 3369 | quench gate at mid-swing to qoff at vdd/2, worse edge (ns) | 0.51 | 0.89 | 0.35 | at most 1.0 |

Areas are the bounding boxes of the drawn cells, and the row figures come from the extracted netlists, from
`signoff run signoff/CELL.toml` (qdrv from `signoff sim signoff/qdrv.toml qdrv` after its last stage was moved
beside the quench pMOS, and hlshift from `signoff sim signoff/hlshift.toml hlshift_block`).
