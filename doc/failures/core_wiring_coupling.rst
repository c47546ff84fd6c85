Wiring coupling in the first core layout
========================================

The first capacitor grid ran each grid row's nets on a Metal3 channel to Metal4 trunks at the grid's edge, and the extracted core carried 0.26 pF between the master's nodes A and B, 0.15 pF between bit nodes of C1 and C_A, and 0.21 to 0.40 pF between the two sides of each array node.
Every grid row carried the nets of all four arrays, so tracks of different arrays ran side by side over the whole grid width.
Each array now owns whole grid columns with their own Metal4 channel at 1 um pitch, in the order vss, p side, bit nodes, n side, and every signal track of the core channel is flanked by quiet tracks.
Node A then carried 0.69 pF of extracted capacitance on ap, 0.10 pF of it to an. Two-tier leaf cells then shortened the row from 1683 um to 1085 um, and ap now carries 0.60 pF, 67 fF of it to an. The couplings between nodes A and B are 15 fF or less, and none between a master node and a section node exceeds 5 fF.
