Loss of the section nodes on the RC extraction
==============================================

With the array nets on straps, the RC extraction of the core (make rc-records) gives each array net 1.5 to 1.6 ohm a side from its feed, well inside 1/(1000 w C) at 3.2 MHz (4.9 to 7.1 ohm).
The section's admittances at ss_cold and code 6 (benches/core_ac.py on the C-only and the RC netlists) still differ at X2: the X2 node's conductance is 0.19 uS on the C-only netlist and 0.77 uS on the RC netlist, while C1, C_L2 and the units' phases move by under 0.3 percent and 0.1 degree.
The series resistance from the device terminals on each net is 65 to 125 ohm, in the leaves' own Metal3 tracks, their Metal2 port risers and stubs and single vias, where the straps do not reach.

X2 and V3 carry the units' output currents along the row to the lead and to the ladder, so their channel tracks were strapped like the array nets.
The X2 conductance on the RC netlist then fell only from 0.77 to 0.73 uS (0.18 uS on the C-only netlist), so most of the resistance lies in the leaf that holds the X2 lead resistors and its ports, not along the channel.
The straps on X2 and V3 added 54 fF to X2 and 25 fF to V3 (differential), which the C_L2 trim and the V3 share of the ladder took back.
The lead leaf and the units' port risers need wide metal and via arrays before the RC view of the section matches its C-only view, and the item stays open.
