# Layout

The drawn blocks of HANOC's core come from one klayout.db script, `hanoc_core.py`. It draws every
device from the kit's layers, because the kit's own KLayout device generators need gdsfactory,
which we do not install. `make layout` writes one GDS for each block to build/gds (never
committed): hanoc_cref, hanoc_switchbox, one oscillator alone (hanoc_osc, for checking it on its
own), the core, hanoc_core, which holds these blocks, and the bias, hanoc_bias. `make layout-plot` renders the core to
doc/hanoc_core_layout.png with `plot.py`.

## Checking a block

A block is checked with a scratch configuration of kind analog under build/, which lists it with
its layout and schematic, for example:

```
kind = "analog"
kit = "sky130"
# the three corners of signoff/hanoc.limits.toml as [[corner]] tables
[[cell]]
name = "hanoc_cref"
layout = "build/gds/hanoc_cref.gds"
schematic = "cells/hanoc_cref.spice"
```

The core has its own configuration, signoff/hanoc_core.toml, which also runs the offset bench on the
extracted netlist. `signoff extract build/layout.toml hanoc_cref` runs the LVS match and writes the extracted netlist
to build/extracted in seconds. `signoff run -j 1 build/layout.toml --only drc,lvs,pex` adds
KLayout's deck (on one thread) and Magic's full rules, about 15 s for both blocks.

## CREF

The sixteen fixed squares (13.94 um) sit on one VSS met3 plate above the trim array. The 31 trim
units (6.91 um) stand in eight columns of four, with a channel for the five bottom-plate bus lines
between rows 1 and 2. Each half column (two stacked units) belongs to one CTRIM bit, so the met2
strap from the channel runs only under units of its own bit, and bits 2 to 4 are placed
point-symmetrically about one centre. The empty slot and the units of bits 0 and 1 sit next to
the five switches, which lie right of the channel.

The top plate is a 1 um met4 strip across the middle of every row, on one row of via3, with links
beyond both sides of the array. Magic counts met4 over a MIM's bottom plate as met4 to met3
overlap, although the capm lies between them, so a met4 square over the whole capm would add
about 4% of each unit in parallel. With the strips, the extracted top to bottom plate
capacitance is 1.7 to 2.0 fF a unit, and every unit sees the same strip across its own plate.

## Switch box

The four transmission gates are one cell placed four times in mirror image, so N1 and N2, and CX
and CREF, see the same devices and wiring. CX runs across the top in met2, CREF across the bottom,
and N1 and N2 join their two gates across the centre. Each gate has its own pair of met3 spines
down to the logic, and VSS shields beyond both bars hide the logic from CREF.

Each transmission-gate NMOS is a single 10 um finger. Two 5 um fingers fall in another bin of the
kit's model and raise the slow corner's switchbox_ron from 1.54 to 1.93 kohm.

The logic is two inverter chains, SWAPPED left of the spines and DIRECT mirrored right of them.
Each stage stacks its PMOS over its NMOS on one poly gate, so every net inside a chain is a few um
of met1. Only SWAP, the gate lines and their cross-coupling to the NORs use the tracks above.

## Oscillator

The oscillator's devices stand in seven rows, with a channel above each. Every source, drain and
gate has its own met2 riser onto one met3 track per net. A net used in one row, or in two
neighbouring rows, stays in the channel between them: the lower row's pins rise into it and the
upper row's pins drop into it. Every other net is joined across channels by a met2 spine beyond
the rows, and its pins go into whichever neighbouring channel holds fewer local nets. Where a
riser from below would cross one from above, the upper row opens a gap in its middle until the
tracks can be stacked. Pins on a row's own supply (the NMOS sources, for example) drop straight
onto the tap rail under the row, and the rails run out to the VDD and VSS spines.

The rows are ordered so that the fast nets stay local. From the bottom up they hold: half the
charging source units with trim bits 1, 3 and 4; the NODE switches, the sink and the trim switches;
the other source units with bits 0 and 2, XMtd and the cascode; the bias copies and tails; the
comparator's PMOS with the output stage and logic; the comparator's NMOS loads; and finally the
threshold ladder's segments beside the four MIMs. The comparator nodes, OB, PD and every trim
drain thus see a few um of track instead of a spine. The comparator's PMOS row is aligned at its
top and its NMOS row is drawn upside down, so that both rows' pins face the one short channel
between them.

NODE, and Q with QB, run between VSS tracks in every channel, and their spines lie between supply
spines, so that the edges on Q and QB never couple into NODE or into the bias lines. We added this
after a first extraction showed 15 fF from Q to NODE.

