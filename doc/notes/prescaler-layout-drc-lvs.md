# Prescaler layout: DRC and LVS failures met

The first versions of layout/prescaler.py failed the kit's KLayout deck and the LVS run in the
ways listed below. Each was found by `signoff run` on the prescaler configuration with the drc
and lvs checks, and each fix is in the script.

| Check | Rule or symptom | Cause | Fix |
|---|---|---|---|
| LVS | ports vdd and vss shorted | An hv MOS took both its source and drain vias at mid height, and the drain's Metal2 jog to its lane crossed the source's via pad. In the inverters this joined vdd and vss through the outputs. | The inner strip now runs down past the active and takes its via there, so its jog passes under the outer strip. |
| LVS | 203 nets in the layout against 168, every shifted copy split | The Metal5 strip from a MIM's bottom plate started 0.3 um outside the plate instead of inside it. | The strip starts 0.3 um inside the plate's edge. |
| DRC | metal2, via2 and metal3 off grid, V2.a, V2.c, V2.c1 | Devices were centred in their rows at fractions of a nanometre, and pins inherited the offset. | Every placement, pin and wire is snapped to the 5 nm grid. |
| DRC | M1.d (Metal1 area 0.09 um2) | The gate contact pad and the source and drain via pads of the hv MOS were 0.06 to 0.08 um2. | Pads of 0.30 by 0.32 um and 0.39 by 0.26 um. |
| DRC | M4.d and M3.d (area 0.144 um2) | Via stacks at the MIM plates left small Metal4 islands, and single-lane port tracks and short lanes were too small. | A 0.4 by 0.4 um Metal4 pad in each stack, tracks of 1 um at least, lanes of 0.8 um at least. |
| DRC | TGO.e, TGO.b, NW.b1, LU.a | Neighbouring hv MOS had separate thick-oxide and NWell shapes closer than their spacing, and the PMOS wells had no tap of their own. | One ThickGateOx over each group of MOS rows, one NWell over the PMOS rows and their ntap1. |
| DRC | NW.d1 (NWell to N+ in thick oxide, 0.62 um) | Rows were 0.6 um apart. | Rows are 0.7 um apart. |
| DRC | NBL.d (PWell between nBuLay and NWell, 2.2 um) | The inverter column's NWell sat next to a column of npn13G2. | 2 um more space before that column. |
| DRC | NBL.a (nBuLay width 1 um), signoff's extra rules | The ntap1 of 1 by 1 um next to the NWell of the PMOS rows. | A 2 by 2 um ntap1. |
