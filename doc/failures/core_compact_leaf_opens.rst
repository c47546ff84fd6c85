Opens in the first compact leaves
=================================

The first compact unit failed LVS on every unit with one transistor and one net too many: each port that drives a pair input showed an extra gate.
Two pads of one net that land close together on a bus share one via, and the first resistor segment's pad, 0.47 um from a pair source pad, had lost its via although the two Metal1 pads did not touch, so the degeneration resistor hung free of the pair source.
A pad that shares its neighbour's via is now joined to it by Metal1 at the bus.

The first compact CMFB amplifier then failed LVS because the replica diode's NWell reached no supply: the NWell tie's vias lay outside the vdd bus, which ended at the resistor's supply end, and DRC found them unenclosed by Metal2.
The bus of the top supply now always spans the NWell tie.