Sizes are read from cells/hanoc_osc.spice every time the script runs, so a device can be resized
there without touching the script, and its row simply grows. A device of 14 um or wider is folded
into fingers of 7 um or more. They stay in the kit's widest model bin, so the folded device
simulates like the unfolded one. In the oscillator that includes XMb4, the sink XMk, the ladder
source XMl and the VBPC copy's NMOS XMcn.

The res_high_po segments are drawn as the kit's generator draws a 0.35 um segment, and Magic
extracts them as res_high_po_0p35 with the schematic's length.

## Bias

The bias uses the oscillator's rows and channels, with every spine on the right and the five ports
labelled on their spines. From the bottom up the rows hold:

| Row | Devices |
|---|---|
| 1 | the NMOS pair, D B B A B B D |
| 2 | the enable inverter's NMOS, the disable switches, XMsi, XMsd and the VBN sink XMn3 |
| 3 | the PMOS mirror units, D XMp3 XMp1 XMp2 D |
| 4 | XMenp and the start-up stack's lower half (XMsu0 to XMsu2) |
| 5 | XMdp and its upper half (XMsu5 to XMsu3) |
| 6 | XRb beside XCbp and XCbn |

In the pair row A is XMn1 and B the four units of the K = 4 side, so both sides have their centroid
on the middle of the row. The dummies are copies of their neighbours with every terminal on the
row's supply, and LVS drops them. XMp1 and XMp2 sit together in the middle of their row, with
XMp3 on the left. The start-up stack is split over two rows because its six 20 um gates in one
row would make the block three times as wide.

XRb is one straight segment of 0.69 x 200 um, which Magic extracts as res_high_po_0p69, and its
lower end drops straight onto the VSS rail. It sets the height of the top row, so the block is
about 78 x 271 um, most of it beside the resistor. Splitting XRb into segments would shorten
it, but the schematic would then have to carry the segments, as the oscillator's ladder does.

The drawn bias carries no wire-load estimates, because LVS refuses ideal elements. Benches that
need its wiring use the extracted netlist.

## Core floorplan

OSC1 is on the left and OSC2 is its mirror image on the right, each with its spines on its own
side. VBP, VBN, RUN and the supplies have spines on both sides.

The charging sources set each oscillator's period, so they get the most care. XMc of each
oscillator is drawn as eight units of 8.7 um, which is still in the widest model bin. The sixteen
units sit in two rows, BAABBAAB in the bottom row and ABBAABBA in the third, with a dummy at each
end of both rows, so both sources have their centroid at the centre of the array. The trim banks
flank the units. In the bottom row OSC2's XMb1, XMb3 and XMb4 are on the left with OSC1's mirrored
on the right, and in the third row OSC1's XMb0, XMb2, XMtd and the cascode are on the left with
OSC2's on the right, so each oscillator's bank spans both sides. The bits stay single devices,
because halving their widths would move them into other model bins.

Each comparator input device is two units of 1 um in ABBA order (XMin_1, XMrf_1, XMrf_2, XMin_2).
The schematic carries the split, because 1 um is a different model bin than 2 um.

The switch box sits on the axis below the rows, with N1 on the left and N2 on the right. Its NODE
straps are led out in met3 to the NODE spines, which are mirror images of each other. CREF sits
below the switch box, and its top plate reaches the switch box's CREF bar in met4. The plot below
was made with `make layout-plot`.

![hanoc_core layout](../doc/hanoc_core_layout.png)

## Wiring and the comparator

In the extracted core each comparator node (A, B, A2, B2, OB) carries 5.5 to 8.5 fF of wiring,
where the schematic's old estimates were 0.5 fF, and each NODE carries about 68 fF against 20 fF.
The comparator's stages run on a few uA with cross-coupled loads, so their nodes are slow to move,
and their wiring adds to every trip delay. The zero-load period sees that delay directly.
With the oscillator as it now stands (2 pF threshold taps and the first-stage tail at W 24), `signoff
sim signoff/hanoc_core.toml offset --corner slow` reads zero_cap_period at 4.99 % on the drawn bias and
core. With 0.5 pF taps and the tail at W 12 it read 4.78 %. With the earlier comparator, the same
command read 14.0 % for the first drawing, which had every net of more than one row on a spine. Keeping the comparator nets in one channel
and shielding NODE brought it to 8.7 %, shielding Q and QB and dropping the supply pins onto the
rails to 6.0 %, and the shorter straps, narrower tracks and upside-down loads to 5.4 %.

Once the loads fit in the channel there is little left to gain in wiring. The drawn core's INL came
mostly from the threshold taps, not from the comparator's wiring. OUT1's track runs beside VH and VL
in the channel below the ladder (9.8 and 2.4 fF), and REF's wiring is recharged from a tap at every
switch. On 0.5 pF taps those steps had not settled by the next crossing at small loads (HANOC
design notes, Thresholds displaced at every edge).
