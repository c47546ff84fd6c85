Shorts between the two tiers of a leaf
======================================

The first two-tier leaf cells shorted v1p to v1n and x2p to the substrate net in LVS, and failed M2.b, V2.a and V2.b.
Pins of the lower tier rise and pins of the mirrored upper tier fall into the same channel, so a Metal2 stub of one tier overlapped a stub of the other wherever their x positions met and their tracks crossed.
Upper pins now come down on Metal4 through a Metal2 and Metal3 pad stack, and the lower pins keep Metal2, so the two sets never meet.
