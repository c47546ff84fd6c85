First planted fault of the model
================================

The first fault planted for the model sized the grounded fixed part of the C_L4 array from cnom4 instead of cnoml4, which takes 0.4 pF off the L4 node.
The model predicted that this would pull the edge down by 15 percent at ss_cold, where its passband valley dipped through the edge line.
The transistor ladder at tt moved by only 0.9 percent (2.527 to 2.504 MHz), and the model's own offset then left edge_error_pct at 2.15 percent, inside the row.
The fault now planted is a slipped decimal point in the length of the C_L4 lead resistors (5 um for 0.5 um), which gave 26.9 percent at tt.
