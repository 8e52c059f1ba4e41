# Prescaler layout

The prescaler is the one drawn block. layout/prescaler.py places the kit's own PCells from the
SG13_dev library (npn13G2, rppd, cmim, nmosHV, pmosHV, ptap1, ntap1) and wires them on Metal2
to Metal5 and TopMetal1. It reads the devices and their nets from cells/prescaler.spice, so a
change of size in the schematic is drawn by rerunning the script, and the floorplan in the
script decides where each device goes.

```
make build/layout/prescaler.gds     # the GDS under build/, never committed
make layout                         # that, signoff extract, then the loop on the extraction
make layout-plot                    # doc/layout_prescaler.png
```

## Floorplan

Each CML gate is one column. Its rows run from the tail up: tail resistor and transistor, the
switching pairs, the loads, then the shifted copy of each output (8 k rppd, its speed-up MIM,
the 50 uA sink and its resistor). The two halves of every pair, every load and every shifted
copy are mirrored about the column's centre line, the p side on the left. Resistors up to the
column's width lie across it, and longer ones stand upright. Two gates share a column where
one feeds the other, and neighbouring columns hold the gates that a shifted copy or a
follower output drives, as below (lower gate first):

| Column | bias | fa2, ma2 | a2, na2 | p1 and mi inverters | ne2, s2 | me2, e2 | fa1, ne1 | a1, me1 | clock | ma1, e1 | na1, s1 | p0 inverters |
|---|---|---|---|---|---|---|---|---|---|---|---|---|

The clock followers sit between the two columns that hold the four latches of cell 1, so
c1p and c1n reach each latch over one column at most. Cell 2's e reaches cell 1's mi gate
(ne1) in the next column. The hv inverters sit beside the gates that they steer, each group
with one NWell and one tap, and 2 um more space on both sides keeps the PWell between the
npn buried layers and the NWell. With all six inverters in one column at the far end, mit ran
across the block beside al1p with 24 fF of coupling, and its 3.3 V edges made cell 2 count
wrong at -40 C (doc/notes/prescaler-layout-speed.md).

## Wiring

Every pin leaves its device sideways on Metal2 to a vertical Metal3 lane of its net, at the
side of the column where the device sits. A net that has lanes at both sides or in more than
one column gets a horizontal Metal4 track, placed in the free position nearest the middle of
its pins, and each of its lanes drops a Via3 where it crosses. The MIM plates come down
through Metal5 (bottom plate) and TopMetal1 to Metal5 (top plate) to their lanes. Lanes and
tracks are on a 0.92 um pitch. The rules allow 0.41 um, but on that pitch the coupling between
long parallel lanes was a third of every node's wiring capacitance. vdd and vss tracks are
1 um wide. Every port is labelled on its Metal4 track.

## Results

The figures below are from the drc and lvs checks of `signoff run` on the prescaler alone and
from `signoff extract`, on the final layout.

| Item | Value |
|---|---|
| Size | 543 by 136 um |
| Area (prescaler.area_um2) | 73,500 um2, against the stretch aim of 6,000 um2 |
| Devices | 124 npn13G2, 116 rppd, 37 cmim, 18 hv MOS, 13 substrate and well taps |
| Wiring capacitance of a shifted copy | 17 to 32 fF, against the 4 fF estimated on the schematic |
| Wiring capacitance of al1p and al1n | 85 to 90 fF, 30 fF of it between the two |

The area is far over the stretch aim. The lanes and tracks take about half the width, and
each shifted copy adds an 8 by 8 um MIM and three more devices to every output. A hand-drawn
latch with abutted devices and direct Metal1 and Metal2 wiring would be several times
smaller, and it would cut the wiring on the shifted copies, which is what limits fmax now
(doc/notes/prescaler-layout-speed.md).
