Core LVS after the repaired unit sizes
======================================

The first LVS run of the core after the repairs failed on every gm unit: xx1 and xx2 were 0.6 um wide in the schematic and 0.3 um in the layout, and xr3 and xr4 were 20 um long in the schematic and 26 um in the layout. The CMFB replica resistor had also gone from 98 um to 75 um.
The layout script keeps its own table of device sizes, so a change of a cell's sizes reaches the layout only when that table follows.
The table now carries the repaired sizes: the limiter pair on the shared tail node, the two supply copies with their 46 um resistors drawn as two 23 um segments, the 6.3 x 0.8 um phase-lead resistors, the gm sizes, and the replica resistor as three 25 um segments. DRC and LVS then passed.
